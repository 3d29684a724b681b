v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=source}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=source}
T {pair, gm 15.7 mS per side at ss 125 C against 6.6 mS of coil loss at Q 10. p-well on the common source} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 lab=tank_n}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=tank_p}
C {devices/lab_pin.sym} 360 30 0 0 {name=l7 lab=source}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 lab=source}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3 L=1 W=4 nf=1 mult=100 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l9 lab=source}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 700 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 lab=vss}
T {tail, nfet_01v8 W=4 L=1 nf=1 mult=100 gives 4 mA at tt from vtg (200 times the bias diode)} 620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l15 lab=vtg}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l16 lab=vss}
T {passes vtg while enabled} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=vss}
T {holds the tail off} 1300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 lab=en_b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
C {devices/capa.sym} 340 260 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 340 230 0 0 {name=l29 lab=tank_p}
C {devices/lab_pin.sym} 340 290 0 0 {name=l30 lab=vss}
T {pair drain to tank rail} 280 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 260 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 680 230 0 0 {name=l31 lab=tank_n}
C {devices/lab_pin.sym} 680 290 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1020 260 0 0 {name=Cw3 m=1 value=8f}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l33 lab=source}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l34 lab=vss}
T {common source strap} 960 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 260 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 1700 260 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l37 lab=vtg}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cw6 m=1 value=2f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 0 550 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 340 520 0 0 {name=Cw7 m=1 value=1f}
C {devices/lab_pin.sym} 340 490 0 0 {name=l41 lab=en_b}
C {devices/lab_pin.sym} 340 550 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 680 520 0 0 {name=Cw8 m=1 value=60f}
C {devices/lab_pin.sym} 680 490 0 0 {name=l43 lab=source}
C {devices/lab_pin.sym} 680 550 0 0 {name=l44 lab=vdd}
T {p-well to deep n-well junction, 170 um2 at 0.9 V reverse, held as a fixed capacitor because the kit diode's near-zero series resistance stalls the transient} 620 580 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 820 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} 120 820 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} 240 820 0 0 {name=p3 lab=vtg}
C {devices/ipin.sym} 360 820 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 480 820 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 820 0 0 {name=p6 lab=vss}
