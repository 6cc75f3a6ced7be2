restria feed alone, its current and capacitance into a held rail against the schematic's device
.include $ROOT/spice/restria_dac.spice
* The rail is held at the ring's mean level at code 7, which each corner sets (about 1.0 V at tt).
.param code=7 vrail=1.0
.csparam fin=4.725e9

vsupply vdd 0 {vdd}

* gate from the ladder at the code, as in the divider
ibias ibias 0 20u
venable en 0 {vdd}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*floor(code/8)}
xdac vdd 0 ibias code0 code1 code2 code3 pgate pbias en restria_dac

* drawn feed into the held rail
xdut vdd pgate rail restria_feed
vheld rail 0 dc {vrail} ac 1

* reference, a copy of the device line in spice/restria_feed.spice
xreference reference pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58
vreference reference 0 dc {vrail}

.control
set num_threads=1
save i(vheld) i(vreference) v(pgate)
op
let feed_ma = i(vheld)*1e3
let reference_ma = i(vreference)*1e3
let current_ratio = i(vheld)/i(vreference)
let pgate_v = v(pgate)
print feed_ma reference_ma current_ratio pgate_v

* The source drives the rail with 1 V, so the current's imaginary part over omega is the
* capacitance. Current leaves the source's positive end into the rail, hence the sign.
ac lin 1 $&fin $&fin
let rail_ff = -imag(i(vheld))/(2*pi*fin)*1e15
print rail_ff
.endc
.end
