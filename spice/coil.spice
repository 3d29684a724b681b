* tank coil, pi model

* Octagonal symmetric coil on met5 (1.26 um thick), 2 turns, 202 um outer,
* 142 um inner, 14 um wide at 2 um spacing, one met4 underpass at the
* crossing. Modified Wheeler gives 1.20 nH and the current-sheet formula
* 1.19 nH. The centre line is 1140 um, so met5 at 21 mohm/sq is 1.71 ohm,
* and 1.56 times that at 4 GHz (skin depth 1.3 um), a metal Q near 11.3.
*
* Capacitance from the nominal extraction values of the kit's Magic tech
* file. To substrate, met5 area 6.32 aF/um2 over 15960 um2 is 101 fF and
* perimeter 38.85 aF/um over 2280 um is 89 fF, 190 fF in all. Each half
* puts half of its 95 fF at the port and half at the centre tap.
* Between the halves, the sidewall of the two turns (155 aF/um over the
* 2 um gap plus its 0.5 um offset, 62 aF/um along 500 um of facing edge)
* is 31 fF and the crossing (met5 over met4, 196 um2 at 68.33 aF/um2 and
* 56 um of edge) is 17 fF. Both see half the differential swing, so a
* quarter of their 48 fF appears across the ports.
* The kit's maximum corner adds 9 fF at each port, about 8 MHz at the
* slow corner's ceiling, which the model leaves out.

.subckt coil p n ct sub
* series resistance sets Q = coil_q at 4 GHz
.param lhalf=0.6n rhalf={6.2831853*4e9*0.6e-9/coil_q}
.param cport=47f ctap=95f cbridge=12f
l1 p p_series {lhalf}
r1 p_series ct {rhalf}
l2 n n_series {lhalf}
r2 n_series ct {rhalf}

* oxide to substrate
c1 p sub {cport}
c2 n sub {cport}
c3 ct sub {ctap}

* sidewall and crossing
c4 p n {cbridge}
.ends coil
