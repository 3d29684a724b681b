vco bench: band coverage, overlap and divider count, one transient through every band
.include ../spice/coil.spice
.include ../spice/vco.spice
.include ../spice/divider.spice
.option num_threads=1 method=trap rshunt=1e12

* supplies, the oscillator on its own rail so its current can be read
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vss vss 0 0
iref vdd ibias 20u
ven en 0 {vdd}
vfast fast 0 0
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* each segment is 4 ns, the first starts at 6 ns after start-up and is 3 ns longer
vb0 b0 0 pwl(0 0 17n 0 17.1n {vdd} 25n {vdd} 25.1n 0 33n 0 33.1n {vdd} 41n {vdd} 41.1n 0 49n 0 49.1n {vdd} 57n {vdd} 57.1n 0 65n 0 65.1n {vdd} 73n {vdd} 73.1n 0 81n 0 81.1n {vdd} 89n {vdd} 89.1n 0 97n 0 97.1n {vdd} 105n {vdd} 105.1n 0 113n 0 113.1n {vdd} 121n {vdd} 121.1n 0 129n 0 129.1n {vdd})
vb1 b1 0 pwl(0 0 25n 0 25.1n {vdd} 41n {vdd} 41.1n 0 57n 0 57.1n {vdd} 73n {vdd} 73.1n 0 89n 0 89.1n {vdd} 105n {vdd} 105.1n 0 121n 0 121.1n {vdd})
vb2 b2 0 pwl(0 0 41n 0 41.1n {vdd} 73n {vdd} 73.1n 0 105n 0 105.1n {vdd})
vb3 b3 0 pwl(0 0 73n 0 73.1n {vdd})
vctl vctrl 0 pwl(0 0.4 13n 0.4 13.1n {vdd-0.4} 21n {vdd-0.4} 21.1n 0.4 29n 0.4 29.1n {vdd-0.4} 37n {vdd-0.4} 37.1n 0.4 45n 0.4 45.1n {vdd-0.4} 53n {vdd-0.4} 53.1n 0.4 61n 0.4 61.1n {vdd-0.4} 69n {vdd-0.4} 69.1n 0.4 77n 0.4 77.1n {vdd-0.4} 85n {vdd-0.4} 85.1n 0.4 93n 0.4 93.1n {vdd-0.4} 101n {vdd-0.4} 101.1n 0.4 109n 0.4 109.1n {vdd-0.4} 117n {vdd-0.4} 117.1n 0.4 125n 0.4 125.1n {vdd-0.4} 133n {vdd-0.4} 133.1n 0.4)

xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias
xvco tank_p tank_n vctrl b0 b1 b2 b3 vtg vvar_a vvar_b vvar_c vsw en vdd_vco vss vco
xdivider tank_p tank_n rst_n div_out vdd vss divider

* output buffer with the clock divider load
xbuffer tank_p tank_n clk_p clk_n vtg vdd vss cml_buffer
cload_p clk_p vss 150f
cload_n clk_n vss 150f

* wire loads, as in the oscillator's top level
cw_tank_p tank_p vss 20f
cw_tank_n tank_n vss 20f
cw_clk_p clk_p vss 20f
cw_clk_n clk_n vss 20f

* start-up kick, 0.2 pC across the tank
ikick tank_p tank_n pulse(0 1m 50p 50p 50p 150p 1)

* the varactor gates hang on 100 k, so the operating point needs a hint
.nodeset v(xvco.xvaractor.gate_p_a)={vdd-1.1} v(xvco.xvaractor.gate_n_a)={vdd-1.1}
.nodeset v(xvco.xvaractor.gate_p_b)={vdd-0.7} v(xvco.xvaractor.gate_n_b)={vdd-0.7}
.nodeset v(xvco.xvaractor.gate_p_c)={vdd-0.3} v(xvco.xvaractor.gate_n_c)={vdd-0.3}

.control
set num_threads=1
shell rm -f vco_points.txt vco_kvco.txt
set wr_singlescale
unset wr_vecnames
let first = 6n
* the sixth rising crossing after the settle must fall inside the segment, which
* holds down to 3.2 GHz
let segment = 4n
let settle = 2n
* the divider count starts at the first window, so the first point is checked
* only if a divided edge falls inside its window, which must therefore last
* longer than half a divided period
let lead = 3n

* sweep, run 3 ns past the last segment so that a divided edge falls after
* the last point opens
tran 5p 140n 0 5p
let vd = v(tank_p) - v(tank_n)
let divided = v(div_out)
wrdata vco_sweep.txt vd divided
let supply = v(vdd)[0]
let middle = v(vmid)[0]
let best = -1
let distance = 1e12
let previous = 0
let index = 0
while index < 32
  let code = floor(index / 2)
  let start = first + index * segment + lead
  if index = 0
    let start = first
  end
  let window = start + settle
  let stop = first + (index + 1) * segment + lead
  set window_text = "$&window"
  let period = 0
  meas tran period trig vd val=0 rise=1 td=$window_text targ vd val=0 rise=6 td=$window_text > /dev/null
  if period <= 0
    echo "vco bench: no oscillation in segment $&index"
    quit 1
  end
  let ftank = 5 / period
  let level = 0
  meas tran level find v(vctrl) at=$window_text > /dev/null
  echo "$&code $&level $&start $&window $&stop $&ftank" >> vco_points.txt
  if index - 2 * code = 1
    let centre = (previous + ftank) / 2
    if abs(centre - 4e9) < distance
      let distance = abs(centre - 4e9)
      let best = code
    end
  end
  let previous = ftank
  let index = index + 1
end

* kvco at vmid for the band nearest 4.0 GHz
let bit0 = best - 2 * floor(best / 2)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit2 = floor(best / 4) - 2 * floor(best / 8)
let bit3 = floor(best / 8)
let level0 = bit0 * supply
let level1 = bit1 * supply
let level2 = bit2 * supply
let level3 = bit3 * supply
let below = middle - 0.1
let above = middle + 0.1
set best_text = "$&best"
set l0 = "$&level0"
set l1 = "$&level1"
set l2 = "$&level2"
set l3 = "$&level3"
set below_text = "$&below"
set above_text = "$&above"
alter @vb0[pwl] = [ 0 $l0 1 $l0 ]
alter @vb1[pwl] = [ 0 $l1 1 $l1 ]
alter @vb2[pwl] = [ 0 $l2 1 $l2 ]
alter @vb3[pwl] = [ 0 $l3 1 $l3 ]
alter @vctl[pwl] = [ 0 $below_text 12n $below_text 12.1n $above_text 1 $above_text ]
tran 5p 18.5n 0 5p
let vd = v(tank_p) - v(tank_n)
let low_period = 0
let high_period = 0
meas tran low_period trig vd val=0 rise=1 td=7n targ vd val=0 rise=17 td=7n > /dev/null
meas tran high_period trig vd val=0 rise=1 td=14n targ vd val=0 rise=17 td=14n > /dev/null
if low_period <= 0 | high_period <= 0
  echo "vco bench: no oscillation at vmid in band $best_text"
  quit 1
end
let amplitude = 0
let tail = 0
meas tran amplitude max vd from=14n to=18.5n > /dev/null
meas tran tail avg i(vdd_vco) from=14n to=18.5n > /dev/null
let flow = 16 / low_period
let fhigh = 16 / high_period
let tail = -tail
echo "$best_text $below_text $above_text $&flow $&fhigh $&amplitude $&tail" >> vco_kvco.txt
.endc
.end
