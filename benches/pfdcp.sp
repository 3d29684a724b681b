* pfd, charge pump and loop filter: static phase error at both ends of the control range, lock window
.option klu num_threads=1 method=trap
.param shift=0 upper=0 ref_delay=0 fb_delay=0 enabled=1 enable_at=12n
.param step=80p period=8n edge=80p ripple=0

* supplies and references, with ripple only in the supply runs
vdd vdd 0 sin({vdd} {ripple} 10meg 0 0 0)
vss vss 0 0
rtop vdd vmid 20k
rbottom vmid 0 20k
cmid vmid 0 1p

* pump current the design aims at, 25 times vdd/2 across a copy of the reference resistor
vnominal nominal 0 {vdd/2}
xnominal nominal 0 0 sky130_fd_pr__res_high_po W=1 L=44.4

* clocks, fb displaced by shift steps
vrefclk refsource 0 pulse(0 {vdd} {2n+ref_delay} {edge} {edge} {period/2-edge} {period})
vfbclk fbsource 0 pulse(0 {vdd} {2n+shift*step+fb_delay} {edge} {edge} {period/2-edge} {period})
rrefclk refsource ref 1k
rfbclk fbsource fb 1k

* controls
ven en_source 0 pwl(0 {enabled*vdd} {enable_at} {enabled*vdd} {enable_at+edge} {vdd})
ren en_source en 1k
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vpreset preset 0 0

* blocks
xpfd ref fb up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb en trim0 trim1 vmid vctrl vdd vss charge_pump
xfilter filter_in preset vmid vdd vss loop_filter
vfilter vctrl filter_in 0

* input stage of the synchroniser flop that reads wide in the logic
xsyncp sync wide vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65
xsyncn sync wide 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

* vctrl held from vdd at one end of the control range, as the filter's
* capacitors hold it at 10 MHz, pump charge measured through the source
vhold vctrl vdd {0.4 + upper*(vdd-0.8) - vdd}

* the kit's mismatch switch, on in the mismatch samples alone
.csparam mismatch={MC_MM_SWITCH}

.control
set num_threads=1
echo $&mismatch > mismatch.dat
echo > charge.dat
echo > current.dat
echo > aligned.dat
echo > window.dat
echo > enable.dat
echo > cycles.dat
echo > lock.dat
echo > supply.dat

* charge per reference cycle in the third cycle, fb at -1, 0 and +1 steps;
* the third cycle reads within 1 fC of the fifth
foreach end 0 1
  alterparam upper = $end
  foreach shift -1 0 1
    alterparam shift = $shift
    reset
    tran 20p 22.5n
    let level = v(vctrl)[0]
    let half = v(vdd)[0] / 2
    meas tran charge integ i(vhold) from=14n to=22n
    echo $end $&level $shift $&charge >> charge.dat
    if $shift = 0
      meas tran up_rise when v(up)=$&half rise=1 td=17n
      meas tran up_fall when v(up)=$&half fall=1 td=17n
      meas tran dn_rise when v(dn)=$&half rise=1 td=17n
      meas tran dn_fall when v(dn)=$&half fall=1 td=17n
      let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
      let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
      let overlap = first_fall - last_rise
      let nominal = -25 * i(vnominal)[0]
      echo $end $&overlap $&nominal >> aligned.dat
    end
  end
end

* window output, read in the second cycle at fixed offsets and then bisected on each side
* the loop's vectors sit in the const plot, because each tran leaves a new current plot
* the samples leave out the window and enable runs, most of a run
if mismatch = 0
alterparam upper = 0
alterparam shift = 0
foreach sign 1 -1
  setplot const
  let inside = 0.5e-9
  let outside = 4e-9
  let count = 0
  while count < 12
    let offset = (inside + outside) / 2
    if count = 0
      let offset = 1e-9
    end
    if count = 1
      let offset = 3e-9
    end
    if $sign = 1
      alterparam ref_delay = 0
      alterparam fb_delay = $&offset
    else
      alterparam ref_delay = $&offset
      alterparam fb_delay = 0
    end
    reset
    tran 20p 18n
    let half = v(vdd)[0] / 2
    meas tran level find v(wide) at=17n
    meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
    meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
    set flagged = "$&level"
    set halfway = "$&half"
    echo $sign $&offset $&level $&up_width $&dn_width >> window.dat
    setplot const
    if count > 1
      if $flagged > $halfway
        let outside = offset
      else
        let inside = offset
      end
    end
    let count = count + 1
  end
end
alterparam ref_delay = 0
alterparam fb_delay = 0

* pump enabled 2 ns after a reference edge, fb 400 ps late and then early, vctrl mid-range;
* each cycle's charge is taken from 1 ns before its reference edge
alterparam upper = 0.5
alterparam enabled = 0
foreach shift 5 -5
  alterparam shift = $shift
  reset
  tran 20p 105n
  let half = v(vdd)[0] / 2
  meas tran enable_rise when v(en)=$&half rise=1
  echo $shift $&enable_rise >> enable.dat
  let cycle = 0
  while cycle < 13
    let from = 1e-9 + 8e-9 * cycle
    let to = from + 8e-9
    meas tran cycle_charge integ i(vhold) from=$&from to=$&to
    echo $shift $&from $&cycle_charge >> cycles.dat
    let cycle = cycle + 1
  end
end
alterparam enabled = 1
alterparam upper = 0
end

* lock offset at mid-range from the charges at 0 and +1 steps, then 13 cycles
* after five to settle, quiet and with 20 mV at 10 MHz on the supply, fb at
* that offset. The filter's own current is added back, so the charge is the
* detector and pump's alone.
alterparam upper = 0.5
setplot const
let lock_charge = vector(2)
foreach shift 0 1
  alterparam shift = $shift
  reset
  tran 20p 22.5n 0 10p
  let pump = i(vhold) + i(vfilter)
  meas tran charge integ pump from=14n to=22n
  echo $shift $&charge >> lock.dat
  set measured = "$&charge"
  setplot const
  let lock_charge[$shift] = $measured
end
let lock_offset = 80e-12 * lock_charge[0] / (lock_charge[0] - lock_charge[1])
alterparam shift = 0
alterparam fb_delay = $&lock_offset
foreach level 0 0.02
  alterparam ripple = $level
  reset
  tran 20p 145.5n 0 10p
  let pump = i(vhold) + i(vfilter)
  let cycle = 0
  while cycle < 13
    let from = 41e-9 + 8e-9 * cycle
    let to = from + 8e-9
    meas tran cycle_charge integ pump from=$&from to=$&to
    echo $level $&from $&cycle_charge >> supply.dat
    let cycle = cycle + 1
  end
end
alterparam ripple = 0
alterparam fb_delay = 0
alterparam upper = 0

* up and dn currents, settled in a single edge that the other clock never answers
alterparam shift = 0
alterparam period = 1u
foreach end 0 1
  alterparam upper = $end
  foreach sign 1 -1
    let late = 300e-9 * (1 + $sign)
    let early = 300e-9 * (1 - $sign)
    alterparam ref_delay = $&early
    alterparam fb_delay = $&late
    reset
    tran 1n 200n
    let level = v(vctrl)[0]
    meas tran current avg i(vhold) from=150n to=200n
    echo $end $&level $sign $&current >> current.dat
  end
end
.endc
.end
