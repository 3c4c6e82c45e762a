* balanced stage-1 core: four units of 207.6 fF per capacitor, 10 fF from each summing node to vss
.subckt stage1 vinp vinn resp resn vcm vrefp vrefn th tl ib b1 b0 ps psb pse pseb pa pab cclk vdda vss
X0 sump sp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 sump sp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 sump sp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sump sp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 sump fp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sump fp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 sump fp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 sump fp_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 xota/yp sumn xota/tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 as=1.74 pd=12.58 ps=12.58 w=6 l=0.18 m=4
X17 xota/yn sump xota/tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 as=1.74 pd=12.58 ps=12.58 w=6 l=0.18 m=4
C0 sump vss 10f
C1 vss sumn 10f
.ends
