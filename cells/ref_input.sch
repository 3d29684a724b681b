v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 120 -300 0 0 {name=p2 lab=out}
C {devices/opin.sym} 480 -300 0 0 {name=p5 lab=clock}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mp1r L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l402 lab=qb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l403 lab=x1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l404 lab=vdd}
T {prescaler copy, its clock-to-outb edge} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mp2r L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l405 lab=x1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l406 lab=out}
C {devices/lab_pin.sym} 420 930 0 0 {name=l407 lab=x}
C {devices/lab_pin.sym} 420 900 0 0 {name=l408 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=Mn1r L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l409 lab=x}
C {devices/lab_pin.sym} 780 900 0 0 {name=l410 lab=qb}
C {devices/lab_pin.sym} 820 930 0 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mp3r L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l413 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l414 lab=out}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l415 lab=y}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=Mn2r L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l417 lab=y}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l418 lab=x}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l419 lab=y1}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=Mn3r L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l421 lab=y1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l422 lab=out}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l423 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mp4r L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l425 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l426 lab=y}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l427 lab=qb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l428 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=Mn4r L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l429 lab=qb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l430 lab=out}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l431 lab=q1}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l432 lab=vss}
T {discharges qb on every reference edge} 450 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=Mn5r L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l433 lab=q1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l434 lab=y}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l435 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mpqr L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l437 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l438 lab=out}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l439 lab=qb}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l440 lab=vdd}
T {restores qb while the reference is low} 1250 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=Mn6r L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l441 lab=clock}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l442 lab=qb}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l443 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l444 lab=vss}
T {as the prescaler outb} 1650 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mp6r L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l445 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l446 lab=qb}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l447 lab=clock}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l448 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=Mn7r L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l449 lab=half}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l450 lab=clock}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l451 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l452 lab=vss}
T {loads clock as the prescaler output stage} 50 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mp7r L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l454 lab=clock}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l455 lab=half}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l456 lab=vdd}
C {devices/capa.sym} 800 1500 0 0 {name=Cw_qb m=1 value=1f}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l457 lab=qb}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l458 lab=vss}
T {local net} 850 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=Cw_x1 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l459 lab=x1}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l460 lab=vss}
T {local net} 1250 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1500 0 0 {name=Cw_x m=1 value=1f}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l461 lab=x}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l462 lab=vss}
T {local net} 1650 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1500 0 0 {name=Cw_y m=1 value=1f}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l463 lab=y}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l464 lab=vss}
T {local net} 2050 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw_half m=1 value=3f}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l465 lab=half}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l466 lab=vss}
T {as the prescaler} 50 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1800 0 0 {name=Cw_clock m=1 value=1f}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l467 lab=clock}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l468 lab=vss}
T {local net} 450 1740 0 0 0.2 0.2 {}
