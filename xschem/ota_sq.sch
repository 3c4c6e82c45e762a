v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 -480 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -200 -360 0 0 {name=p7 lab=ps}
C {devices/ipin.sym} -200 -320 0 0 {name=p8 lab=psb}
C {devices/ipin.sym} -200 -280 0 0 {name=p9 lab=pa}
C {devices/ipin.sym} -200 -240 0 0 {name=p10 lab=pab}
C {devices/iopin.sym} -200 -200 0 0 {name=p11 lab=vdda}
C {devices/iopin.sym} -200 -160 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB1
L=0.5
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 10 uA from the bias cell, 4/0.5 is the nmos unit} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MB2
L=0.5
W=2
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
C {devices/lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 460 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half unit: 5 uA for vcp} 480 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 100 0 0 {name=MB3
L=1
W=2.5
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
C {devices/lab_pin.sym} 800 130 0 1 {name=l10 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 760 100 0 0 {name=l11 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {lvt 2.5/1 diode: leaves M3 about 0.3 V of vsd} 820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=MB4
L=1.0
W=6.4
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
C {devices/lab_pin.sym} 1140 130 0 1 {name=l14 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l15 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {copy of M11: about 5 uA into vcn} 1160 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 320 0 0 {name=MB6
L=2
W=0.42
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
C {devices/lab_pin.sym} 120 350 0 1 {name=l18 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 80 320 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 320 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {keeps vcn up before the common-mode loop of the first stage has started} 140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=MB5
L=2.4
W=0.42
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
C {devices/lab_pin.sym} 460 290 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 460 350 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 320 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 460 320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.42/2.4 diode from the tail node: input drains ride 0.25 V above the tail at every corner and input level} 480 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=M0
L=0.5
W=20
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 350 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 320 0 0 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 800 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail, 5 units of 10 uA: 0.08 V above vdsat at ss_cold} 820 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 320 0 0 {name=M1P
L=0.18
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l29 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l31 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lvt 6/0.18 in 2 fingers: gm/id about 19, cgg 5 fF, 0.2 V of vds margin at ss_cold} 1160 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 540 0 0 {name=M1N
L=0.18
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l33 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 120 570 0 1 {name=l34 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 540 0 0 {name=l35 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 540 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as M1P} 140 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 540 0 0 {name=M2P
L=0.25
W=5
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
C {devices/lab_pin.sym} 460 510 0 1 {name=l37 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 460 570 0 1 {name=l38 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 420 540 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 460 540 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode 5/0.25} 480 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 540 0 0 {name=M2N
L=0.25
W=5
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
C {devices/lab_pin.sym} 800 510 0 1 {name=l41 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 800 570 0 1 {name=l42 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 760 540 0 0 {name=l43 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 800 540 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as M2P} 820 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 540 0 0 {name=M4P
L=0.5
W=30
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l46 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l47 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {lvt cascode 30/0.5: wide, the stack has 0.5 V at ff_hot} 1160 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 760 0 0 {name=M4N
L=0.5
W=30
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 1 {name=l49 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 120 790 0 1 {name=l50 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 80 760 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 760 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {as M4P} 140 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 760 0 0 {name=M3P
L=1.0
W=32.0
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 730 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 790 0 1 {name=l54 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 420 760 0 0 {name=l55 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 460 760 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {lvt load 32/1, gate from the first-stage common-mode loop} 480 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 760 0 0 {name=M3N
L=1.0
W=32.0
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 730 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 790 0 1 {name=l58 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 760 760 0 0 {name=l59 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 800 760 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {as M3P} 820 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 760 0 0 {name=M8P
L=0.9
W=2.9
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
C {devices/lab_pin.sym} 1140 730 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 790 0 1 {name=l62 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l63 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1140 760 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {one finger of M5P: senses the first-stage common mode at 1/8 of the output current} 1160 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 980 0 0 {name=M8N
L=0.9
W=2.9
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
C {devices/lab_pin.sym} 120 950 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l66 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 80 980 0 0 {name=l67 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 120 980 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {as M8P} 140 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 980 0 0 {name=M9A
L=0.5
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
C {devices/lab_pin.sym} 460 950 0 1 {name=l69 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 980 0 0 {name=l71 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 460 980 0 1 {name=l72 sig_type=std_logic lab=vss}
T {replica of M6 at the sense current} 480 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 980 0 0 {name=M9B
L=0.5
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
C {devices/lab_pin.sym} 800 950 0 1 {name=l73 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 980 0 0 {name=l75 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 800 980 0 1 {name=l76 sig_type=std_logic lab=vss}
T {replica of M7: v(sense) is the cmc that balances the output stage, so it is the cmfb reference} 820 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 980 0 0 {name=M10
L=0.5
W=2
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
C {devices/lab_pin.sym} 1140 950 0 1 {name=l77 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l79 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1140 980 0 1 {name=l80 sig_type=std_logic lab=vss}
T {half unit} 1160 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=M11
L=1.0
W=6.4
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
C {devices/lab_pin.sym} 120 1170 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l82 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l83 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {one finger of M3} 140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1200 0 0 {name=M5P
L=0.9
W=23.2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l86 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l87 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {lvt 23.2/0.9: 80 uA, vsg 0.75 V sets the first-stage level} 480 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1200 0 0 {name=M5N
L=0.9
W=23.2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l90 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l91 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {as M5P} 820 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M6P
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l95 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {fixed half of the output sink, 4 units} 1160 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=M6N
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l99 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l100 sig_type=std_logic lab=vss}
T {as M6P} 140 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1420 0 0 {name=M7P
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1390 0 1 {name=l101 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 460 1450 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l103 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 460 1420 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cmfb half of the output sink, 4 units} 480 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1420 0 0 {name=M7N
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1390 0 1 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 1450 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l107 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as M7P} 820 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1420 0 0 {name=RZP
W=1.41
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 1390 0 1 {name=l109 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1120 1450 0 1 {name=l110 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l111 sig_type=std_logic lab=vss}
T {about 9490 ohm: left half-plane zero near crossover, 65 deg at ff_hot with low poly on the stageq load; longer costs margin at ss_cold} 1160 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 100 1640 0 0 {name=RZN
W=1.41
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1610 0 1 {name=l112 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 100 1670 0 1 {name=l113 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l114 sig_type=std_logic lab=vss}
T {as RZP} 140 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1640 0 0 {name=CCP model=cap_mim_m3_1 W=13 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1610 0 1 {name=l115 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 440 1670 0 1 {name=l116 sig_type=std_logic lab=outp}
T {miller 0.40 pF: the resistor alone tops out near 60 deg at ff_hot, and slew falls with every step} 480 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1640 0 0 {name=CCN model=cap_mim_m3_1 W=13 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1610 0 1 {name=l117 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 780 1670 0 1 {name=l118 sig_type=std_logic lab=outn}
T {as CCP} 820 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1640 0 0 {name=CSP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l119 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l120 sig_type=std_logic lab=cmc}
T {sense, 25 fF} 1160 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1860 0 0 {name=CSN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1830 0 1 {name=l121 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 100 1890 0 1 {name=l122 sig_type=std_logic lab=cmc}
T {as CSP} 140 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1860 0 0 {name=CRP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l123 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l124 sig_type=std_logic lab=rbp}
T {refresh, 25 fF} 480 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1860 0 0 {name=CRN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1830 0 1 {name=l125 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 780 1890 0 1 {name=l126 sig_type=std_logic lab=rbn}
T {as CRP} 820 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1860 0 0 {name=MS1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=l127 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 1140 1890 0 1 {name=l128 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1100 1860 0 0 {name=l129 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l130 sig_type=std_logic lab=vss}
T {lvt transmission gates, minimum size} 1160 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2080 0 0 {name=MT1
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 120 2050 0 1 {name=l131 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l132 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l133 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l134 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2080 0 0 {name=MS2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l135 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 460 2110 0 1 {name=l136 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l137 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 460 2080 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2080 0 0 {name=MT2
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 800 2050 0 1 {name=l139 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 2110 0 1 {name=l140 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l141 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 800 2080 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2080 0 0 {name=MS3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2050 0 1 {name=l143 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 1140 2110 0 1 {name=l144 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1100 2080 0 0 {name=l145 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1140 2080 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2300 0 0 {name=MT3
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 120 2270 0 1 {name=l147 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l148 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l149 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l150 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2300 0 0 {name=MS4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 2270 0 1 {name=l151 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 460 2330 0 1 {name=l152 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l153 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 460 2300 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2300 0 0 {name=MT4
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 800 2270 0 1 {name=l155 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 800 2330 0 1 {name=l156 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 760 2300 0 0 {name=l157 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 800 2300 0 1 {name=l158 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2300 0 0 {name=MS5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2270 0 1 {name=l159 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 1140 2330 0 1 {name=l160 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1100 2300 0 0 {name=l161 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1140 2300 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2520 0 0 {name=MT5
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 120 2490 0 1 {name=l163 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 2550 0 1 {name=l164 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 80 2520 0 0 {name=l165 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 120 2520 0 1 {name=l166 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2520 0 0 {name=MS6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 2490 0 1 {name=l167 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 460 2550 0 1 {name=l168 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 2520 0 0 {name=l169 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 460 2520 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2520 0 0 {name=MT6
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 800 2490 0 1 {name=l171 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 2550 0 1 {name=l172 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 760 2520 0 0 {name=l173 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 800 2520 0 1 {name=l174 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2520 0 0 {name=MS7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2490 0 1 {name=l175 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1140 2550 0 1 {name=l176 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1100 2520 0 0 {name=l177 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1140 2520 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2740 0 0 {name=MT7
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 120 2710 0 1 {name=l179 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 120 2770 0 1 {name=l180 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 80 2740 0 0 {name=l181 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 120 2740 0 1 {name=l182 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2740 0 0 {name=MS8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 2710 0 1 {name=l183 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 460 2770 0 1 {name=l184 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 420 2740 0 0 {name=l185 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 460 2740 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2740 0 0 {name=MT8
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 800 2710 0 1 {name=l187 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 800 2770 0 1 {name=l188 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 760 2740 0 0 {name=l189 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 800 2740 0 1 {name=l190 sig_type=std_logic lab=vdda}
