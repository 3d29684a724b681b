v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode at 20 uA. The tail is 200 times its width at equal L} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 360 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
T {shuts the mirrors off} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l9 lab=en_b}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 700 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l17 lab=fast_b}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l18 lab=fast}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l21 lab=fast_b}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=fast}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=R1 W=0.35 L=45 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 0 290 0 0 {name=l26 lab=vtg}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 lab=vss}
T {tail gate filter, 300 k against 0.8 pF and the tail gates, near 100 kHz} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 260 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l28 lab=vtg}
C {devices/lab_pin.sym} 340 290 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 660 260 0 0 {name=l31 lab=fast}
C {devices/lab_pin.sym} 700 290 0 0 {name=l32 lab=vtg}
C {devices/lab_pin.sym} 700 260 0 0 {name=l33 lab=vss}
T {bypass while fast} 620 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 260 0 0 {name=R2a W=0.35 L=5.25 model=res_xhigh_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l34 lab=raw_a}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l35 lab=chain}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l36 lab=vss}
T {divider from vdd sets the varactor stagger as fractions of vdd, so it tracks vmid over supply and poly corners. Four in parallel, about 90 uA, so that the bypassed filters charge within the fast phase} 960 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1360 260 0 0 {name=R2b W=0.35 L=2.93 model=res_xhigh_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l37 lab=raw_b}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l38 lab=raw_a}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 260 0 0 {name=R2c W=0.35 L=3.15 model=res_xhigh_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l40 lab=raw_c}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l41 lab=raw_b}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 520 0 0 {name=R2d W=0.35 L=2.18 model=res_xhigh_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 0 490 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 0 550 0 0 {name=l44 lab=raw_c}
C {devices/lab_pin.sym} -20 520 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 0 {name=l46 lab=chain}
C {devices/lab_pin.sym} 320 520 0 0 {name=l47 lab=en}
C {devices/lab_pin.sym} 360 550 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 360 520 0 0 {name=l49 lab=vss}
T {opens the divider while disabled} 280 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 520 0 0 {name=Cw_chain m=1 value=1f}
C {devices/lab_pin.sym} 680 490 0 0 {name=l50 lab=chain}
C {devices/lab_pin.sym} 680 550 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 520 0 0 {name=R3a W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l52 lab=raw_a}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l53 lab=vvar_a}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l54 lab=vss}
T {0.9 M and 1.6 pF to vdd, near 100 kHz with the varactor bias network} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 520 0 0 {name=C3a model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l55 lab=vvar_a}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=M9a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l57 lab=raw_a}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l58 lab=fast_b}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l59 lab=vvar_a}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l60 lab=vdd}
T {bypass while fast} 1640 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 780 0 0 {name=Cw_raw_a m=1 value=2f}
C {devices/lab_pin.sym} 0 750 0 0 {name=l61 lab=raw_a}
C {devices/lab_pin.sym} 0 810 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 340 780 0 0 {name=Cw_vvar_a m=1 value=10f}
C {devices/lab_pin.sym} 340 750 0 0 {name=l63 lab=vvar_a}
C {devices/lab_pin.sym} 340 810 0 0 {name=l64 lab=vss}
T {bias line to the varactor} 280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 680 780 0 0 {name=R3b W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 750 0 0 {name=l65 lab=raw_b}
C {devices/lab_pin.sym} 680 810 0 0 {name=l66 lab=vvar_b}
C {devices/lab_pin.sym} 660 780 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 780 0 0 {name=C3b model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l68 lab=vvar_b}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 780 0 0 {name=M9b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l70 lab=raw_b}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l71 lab=fast_b}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l72 lab=vvar_b}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l73 lab=vdd}
C {devices/capa.sym} 1700 780 0 0 {name=Cw_raw_b m=1 value=2f}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l74 lab=raw_b}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l75 lab=vss}
C {devices/capa.sym} 0 1040 0 0 {name=Cw_vvar_b m=1 value=10f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l76 lab=vvar_b}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 340 1040 0 0 {name=R3c W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l78 lab=raw_c}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l79 lab=vvar_c}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1040 0 0 {name=C3c model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l81 lab=vvar_c}
C {devices/lab_pin.sym} 680 1070 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1040 0 0 {name=M9c L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l83 lab=raw_c}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l84 lab=fast_b}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l85 lab=vvar_c}
C {devices/lab_pin.sym} 1040 1040 0 0 {name=l86 lab=vdd}
C {devices/capa.sym} 1360 1040 0 0 {name=Cw_raw_c m=1 value=2f}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l87 lab=raw_c}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 1700 1040 0 0 {name=Cw_vvar_c m=1 value=10f}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l89 lab=vvar_c}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l91 lab=mirror}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l92 lab=ibias}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l95 lab=mirror}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l96 lab=mirror}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 1300 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l99 lab=raw_sw}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l100 lab=mirror}
C {devices/lab_pin.sym} 700 1270 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l102 lab=vdd}
T {20 uA into the vsw reference} 620 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 1300 0 0 {name=R4 W=0.35 L=0.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l103 lab=raw_sw}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l105 lab=vss}
T {about 0.05 V, so vsw sits one follower threshold above vss. With 0.3 V here feedback_supply_jitter at slow rose to 1.98 ps} 960 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1360 1300 0 0 {name=R5 W=0.35 L=17.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l106 lab=raw_sw}
C {devices/lab_pin.sym} 1360 1330 0 0 {name=l107 lab=ref_sw}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l108 lab=vss}
T {100 k and 3.2 pF keep the drain capacitance of M12, which couples vdd into raw_sw, off the follower gate} 1300 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1300 0 0 {name=C5 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l109 lab=vsw}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l111 lab=raw_sw}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l112 lab=fast}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l113 lab=ref_sw}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l114 lab=vss}
T {bypass while fast} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 340 1560 0 0 {name=R6 W=1 L=2.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l116 lab=vmid}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l117 lab=vss}
T {vdd/2 divider, 2.5 k output resistance} 280 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 680 1560 0 0 {name=R7 W=1 L=2.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 1530 0 0 {name=l118 lab=vmid}
C {devices/lab_pin.sym} 680 1590 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1020 1560 0 0 {name=Cw_ibias m=1 value=5f}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l121 lab=ibias}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1360 1560 0 0 {name=Cw_en m=1 value=2f}
C {devices/lab_pin.sym} 1360 1530 0 0 {name=l123 lab=en}
C {devices/lab_pin.sym} 1360 1590 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1700 1560 0 0 {name=Cw_en_b m=1 value=1f}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l125 lab=en_b}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 0 1820 0 0 {name=Cw_fast m=1 value=2f}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l127 lab=fast}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 340 1820 0 0 {name=Cw_fast_b m=1 value=1f}
C {devices/lab_pin.sym} 340 1790 0 0 {name=l129 lab=fast_b}
C {devices/lab_pin.sym} 340 1850 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 680 1820 0 0 {name=Cw_vtg m=1 value=20f}
C {devices/lab_pin.sym} 680 1790 0 0 {name=l131 lab=vtg}
C {devices/lab_pin.sym} 680 1850 0 0 {name=l132 lab=vss}
T {long line to the core and buffer} 620 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1820 0 0 {name=Cw_mirror m=1 value=2f}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l133 lab=mirror}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 1360 1820 0 0 {name=Cw_raw_sw m=1 value=2f}
C {devices/lab_pin.sym} 1360 1790 0 0 {name=l135 lab=raw_sw}
C {devices/lab_pin.sym} 1360 1850 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1700 1820 0 0 {name=Cw_vsw m=1 value=20f}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l137 lab=vsw}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 0 2080 0 0 {name=Cw_vmid m=1 value=20f}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l139 lab=vmid}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l140 lab=vss}
C {devices/ipin.sym} 0 2380 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} 120 2380 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 240 2380 0 0 {name=p3 lab=fast}
C {devices/opin.sym} 360 2380 0 0 {name=p4 lab=vtg}
C {devices/opin.sym} 480 2380 0 0 {name=p5 lab=vvar_a}
C {devices/opin.sym} 600 2380 0 0 {name=p6 lab=vvar_b}
C {devices/opin.sym} 720 2380 0 0 {name=p7 lab=vvar_c}
C {devices/opin.sym} 840 2380 0 0 {name=p8 lab=vsw}
C {devices/opin.sym} 960 2380 0 0 {name=p9 lab=vmid}
C {devices/iopin.sym} 1080 2380 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 1200 2380 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2640 0 0 {name=C6 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l141 lab=ref_sw}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 2640 0 0 {name=M14 L=0.5 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2610 0 0 {name=l143 lab=vsw}
C {devices/lab_pin.sym} 320 2640 0 0 {name=l144 lab=ref_sw}
C {devices/lab_pin.sym} 360 2670 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 360 2640 0 0 {name=l146 lab=vsw}
T {vsw follower. Its threshold tracks the release PMOS of the band bank, which then sees ref_sw as overdrive at every corner. 1/gm and the capacitance on vsw hold the off units' MIM current from the tank} 280 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2640 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2610 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 660 2640 0 0 {name=l148 lab=en_b}
C {devices/lab_pin.sym} 700 2670 0 0 {name=l149 lab=top}
C {devices/lab_pin.sym} 700 2640 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 2640 0 0 {name=R8 W=0.35 L=1.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 2610 0 0 {name=l151 lab=top}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l152 lab=vsw}
C {devices/lab_pin.sym} 1000 2640 0 0 {name=l153 lab=vss}
T {follower load, about 80 uA at tt. A resistor, not a mirror, because with a current source on vsw the operating point lands on a false solution with the bank's pull nodes hundreds of volts off} 960 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2640 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2610 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1340 2640 0 0 {name=l155 lab=fast_b}
C {devices/lab_pin.sym} 1380 2670 0 0 {name=l156 lab=vsw}
C {devices/lab_pin.sym} 1380 2640 0 0 {name=l157 lab=vdd}
T {charging leg while fast. vsw overshoots to the follower's level at about 0.3 mA and the follower pulls it back within 0.5 us} 1300 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2640 0 0 {name=M17 L=4 W=5 nf=1 mult=500 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2610 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1680 2640 0 0 {name=l159 lab=vsw}
C {devices/lab_pin.sym} 1720 2670 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1720 2640 0 0 {name=l161 lab=vss}
T {MOS capacitor, about 80 pF, placed under C5} 1640 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=M18a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l162 lab=vvar_a}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l163 lab=fast}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l164 lab=raw_a}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l165 lab=vss}
T {NMOS halves of the fast bypasses. The PMOS alone turns off near 1 V and left vvar_a 40 mV high at the first count window} -60 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2900 0 0 {name=M18b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2870 0 0 {name=l166 lab=vvar_b}
C {devices/lab_pin.sym} 320 2900 0 0 {name=l167 lab=fast}
C {devices/lab_pin.sym} 360 2930 0 0 {name=l168 lab=raw_b}
C {devices/lab_pin.sym} 360 2900 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 2900 0 0 {name=M18c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l170 lab=vvar_c}
C {devices/lab_pin.sym} 660 2900 0 0 {name=l171 lab=fast}
C {devices/lab_pin.sym} 700 2930 0 0 {name=l172 lab=raw_c}
C {devices/lab_pin.sym} 700 2900 0 0 {name=l173 lab=vss}
C {devices/capa.sym} 1020 2900 0 0 {name=Cw_ref_sw m=1 value=2f}
C {devices/lab_pin.sym} 1020 2870 0 0 {name=l174 lab=ref_sw}
C {devices/lab_pin.sym} 1020 2930 0 0 {name=l175 lab=vss}
C {devices/capa.sym} 1360 2900 0 0 {name=Cw_top m=1 value=1f}
C {devices/lab_pin.sym} 1360 2870 0 0 {name=l176 lab=top}
C {devices/lab_pin.sym} 1360 2930 0 0 {name=l177 lab=vss}
