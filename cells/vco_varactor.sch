v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccap model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p_a}
T {coupling, about 3.3 times the varactor maximum, large enough that Kvco stays near 125 MHz/V} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 340 0 0 0 {name=Cvap model=cap_var_lvt W=8.3 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l3 lab=gate_p_a}
C {devices/lab_pin.sym} 340 30 0 0 {name=l4 lab=vctrl}
C {devices/lab_pin.sym} 300 20 0 0 {name=l5 lab=vss}
T {segment a, gate on the tank side, well on vctrl. VM=2 counts twice in the kit netlist format, so this is four 8.3 x 0.5 um units} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 680 0 0 0 {name=Rap W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l6 lab=gate_p_a}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=vvar_a}
C {devices/lab_pin.sym} 660 0 0 0 {name=l8 lab=vss}
T {gate bias, about 100 k, far above the varactor reactance at 4 GHz} 620 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 0 0 0 {name=Cwap m=1 value=2f}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=gate_p_a}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 0 0 0 {name=Ccan model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l11 lab=tank_n}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l12 lab=gate_n_a}
C {sky130_fd_pr/cap_var_lvt.sym} 1700 0 0 0 {name=Cvan model=cap_var_lvt W=8.3 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l13 lab=gate_n_a}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 1660 20 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=Ran W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=gate_n_a}
C {devices/lab_pin.sym} 0 290 0 0 {name=l17 lab=vvar_a}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 340 260 0 0 {name=Cwan m=1 value=2f}
C {devices/lab_pin.sym} 340 230 0 0 {name=l19 lab=gate_n_a}
C {devices/lab_pin.sym} 340 290 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 680 260 0 0 {name=Cwa m=1 value=5f}
C {devices/lab_pin.sym} 680 230 0 0 {name=l21 lab=vvar_a}
C {devices/lab_pin.sym} 680 290 0 0 {name=l22 lab=vss}
T {bias line} 620 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 260 0 0 {name=Ccbp model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l23 lab=tank_p}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l24 lab=gate_p_b}
C {sky130_fd_pr/cap_var_lvt.sym} 1360 260 0 0 {name=Cvbp model=cap_var_lvt W=8.3 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l25 lab=gate_p_b}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l27 lab=vss}
T {segment b, gate on the tank side, well on vctrl} 1300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 260 0 0 {name=Rbp W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l28 lab=gate_p_b}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l29 lab=vvar_b}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cwbp m=1 value=2f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l31 lab=gate_p_b}
C {devices/lab_pin.sym} 0 550 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 520 0 0 {name=Ccbn model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=l33 lab=tank_n}
C {devices/lab_pin.sym} 340 550 0 0 {name=l34 lab=gate_n_b}
C {sky130_fd_pr/cap_var_lvt.sym} 680 520 0 0 {name=Cvbn model=cap_var_lvt W=8.3 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 680 490 0 0 {name=l35 lab=gate_n_b}
C {devices/lab_pin.sym} 680 550 0 0 {name=l36 lab=vctrl}
C {devices/lab_pin.sym} 640 540 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 520 0 0 {name=Rbn W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l38 lab=gate_n_b}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l39 lab=vvar_b}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 1360 520 0 0 {name=Cwbn m=1 value=2f}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l41 lab=gate_n_b}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1700 520 0 0 {name=Cwb m=1 value=5f}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l43 lab=vvar_b}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=Cccp model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l45 lab=tank_p}
C {devices/lab_pin.sym} 0 810 0 0 {name=l46 lab=gate_p_c}
C {sky130_fd_pr/cap_var_lvt.sym} 340 780 0 0 {name=Cvcp model=cap_var_lvt W=8.3 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 340 750 0 0 {name=l47 lab=gate_p_c}
C {devices/lab_pin.sym} 340 810 0 0 {name=l48 lab=vctrl}
C {devices/lab_pin.sym} 300 800 0 0 {name=l49 lab=vss}
T {segment c, gate on the tank side, well on vctrl} 280 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 680 780 0 0 {name=Rcp W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 750 0 0 {name=l50 lab=gate_p_c}
C {devices/lab_pin.sym} 680 810 0 0 {name=l51 lab=vvar_c}
C {devices/lab_pin.sym} 660 780 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 1020 780 0 0 {name=Cwcp m=1 value=2f}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l53 lab=gate_p_c}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 780 0 0 {name=Cccn model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 750 0 0 {name=l55 lab=tank_n}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l56 lab=gate_n_c}
C {sky130_fd_pr/cap_var_lvt.sym} 1700 780 0 0 {name=Cvcn model=cap_var_lvt W=8.3 L=0.5 VM=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l57 lab=gate_n_c}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l58 lab=vctrl}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1040 0 0 {name=Rcn W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l60 lab=gate_n_c}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l61 lab=vvar_c}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 340 1040 0 0 {name=Cwcn m=1 value=2f}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l63 lab=gate_n_c}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 680 1040 0 0 {name=Cwc m=1 value=5f}
C {devices/lab_pin.sym} 680 1010 0 0 {name=l65 lab=vvar_c}
C {devices/lab_pin.sym} 680 1070 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1020 1040 0 0 {name=Cw1 m=1 value=25f}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l67 lab=vctrl}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l68 lab=vss}
T {well to substrate junction and control line} 960 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 1040 0 0 {name=Cw2 m=1 value=8f}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l69 lab=tank_p}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1700 1040 0 0 {name=Cw3 m=1 value=8f}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l71 lab=tank_n}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l72 lab=vss}
C {devices/iopin.sym} 0 1600 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} 120 1600 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} 240 1600 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} 360 1600 0 0 {name=p4 lab=vvar_a}
C {devices/ipin.sym} 480 1600 0 0 {name=p5 lab=vvar_b}
C {devices/ipin.sym} 600 1600 0 0 {name=p6 lab=vvar_c}
C {devices/iopin.sym} 720 1600 0 0 {name=p7 lab=vss}
