v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -480 0 0 {name=p1 lab=sp_top}
C {devices/iopin.sym} -200 -440 0 0 {name=p2 lab=sp_bot}
C {devices/iopin.sym} -200 -400 0 0 {name=p3 lab=fp_top}
C {devices/iopin.sym} -200 -360 0 0 {name=p4 lab=fp_bot}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=sn_top}
C {devices/iopin.sym} -200 -280 0 0 {name=p6 lab=sn_bot}
C {devices/iopin.sym} -200 -240 0 0 {name=p7 lab=fn_top}
C {devices/iopin.sym} -200 -200 0 0 {name=p8 lab=fn_bot}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=Csp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=sp_top}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=sp_bot}
T {one 0.125 pF unit a capacitor: stages 3 to 6 sit behind a gain of 4 or more} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=Cfp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 1 {name=l3 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 100 350 0 1 {name=l4 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=Csn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 1 {name=l5 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 100 570 0 1 {name=l6 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 760 0 0 {name=Cfn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 1 {name=l7 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 100 790 0 1 {name=l8 sig_type=std_logic lab=fn_bot}
T {layout plan, A = Cs+ (sp), B = Cf+ (fp), C = Cs- (sn), D = Cf- (fn)
A B
D C
one unit per capacitor: Cs and Cf of a side sit side by side, the two sides mirrored} 100 1020 0 0 0.25 0.25 {}
