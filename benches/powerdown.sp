restria power-down bench
.include $ROOT/spice/restria.spice
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/fixture.spice

* en held low past the end of the run, supplies up from the start, and the pin left to a
* real generator, so that nothing forces it below vss. The input comes on at ton, halfway.
.param ten=1 generator=1
* The ring is stopped, so its noise is left out: at the default hold its current would
* swamp the nanoamperes of leakage being measured.
.param rload=1e12 tnoise=1n
.param window={4/fref} ton={100n + window + 10n}
.param tstop={ton + 50n + window}
.csparam supply={vdd} off_from=100n off_to={100n + window} on_from={ton + 50n} on_to={tstop} tstop={tstop}

* refclk runs on while the divider is powered down
vrefclk clock 0 pulse(0 {vdd} 0 100p 100p {0.5/fref - 100p} {1/fref})
rrefclk clock refclk 1k
crefclk refclk 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) i(vsupplyo) v(lo000) v(lo120) v(lo240) v(ibias) v(refclk)
* largest step tmax, 20 ps (defaults.spice); the ring noise is off here
tran 2p $&tstop 0 $&tmax
let ivdd = -i(vsupply)
let ivddo = -i(vsupplyo)
let lo000 = v(lo000)
let lo120 = v(lo120)
let lo240 = v(lo240)
let ibias = v(ibias)
let refclk = v(refclk)
wrdata powerdown.txt ivdd ivddo lo000 lo120 lo240 ibias refclk
echo "vdd = $&supply" > stimulus.txt
echo "off_from = $&off_from" >> stimulus.txt
echo "off_to = $&off_to" >> stimulus.txt
echo "on_from = $&on_from" >> stimulus.txt
echo "on_to = $&on_to" >> stimulus.txt
.endc
.end
