restria prescaler alone, from the buffer's output swing and edges into one flop's clock pin
* The kit's cell netlist is named here as the source of the flop. signoff drops the file's
* definitions and supplies the two cells that the deck instantiates from the same file.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* edgerise and edgefall are each corner's buffer_alone rise and fall (10 to 90%) over 0.8
.param vdd=1.8 vddo=1.8 fin=1.575e9 edgerise=104p edgefall=65p
* largest time step, as benches/prescaler.sp keeps after its step study (doc/step_study.md)
.param tmax=2p
.csparam supply={vdd} swing={vddo} frequency={fin} tmax={tmax}

vprescaler prescaler 0 {vdd}
vlogic logic 0 {vdd}

* buffer outputs, rail to rail on vddo, 120 degrees apart, their mid-levels half a period apart
.param width={0.5/fin - (edgerise + edgefall)/2}
vin000 lo000 0 pulse(0 {vddo} 0 {edgerise} {edgefall} {width} {1/fin})
vin120 lo120 0 pulse(0 {vddo} {1/(3*fin)} {edgerise} {edgefall} {width} {1/fin})
vin240 lo240 0 pulse(0 {vddo} {2/(3*fin)} {edgerise} {edgefall} {width} {1/fin})

* prescaler, its inputs through current sense sources
vsense000 lo000 in000 0
vsense120 lo120 in120 0
vsense240 lo240 in240 0
xdut prescaler 0 in000 in120 in240 pclk restria_prescaler

* first flop of the search, toggling at pclk / 2, as in prescaler.sp
xflop pclk toggle logic 0 0 logic logic flopq sky130_fd_sc_hd__dfrtp_1
xtoggle flopq 0 0 logic logic toggle sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(pclk) v(lo000) i(vsense000) i(vsense120) i(vsense240)
let half = supply/2

* 1.575 GHz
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

* input loads from the charge each input takes over 32 input cycles
let draw000 = abs(i(vsense000))
let draw120 = abs(i(vsense120))
let draw240 = abs(i(vsense240))
meas tran charge000 integ draw000 from=$&out3 to=$&out7
meas tran charge120 integ draw120 from=$&out3 to=$&out7
meas tran charge240 integ draw240 from=$&out3 to=$&out7
let cin_in_ff = charge000/(2*32*swing)*1e15
let cin_dummy120_ff = charge120/(2*32*swing)*1e15
let cin_dummy240_ff = charge240/(2*32*swing)*1e15
let cin_mismatch_ff = max(abs(cin_dummy120_ff - cin_in_ff), abs(cin_dummy240_ff - cin_in_ff))
print cin_in_ff cin_dummy120_ff cin_dummy240_ff cin_mismatch_ff

* 1.7 GHz
alterparam fin=1.7e9
reset
* again after reset, which forgets an earlier save
save v(pclk) v(lo000) i(vsense000) i(vsense120) i(vsense240)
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
.endc
.end
