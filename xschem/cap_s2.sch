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
T {stage 1's 0.125 pF unit, two a capacitor, each its own instance} 140 140 0 0 0.15 0.15 {}
T {0.25 pF: behind a gain of 2 the noise of half the capacitance still counts less than stage 1's} 140 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 100 0 0 {name=Csp2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 1 {name=l3 sig_type=std_logic lab=sp_top}
C {devices/lab_pin.sym} 440 130 0 1 {name=l4 sig_type=std_logic lab=sp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=Cfp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 1 {name=l5 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 100 350 0 1 {name=l6 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 320 0 0 {name=Cfp2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 1 {name=l7 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 440 350 0 1 {name=l8 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=Csn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 1 {name=l9 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 100 570 0 1 {name=l10 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 540 0 0 {name=Csn2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l11 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 440 570 0 1 {name=l12 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 760 0 0 {name=Cfn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 1 {name=l13 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 100 790 0 1 {name=l14 sig_type=std_logic lab=fn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 760 0 0 {name=Cfn2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 1 {name=l15 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 440 790 0 1 {name=l16 sig_type=std_logic lab=fn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 980 0 0 {name=CD1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 950 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1010 0 1 {name=l18 sig_type=std_logic lab=vss}
T {dummy ring unit, both plates on vss} 140 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 980 0 0 {name=CD2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 980 0 0 {name=CD3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 980 0 0 {name=CD4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 980 0 0 {name=CD5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 950 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 980 0 0 {name=CD6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 950 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 980 0 0 {name=CD7 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1010 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 980 0 0 {name=CD8 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 950 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1010 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=CD9 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1200 0 0 {name=CD10 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1200 0 0 {name=CD11 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1200 0 0 {name=CD12 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1200 0 0 {name=CD13 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CD14 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 1200 0 0 {name=CD15 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 1200 0 0 {name=CD16 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 1170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1230 0 1 {name=l48 sig_type=std_logic lab=vss}
T {layout plan, A = Cs+ (sp), B = Cf+ (fp), C = Cs- (sn), D = Cf- (fn), X = dummy
X X X X X X
X A B C D X
X D C B A X
X X X X X X
mirrored rows give every capacitor the same centroid} 100 1460 0 0 0.25 0.25 {}
