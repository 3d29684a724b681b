v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 120 -300 0 0 {name=p2 lab=out}
C {devices/opin.sym} 240 -300 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} 360 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp1 L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {standard vt, the lvt pmos minimum length of 0.35 is slower} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mp2 L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {wide series pair precharges x within half a cycle at 5.5 GHz} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mn1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {minimum, x only needs pulling low while clk is low} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mp3 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {precharges y during clk low} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mn2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=y1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {stacked evaluate, sets the rise delay of qb} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Mn3 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=y1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {stacked evaluate, as wide as Mn2} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mp4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {qb pull-up, the slow edge of the loop} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mn4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=q1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {stacked pull-down} 450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mn5 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=q1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {stacked pull-down, as wide as Mn4} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=Mn6 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=outb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {small for the dynamic qb, large enough for the edge latch clock} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=Mp6 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=outb}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
T {twice the nmos} 1650 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=Mn7 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=outb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
T {drives about 12 fF of first div16 stage} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mp7 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=outb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {twice the nmos} 50 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 600 0 0 {name=Cw_qb m=1 value=1f}
C {devices/lab_pin.sym} 400 570 0 0 {name=l53 lab=qb}
C {devices/lab_pin.sym} 400 630 0 0 {name=l54 lab=vss}
T {local net} 450 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 600 0 0 {name=Cw_x1 m=1 value=1f}
C {devices/lab_pin.sym} 800 570 0 0 {name=l55 lab=x1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l56 lab=vss}
T {local net} 850 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 600 0 0 {name=Cw_clk m=1 value=1f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l57 lab=clk}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l58 lab=vss}
T {local net} 1250 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 600 0 0 {name=Cw_x m=1 value=1f}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l59 lab=x}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l60 lab=vss}
T {local net} 1650 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=Cw_y m=1 value=1f}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l62 lab=vss}
T {local net} 2050 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=Cw_y1 m=1 value=1f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l63 lab=y1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l64 lab=vss}
T {local net} 50 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 900 0 0 {name=Cw_q1 m=1 value=1f}
C {devices/lab_pin.sym} 400 870 0 0 {name=l65 lab=q1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l66 lab=vss}
T {local net} 450 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 900 0 0 {name=Cw_outb m=1 value=1f}
C {devices/lab_pin.sym} 800 870 0 0 {name=l67 lab=outb}
C {devices/lab_pin.sym} 800 930 0 0 {name=l68 lab=vss}
T {short run to the edge latch} 850 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_out m=1 value=2f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l70 lab=vss}
T {short run to div16} 1250 840 0 0 0.2 0.2 {}
