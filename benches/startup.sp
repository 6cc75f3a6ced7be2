restria startup bench
.include $ROOT/spice/restria.spice
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/fixture.spice
* en rises 50 ns after the supplies, with the pin left to a real generator while en is low
.param tramp=100n ten=150n generator=1 amplitude=0
.param tstop={ten + 252n}
.csparam supply_out={vddo} ten={ten} tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(lo000) v(lo120) v(lo240) v(xdut.pgate)
* largest step tmax and noise hold tnoise, 20 ps each (defaults.spice)
tran 2p $&tstop 0 $&tmax
let lo000 = v(lo000)
let lo120 = v(lo120)
let lo240 = v(lo240)
let pgate = v(xdut.pgate)
wrdata startup.txt lo000 lo120 lo240 pgate
echo "vddo = $&supply_out" > stimulus.txt
echo "t_en = $&ten" >> stimulus.txt
.endc
.end
