v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 120 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 240 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 360 -300 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn0 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=r0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small input, light load on the reference pin} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mp0 L=0.15 W=1.3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=r0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mn1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=r1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=r0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {the last three stages copy the divider input chain} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mp1 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=r0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=r1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mn2 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=r2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=r1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mp2 L=0.15 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=r1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=r2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mn3 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=r2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {as the divider input output stage} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mp3 L=0.15 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=r2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mnd L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {dummy gates load the chain as the prescaler loads the divider input} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpd L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
C {devices/capa.sym} 0 600 0 0 {name=Cw_r0 m=1 value=1f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=r0}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=vss}
T {local net} 50 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 600 0 0 {name=Cw_r1 m=1 value=1f}
C {devices/lab_pin.sym} 400 570 0 0 {name=l43 lab=r1}
C {devices/lab_pin.sym} 400 630 0 0 {name=l44 lab=vss}
T {local net} 450 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 600 0 0 {name=Cw_r2 m=1 value=1f}
C {devices/lab_pin.sym} 800 570 0 0 {name=l45 lab=r2}
C {devices/lab_pin.sym} 800 630 0 0 {name=l46 lab=vss}
T {local net} 850 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 600 0 0 {name=Cw_out m=1 value=3f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l48 lab=vss}
T {short run to the edge latch} 1250 540 0 0 0.2 0.2 {}
