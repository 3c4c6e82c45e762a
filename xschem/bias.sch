v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -480 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -200 -440 0 0 {name=p2 lab=ib1}
C {devices/opin.sym} -200 -400 0 0 {name=p3 lab=ib2}
C {devices/opin.sym} -200 -360 0 0 {name=p4 lab=ib3}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=ib4}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=ib5}
C {devices/opin.sym} -200 -240 0 0 {name=p7 lab=ib6}
C {devices/iopin.sym} -200 -200 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 10 uA into ibias} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MN2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 460 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as MN1} 480 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 100 0 0 {name=MP0
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 130 0 1 {name=l10 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 760 100 0 0 {name=l11 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {lvt 4/1 unit: vsd of at least 0.7 V at every output} 820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=MP1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l14 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l15 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {as MP0, one unit per ota, interdigitated with MP0} 1160 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 320 0 0 {name=MP2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 350 0 1 {name=l18 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 80 320 0 0 {name=l19 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 320 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {as MP0} 140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 320 0 0 {name=MP3
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 350 0 1 {name=l22 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 420 320 0 0 {name=l23 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 460 320 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {as MP0} 480 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 320 0 0 {name=MP4
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 350 0 1 {name=l26 sig_type=std_logic lab=ib4}
C {devices/lab_pin.sym} 760 320 0 0 {name=l27 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 800 320 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {as MP0} 820 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 320 0 0 {name=MP5
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l30 sig_type=std_logic lab=ib5}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l31 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {as MP0} 1160 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 540 0 0 {name=MP6
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 570 0 1 {name=l34 sig_type=std_logic lab=ib6}
C {devices/lab_pin.sym} 80 540 0 0 {name=l35 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 120 540 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {as MP0} 140 580 0 0 0.15 0.15 {}
