restria search logic power-down bench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/restria_search.spice
.include $ROOT/benches/defaults.spice

* restria_search as standard cells (make logic), with en low and refclk running from a
* gate's 1 kohm. pclk sits high, as the stopped prescaler leaves it, and the pins are mixed.
vsupply vdd 0 {vdd}
vrefclk clock 0 pulse(0 {vdd} 0 100p 100p {0.5/fref - 100p} {1/fref})
rrefclk clock refclk 1k
ven en 0 0
vauto auto 0 {vdd}
vpin3 pin3 0 0
vpin2 pin2 0 {vdd}
vpin1 pin1 0 0
vpin0 pin0 0 {vdd}
vpclk pclk 0 {vdd}
xlogic refclk en auto pin3 pin2 pin1 pin0 pclk code3 code2 code1 code0 locked vdd 0 restria_search

* code and locked into the DAC's code inverters and a pin
ccode3 code3 0 2f
ccode2 code2 0 2f
ccode1 code1 0 2f
ccode0 code0 0 2f
clocked locked 0 2f

.param start={1/fref} stop={5/fref}
.csparam start={start} stop={stop}

.control
set num_threads=1
tran 0.5n $&stop
meas tran drawn avg i(vsupply) from=$&start to=$&stop
let current_na = -drawn*1e9
print current_na

* every output held low, so their sum stays low
let outputs = v(code0) + v(code1) + v(code2) + v(code3) + v(locked)
meas tran outputs_max_v max outputs from=$&start to=$&stop
.endc
.end
