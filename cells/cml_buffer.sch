v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -120 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 40 -90 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 140 -120 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 140 -90 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} 40 -60 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} 240 -120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 240 -90 0 0 {name=p7 lab=vss}
T {loads} 60 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 120 60 0 0 {name=R1
W=5.73
L=1.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 90 0 0 {name=l2 lab=out_n}
C {devices/lab_pin.sym} 100 60 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 60 0 0 {name=R2
W=5.73
L=1.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 320 90 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 300 60 0 0 {name=l6 lab=vss}
T {165 ohm, so 3 mA gives 0.5 V on each side
and 23 ps of delay into 175 fF} 360 40 0 0 0.2 0.2 {}
T {pair} 60 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M1 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l7 lab=out_n}
C {devices/lab_pin.sym} 80 200 0 0 {name=l8 lab=in_p}
C {devices/lab_pin.sym} 120 230 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 120 200 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l11 lab=out_p}
C {devices/lab_pin.sym} 280 200 0 0 {name=l12 lab=in_n}
C {devices/lab_pin.sym} 320 230 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l14 lab=vss}
T {smallest pair that steers the whole tail from a 0.3 V tank,
35 fF on each tank side, within 0.02% over 20 mV of vdd} 360 170 0 0 0.2 0.2 {}
T {tail} 60 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M3 L=1 W=4 nf=1 mult=75 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=vss}
T {3 mA from vtg, 75 units of W=4 L=1 against 100 in the oscillator tail} 260 340 0 0 0.2 0.2 {}
T {wire loads} 60 440 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 520 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 100 490 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 100 550 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 200 520 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 200 490 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 200 550 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 300 520 0 0 {name=Cw3 value=3f}
C {devices/lab_pin.sym} 300 490 0 0 {name=l25 lab=in_p}
C {devices/lab_pin.sym} 300 550 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 400 520 0 0 {name=Cw4 value=3f}
C {devices/lab_pin.sym} 400 490 0 0 {name=l27 lab=in_n}
C {devices/lab_pin.sym} 400 550 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 500 520 0 0 {name=Cw5 value=4f}
C {devices/lab_pin.sym} 500 490 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 500 550 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 600 520 0 0 {name=Cw6 value=2f}
C {devices/lab_pin.sym} 600 490 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 600 550 0 0 {name=l32 lab=vss}
T {local nets inside the cell, a few fF each} 100 580 0 0 0.2 0.2 {}
