v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} 120 -300 0 0 {name=p2 lab=data}
C {devices/opin.sym} 240 -300 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 360 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mnk1 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=k1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clock}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {light first stage, the prescaler outb also drives its own output stage} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpk1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clock}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=k1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mnk2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=k2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=k1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpk2 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=k1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=k2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mnk3 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=clock_late_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=k2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mpk3 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=k2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=clock_late_b}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mnk4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=clock_late}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=clock_late_b}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {drives the gate} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mpk4 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=clock_late_b}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=clock_late}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Mpl1 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=data}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 lab=l_p}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 lab=vdd}
T {clocked inverter} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mpl2 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 lab=l_p}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=k2}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 lab=latched}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=vdd}
T {open from the falling half-rate edge, so the count passes long before the gate opens} 1250 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mnl2 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l89 lab=latched}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=clock_late_b}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l91 lab=l_n}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mnl1 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 lab=l_n}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=data}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mne L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=enable}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=latched}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mpe L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=latched}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=enable}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Mng1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 lab=set_n}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=clock_late}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 lab=g_mid}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=vss}
T {clock input on top of the stack for the fast edge} 850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mng2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 lab=g_mid}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=enable}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mpg1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=clock_late}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l115 lab=set_n}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mpg2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=enable}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l119 lab=set_n}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mns1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 lab=q}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=set_n}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 lab=s_mid}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 lab=vss}
T {set side of the latch} 50 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Mns2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l125 lab=s_mid}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 lab=qb}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Mps1 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 lab=set_n}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l131 lab=q}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l132 lab=vdd}
T {carries the timed edge} 850 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mps2 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 lab=qb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l135 lab=q}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vdd}
T {holds q high} 1250 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Mnc1 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l137 lab=qb}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l138 lab=clear_n}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l139 lab=c_mid}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l140 lab=vss}
T {clear side} 1650 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Mnc2 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l141 lab=c_mid}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l142 lab=q}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mpc1 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 lab=clear_n}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l147 lab=qb}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Mpc2 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l151 lab=qb}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=Mnd1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l153 lab=drive}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l154 lab=q}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l156 lab=vss}
T {predriver} 850 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=Mpd1 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l158 lab=q}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l159 lab=drive}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Mnd2 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l161 lab=out}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l162 lab=drive}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l164 lab=vss}
T {drives the phase detector input and its route} 1650 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=Mpd2 L=0.15 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l166 lab=drive}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l167 lab=out}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l168 lab=vdd}
C {devices/capa.sym} 0 2100 0 0 {name=Cw_k1 m=1 value=1f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l169 lab=k1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l170 lab=vss}
T {local net} 50 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2100 0 0 {name=Cw_k2 m=1 value=1f}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l171 lab=k2}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l172 lab=vss}
T {local net} 450 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2400 0 0 {name=Cw_clock_late_b m=1 value=1f}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l185 lab=clock_late_b}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l186 lab=vss}
T {local net} 850 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2400 0 0 {name=Cw_clock_late m=1 value=1f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l187 lab=clock_late}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l188 lab=vss}
T {local net} 1250 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2400 0 0 {name=Cw_l_p m=1 value=1f}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l189 lab=l_p}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l190 lab=vss}
T {local net} 1650 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2400 0 0 {name=Cw_latched m=1 value=1f}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l191 lab=latched}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l192 lab=vss}
T {local net} 2050 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=Cw_l_n m=1 value=1f}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l193 lab=l_n}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l194 lab=vss}
T {local net} 50 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2700 0 0 {name=Cw_enable m=1 value=1f}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l195 lab=enable}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l196 lab=vss}
T {local net} 450 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2700 0 0 {name=Cw_set_n m=1 value=1f}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l197 lab=set_n}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l198 lab=vss}
T {local net} 850 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2700 0 0 {name=Cw_g_mid m=1 value=1f}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l199 lab=g_mid}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l200 lab=vss}
T {local net} 1250 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2700 0 0 {name=Cw_q m=1 value=1f}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l201 lab=q}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l202 lab=vss}
T {local net} 1650 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2700 0 0 {name=Cw_s_mid m=1 value=1f}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l203 lab=s_mid}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l204 lab=vss}
T {local net} 2050 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cw_qb m=1 value=1f}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l205 lab=qb}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l206 lab=vss}
T {local net} 50 2940 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 3000 0 0 {name=Cw_c_mid m=1 value=1f}
C {devices/lab_pin.sym} 400 2970 0 0 {name=l207 lab=c_mid}
C {devices/lab_pin.sym} 400 3030 0 0 {name=l208 lab=vss}
T {local net} 450 2940 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 3000 0 0 {name=Cw_drive m=1 value=1f}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l209 lab=drive}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l210 lab=vss}
T {local net} 850 2940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3000 0 0 {name=Cw_out m=1 value=2f}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l211 lab=out}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l212 lab=vss}
T {output stub} 1250 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=Mpm1 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l301 lab=data}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l302 lab=m_p}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l303 lab=vdd}
T {clear sample, open while the clock is high, when the count is long settled} 50 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=Mpm2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 0 0 {name=l304 lab=m_p}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l305 lab=k1}
C {devices/lab_pin.sym} 420 3330 0 0 {name=l306 lab=sampled}
C {devices/lab_pin.sym} 420 3300 0 0 {name=l307 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=Mnm2 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3270 0 0 {name=l308 lab=sampled}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l309 lab=k2}
C {devices/lab_pin.sym} 820 3330 0 0 {name=l310 lab=m_n}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=Mnm1 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l312 lab=m_n}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l313 lab=data}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=Mnr1 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l316 lab=clear_n}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l317 lab=clock_late_b}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l318 lab=r_mid}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l319 lab=vss}
T {clear gate, open while the clock is low, so q falls on a clock edge in both paths} 50 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=Mnr2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l320 lab=r_mid}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l321 lab=sampled}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=Mpr1 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l325 lab=clock_late_b}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l326 lab=clear_n}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l327 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=Mpr2 L=0.15 W=0.65 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l329 lab=sampled}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l330 lab=clear_n}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l331 lab=vdd}
C {devices/capa.sym} 1600 3300 0 0 {name=Cw_m_p m=1 value=1f}
C {devices/lab_pin.sym} 1600 3270 0 0 {name=l332 lab=m_p}
C {devices/lab_pin.sym} 1600 3330 0 0 {name=l333 lab=vss}
T {local net} 1650 3240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 3300 0 0 {name=Cw_sampled m=1 value=1f}
C {devices/lab_pin.sym} 2000 3270 0 0 {name=l334 lab=sampled}
C {devices/lab_pin.sym} 2000 3330 0 0 {name=l335 lab=vss}
T {local net} 2050 3240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3600 0 0 {name=Cw_m_n m=1 value=1f}
C {devices/lab_pin.sym} 1600 3570 0 0 {name=l336 lab=m_n}
C {devices/lab_pin.sym} 1600 3630 0 0 {name=l337 lab=vss}
T {local net} 1650 3540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 3600 0 0 {name=Cw_clear_n m=1 value=1f}
C {devices/lab_pin.sym} 2000 3570 0 0 {name=l338 lab=clear_n}
C {devices/lab_pin.sym} 2000 3630 0 0 {name=l339 lab=vss}
T {local net} 2050 3540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3900 0 0 {name=Cw_r_mid m=1 value=1f}
C {devices/lab_pin.sym} 0 3870 0 0 {name=l340 lab=r_mid}
C {devices/lab_pin.sym} 0 3930 0 0 {name=l341 lab=vss}
T {local net} 50 3840 0 0 0.2 0.2 {}
