v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=vinn}
C {devices/iopin.sym} -200 -1120 0 0 {name=p3 lab=sp_bot}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=fp_bot}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=sn_bot}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=fn_bot}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=sump}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=sumn}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} -200 -840 0 0 {name=p10 lab=outn}
C {devices/ipin.sym} -200 -800 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} -200 -760 0 0 {name=p12 lab=vrefp}
C {devices/ipin.sym} -200 -720 0 0 {name=p13 lab=vrefn}
C {devices/opin.sym} -200 -680 0 0 {name=p14 lab=cinp}
C {devices/opin.sym} -200 -640 0 0 {name=p15 lab=cinn}
C {devices/ipin.sym} -200 -600 0 0 {name=p16 lab=h}
C {devices/ipin.sym} -200 -560 0 0 {name=p17 lab=l}
C {devices/opin.sym} -200 -520 0 0 {name=p18 lab=b1}
C {devices/opin.sym} -200 -480 0 0 {name=p19 lab=b0}
C {devices/ipin.sym} -200 -440 0 0 {name=p20 lab=ps}
C {devices/ipin.sym} -200 -400 0 0 {name=p21 lab=psb}
C {devices/ipin.sym} -200 -360 0 0 {name=p22 lab=pse}
C {devices/ipin.sym} -200 -320 0 0 {name=p23 lab=pseb}
C {devices/ipin.sym} -200 -280 0 0 {name=p24 lab=pa}
C {devices/ipin.sym} -200 -240 0 0 {name=p25 lab=pab}
C {devices/iopin.sym} -200 -200 0 0 {name=p26 lab=vdda}
C {devices/iopin.sym} -200 -160 0 0 {name=p27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MN1
L=0.15
W=20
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=sp_bot}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt tg 20/120 per capacitor: Ron swing 120 ohm at ss_cold over 0.5 to 1.3 V, 240 ohm at half the width} 140 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 100 0 0 {name=MP1
L=0.35
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 1 {name=l5 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 460 70 0 1 {name=l7 sig_type=std_logic lab=sp_bot}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 100 0 0 {name=MN2
L=0.15
W=20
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
C {devices/lab_pin.sym} 800 70 0 1 {name=l9 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 800 130 0 1 {name=l11 sig_type=std_logic lab=fp_bot}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as MN1} 820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=MP2
L=0.35
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l13 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l15 sig_type=std_logic lab=fp_bot}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 320 0 0 {name=MN3
L=0.15
W=20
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l17 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 80 320 0 0 {name=l18 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 120 350 0 1 {name=l19 sig_type=std_logic lab=sn_bot}
C {devices/lab_pin.sym} 120 320 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as MN1} 140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 320 0 0 {name=MP3
L=0.35
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 350 0 1 {name=l21 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 420 320 0 0 {name=l22 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 460 290 0 1 {name=l23 sig_type=std_logic lab=sn_bot}
C {devices/lab_pin.sym} 460 320 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 320 0 0 {name=MN4
L=0.15
W=20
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
C {devices/lab_pin.sym} 800 290 0 1 {name=l25 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 760 320 0 0 {name=l26 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 800 350 0 1 {name=l27 sig_type=std_logic lab=fn_bot}
C {devices/lab_pin.sym} 800 320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as MN1} 820 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 320 0 0 {name=MP4
L=0.35
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l29 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l30 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l31 sig_type=std_logic lab=fn_bot}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 540 0 0 {name=MN5
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l33 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 80 540 0 0 {name=l34 sig_type=std_logic lab=pse}
C {devices/lab_pin.sym} 120 570 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 540 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lvt tg 20/60: top-plate switch, opens first (bottom-plate sampling)} 140 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 540 0 0 {name=MP5
L=0.35
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 1 {name=l37 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 420 540 0 0 {name=l38 sig_type=std_logic lab=pseb}
C {devices/lab_pin.sym} 460 510 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 460 540 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 540 0 0 {name=MN6
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l41 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 760 540 0 0 {name=l42 sig_type=std_logic lab=pse}
C {devices/lab_pin.sym} 800 570 0 1 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 540 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as MN5} 820 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 540 0 0 {name=MP6
L=0.35
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l45 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l46 sig_type=std_logic lab=pseb}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 760 0 0 {name=MN7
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 760 0 0 {name=l50 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 120 790 0 1 {name=l51 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 760 0 1 {name=l52 sig_type=std_logic lab=vss}
T {lvt tg 4/8: output reset in the sample phase} 140 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 760 0 0 {name=MP7
L=0.35
W=8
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
C {devices/lab_pin.sym} 460 790 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 760 0 0 {name=l54 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 460 730 0 1 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 460 760 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 760 0 0 {name=MN8
L=0.15
W=10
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
C {devices/lab_pin.sym} 800 730 0 1 {name=l57 sig_type=std_logic lab=fp_bot}
C {devices/lab_pin.sym} 760 760 0 0 {name=l58 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 800 790 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 760 0 1 {name=l60 sig_type=std_logic lab=vss}
T {lvt tg 10/40: Cf flip to the output, in the loop: keep its pole far above the unity gain} 820 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 760 0 0 {name=MP8
L=0.35
W=40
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
C {devices/lab_pin.sym} 1140 790 0 1 {name=l61 sig_type=std_logic lab=fp_bot}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l62 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1140 760 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 980 0 0 {name=MN9
L=0.15
W=10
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
C {devices/lab_pin.sym} 120 950 0 1 {name=l65 sig_type=std_logic lab=fn_bot}
C {devices/lab_pin.sym} 80 980 0 0 {name=l66 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 980 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as MN8} 140 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 980 0 0 {name=MP9
L=0.35
W=40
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
C {devices/lab_pin.sym} 460 1010 0 1 {name=l69 sig_type=std_logic lab=fn_bot}
C {devices/lab_pin.sym} 420 980 0 0 {name=l70 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 460 950 0 1 {name=l71 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 460 980 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 980 0 0 {name=MN10
L=0.15
W=10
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
C {devices/lab_pin.sym} 800 950 0 1 {name=l73 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 760 980 0 0 {name=l74 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l75 sig_type=std_logic lab=replica_p}
C {devices/lab_pin.sym} 800 980 0 1 {name=l76 sig_type=std_logic lab=vss}
T {replica gate at half an input tg. It opens on ps, after the comparators have latched, because opening on pse kicked the previous residue just as this stage sampled it} 820 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 980 0 0 {name=MP10
L=0.35
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=l77 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l78 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 1140 950 0 1 {name=l79 sig_type=std_logic lab=replica_p}
C {devices/lab_pin.sym} 1140 980 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1200 0 0 {name=MN11
L=0.15
W=10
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
C {devices/lab_pin.sym} 120 1170 0 1 {name=l81 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l82 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l83 sig_type=std_logic lab=replica_n}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as MN10} 140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1200 0 0 {name=MP11
L=0.35
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l85 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l86 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l87 sig_type=std_logic lab=replica_n}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1420 0 0 {name=MN12
L=0.15
W=15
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
C {devices/lab_pin.sym} 120 1390 0 1 {name=l89 sig_type=std_logic lab=replica_p}
C {devices/lab_pin.sym} 80 1420 0 0 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l91 sig_type=std_logic lab=cinp}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l92 sig_type=std_logic lab=vss}
T {lvt tg 15/45, always on, between the replica gate and cinp. With the gate it puts the MDAC's (R_TG + R_top) on C1, so cinp lags the input by the MDAC's lag and the comparator's own delay at every corner. On the vcm side of C1 it added no lag at the node the comparators read} 140 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1420 0 0 {name=MP12
L=0.35
W=45
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 1450 0 1 {name=l93 sig_type=std_logic lab=replica_p}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1390 0 1 {name=l95 sig_type=std_logic lab=cinp}
C {devices/lab_pin.sym} 460 1420 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1640 0 0 {name=MN13
L=0.15
W=15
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
C {devices/lab_pin.sym} 120 1610 0 1 {name=l97 sig_type=std_logic lab=replica_n}
C {devices/lab_pin.sym} 80 1640 0 0 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l99 sig_type=std_logic lab=cinn}
C {devices/lab_pin.sym} 120 1640 0 1 {name=l100 sig_type=std_logic lab=vss}
T {as MN12} 140 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1640 0 0 {name=MP13
L=0.35
W=45
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 1670 0 1 {name=l101 sig_type=std_logic lab=replica_n}
C {devices/lab_pin.sym} 420 1640 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1610 0 1 {name=l103 sig_type=std_logic lab=cinn}
C {devices/lab_pin.sym} 460 1640 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1640 0 0 {name=C1 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1610 0 1 {name=l105 sig_type=std_logic lab=cinp}
C {devices/lab_pin.sym} 780 1670 0 1 {name=l106 sig_type=std_logic lab=vcm}
T {19.6 x 19.6 (0.77 pF), returned straight to vcm. Half again the MDAC's RC, so the lag of cinp also covers the drawn comparator's later decision (skew 0.49 ns at ss_cold at 0.5 pF, 0.24 ns here). At 0.25 pF the comparators kicked cinp and moved the thresholds 9.5 mV out at tt} 820 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1640 0 0 {name=C2 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l107 sig_type=std_logic lab=cinn}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l108 sig_type=std_logic lab=vcm}
T {as C1} 1160 1680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MP14
L=0.15
W=8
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
C {devices/lab_pin.sym} 120 1890 0 1 {name=l109 sig_type=std_logic lab=sp_bot}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l110 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l111 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {pfet 8/0.15: Cs to vrefp (D = +1), Vsg 1.3 V or more} 140 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1860 0 0 {name=MN14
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
C {devices/lab_pin.sym} 460 1830 0 1 {name=l113 sig_type=std_logic lab=sn_bot}
C {devices/lab_pin.sym} 420 1860 0 0 {name=l114 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 460 1890 0 1 {name=l115 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 460 1860 0 1 {name=l116 sig_type=std_logic lab=vss}
T {nfet 4/0.15: Cs to vrefn, Vgs 1.2 V or more} 480 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1860 0 0 {name=MN15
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
C {devices/lab_pin.sym} 800 1830 0 1 {name=l117 sig_type=std_logic lab=sp_bot}
C {devices/lab_pin.sym} 760 1860 0 0 {name=l118 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 800 1890 0 1 {name=l119 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 800 1860 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as MN14 (D = -1)} 820 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1860 0 0 {name=MP15
L=0.15
W=8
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
C {devices/lab_pin.sym} 1140 1890 0 1 {name=l121 sig_type=std_logic lab=sn_bot}
C {devices/lab_pin.sym} 1100 1860 0 0 {name=l122 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=l123 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {as MP14} 1160 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2080 0 0 {name=MN16
L=0.15
W=10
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
C {devices/lab_pin.sym} 120 2050 0 1 {name=l125 sig_type=std_logic lab=sp_bot}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l126 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l127 sig_type=std_logic lab=sn_bot}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l128 sig_type=std_logic lab=vss}
T {lvt tg 10/40: shorts the Cs bottoms for D = 0, near vcm} 140 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2080 0 0 {name=MP16
L=0.35
W=40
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
C {devices/lab_pin.sym} 460 2110 0 1 {name=l129 sig_type=std_logic lab=sp_bot}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l130 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l131 sig_type=std_logic lab=sn_bot}
C {devices/lab_pin.sym} 460 2080 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=MP20
L=0.15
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
C {devices/lab_pin.sym} 120 2330 0 1 {name=l133 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l134 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 120 2270 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 2300 0 1 {name=l136 sig_type=std_logic lab=vdda}
T {encoder and dac gating: standard logic sizes} 140 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2300 0 0 {name=MN20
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 2270 0 1 {name=l137 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l138 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 460 2330 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2300 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2300 0 0 {name=MP21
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 2330 0 1 {name=l141 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 760 2300 0 0 {name=l142 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 800 2270 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 2300 0 1 {name=l144 sig_type=std_logic lab=vdda}
T {b1 = h} 820 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2300 0 0 {name=MN21
L=0.15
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
C {devices/lab_pin.sym} 1140 2270 0 1 {name=l145 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1100 2300 0 0 {name=l146 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1140 2330 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 2300 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2520 0 0 {name=MP22
L=0.15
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
C {devices/lab_pin.sym} 120 2550 0 1 {name=l149 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 80 2520 0 0 {name=l150 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 120 2490 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 2520 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 440 2520 0 0 {name=MN22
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 2490 0 1 {name=l153 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 420 2520 0 0 {name=l154 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 460 2550 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2520 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 2520 0 0 {name=MP23
L=0.15
W=8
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
C {devices/lab_pin.sym} 800 2550 0 1 {name=l157 sig_type=std_logic lab=b0x}
C {devices/lab_pin.sym} 760 2520 0 0 {name=l158 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 800 2490 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 2520 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {b0 = nor(lb, h) = l and not h} 820 2560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2520 0 0 {name=MP24
L=0.15
W=8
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
C {devices/lab_pin.sym} 1140 2550 0 1 {name=l161 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1100 2520 0 0 {name=l162 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1140 2490 0 1 {name=l163 sig_type=std_logic lab=b0x}
C {devices/lab_pin.sym} 1140 2520 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2520 0 0 {name=MN23
L=0.15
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
C {devices/lab_pin.sym} 1480 2490 0 1 {name=l165 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1440 2520 0 0 {name=l166 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1480 2550 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 2520 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2520 0 0 {name=MN24
L=0.15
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
C {devices/lab_pin.sym} 1820 2490 0 1 {name=l169 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1780 2520 0 0 {name=l170 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1820 2550 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2520 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2740 0 0 {name=MP25
L=0.15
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
C {devices/lab_pin.sym} 120 2770 0 1 {name=l173 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 80 2740 0 0 {name=l174 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 120 2710 0 1 {name=l175 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 2740 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {upb = nand(pa, b1)} 140 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2740 0 0 {name=MP26
L=0.15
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
C {devices/lab_pin.sym} 460 2770 0 1 {name=l177 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 420 2740 0 0 {name=l178 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 460 2710 0 1 {name=l179 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 2740 0 1 {name=l180 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 2740 0 0 {name=MN25
L=0.15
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
C {devices/lab_pin.sym} 800 2710 0 1 {name=l181 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 760 2740 0 0 {name=l182 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 800 2770 0 1 {name=l183 sig_type=std_logic lab=ux}
C {devices/lab_pin.sym} 800 2740 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2740 0 0 {name=MN26
L=0.15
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
C {devices/lab_pin.sym} 1140 2710 0 1 {name=l185 sig_type=std_logic lab=ux}
C {devices/lab_pin.sym} 1100 2740 0 0 {name=l186 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1140 2770 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 2740 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2740 0 0 {name=MP27
L=0.15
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
C {devices/lab_pin.sym} 1480 2770 0 1 {name=l189 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1440 2740 0 0 {name=l190 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1480 2710 0 1 {name=l191 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 2740 0 1 {name=l192 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2740 0 0 {name=MN27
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2710 0 1 {name=l193 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1780 2740 0 0 {name=l194 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2740 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2960 0 0 {name=MP28
L=0.15
W=6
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
C {devices/lab_pin.sym} 120 2990 0 1 {name=l197 sig_type=std_logic lab=dx1}
C {devices/lab_pin.sym} 80 2960 0 0 {name=l198 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 2960 0 1 {name=l200 sig_type=std_logic lab=vdda}
T {dn = nor(pab, b1, b0)} 140 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2960 0 0 {name=MP29
L=0.15
W=6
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
C {devices/lab_pin.sym} 460 2990 0 1 {name=l201 sig_type=std_logic lab=dx2}
C {devices/lab_pin.sym} 420 2960 0 0 {name=l202 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 460 2930 0 1 {name=l203 sig_type=std_logic lab=dx1}
C {devices/lab_pin.sym} 460 2960 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 2960 0 0 {name=MP30
L=0.15
W=6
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
C {devices/lab_pin.sym} 800 2990 0 1 {name=l205 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 760 2960 0 0 {name=l206 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 800 2930 0 1 {name=l207 sig_type=std_logic lab=dx2}
C {devices/lab_pin.sym} 800 2960 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2960 0 0 {name=MN28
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 2930 0 1 {name=l209 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1100 2960 0 0 {name=l210 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 1140 2990 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 2960 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2960 0 0 {name=MN29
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 2930 0 1 {name=l213 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1440 2960 0 0 {name=l214 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1480 2990 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 2960 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2960 0 0 {name=MN30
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2930 0 1 {name=l217 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1780 2960 0 0 {name=l218 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1820 2990 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2960 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2140 2960 0 0 {name=MP31
L=0.15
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
C {devices/lab_pin.sym} 2160 2990 0 1 {name=l221 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2120 2960 0 0 {name=l222 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2160 2930 0 1 {name=l223 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2160 2960 0 1 {name=l224 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2480 2960 0 0 {name=MN31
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2500 2930 0 1 {name=l225 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2460 2960 0 0 {name=l226 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2500 2990 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 2960 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 3180 0 0 {name=MP32
L=0.15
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
C {devices/lab_pin.sym} 120 3210 0 1 {name=l229 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 80 3180 0 0 {name=l230 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 120 3150 0 1 {name=l231 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 120 3180 0 1 {name=l232 sig_type=std_logic lab=vdda}
T {zrb = nand(pa, b0)} 140 3220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3180 0 0 {name=MP33
L=0.15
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
C {devices/lab_pin.sym} 460 3210 0 1 {name=l233 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 420 3180 0 0 {name=l234 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 460 3150 0 1 {name=l235 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 3180 0 1 {name=l236 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 3180 0 0 {name=MN32
L=0.15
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
C {devices/lab_pin.sym} 800 3150 0 1 {name=l237 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 760 3180 0 0 {name=l238 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 800 3210 0 1 {name=l239 sig_type=std_logic lab=zx}
C {devices/lab_pin.sym} 800 3180 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3180 0 0 {name=MN33
L=0.15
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
C {devices/lab_pin.sym} 1140 3150 0 1 {name=l241 sig_type=std_logic lab=zx}
C {devices/lab_pin.sym} 1100 3180 0 0 {name=l242 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1140 3210 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 3180 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3180 0 0 {name=MP34
L=0.15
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
C {devices/lab_pin.sym} 1480 3210 0 1 {name=l245 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 1440 3180 0 0 {name=l246 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 1480 3150 0 1 {name=l247 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 3180 0 1 {name=l248 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3180 0 0 {name=MN34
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3150 0 1 {name=l249 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 1780 3180 0 0 {name=l250 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 1820 3210 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 3180 0 1 {name=l252 sig_type=std_logic lab=vss}
