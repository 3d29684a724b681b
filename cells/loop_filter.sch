v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 720 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 160 720 0 0 {name=p2 lab=preset}
C {devices/ipin.sym} 320 720 0 0 {name=p3 lab=vmid}
C {devices/iopin.sym} 480 720 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 640 720 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rzero W=1 L=13.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=c1_top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vdd}
T {4.65 kohm, placed over an n-well tied to vdd} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30.67 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=c1_top}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=vdd}
T {46 pF, 25 units, bottom plate on vdd} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l7 lab=vdd}
T {1.5 pF, bottom plate on vdd} 830 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPinv L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l9 lab=preset}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l10 lab=presetb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l11 lab=vdd}
T {drives the 40 um pmos switch} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNinv L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l12 lab=presetb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l13 lab=preset}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l15 lab=vss}
T {as MPinv} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNmain L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l16 lab=c1_top}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l17 lab=preset}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=vmid}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l19 lab=vss}
T {C1 is preset directly because charging it through Rzero alone takes 0.2 us a time constant} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPmain L=0.15 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l20 lab=c1_top}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l21 lab=presetb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l22 lab=vmid}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l23 lab=vdd}
T {about 100 ohm with MNmain, small beside the 2.5 kohm of vmid} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNctrl L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l24 lab=vctrl}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l25 lab=preset}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l26 lab=vmid}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l27 lab=vss}
T {minimum switch on vctrl, under 1 fF to vss} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPctrl L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l28 lab=vctrl}
C {devices/lab_pin.sym} -20 260 0 0 {name=l29 lab=presetb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l30 lab=vmid}
C {devices/lab_pin.sym} 20 260 0 0 {name=l31 lab=vdd}
T {as MNctrl, its junction goes to vdd} 40 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 260 0 0 {name=Cwpresetb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 230 0 0 {name=l32 lab=presetb}
C {devices/lab_pin.sym} 400 290 0 0 {name=l33 lab=vss}
T {local} 430 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 260 0 0 {name=Cwpreset m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 230 0 0 {name=l34 lab=preset}
C {devices/lab_pin.sym} 800 290 0 0 {name=l35 lab=vss}
T {route from the logic} 830 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 260 0 0 {name=Cwvmid m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l36 lab=vmid}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l37 lab=vss}
T {route from the bias block} 1230 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 260 0 0 {name=Cwc1_top m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l38 lab=c1_top}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l39 lab=vss}
T {strap across the C1 array} 1630 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 260 0 0 {name=Cwvctrl m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l40 lab=vctrl}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l41 lab=vss}
T {filter side of the vctrl route} 2030 200 0 0 0.2 0.2 {}
