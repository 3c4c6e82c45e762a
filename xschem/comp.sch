v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -440 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -400 0 0 {name=p3 lab=tp}
C {devices/ipin.sym} -200 -360 0 0 {name=p4 lab=tn}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -240 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -200 -200 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1
L=0.5
W=2.4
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 2.4/0.5: gate area traded between offset (sigma 10 mV) and kickback on the 0.25 pF replica caps} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=M2
L=0.5
W=2.4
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
C {devices/lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 460 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as M1, signal pair} 480 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=M3
L=0.5
W=2.4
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
C {devices/lab_pin.sym} 800 70 0 1 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 800 130 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as M1, threshold pair} 820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M4
L=0.5
W=2.4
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
C {devices/lab_pin.sym} 1140 70 0 1 {name=l13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as M1, threshold pair} 1160 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M5
L=0.15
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
C {devices/lab_pin.sym} 1480 70 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W/L 4/0.15: tail switch, wide so the tail falls fast and the pairs integrate at full overdrive} 1500 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M6
L=0.3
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l21 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 80 320 0 0 {name=l22 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 120 350 0 1 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W/L 2/0.3: latch nmos, longer than minimum for matching} 140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=M7
L=0.3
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
C {devices/lab_pin.sym} 460 290 0 1 {name=l25 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 320 0 0 {name=l26 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 460 350 0 1 {name=l27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 460 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as M6} 480 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=M8
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 350 0 1 {name=l29 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 760 320 0 0 {name=l30 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 800 290 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 320 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {W/L 2/0.3: pmos half of the latch} 820 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 320 0 0 {name=M9
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l33 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l34 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {as M8} 1160 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=M10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l37 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 80 540 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 510 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 540 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {W/L 1/0.15: reset to vdda while clk is low} 140 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 540 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 1 {name=l41 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 420 540 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 460 510 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 540 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {as M10} 480 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 540 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l45 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 760 540 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 510 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 540 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {as M10} 820 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 540 0 0 {name=M13
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l49 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {as M10} 1160 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 790 0 1 {name=l53 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 80 760 0 0 {name=l54 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 120 730 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 760 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {W 0.42: minimum inverters, equal load on oa and ob whatever the held state} 140 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 760 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 730 0 1 {name=l57 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 420 760 0 0 {name=l58 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 460 790 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 760 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 760 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 790 0 1 {name=l61 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 760 760 0 0 {name=l62 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 800 730 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 760 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1120 760 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l65 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l66 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1140 790 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 760 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=M18
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l69 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 80 980 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 950 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 980 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {W 0.84/0.42: nor latch holds q through the reset phase} 140 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 980 0 0 {name=M19
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l73 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 420 980 0 0 {name=l74 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 460 950 0 1 {name=l75 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 460 980 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 980 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 950 0 1 {name=l77 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 760 980 0 0 {name=l78 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 980 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 980 0 0 {name=M21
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 950 0 1 {name=l81 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l82 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 980 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=M22
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l86 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 440 1200 0 0 {name=M23
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l89 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l90 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l91 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M24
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l93 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l94 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M25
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=l97 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l98 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=M26
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l101 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l102 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l104 sig_type=std_logic lab=vdda}
T {W 1/0.5: output drivers for the encoder and the logic} 140 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1420 0 0 {name=M27
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 460 1390 0 1 {name=l105 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l106 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 460 1450 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1420 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1420 0 0 {name=M28
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1450 0 1 {name=l109 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l110 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 800 1390 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1420 0 0 {name=M29
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1140 1390 0 1 {name=l113 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l114 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1140 1450 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1420 0 1 {name=l116 sig_type=std_logic lab=vss}
T {q is high when inp - inn exceeds tp - tn
layout: input row dummy, M1, M3, M5, M4, M2, dummy, with M5 drawn as two halves
each pair mirrored about the axis, so that xa and xb each take one device on either side} 100 1900 0 0 0.25 0.25 {}
