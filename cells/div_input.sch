v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 120 -300 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 240 -300 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 360 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccp model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=in_p}
T {18 fF in series with the gate leaves about 6 fF on the tank, bottom plate on the tank side} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=Rfp L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=ap}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=gp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=vss}
T {about 74 kohm, bias corner well below 1 GHz} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mnap L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l6 lab=ap}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=vss}
T {lvt for gain from a 0.3 V swing at the gate} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpap L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l11 lab=gp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l12 lab=ap}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l13 lab=vdd}
T {twice the nmos, self-bias lands near mid rail} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mnbp L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l14 lab=bp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=ap}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l17 lab=vss}
T {squares the edge, twice the first stage} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mpbp L=0.15 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=ap}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l20 lab=bp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l21 lab=vdd}
T {twice the nmos for equal edges} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Ccn model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 0 330 0 0 {name=l23 lab=in_n}
T {18 fF in series with the gate leaves about 6 fF on the tank, bottom plate on the tank side} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 300 0 0 {name=Rfn L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l24 lab=an}
C {devices/lab_pin.sym} 400 330 0 0 {name=l25 lab=gn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=vss}
T {about 74 kohm, bias corner well below 1 GHz} 450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mnan L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l27 lab=an}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 lab=gn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l30 lab=vss}
T {lvt for gain from a 0.3 V swing at the gate} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mpan L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l32 lab=gn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l33 lab=an}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l34 lab=vdd}
T {twice the nmos, self-bias lands near mid rail} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=Mnbn L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l35 lab=bn}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 lab=an}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l38 lab=vss}
T {squares the edge, twice the first stage} 1650 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=Mpbn L=0.15 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l40 lab=an}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l41 lab=bn}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l42 lab=vdd}
T {twice the nmos for equal edges} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mnlp L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 lab=bp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=bn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {weak cross-coupling holds the sides in antiphase} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mplp L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=bn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l49 lab=bp}
C {devices/lab_pin.sym} 420 600 0 0 {name=l50 lab=vdd}
T {weak, minimum size} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=Mnln L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l51 lab=bn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 lab=bp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 lab=vss}
T {weak, minimum size} 850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mpln L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l56 lab=bp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 lab=bn}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 lab=vdd}
T {weak, minimum size} 1250 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=Mno L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l60 lab=bn}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l62 lab=vss}
T {drives about 12 fF of divide-by-2 clock input} 1650 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=Mpo L=0.15 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l64 lab=bn}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l66 lab=vdd}
T {twice the nmos for equal edges} 2050 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=Cw_gp m=1 value=1f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l67 lab=gp}
C {devices/lab_pin.sym} 0 930 0 0 {name=l68 lab=vss}
T {local net} 50 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 900 0 0 {name=Cw_in_p m=1 value=2f}
C {devices/lab_pin.sym} 400 870 0 0 {name=l69 lab=in_p}
C {devices/lab_pin.sym} 400 930 0 0 {name=l70 lab=vss}
T {stub from the tank route} 450 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 900 0 0 {name=Cw_ap m=1 value=1f}
C {devices/lab_pin.sym} 800 870 0 0 {name=l71 lab=ap}
C {devices/lab_pin.sym} 800 930 0 0 {name=l72 lab=vss}
T {local net} 850 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_bp m=1 value=1f}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l73 lab=bp}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l74 lab=vss}
T {local net} 1250 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 900 0 0 {name=Cw_gn m=1 value=1f}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l75 lab=gn}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l76 lab=vss}
T {local net} 1650 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 900 0 0 {name=Cw_in_n m=1 value=2f}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l77 lab=in_n}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l78 lab=vss}
T {stub from the tank route} 2050 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_an m=1 value=1f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l79 lab=an}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l80 lab=vss}
T {local net} 50 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=Cw_bn m=1 value=1f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l81 lab=bn}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l82 lab=vss}
T {local net} 450 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=Cw_out m=1 value=3f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l83 lab=out}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l84 lab=vss}
T {short run to the divide-by-2} 850 1140 0 0 0.2 0.2 {}
