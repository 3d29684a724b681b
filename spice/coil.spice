* tank coil, pi model

.subckt coil p n ct sub
* series resistance sets Q = coil_q at 4 GHz
.param lhalf=0.6n rhalf={6.2831853*4e9*0.6e-9/coil_q} cshunt=40f
l1 p p_series {lhalf}
r1 p_series ct {rhalf}
l2 n n_series {lhalf}
r2 n_series ct {rhalf}

* oxide to substrate, lumped at the ports
c1 p sub {cshunt}
c2 n sub {cshunt}
.ends coil
