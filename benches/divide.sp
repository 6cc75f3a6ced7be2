restria divide bench
.include $ROOT/spice/restria.spice
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/fixture.spice
.param tstop={ton + 130*3/fin}
.csparam fin={fin} ton={ton} tstop={tstop} supply={vdd} supply_out={vddo}

.control
set wr_singlescale
set wr_vecnames
alterparam code = $nominal_code
reset
* after reset, which forgets an earlier save
save v(lo000) v(lo120) v(lo240) v(xdut.rail) v(xdut.n1) v(xdut.n2) v(xdut.n3) i(vsupply) i(vsupplyo)
* largest step tmax and noise hold tnoise, 20 ps each (defaults.spice)
tran 2p $&tstop 0 $&tmax

* power over the last 40 output cycles
let drawn = -supply*i(vsupply) - supply_out*i(vsupplyo)
let from = tstop - 40*3/fin
meas tran power avg drawn from=$&from to=$&tstop
let power_mw = power*1e3
print power_mw

* the three buffers' share, from vddo alone
let drawn_out = -supply_out*i(vsupplyo)
meas tran power_out avg drawn_out from=$&from to=$&tstop
let buffer_power_mw = power_out*1e3
print buffer_power_mw

let lo000 = v(lo000)
let lo120 = v(lo120)
let lo240 = v(lo240)
let rail = v(xdut.rail)
let n1 = v(xdut.n1)
let n2 = v(xdut.n2)
let n3 = v(xdut.n3)
wrdata divide.txt lo000 lo120 lo240 rail n1 n2 n3
echo "fin = $&fin" > stimulus.txt
echo "t_on = $&ton" >> stimulus.txt
echo "vddo = $&supply_out" >> stimulus.txt
.endc
.end
