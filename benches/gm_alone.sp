restria transconductor alone, its 4.725 GHz current into a held rail
.param fin=4.725e9 amplitude=0.3 rsource=25 ibias=40u vrail=1.0 tstop=8n
.csparam fin={fin} tstop={tstop}

vsupply vdd 0 {vdd}
vheld rail 0 {vrail}

* the input's Thevenin source (600 mV behind 50 ohm, terminated in 50 ohm), coupled in
vsource source 0 dc 0 sin(0 {amplitude} {fin})
rsource source coupled {rsource}
ccouple coupled gate 1p

* gate bias as restria_input sets it, from a replica 1/30 of the amplifier
ireplica 0 vbias {ibias}
xreplica vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
rfeed vbias gate 19k

xdut vdd 0 gate rail restria_gm

* in-phase and quadrature parts of the rail current
bcos cos 0 v = i(vheld)*cos(2*pi*fin*time)
bsin sin 0 v = i(vheld)*sin(2*pi*fin*time)

.control
set num_threads=1
save v(cos) v(sin) i(vsupply)

* the last ten input cycles, after the coupling has settled
tran 1p $&tstop
let from = tstop - 10/fin
meas tran in_phase integ v(cos) from=$&from to=$&tstop
meas tran quadrature integ v(sin) from=$&from to=$&tstop
meas tran supply avg i(vsupply) from=$&from to=$&tstop
let inject_ua = 2*sqrt(in_phase^2 + quadrature^2)/(tstop - from)*1e6
let supply_ma = -supply*1e3
print inject_ua supply_ma
.endc
.end
