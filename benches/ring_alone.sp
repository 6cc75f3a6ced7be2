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
save v(n1) v(n2) v(n3) v(rail)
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

* spacings n1 to n3 to n2 over the same ten periods, each node about its own mid-level
meas tran high2 max v(n2) from=$&from to=$&tstop
meas tran low2 min v(n2) from=$&from to=$&tstop
meas tran high3 max v(n3) from=$&from to=$&tstop
meas tran low3 min v(n3) from=$&from to=$&tstop
let middle2 = (high2 + low2)/2
let middle3 = (high3 + low3)/2
let delay13 = 0
let delay32 = 0
let cycle = 1
while cycle <= 10
  meas tran edge1 when v(n1)=$&middle rise=$&cycle td=$&from
  meas tran edge3 when v(n3)=$&middle3 rise=1 td=$&edge1
  meas tran edge2 when v(n2)=$&middle2 rise=1 td=$&edge3
  let delay13 = delay13 + edge3 - edge1
  let delay32 = delay32 + edge2 - edge3
  let cycle = cycle + 1
end
let spacing13 = 360*delay13/(last - first)
let spacing32 = 360*delay32/(last - first)
let spacing21 = 360 - spacing13 - spacing32
let deviations = vector(3)
let deviations[0] = abs(spacing13 - 120)
let deviations[1] = abs(spacing32 - 120)
let deviations[2] = abs(spacing21 - 120)
let spacing_deg = vecmax(deviations)
print swing rail_v f3_ghz oscillates spacing13 spacing32 spacing21 spacing_deg
.endc
.end
