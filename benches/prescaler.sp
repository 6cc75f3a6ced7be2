restria prescaler bench
* The kit's cell netlist is named here as the source of the flop. signoff drops the file's
* definitions and supplies the two cells that the deck instantiates from the same file.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddo=1.8 fin=1.575e9
.param ringlow=0.1 ringswing=0.7 rring=690 enabled=1 idlerun=0
* largest time step, from the step study (doc/step_study.md): pclk's 26 ps fall moved 2.5 ps at 20 ps
.param tmax=2p
.csparam supply={vdd} frequency={fin} tmax={tmax}

* supplies, one for each block so that each current is read alone
vprescaler prescaler 0 {vdd}
vidle idle 0 {vdd}
vlogic logic 0 {vdd}
vbuffers vddo 0 {vddo}
venable enable 0 {vdd*enabled}

* ring nodes behind one ring load, at the ring's own level and edges, 120 degrees apart
vring000 source000 0 pulse({ringlow} {ringlow + ringswing*enabled} 0 {0.3/fin} {0.2/fin} {0.25/fin} {1/fin})
vring120 source120 0 pulse({ringlow} {ringlow + ringswing*enabled} {1/(3*fin)} {0.3/fin} {0.2/fin} {0.25/fin} {1/fin})
vring240 source240 0 pulse({ringlow} {ringlow + ringswing*enabled} {2/(3*fin)} {0.3/fin} {0.2/fin} {0.25/fin} {1/fin})
rring000 source000 node000 {rring}
rring120 source120 node120 {rring}
rring240 source240 node240 {rring}
xbuffer000 vddo 0 node000 lo000 enable restria_buffer
xbuffer120 vddo 0 node120 lo120 enable restria_buffer
xbuffer240 vddo 0 node240 lo240 enable restria_buffer

* mixer switch gates, 50 fF each
xswitch000 0 lo000 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch120 0 lo120 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch240 0 lo240 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* route to the mixer, 50 um of wire each outside the IP, moved here from restria_buffer
croute000 lo000 0 5f
croute120 lo120 0 5f
croute240 lo240 0 5f

* prescaler, its inputs through current sense sources
vsense000 lo000 in000 0
vsense120 lo120 in120 0
vsense240 lo240 in240 0
xdut prescaler 0 in000 in120 in240 pclk restria_prescaler

* first flop of the search, toggling at pclk / 2
xflop pclk toggle logic 0 0 logic logic flopq sky130_fd_sc_hd__dfrtp_1
xtoggle flopq 0 0 logic logic toggle sky130_fd_sc_hd__inv_1

* power-down copy, clocked for 17 cycles in the power-down run, then held low
* A count of 1 mod 8 from the reset state stops the clock with half, quarter and eighth
* all high, which is the state that the idle detector has to clear.
vclock clocksource 0 pulse(0 {vddo*idlerun} 1n 40p 40p {0.5/fin - 40p} {1/fin} 17)
rclock clocksource clockidle 100
xidle idle 0 clockidle 0 0 pclkidle restria_prescaler

.control
set num_threads=1
save v(pclk) v(lo000) v(lo120) v(lo240) v(flopq) i(vsense000) i(vsense120) i(vsense240)
+ i(vprescaler) i(vidle) v(xidle.half) v(xidle.quarter) v(xidle.eighth)
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* 1.575 GHz
* largest step tmax, 2 ps
tran 2p 60n 0 $&tmax

* division, one figure for each output cycle after two cycles of start-up
meas tran out3 when v(pclk)=$&half rise=3
meas tran out4 when v(pclk)=$&half rise=4
meas tran out5 when v(pclk)=$&half rise=5
meas tran out6 when v(pclk)=$&half rise=6
meas tran out7 when v(pclk)=$&half rise=7
let ratio_1575 = floor((out4 - out3)*frequency + 0.5)
print ratio_1575
let ratio_1575 = floor((out5 - out4)*frequency + 0.5)
print ratio_1575
let ratio_1575 = floor((out6 - out5)*frequency + 0.5)
print ratio_1575
let ratio_1575 = floor((out7 - out6)*frequency + 0.5)
print ratio_1575

* output edges at the flop's clock pin
meas tran rise trig v(pclk) val=$&low rise=4 targ v(pclk) val=$&high rise=4
meas tran fall trig v(pclk) val=$&high fall=4 targ v(pclk) val=$&low fall=4
meas tran outhigh max v(pclk) from=$&out3 to=$&out7
meas tran outlow min v(pclk) from=$&out3 to=$&out7
let out_rise_ps = rise*1e12
let out_fall_ps = fall*1e12
let out_swing = (outhigh - outlow)/supply
print out_rise_ps out_fall_ps out_swing

* the flop's output period in output periods
meas tran flop2 when v(flopq)=$&half rise=2
meas tran flop3 when v(flopq)=$&half rise=3
let flop_ratio = floor((flop3 - flop2)*frequency/8 + 0.5)
print flop_ratio

* input capacitance from the charge each input takes over 32 input cycles
let draw000 = abs(i(vsense000))
let draw120 = abs(i(vsense120))
let draw240 = abs(i(vsense240))
meas tran charge000 integ draw000 from=$&out3 to=$&out7
meas tran charge120 integ draw120 from=$&out3 to=$&out7
meas tran charge240 integ draw240 from=$&out3 to=$&out7
meas tran top000 max v(lo000) from=$&out3 to=$&out7
meas tran bottom000 min v(lo000) from=$&out3 to=$&out7
meas tran top120 max v(lo120) from=$&out3 to=$&out7
meas tran bottom120 min v(lo120) from=$&out3 to=$&out7
meas tran top240 max v(lo240) from=$&out3 to=$&out7
meas tran bottom240 min v(lo240) from=$&out3 to=$&out7
let cin_lo000_ff = charge000/(2*32*(top000 - bottom000))*1e15
let cin_lo120_ff = charge120/(2*32*(top120 - bottom120))*1e15
let cin_lo240_ff = charge240/(2*32*(top240 - bottom240))*1e15
let cin_mismatch_ff = max(abs(cin_lo120_ff - cin_lo000_ff), abs(cin_lo240_ff - cin_lo000_ff))
print cin_lo000_ff cin_lo120_ff cin_lo240_ff cin_mismatch_ff

* supply current while dividing
let drawn = -i(vprescaler)
meas tran prescaler_average avg drawn from=$&out3 to=$&out7
let prescaler_current_ua = prescaler_average*1e6
print prescaler_current_ua

* 1.7 GHz
alterparam fin=1.7e9
reset
* again after reset, which forgets an earlier save
save v(pclk) v(lo000) v(lo120) v(lo240) v(flopq) i(vsense000) i(vsense120) i(vsense240)
+ i(vprescaler) i(vidle) v(xidle.half) v(xidle.quarter) v(xidle.eighth)
* largest step tmax, 2 ps
tran 2p 60n 0 $&tmax
meas tran out3 when v(pclk)=$&half rise=3
meas tran out4 when v(pclk)=$&half rise=4
meas tran out5 when v(pclk)=$&half rise=5
meas tran out6 when v(pclk)=$&half rise=6
meas tran out7 when v(pclk)=$&half rise=7
let ratio_1700 = floor((out4 - out3)*1.7e9 + 0.5)
print ratio_1700
let ratio_1700 = floor((out5 - out4)*1.7e9 + 0.5)
print ratio_1700
let ratio_1700 = floor((out6 - out5)*1.7e9 + 0.5)
print ratio_1700
let ratio_1700 = floor((out7 - out6)*1.7e9 + 0.5)
print ratio_1700
meas tran rise trig v(pclk) val=$&low rise=4 targ v(pclk) val=$&high rise=4
meas tran fall trig v(pclk) val=$&high fall=4 targ v(pclk) val=$&low fall=4
let out_rise_ps = rise*1e12
let out_fall_ps = fall*1e12
print out_rise_ps out_fall_ps
let drawn = -i(vprescaler)
meas tran prescaler_average avg drawn from=$&out3 to=$&out7
let prescaler_current_ua = prescaler_average*1e6
print prescaler_current_ua

* power-down: buffers disabled, the copy stopped with every output high, then 340 ns idle
alterparam enabled=0
alterparam idlerun=1
reset
* again after reset, which forgets an earlier save
save v(pclk) v(lo000) v(lo120) v(lo240) v(flopq) i(vsense000) i(vsense120) i(vsense240)
+ i(vprescaler) i(vidle) v(xidle.half) v(xidle.quarter) v(xidle.eighth)
tran 10p 400n
meas tran entry_half find v(xidle.half) at=11n
meas tran entry_quarter find v(xidle.quarter) at=11n
meas tran entry_eighth find v(xidle.eighth) at=11n
let idle_entry_high = (entry_half gt half) + (entry_quarter gt half) + (entry_eighth gt half)
print idle_entry_high
let idledrawn = -i(vidle)
meas tran idle_average avg idledrawn from=350n to=400n
meas tran idle_half find v(xidle.half) at=399n
meas tran idle_quarter find v(xidle.quarter) at=399n
meas tran idle_eighth find v(xidle.eighth) at=399n
let idle_current_na = idle_average*1e9
let idle_output_v = max(max(idle_half, idle_quarter), idle_eighth)
print idle_current_na idle_output_v
let drawn = -i(vprescaler)
meas tran off_average avg drawn from=350n to=400n
let idle_current_na = off_average*1e9
print idle_current_na
.endc
.end
