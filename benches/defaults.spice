* restria testbench defaults
* A search bench includes this file ahead of the sign-off header, so that a value the header sets wins.
.param fin=4.725e9 phase=0 amplitude=0.6 code=9 ton=30n tramp=0

* en rising time (0 follows the supplies) and the ibias generator (0 ideal, 1 a mirror)
.param ten=0 generator=0

* ring noise, from one 0.69 kohm ring load held for tnoise
.param rload=0.69k tnoise=20p

* largest time step of every transient, from the step study (doc/step_study.md)
.param tmax=20p

* the receiver's reference clock
.param fref=16.368e6
