v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=stage1}
C {devices/ipin.sym} 120 -300 0 0 {name=p2 lab=divided}
C {devices/ipin.sym} 240 -300 0 0 {name=p3 lab=half}
C {devices/ipin.sym} 720 -300 0 0 {name=p7 lab=rst_n}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=Mnb4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=b_qb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=half}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=b_q1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=Mnb5 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=b_q1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=b_y}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Mns L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=synced}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=b_qb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {static drive for the run to the edge latch, a nor with the start latch} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mps L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=synced_p}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Mpsa L=0.15 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l202 lab=armed_b}
C {devices/lab_pin.sym} 820 930 0 0 {name=l203 lab=synced_p}
C {devices/lab_pin.sym} 820 900 0 0 {name=l204 lab=vdd}
T {twice Mps, as it sits in series} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mnsa L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l205 lab=synced}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l206 lab=armed_b}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l208 lab=vss}
T {holds synced low until the start} 1250 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=Mpar L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l210 lab=rst_n}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l211 lab=a_qb}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l212 lab=vdd}
T {a_qb is dynamic while stage1 is held, so reset sets the low-count state} 1650 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mpr1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l214 lab=rst_n}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l215 lab=armed_b}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l216 lab=vdd}
T {start latch, cleared by reset and set by the first high count} 50 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=Mpr2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l218 lab=armed}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l219 lab=armed_p}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=Mpr3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l221 lab=armed_p}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l222 lab=b_qb}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l223 lab=armed_b}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Mnr1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l225 lab=armed_b}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l226 lab=b_qb}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l227 lab=armed_n}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=Mnr2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l229 lab=armed_b}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l230 lab=armed}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l231 lab=armed_n}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=Mnr3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l233 lab=armed_n}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l234 lab=rst_n}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mpi L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l238 lab=armed_b}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l239 lab=armed}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=Mni L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l241 lab=armed}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l242 lab=armed_b}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=Cw_synced_p m=1 value=1f}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l245 lab=synced_p}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l246 lab=vss}
T {local net} 450 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=Cw_armed_b m=1 value=1f}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l247 lab=armed_b}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l248 lab=vss}
T {local net} 50 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2700 0 0 {name=Cw_armed m=1 value=1f}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l249 lab=armed}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l250 lab=vss}
T {local net} 450 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2700 0 0 {name=Cw_armed_p m=1 value=1f}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l251 lab=armed_p}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l252 lab=vss}
T {local net} 850 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2700 0 0 {name=Cw_armed_n m=1 value=1f}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l253 lab=armed_n}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l254 lab=vss}
T {local net} 1250 2640 0 0 0.2 0.2 {}
