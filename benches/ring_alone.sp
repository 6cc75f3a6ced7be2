restria ring alone, free-running on a bench current source
.param irail=1.5m crail=300f cbuffer=33f tstop=40n
.csparam tstop={tstop}

* rail fed as by the feed, with the rail's own capacitance budget
irail 0 rail dc {irail}
crail rail 0 {crail}

xdut rail 0 n1 n2 n3 restria_ring

* each node carries a buffer's coupling input (33 fF, large-signal at 1.575 GHz)
cload1 n1 0 {cbuffer}
cload2 n2 0 {cbuffer}
cload3 n3 0 {cbuffer}

* n1 is held low for the operating point, so the ring leaves its balance point at once
.ic v(n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(n1) v(n2) v(n3) v(rail)
tran 2p $&tstop

* the post script reads 3 f0 and the node spacing from the second half
let n1 = v(n1)
let n2 = v(n2)
let n3 = v(n3)
let rail = v(rail)
wrdata ring.txt n1 n2 n3 rail
.endc
.end
