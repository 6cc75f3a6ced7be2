restria ring alone, free-running on a bench current source
.param irail=1.2m crail=300f cbuffer=20f tstop=40n
.csparam tstop={tstop}

* rail fed as by the feed, with the rail's own capacitance budget
irail 0 rail dc {irail}
crail rail 0 {crail}

xdut rail 0 n1 n2 n3 restria_ring

* each node carries a buffer's coupling input
cload1 n1 0 {cbuffer}
cload2 n2 0 {cbuffer}
cload3 n3 0 {cbuffer}

* n1 is held low for the operating point, so the ring leaves its balance point at once
.ic v(n1)=0

.control
set num_threads=1
save v(n1) v(rail)
tran 2p $&tstop

* 3 f0 from ten periods of n1 about its own mid-level, late in the run
let from = tstop/2
meas tran high max v(n1) from=$&from to=$&tstop
meas tran low min v(n1) from=$&from to=$&tstop
meas tran rail_v avg v(rail) from=$&from to=$&tstop
let swing = high - low
let middle = (high + low)/2
meas tran first when v(n1)=$&middle rise=1 td=$&from
meas tran last when v(n1)=$&middle rise=11 td=$&from
let f3_ghz = 3*10/(last - first)/1e9
let oscillates = swing gt 0.3
print swing rail_v f3_ghz oscillates
.endc
.end
