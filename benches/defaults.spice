* restria testbench defaults
* A search bench includes this file ahead of the sign-off header, so that a value the header sets wins.
.param fin=4.725e9 phase=0 amplitude=0.6 code=7 ton=30n tramp=0

* ring noise, from one 0.69 kohm ring load held for tnoise
.param rload=0.69k tnoise=10p
