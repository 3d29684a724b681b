v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp0 model=cap_mim_m3_1 W=6.05 L=6.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=inner_p0}
T {unit step about 56 fF (on minus off) at tt, sized for 35% band overlap at the slow corner, where the MIM runs 15% high and the varactor swing is smallest} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=Cn0 model=cap_mim_m3_1 W=6.05 L=6.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l3 lab=tank_n}
C {devices/lab_pin.sym} 340 30 0 0 {name=l4 lab=inner_n0}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=Ms0 L=0.15 W=34 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l5 lab=inner_p0}
C {devices/lab_pin.sym} 660 0 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 700 30 0 0 {name=l7 lab=inner_n0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 lab=vss}
T {series switch, on-state Q about 35 against off capacitance} 620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=Mp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=inner_p0}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=b0}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=vss}
T {inner node to vss when on} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=Mn0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l13 lab=inner_n0}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 lab=b0}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=Mup0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l17 lab=inner_p0}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l18 lab=b0}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l19 lab=pull_p0}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l20 lab=vsw}
T {releases the inner node to vsw when off. n-well on vsw because the bank has no vdd port} 1640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mun0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 lab=inner_n0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=pull_n0}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vsw}
C {sky130_fd_pr/res_xhigh_po.sym} 340 260 0 0 {name=Rp0 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 230 0 0 {name=l25 lab=pull_p0}
C {devices/lab_pin.sym} 340 290 0 0 {name=l26 lab=vsw}
C {devices/lab_pin.sym} 320 260 0 0 {name=l27 lab=vss}
T {pull to vsw, a few k with the PMOS, strong enough to recharge an opened node against the rectified junction current within 10 ns} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 680 260 0 0 {name=Rn0 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 230 0 0 {name=l28 lab=pull_n0}
C {devices/lab_pin.sym} 680 290 0 0 {name=l29 lab=vsw}
C {devices/lab_pin.sym} 660 260 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 1020 260 0 0 {name=Cw_inner_p0 m=1 value=2f}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l31 lab=inner_p0}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1360 260 0 0 {name=Cw_inner_n0 m=1 value=2f}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l33 lab=inner_n0}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 1700 260 0 0 {name=Cw_pull_p0 m=1 value=1f}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l35 lab=pull_p0}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cw_pull_n0 m=1 value=1f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l37 lab=pull_n0}
C {devices/lab_pin.sym} 0 550 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 340 520 0 0 {name=Cw_b0 m=1 value=5f}
C {devices/lab_pin.sym} 340 490 0 0 {name=l39 lab=b0}
C {devices/lab_pin.sym} 340 550 0 0 {name=l40 lab=vss}
T {bit line from the logic} 280 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 520 0 0 {name=Cp1 model=cap_mim_m3_1 W=6.05 L=6.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 680 490 0 0 {name=l41 lab=tank_p}
C {devices/lab_pin.sym} 680 550 0 0 {name=l42 lab=inner_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 520 0 0 {name=Cn1 model=cap_mim_m3_1 W=6.05 L=6.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l43 lab=tank_n}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l44 lab=inner_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=Ms1 L=0.15 W=34 nf=10 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l45 lab=inner_p1}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l47 lab=inner_n1}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=Mp1 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l49 lab=inner_p1}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mn1 L=0.15 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l53 lab=inner_n1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=Mup1 L=0.15 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 0 {name=l57 lab=inner_p1}
C {devices/lab_pin.sym} 320 780 0 0 {name=l58 lab=b1}
C {devices/lab_pin.sym} 360 750 0 0 {name=l59 lab=pull_p1}
C {devices/lab_pin.sym} 360 780 0 0 {name=l60 lab=vsw}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=Mun1 L=0.15 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 0 {name=l61 lab=inner_n1}
C {devices/lab_pin.sym} 660 780 0 0 {name=l62 lab=b1}
C {devices/lab_pin.sym} 700 750 0 0 {name=l63 lab=pull_n1}
C {devices/lab_pin.sym} 700 780 0 0 {name=l64 lab=vsw}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 780 0 0 {name=Rp1 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l65 lab=pull_p1}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l66 lab=vsw}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1360 780 0 0 {name=Rn1 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l68 lab=pull_n1}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l69 lab=vsw}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1700 780 0 0 {name=Cw_inner_p1 m=1 value=4f}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l71 lab=inner_p1}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 0 1040 0 0 {name=Cw_inner_n1 m=1 value=4f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l73 lab=inner_n1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 340 1040 0 0 {name=Cw_pull_p1 m=1 value=1f}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l75 lab=pull_p1}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 680 1040 0 0 {name=Cw_pull_n1 m=1 value=1f}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l77 lab=pull_n1}
C {devices/lab_pin.sym} 680 1070 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1020 1040 0 0 {name=Cw_b1 m=1 value=5f}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l79 lab=b1}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1040 0 0 {name=Cp2 model=cap_mim_m3_1 W=6.05 L=6.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l81 lab=tank_p}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l82 lab=inner_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1040 0 0 {name=Cn2 model=cap_mim_m3_1 W=6.05 L=6.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l83 lab=tank_n}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l84 lab=inner_n2}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Ms2 L=0.15 W=34 nf=10 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l85 lab=inner_p2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l87 lab=inner_n2}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1300 0 0 {name=Mp2 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l89 lab=inner_p2}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=Mn2 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l93 lab=inner_n2}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l94 lab=b2}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1300 0 0 {name=Mup2 L=0.15 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1330 0 0 {name=l97 lab=inner_p2}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l98 lab=b2}
C {devices/lab_pin.sym} 1040 1270 0 0 {name=l99 lab=pull_p2}
C {devices/lab_pin.sym} 1040 1300 0 0 {name=l100 lab=vsw}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1300 0 0 {name=Mun2 L=0.15 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1330 0 0 {name=l101 lab=inner_n2}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l102 lab=b2}
C {devices/lab_pin.sym} 1380 1270 0 0 {name=l103 lab=pull_n2}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l104 lab=vsw}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 1300 0 0 {name=Rp2 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l105 lab=pull_p2}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l106 lab=vsw}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1560 0 0 {name=Rn2 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l108 lab=pull_n2}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l109 lab=vsw}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 340 1560 0 0 {name=Cw_inner_p2 m=1 value=8f}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l111 lab=inner_p2}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 680 1560 0 0 {name=Cw_inner_n2 m=1 value=8f}
C {devices/lab_pin.sym} 680 1530 0 0 {name=l113 lab=inner_n2}
C {devices/lab_pin.sym} 680 1590 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1020 1560 0 0 {name=Cw_pull_p2 m=1 value=1f}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l115 lab=pull_p2}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1360 1560 0 0 {name=Cw_pull_n2 m=1 value=1f}
C {devices/lab_pin.sym} 1360 1530 0 0 {name=l117 lab=pull_n2}
C {devices/lab_pin.sym} 1360 1590 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1700 1560 0 0 {name=Cw_b2 m=1 value=5f}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l119 lab=b2}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=Cp3 model=cap_mim_m3_1 W=6.05 L=6.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l121 lab=tank_p}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l122 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1820 0 0 {name=Cn3 model=cap_mim_m3_1 W=6.05 L=6.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1790 0 0 {name=l123 lab=tank_n}
C {devices/lab_pin.sym} 340 1850 0 0 {name=l124 lab=inner_n3}
C {sky130_fd_pr/nfet_01v8.sym} 680 1820 0 0 {name=Ms3 L=0.15 W=34 nf=10 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1790 0 0 {name=l125 lab=inner_p3}
C {devices/lab_pin.sym} 660 1820 0 0 {name=l126 lab=b3}
C {devices/lab_pin.sym} 700 1850 0 0 {name=l127 lab=inner_n3}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1820 0 0 {name=Mp3 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l129 lab=inner_p3}
C {devices/lab_pin.sym} 1000 1820 0 0 {name=l130 lab=b3}
C {devices/lab_pin.sym} 1040 1850 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1040 1820 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1820 0 0 {name=Mn3 L=0.15 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1790 0 0 {name=l133 lab=inner_n3}
C {devices/lab_pin.sym} 1340 1820 0 0 {name=l134 lab=b3}
C {devices/lab_pin.sym} 1380 1850 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1820 0 0 {name=Mup3 L=0.15 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1850 0 0 {name=l137 lab=inner_p3}
C {devices/lab_pin.sym} 1680 1820 0 0 {name=l138 lab=b3}
C {devices/lab_pin.sym} 1720 1790 0 0 {name=l139 lab=pull_p3}
C {devices/lab_pin.sym} 1720 1820 0 0 {name=l140 lab=vsw}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=Mun3 L=0.15 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l141 lab=inner_n3}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l142 lab=b3}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l143 lab=pull_n3}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l144 lab=vsw}
C {sky130_fd_pr/res_xhigh_po.sym} 340 2080 0 0 {name=Rp3 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 340 2050 0 0 {name=l145 lab=pull_p3}
C {devices/lab_pin.sym} 340 2110 0 0 {name=l146 lab=vsw}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 680 2080 0 0 {name=Rn3 W=0.35 L=0.5 model=res_xhigh_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 680 2050 0 0 {name=l148 lab=pull_n3}
C {devices/lab_pin.sym} 680 2110 0 0 {name=l149 lab=vsw}
C {devices/lab_pin.sym} 660 2080 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 1020 2080 0 0 {name=Cw_inner_p3 m=1 value=16f}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l151 lab=inner_p3}
C {devices/lab_pin.sym} 1020 2110 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 1360 2080 0 0 {name=Cw_inner_n3 m=1 value=16f}
C {devices/lab_pin.sym} 1360 2050 0 0 {name=l153 lab=inner_n3}
C {devices/lab_pin.sym} 1360 2110 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 1700 2080 0 0 {name=Cw_pull_p3 m=1 value=1f}
C {devices/lab_pin.sym} 1700 2050 0 0 {name=l155 lab=pull_p3}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 0 2340 0 0 {name=Cw_pull_n3 m=1 value=1f}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l157 lab=pull_n3}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 340 2340 0 0 {name=Cw_b3 m=1 value=5f}
C {devices/lab_pin.sym} 340 2310 0 0 {name=l159 lab=b3}
C {devices/lab_pin.sym} 340 2370 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 2340 0 0 {name=Cf model=cap_mim_m3_1 W=19.0 L=19.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 2310 0 0 {name=l161 lab=tank_p}
C {devices/lab_pin.sym} 680 2370 0 0 {name=l162 lab=tank_n}
T {fixed differential MIM, sets code 0 near 4.37 GHz at tt so that the slow ceiling and the fast floor clear the lock window by similar margins} 620 2400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 2340 0 0 {name=Cw1 m=1 value=15f}
C {devices/lab_pin.sym} 1020 2310 0 0 {name=l163 lab=tank_p}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l164 lab=vss}
T {bank rails} 960 2400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 2340 0 0 {name=Cw2 m=1 value=15f}
C {devices/lab_pin.sym} 1360 2310 0 0 {name=l165 lab=tank_n}
C {devices/lab_pin.sym} 1360 2370 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 1700 2340 0 0 {name=Cw3 m=1 value=10f}
C {devices/lab_pin.sym} 1700 2310 0 0 {name=l167 lab=vsw}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l168 lab=vss}
C {devices/iopin.sym} 0 2900 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} 120 2900 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} 240 2900 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} 360 2900 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} 480 2900 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} 600 2900 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} 720 2900 0 0 {name=p7 lab=vsw}
C {devices/iopin.sym} 840 2900 0 0 {name=p8 lab=vss}
