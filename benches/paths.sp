paths bench: feedback and reference edge delays at the phase detector against a 20 mV supply step
.include ../spice/divider.spice
.option klu num_threads=1 method=trap

* the tank amplitude of tt at every corner. ref_delay brings the reference
* edge to the phase detector with the feedback edge, as in lock.
.param swing=0.37 ref_delay=7.69n step_at=27n

* die supply, 10 mV below the corner's level and then 10 mV above it
vdd vdd 0 pwl(0 {vdd-0.01} {step_at} {vdd-0.01} {step_at+1n} {vdd+0.01})
vss vss 0 0

* tank drive, each side through the tank's parallel resistance over two, with
* its common mode on vdd as in the oscillator
vtank_p tank_source_p vdd sin(0 {swing} 4g 0 0 0)
vtank_n tank_source_n vdd sin(0 {swing} 4g 0 0 180)
rtank_p tank_source_p tank_p 160
rtank_n tank_source_n tank_n 160

* reference clock from a quiet source through 50 ohm
vreference reference 0 pulse(0 {vdd} {ref_delay} 70p 70p {4n-70p} 8n)
rreference reference ref_clk 50

* divider reset released as the logic drives it, following the die supply
vreset reset 0 pwl(0 0 2n 0 2.07n {vdd-0.01} {step_at} {vdd-0.01} {step_at+1n} {vdd+0.01})
rreset reset rst_n 1k

* blocks
* the prescaler starts in the same phase at every corner, so that the feedback
* edge leaves the counter on the same tank edge and meets the reference edge
.ic v(xdivider.xprescaler.qb)=0 v(xdivider.xprescaler.x)={vdd}
xdivider tank_p tank_n rst_n fb_clk vdd vss divider
xrefpath ref_clk ref_pfd vdd vss ref_path
xpfd ref_pfd fb_clk up upb dn dnb wide vdd vss pfd

* the pump's switches and the synchroniser's first stage load the phase detector
ven en 0 {vdd}
xpump up upb dn dnb en vss vss vmid vctrl vdd vss charge_pump
vhold vctrl 0 {vdd/2}
rmid_top vdd vmid 20k
rmid_bottom vmid vss 20k
cmid vmid vss 1p
xsyncp wide_sync wide vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65
xsyncn wide_sync wide vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

* wiring, as in bench dj
cwtank_p tank_p vss 20f
cwtank_n tank_n vss 20f
cwfb fb_clk vss 15f
cwref ref_clk vss 10f
cwref_pfd ref_pfd vss 15f
cwup up vss 4f
cwupb upb vss 4f
cwdn dn vss 4f
cwdnb dnb vss 4f

.control
set num_threads=1
set wr_singlescale
tran 3p 41n 0 3p
let feedback = v(fb_clk) - v(vdd) / 2
let detector_ref = v(ref_pfd) - v(vdd) / 2
wrdata paths_edges.txt v(vdd) feedback detector_ref
quit
.endc
.end
