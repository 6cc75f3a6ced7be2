restria buffer alone, from one ring node's swing into one mixer switch
.param vdd=1.8 vddo=1.8 fin=1.575e9 ringlow=0.1 ringswing=0.7 rring=690 tstop=30n
.csparam supply={vddo} frequency={fin} tstop={tstop}

vbuffer vddo 0 {vddo}
* en high, from the logic on vdd as in fixture.spice
venable en 0 {vdd}

* ring node behind one ring load, at the ring's own level and edges (as in prescaler.sp)
vring source 0 pulse({ringlow} {ringlow + ringswing} 0 {0.3/fin} {0.2/fin} {0.25/fin} {1/fin})
* The operating point is taken with the ring node at its mean (the pulse's mid-level), so
* the coupling starts charged. From the pulse's low level instead, the first stage saturates
* and the self-bias recovers through the whole feedback resistor (about 40 ns), not through
* its Miller-divided value.
vmean shifted source pwl(0 {ringswing/2} 10p 0)
rring shifted in {rring}

xdut vddo 0 in out en restria_buffer

* mixer switch gate, 15/0.5, and the 5 fF of route to it, as in fixture.spice
xswitch 0 out 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
croute out 0 5f

.control
set num_threads=1
save v(in) v(out)
* The coupling's high-pass corner lies near 48 MHz (3.3 ns), so the first 20 ns settle the
* self-bias, and the last 15 cycles are read.
tran 1p $&tstop 0 2p
let from = tstop - 15/frequency
let half = supply/2
let low = supply*0.1
let high = supply*0.9
meas tran inhigh max v(in) from=$&from to=$&tstop
meas tran inlow min v(in) from=$&from to=$&tstop
let middle = (inhigh + inlow)/2

* Each figure is the mean over ten cycles from the start of the window. The output inverts,
* so a falling ring node gives the rising output edge that the mixer's phases are read on.
let cycles = 10
let delay_up = 0
let delay_down = 0
let rise_sum = 0
let fall_sum = 0
let k = 1
while k le cycles
  meas tran infall when v(in)=$&middle fall=$&k td=$&from
  meas tran outrise when v(out)=$&half rise=1 td=$&infall
  meas tran inrise when v(in)=$&middle rise=$&k td=$&from
  meas tran outfall when v(out)=$&half fall=1 td=$&inrise
  meas tran risestart when v(out)=$&low rise=1 td=$&infall
  meas tran riseend when v(out)=$&high rise=1 td=$&risestart
  meas tran fallstart when v(out)=$&high fall=1 td=$&inrise
  meas tran fallend when v(out)=$&low fall=1 td=$&fallstart
  let delay_up = delay_up + outrise - infall
  let delay_down = delay_down + outfall - inrise
  let rise_sum = rise_sum + riseend - risestart
  let fall_sum = fall_sum + fallend - fallstart
  let k = k + 1
end
let delay_rise_ps = delay_up/cycles*1e12
let delay_fall_ps = delay_down/cycles*1e12
let delay_ps = (delay_rise_ps + delay_fall_ps)/2
let rise_ps = rise_sum/cycles*1e12
let fall_ps = fall_sum/cycles*1e12
let in_swing = inhigh - inlow
print delay_ps delay_rise_ps delay_fall_ps rise_ps fall_ps in_swing
.endc
.end
