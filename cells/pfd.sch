v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 2540 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 160 2540 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 320 2540 0 0 {name=p3 lab=up}
C {devices/opin.sym} 480 2540 0 0 {name=p4 lab=upb}
C {devices/opin.sym} 640 2540 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 800 2540 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} 960 2540 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1120 2540 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPref1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ref_stack}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {series pmos keeps reset and precharge from fighting} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPref2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ref_stack}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=ref_armed}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {arms the flop while the clock is low} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNref1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=ref_armed}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=reset}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {reset discharge, fast enough to end the pulse} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPref3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=ref_nand}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {nand of clock and armed node, widths doubled against delay mismatch} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPref4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ref_armed}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=ref_nand}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {as MPref3} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNref3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=ref_nand}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=ref_pull}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {stacked nmos, twice the inverter width} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNref4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 lab=ref_pull}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=ref_armed}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {as MNref3} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPref5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=ref_nand}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l31 lab=ref_pulse}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {pulse for the reset gate} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNref5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=ref_pulse}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=ref_nand}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPref6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l38 lab=ref_pulse}
C {devices/lab_pin.sym} 420 290 0 0 {name=l39 lab=ref_drive}
C {devices/lab_pin.sym} 420 260 0 0 {name=l40 lab=vdd}
T {predriver} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MNref6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l41 lab=ref_drive}
C {devices/lab_pin.sym} 780 260 0 0 {name=l42 lab=ref_pulse}
C {devices/lab_pin.sym} 820 290 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPref7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l46 lab=ref_drive}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l47 lab=up}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l48 lab=vdd}
T {drives the pump switch gates and the route} 1240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MNref7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l49 lab=up}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l50 lab=ref_drive}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MNref8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l53 lab=ref_pass}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l55 lab=ref_pulse}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l56 lab=vss}
T {always-on pass gate stands in for the extra inverter of the true output} 2040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=MPref8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l57 lab=ref_pass}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l59 lab=ref_pulse}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l60 lab=vdd}
T {as MNref8} 2440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=MPref9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l62 lab=ref_pass}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l63 lab=upb}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l64 lab=vdd}
T {as the true output driver} 2840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNref9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 lab=upb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=ref_pass}
C {devices/lab_pin.sym} 20 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 400 520 0 0 {name=Cwref_armed m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 490 0 0 {name=l69 lab=ref_armed}
C {devices/lab_pin.sym} 400 550 0 0 {name=l70 lab=vss}
T {local} 430 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 520 0 0 {name=Cwref_stack m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 490 0 0 {name=l71 lab=ref_stack}
C {devices/lab_pin.sym} 800 550 0 0 {name=l72 lab=vss}
T {local} 830 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 520 0 0 {name=Cwref_nand m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l73 lab=ref_nand}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l74 lab=vss}
T {local} 1230 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 520 0 0 {name=Cwref_pull m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l75 lab=ref_pull}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l76 lab=vss}
T {local} 1630 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 520 0 0 {name=Cwref_pulse m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l77 lab=ref_pulse}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l78 lab=vss}
T {local} 2030 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 520 0 0 {name=Cwref_drive m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 490 0 0 {name=l79 lab=ref_drive}
C {devices/lab_pin.sym} 2400 550 0 0 {name=l80 lab=vss}
T {local} 2430 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 520 0 0 {name=Cwref_pass m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 490 0 0 {name=l81 lab=ref_pass}
C {devices/lab_pin.sym} 2800 550 0 0 {name=l82 lab=vss}
T {local} 2830 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 780 0 0 {name=Cwup m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 750 0 0 {name=l83 lab=up}
C {devices/lab_pin.sym} 0 810 0 0 {name=l84 lab=vss}
T {route to the pump} 30 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 780 0 0 {name=Cwupb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 750 0 0 {name=l85 lab=upb}
C {devices/lab_pin.sym} 400 810 0 0 {name=l86 lab=vss}
T {route to the pump} 430 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 780 0 0 {name=Cwref m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 750 0 0 {name=l87 lab=ref}
C {devices/lab_pin.sym} 800 810 0 0 {name=l88 lab=vss}
T {input route} 830 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MPfb1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l90 lab=reset}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l91 lab=fb_stack}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l92 lab=vdd}
T {series pmos keeps reset and precharge from fighting} 1240 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=MPfb2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l93 lab=fb_stack}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l94 lab=fb}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l95 lab=fb_armed}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l96 lab=vdd}
T {arms the flop while the clock is low} 1640 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MNfb1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l97 lab=fb_armed}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l98 lab=reset}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l100 lab=vss}
T {reset discharge, fast enough to end the pulse} 2040 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=MPfb3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l102 lab=fb}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l103 lab=fb_nand}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l104 lab=vdd}
T {nand of clock and armed node, widths doubled against delay mismatch} 2440 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 780 0 0 {name=MPfb4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l106 lab=fb_armed}
C {devices/lab_pin.sym} 2820 810 0 0 {name=l107 lab=fb_nand}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l108 lab=vdd}
T {as MPfb3} 2840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNfb3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l109 lab=fb_nand}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l110 lab=fb}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l111 lab=fb_pull}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l112 lab=vss}
T {stacked nmos, twice the inverter width} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MNfb4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l113 lab=fb_pull}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l114 lab=fb_armed}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l116 lab=vss}
T {as MNfb3} 440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=MPfb5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l118 lab=fb_nand}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l119 lab=fb_pulse}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l120 lab=vdd}
T {pulse for the reset gate} 840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MNfb5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l121 lab=fb_pulse}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l122 lab=fb_nand}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MPfb6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l126 lab=fb_pulse}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l127 lab=fb_drive}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l128 lab=vdd}
T {predriver} 1640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=MNfb6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l129 lab=fb_drive}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l130 lab=fb_pulse}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2020 1040 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1040 0 0 {name=MPfb7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l134 lab=fb_drive}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l135 lab=dn}
C {devices/lab_pin.sym} 2420 1040 0 0 {name=l136 lab=vdd}
T {drives the pump switch gates and the route} 2440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1040 0 0 {name=MNfb7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1010 0 0 {name=l137 lab=dn}
C {devices/lab_pin.sym} 2780 1040 0 0 {name=l138 lab=fb_drive}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2820 1040 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNfb8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l141 lab=fb_pass}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l143 lab=fb_pulse}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l144 lab=vss}
T {always-on pass gate stands in for the extra inverter of the true output} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPfb8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l145 lab=fb_pass}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l147 lab=fb_pulse}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l148 lab=vdd}
T {as MNfb8} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPfb9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l150 lab=fb_pass}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l151 lab=dnb}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l152 lab=vdd}
T {as the true output driver} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNfb9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l153 lab=dnb}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l154 lab=fb_pass}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1600 1300 0 0 {name=Cwfb_armed m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1270 0 0 {name=l157 lab=fb_armed}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l158 lab=vss}
T {local} 1630 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1300 0 0 {name=Cwfb_stack m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l159 lab=fb_stack}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l160 lab=vss}
T {local} 2030 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1300 0 0 {name=Cwfb_nand m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l161 lab=fb_nand}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l162 lab=vss}
T {local} 2430 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1300 0 0 {name=Cwfb_pull m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 1270 0 0 {name=l163 lab=fb_pull}
C {devices/lab_pin.sym} 2800 1330 0 0 {name=l164 lab=vss}
T {local} 2830 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=Cwfb_pulse m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l165 lab=fb_pulse}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l166 lab=vss}
T {local} 30 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1560 0 0 {name=Cwfb_drive m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l167 lab=fb_drive}
C {devices/lab_pin.sym} 400 1590 0 0 {name=l168 lab=vss}
T {local} 430 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1560 0 0 {name=Cwfb_pass m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l169 lab=fb_pass}
C {devices/lab_pin.sym} 800 1590 0 0 {name=l170 lab=vss}
T {local} 830 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1560 0 0 {name=Cwdn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l171 lab=dn}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l172 lab=vss}
T {route to the pump} 1230 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1560 0 0 {name=Cwdnb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l173 lab=dnb}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l174 lab=vss}
T {route to the pump} 1630 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1560 0 0 {name=Cwfb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l175 lab=fb}
C {devices/lab_pin.sym} 2000 1590 0 0 {name=l176 lab=vss}
T {input route} 2030 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1560 0 0 {name=MPreset1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l178 lab=ref_pulse}
C {devices/lab_pin.sym} 2420 1590 0 0 {name=l179 lab=reset_nand}
C {devices/lab_pin.sym} 2420 1560 0 0 {name=l180 lab=vdd}
T {reset nand} 2440 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1560 0 0 {name=MPreset2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2780 1560 0 0 {name=l182 lab=fb_pulse}
C {devices/lab_pin.sym} 2820 1590 0 0 {name=l183 lab=reset_nand}
C {devices/lab_pin.sym} 2820 1560 0 0 {name=l184 lab=vdd}
T {as MPreset1} 2840 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNreset1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l185 lab=reset_nand}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l186 lab=ref_pulse}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l187 lab=reset_pull}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l188 lab=vss}
T {stacked nmos} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1820 0 0 {name=MNreset2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l189 lab=reset_pull}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l190 lab=fb_pulse}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l192 lab=vss}
T {as MNreset1} 440 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1820 0 0 {name=MPdelay1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1790 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l194 lab=reset_nand}
C {devices/lab_pin.sym} 820 1850 0 0 {name=l195 lab=reset_delay1}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l196 lab=vdd}
T {three stages set about 0.3 ns of overlap at tt, 0.4 ns slow} 840 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MNdelay1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l197 lab=reset_delay1}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l198 lab=reset_nand}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1820 0 0 {name=MPdelay2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1790 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l202 lab=reset_delay1}
C {devices/lab_pin.sym} 1620 1850 0 0 {name=l203 lab=reset_delay2}
C {devices/lab_pin.sym} 1620 1820 0 0 {name=l204 lab=vdd}
T {delay stage} 1640 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1820 0 0 {name=MNdelay2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 0 {name=l205 lab=reset_delay2}
C {devices/lab_pin.sym} 1980 1820 0 0 {name=l206 lab=reset_delay1}
C {devices/lab_pin.sym} 2020 1850 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2020 1820 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1820 0 0 {name=MPdelay3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1790 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l210 lab=reset_delay2}
C {devices/lab_pin.sym} 2420 1850 0 0 {name=l211 lab=reset}
C {devices/lab_pin.sym} 2420 1820 0 0 {name=l212 lab=vdd}
T {drives both armed nodes} 2440 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1820 0 0 {name=MNdelay3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1790 0 0 {name=l213 lab=reset}
C {devices/lab_pin.sym} 2780 1820 0 0 {name=l214 lab=reset_delay2}
C {devices/lab_pin.sym} 2820 1850 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2820 1820 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 0 2080 0 0 {name=Cwreset_nand m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l217 lab=reset_nand}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l218 lab=vss}
T {local} 30 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2080 0 0 {name=Cwreset_pull m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 2050 0 0 {name=l219 lab=reset_pull}
C {devices/lab_pin.sym} 400 2110 0 0 {name=l220 lab=vss}
T {local} 430 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2080 0 0 {name=Cwreset_delay1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2050 0 0 {name=l221 lab=reset_delay1}
C {devices/lab_pin.sym} 800 2110 0 0 {name=l222 lab=vss}
T {local} 830 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2080 0 0 {name=Cwreset_delay2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2050 0 0 {name=l223 lab=reset_delay2}
C {devices/lab_pin.sym} 1200 2110 0 0 {name=l224 lab=vss}
T {local} 1230 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2080 0 0 {name=Cwreset m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2050 0 0 {name=l225 lab=reset}
C {devices/lab_pin.sym} 1600 2110 0 0 {name=l226 lab=vss}
T {runs to both flops} 1630 2020 0 0 0.2 0.2 {}
