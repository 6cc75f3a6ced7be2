restria input return loss bench
.include $ROOT/spice/restria_input.spice
.include $ROOT/spice/restria_gm.spice
.include $ROOT/benches/defaults.spice
.param vrail=1.0
.csparam fin={fin}

vsupply vdd 0 {vdd}

* The ring is left out and the rail is held, so the injection capacitor sees AC ground.
vheld rail 0 {vrail}

* pbias from the DAC's diode and its 20 uA
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
ibias pbias 0 20u

* 50 ohm port
vport rfin 0 dc 0 ac 1 portnum 1 z0 50

xinput vdd 0 rfin pbias gate vdd restria_input
xgm vdd 0 gate rail restria_gm
croute gate 0 5f

.control
ac lin 1 $&fin $&fin

let input_ohm = v(rfin)/(-i(vport))
let reflection = (input_ohm - 50)/(input_ohm + 50)
let return_loss_db = -db(reflection)
let input_ohm_real = real(input_ohm)
let input_ohm_imag = imag(input_ohm)
print return_loss_db input_ohm_real input_ohm_imag
.endc
.end
