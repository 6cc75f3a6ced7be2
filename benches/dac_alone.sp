restria dac alone, pgate settling after a code step from 0 to 15 and back, into the feed's gate
.include $ROOT/spice/restria_feed.spice
* The rail is held at the ring's mean level, which each corner sets (about 1.0 V at tt).
.param vrail=1.0
.param tup=100n tdown=500n tstop=900n tedge=1n
.csparam tup={tup} tdown={tdown} tstop={tstop}

vsupply vdd 0 {vdd}
ibias ibias 0 20u
venable en 0 {vdd}

* all four code pins step together, 0 to 15 and back
vcode code 0 pwl(0 0 {tup} 0 {tup + tedge} {vdd} {tdown} {vdd} {tdown + tedge} 0)
xdut vdd 0 ibias code code code code pgate pbias en restria_dac

* the feed into the held rail, as in the divider
xfeed vdd pgate rail restria_feed
vheld rail 0 {vrail}

.control
set num_threads=1
save v(pgate)
tran 0.1n $&tstop 0 0.5n

* Each step's final value is read just before the next edge. The band is half of one code
* step, taken as the mean step between codes 0 and 15 at this corner.
meas tran top find v(pgate) at=$&tup
meas tran bottom find v(pgate) at=$&tdown
let band = (top - bottom)/30
let below = abs(v(pgate) - bottom)
let above = abs(v(pgate) - top)
let start_up = tup + 1n
let start_down = tdown + 1n
meas tran fall_at when below=band cross=last from=$&start_up to=$&tdown
meas tran rise_at when above=band cross=last from=$&start_down to=$&tstop
let settle_fall_ns = (fall_at - tup)*1e9
let settle_rise_ns = (rise_at - tdown)*1e9
let settle_ns = max(settle_fall_ns, settle_rise_ns)
let step_mv = (top - bottom)/15*1e3
print settle_fall_ns settle_rise_ns settle_ns step_mv
.endc
.end
