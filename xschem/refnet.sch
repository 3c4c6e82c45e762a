v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -200 -400 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -200 -360 0 0 {name=p3 lab=t2}
C {devices/opin.sym} -200 -320 0 0 {name=p4 lab=t3}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=t4}
C {devices/opin.sym} -200 -240 0 0 {name=p6 lab=t5}
C {devices/opin.sym} -200 -200 0 0 {name=p7 lab=t6}
C {devices/iopin.sym} -200 -160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=R1
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 70 0 1 {name=l1 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {res_high_po 1.41/11.8: 3 kohm each, 8 in series keep the ladder under 50 uA; one row, dummies at both ends} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 440 100 0 0 {name=R2
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 70 0 1 {name=l4 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 440 130 0 1 {name=l5 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 100 0 0 {name=R3
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 70 0 1 {name=l7 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 780 130 0 1 {name=l8 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 760 100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 100 0 0 {name=R4
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l10 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l11 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 100 0 0 {name=R5
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l13 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l14 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=R6
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l16 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l17 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2140 100 0 0 {name=R7
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2140 70 0 1 {name=l19 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 2140 130 0 1 {name=l20 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2480 100 0 0 {name=R8
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 70 0 1 {name=l22 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 2480 130 0 1 {name=l23 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=C1 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 1 {name=l25 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 100 350 0 1 {name=l26 sig_type=std_logic lab=vrefn}
T {mim 54 x 54: four units give 20.8 pF vrefp-vrefn at the low cap corner} 140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 320 0 0 {name=C2 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 290 0 1 {name=l27 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 440 350 0 1 {name=l28 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 320 0 0 {name=C3 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 290 0 1 {name=l29 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 780 350 0 1 {name=l30 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 320 0 0 {name=C4 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l31 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l32 sig_type=std_logic lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 540 0 0 {name=C5 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 1 {name=l33 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 100 570 0 1 {name=l34 sig_type=std_logic lab=vss}
T {mim 35 x 35: 2.2 pF per tap at the low cap corner, absorbs the comparator kickback} 140 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 540 0 0 {name=C6 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l35 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 440 570 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 540 0 0 {name=C7 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 1 {name=l37 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 780 570 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 540 0 0 {name=C8 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l39 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 540 0 0 {name=C9 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 510 0 1 {name=l41 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l42 sig_type=std_logic lab=vss}
T {taps: tk = vrefn + k/8 (vrefp - vrefn); t4 sits at vcm} 100 800 0 0 0.25 0.25 {}
