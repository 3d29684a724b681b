* tinmere oscillator: coil, core, varactor and band bank on one tank

.subckt vco tank_p tank_n vctrl b0 b1 b2 b3 vtg vvar_a vvar_b vvar_c vsw en vdd vss
xcoil tank_p tank_n vdd vss coil
xcore tank_p tank_n vtg en vdd vss vco_core
xvaractor tank_p tank_n vctrl vvar_a vvar_b vvar_c vss vco_varactor
xbank tank_p tank_n b0 b1 b2 b3 vsw vss band_bank

* estimated wire loads
cw_tank_p tank_p vss 30f
cw_tank_n tank_n vss 30f
cw_vctrl vctrl vss 10f
.ends vco
