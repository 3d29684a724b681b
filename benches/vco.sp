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

* each segment is 9 ns, the first starts at 6 ns after start-up
vb0 b0 0 pwl(0 0 24n 0 24.1n {vdd} 42n {vdd} 42.1n 0 60n 0 60.1n {vdd} 78n {vdd} 78.1n 0 96n 0 96.1n {vdd} 114n {vdd} 114.1n 0 132n 0 132.1n {vdd} 150n {vdd} 150.1n 0 168n 0 168.1n {vdd} 186n {vdd} 186.1n 0 204n 0 204.1n {vdd} 222n {vdd} 222.1n 0 240n 0 240.1n {vdd} 258n {vdd} 258.1n 0 276n 0 276.1n {vdd})
vb1 b1 0 pwl(0 0 42n 0 42.1n {vdd} 78n {vdd} 78.1n 0 114n 0 114.1n {vdd} 150n {vdd} 150.1n 0 186n 0 186.1n {vdd} 222n {vdd} 222.1n 0 258n 0 258.1n {vdd})
vb2 b2 0 pwl(0 0 78n 0 78.1n {vdd} 150n {vdd} 150.1n 0 222n 0 222.1n {vdd})
vb3 b3 0 pwl(0 0 150n 0 150.1n {vdd})
vctl vctrl 0 pwl(0 0.4 15n 0.4 15.1n {vdd-0.4} 33n {vdd-0.4} 33.1n 0.4 51n 0.4 51.1n {vdd-0.4} 69n {vdd-0.4} 69.1n 0.4 87n 0.4 87.1n {vdd-0.4} 105n {vdd-0.4} 105.1n 0.4 123n 0.4 123.1n {vdd-0.4} 141n {vdd-0.4} 141.1n 0.4 159n 0.4 159.1n {vdd-0.4} 177n {vdd-0.4} 177.1n 0.4 195n 0.4 195.1n {vdd-0.4} 213n {vdd-0.4} 213.1n 0.4 231n 0.4 231.1n {vdd-0.4} 249n {vdd-0.4} 249.1n 0.4 267n 0.4 267.1n {vdd-0.4} 285n {vdd-0.4} 285.1n 0.4)

xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias
xvco tank_p tank_n vctrl b0 b1 b2 b3 vtg vvar_a vvar_b vvar_c vsw en vdd_vco vss vco
xdivider tank_p tank_n rst_n div_out vdd vss divider
* buffer input pair, estimated
cbuffer_p tank_p vss 40f
cbuffer_n tank_n vss 40f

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
let segment = 9n
let settle = 2n

* sweep
tran 5p 295n 0 5p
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
  let start = first + index * segment
  let window = start + settle
  let stop = start + segment
  set window_text = "$&window"
  let period = 0
  meas tran period trig vd val=0 rise=1 td=$window_text targ vd val=0 rise=21 td=$window_text > /dev/null
  if period <= 0
    echo "vco bench: no oscillation in segment $&index"
    quit 1
  end
  let ftank = 20 / period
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
alter @vctl[pwl] = [ 0 $below_text 15n $below_text 15.1n $above_text 1 $above_text ]
tran 5p 24n 0 5p
let vd = v(tank_p) - v(tank_n)
let low_period = 0
let high_period = 0
meas tran low_period trig vd val=0 rise=1 td=8n targ vd val=0 rise=21 td=8n > /dev/null
meas tran high_period trig vd val=0 rise=1 td=17n targ vd val=0 rise=21 td=17n > /dev/null
if low_period <= 0 | high_period <= 0
  echo "vco bench: no oscillation at vmid in band $best_text"
  quit 1
end
let amplitude = 0
let tail = 0
meas tran amplitude max vd from=17n to=24n > /dev/null
meas tran tail avg i(vdd_vco) from=17n to=24n > /dev/null
let flow = 20 / low_period
let fhigh = 20 / high_period
let tail = -tail
echo "$best_text $below_text $above_text $&flow $&fhigh $&amplitude $&tail" >> vco_kvco.txt
.endc
.end
