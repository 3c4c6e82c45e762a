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
T {7.755 um square is 0.125 pF at tt with its fringe; four units a capacitor, no mult, so each draws its own mismatch} 140 140 0 0 0.15 0.15 {}
T {0.5 pF per capacitor: 1 pF sampled per side keeps kT/C near 0.1 mV} 140 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 100 0 0 {name=Csp2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 1 {name=l3 sig_type=std_logic lab=sp_top}
C {devices/lab_pin.sym} 440 130 0 1 {name=l4 sig_type=std_logic lab=sp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 100 0 0 {name=Csp3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 1 {name=l5 sig_type=std_logic lab=sp_top}
C {devices/lab_pin.sym} 780 130 0 1 {name=l6 sig_type=std_logic lab=sp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 100 0 0 {name=Csp4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l7 sig_type=std_logic lab=sp_top}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l8 sig_type=std_logic lab=sp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=Cfp1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 1 {name=l9 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 100 350 0 1 {name=l10 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 320 0 0 {name=Cfp2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 1 {name=l11 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 440 350 0 1 {name=l12 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 320 0 0 {name=Cfp3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 290 0 1 {name=l13 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 780 350 0 1 {name=l14 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 320 0 0 {name=Cfp4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l15 sig_type=std_logic lab=fp_top}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l16 sig_type=std_logic lab=fp_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=Csn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 1 {name=l17 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 100 570 0 1 {name=l18 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 540 0 0 {name=Csn2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l19 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 440 570 0 1 {name=l20 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 540 0 0 {name=Csn3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 1 {name=l21 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 780 570 0 1 {name=l22 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 540 0 0 {name=Csn4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l23 sig_type=std_logic lab=sn_top}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l24 sig_type=std_logic lab=sn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 760 0 0 {name=Cfn1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 1 {name=l25 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 100 790 0 1 {name=l26 sig_type=std_logic lab=fn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 760 0 0 {name=Cfn2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 1 {name=l27 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 440 790 0 1 {name=l28 sig_type=std_logic lab=fn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 760 0 0 {name=Cfn3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 730 0 1 {name=l29 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 780 790 0 1 {name=l30 sig_type=std_logic lab=fn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 760 0 0 {name=Cfn4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l31 sig_type=std_logic lab=fn_top}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l32 sig_type=std_logic lab=fn_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 980 0 0 {name=CD1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 950 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1010 0 1 {name=l34 sig_type=std_logic lab=vss}
T {dummy ring unit, both plates on vss} 140 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 980 0 0 {name=CD2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 980 0 0 {name=CD3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 980 0 0 {name=CD4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 980 0 0 {name=CD5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 950 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 980 0 0 {name=CD6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 950 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 980 0 0 {name=CD7 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1010 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 980 0 0 {name=CD8 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 950 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1010 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=CD9 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1200 0 0 {name=CD10 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1200 0 0 {name=CD11 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1200 0 0 {name=CD12 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1200 0 0 {name=CD13 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CD14 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 1200 0 0 {name=CD15 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1230 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 1200 0 0 {name=CD16 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2480 1170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 1230 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1420 0 0 {name=CD17 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1390 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1450 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1420 0 0 {name=CD18 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1390 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1450 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1420 0 0 {name=CD19 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1390 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1450 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1420 0 0 {name=CD20 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1390 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1450 0 1 {name=l72 sig_type=std_logic lab=vss}
T {layout plan, A = Cs+ (sp), B = Cf+ (fp), C = Cs- (sn), D = Cf- (fn), X = dummy
X X X X X X
X A B D C X
X B A C D X
X D C A B X
X C D B A X
X X X X X X
each row and column holds one unit of every capacitor, so all four share the centroid
top plates (c0) on met4 tracks in the row gaps, bottom plates (c1) on met2 feeders down to met3 buses} 100 1680 0 0 0.25 0.25 {}
