v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=stage1}
C {devices/ipin.sym} 120 -300 0 0 {name=p2 lab=divided}
C {devices/ipin.sym} 240 -300 0 0 {name=p3 lab=half}
C {devices/opin.sym} 360 -300 0 0 {name=p4 lab=synced}
C {devices/iopin.sym} 480 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpa1 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=divided}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a_x1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {resync on the first counter stage, four tank periods of setup} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpa2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=a_x1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=stage1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=a_x}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mna1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=a_x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=divided}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {minimum} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpa3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=a_y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {precharge} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mna2 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=a_y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=a_x}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=a_y1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Mna3 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=a_y1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=stage1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mpa4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=a_y}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=a_qb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mna4 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=a_qb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=stage1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=a_q1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mna5 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=a_q1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=a_y}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpb1 L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=a_qb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=b_x1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
T {as div2_tspc, short clock to output keeps setup at the latch} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mpb2 L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=b_x1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=half}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=b_x}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=Mnb1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=b_x}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=a_qb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mpb3 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=half}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=b_y}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=Mnb2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=b_y}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=b_x}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=b_y1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=Mnb3 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=b_y1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=half}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mpb4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=b_y}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=b_qb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=Mnb4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=b_qb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=half}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=b_q1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=Mnb5 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=b_q1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=b_y}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Mns L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=synced}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=b_qb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {static drive for the run to the edge latch} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mps L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=b_qb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=synced}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=vdd}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_a_x1 m=1 value=1f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l81 lab=a_x1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l82 lab=vss}
T {local net} 50 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=Cw_a_x m=1 value=1f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l83 lab=a_x}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l84 lab=vss}
T {local net} 450 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=Cw_a_y m=1 value=1f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l85 lab=a_y}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l86 lab=vss}
T {local net} 850 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw_a_y1 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l87 lab=a_y1}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l88 lab=vss}
T {local net} 1250 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw_a_qb m=1 value=1f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l89 lab=a_qb}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l90 lab=vss}
T {local net} 1650 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw_a_q1 m=1 value=1f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l91 lab=a_q1}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l92 lab=vss}
T {local net} 2050 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=Cw_b_x1 m=1 value=1f}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l93 lab=b_x1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l94 lab=vss}
T {local net} 50 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1500 0 0 {name=Cw_b_x m=1 value=1f}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l95 lab=b_x}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l96 lab=vss}
T {local net} 450 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1500 0 0 {name=Cw_b_y m=1 value=1f}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l97 lab=b_y}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l98 lab=vss}
T {local net} 850 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw_b_y1 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l99 lab=b_y1}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l100 lab=vss}
T {local net} 1250 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1500 0 0 {name=Cw_b_qb m=1 value=1f}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l101 lab=b_qb}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l102 lab=vss}
T {local net} 1650 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1500 0 0 {name=Cw_b_q1 m=1 value=1f}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l103 lab=b_q1}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l104 lab=vss}
T {local net} 2050 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_synced m=1 value=2f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l105 lab=synced}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l106 lab=vss}
T {run to the edge latch} 50 1740 0 0 0.2 0.2 {}
