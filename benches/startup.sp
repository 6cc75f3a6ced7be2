restria startup bench
.include $ROOT/spice/restria.spice
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/fixture.spice
.param tramp=100n amplitude=0
.csparam supply_out={vddo}

.control
set wr_singlescale
set wr_vecnames
save v(lo000) v(lo120) v(lo240) v(xdut.pgate)
tran 5p 400n
let lo000 = v(lo000)
let lo120 = v(lo120)
let lo240 = v(lo240)
let pgate = v(xdut.pgate)
wrdata startup.txt lo000 lo120 lo240 pgate
echo "vddo = $&supply_out" > stimulus.txt
.endc
.end
