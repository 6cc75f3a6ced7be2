Thermal noise current of one res_high_po ring load

* Models and .temp come from corner.spice, which sizing/tables.py writes
* from $PDK_ROOT because .include cannot expand environment variables.
.include corner.spice

* Keep the sparse solver even if a .spiceinit asks for KLU, because KLU
* breaks .noise.
.options sparse

* load
vrail rail 0 1.2 ac 1
xload rail node 0 sky130_fd_pr__res_high_po w=2.85 l=4.8

* The 0 V source holds the node and carries the short-circuit noise current.
* hsense turns that current into a voltage at 1 V/A, so the output density
* in V/sqrt(Hz) reads directly as A/sqrt(Hz).
vsense node 0 0
hsense out 0 vsense 1

.control
* A loop variable named temp would clash with the temp option, so we use celsius.
foreach celsius -40 27 85
  option temp=$celsius
  op
  let rload = 1.2 / @vsense[i]
  echo "$celsius $&rload" >> load.txt
  noise v(out) vrail dec 20 100meg 10g
  setplot noise1
  wrdata noise_{$celsius}.txt onoise_spectrum
  destroy all
end
quit
.endc
.end
