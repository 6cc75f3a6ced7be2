# Crossings

Restria's CI corners pair each transistor corner with its own passives, temperature and supply: tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. The specification's ranges allow other combinations, and some of them are harder. The body of the res_high_po loads rises by 514 ppm/K while their heads do not, so the ring is slowest at ss and 85 C and fastest at ff and -40 C, not at the CI extremes. The resistor spread widens from about 1.26 to 1.41 there, and the tuning's figure of merit M falls by about a tenth. The passives can also sit at the other end from the transistors, which moves the ring's gain and its rail.

These points run once, by hand and outside CI, from `crossings/restria_crossings.toml`. It uses the same cells, `[spice]` settings and lock and start-up benches as `signoff/restria.toml`, with corners of its own, and it does not include the locked limits. Its verdict is never the product's sign-off.

## Corners

vddo is set equal to vdd at every point, as in the CI corners.

| Corner | Transistors | Resistors and capacitors | Temperature | vdd and vddo | Why |
|---|---|---|---|---|---|
| ff_1v62_85C | ff | low | 85 C | 1.62 V | fast and hot at the low supply |
| ss_1v62_85C | ss | high | 85 C | 1.62 V | slowest point for frequency |
| ff_1v98_m40C | ff | low | -40 C | 1.98 V | fastest point for frequency |
| ss_rclow_1v62_m40C | ss | low | -40 C | 1.62 V | weak transistors against low loads, cold |
| ss_rclow_1v62_85C | ss | low | 85 C | 1.62 V | weak transistors against low loads, hot |
| ff_rchigh_1v98_m40C | ff | high | -40 C | 1.98 V | strong transistors against high loads, cold |
| ff_rchigh_1v98_85C | ff | high | 85 C | 1.98 V | strong transistors against high loads, hot |

The ss points with low passives run at 1.62 V because the feed has the least headroom there at code 15 and the ring starts with the least gain, so lock_5100 and start-up are hardest. The ff points with high passives run at 1.98 V because the feed's output conductance gives code 0 its most current there, so the lowest frequency that lock_4400 needs sits highest.

## Rows

The rows have the figures and limits of `signoff/restria.limits.toml`, and each holds at every corner above.

| Row | Figure | Limit |
|---|---|---|
| lock_4400 | lock.locked_4400 | 1 (locked with some code) |
| lock_4725 | lock.locked_4725 | 1 |
| lock_5100 | lock.locked_5100 | 1 |
| phase_error | lock.phase_error_deg | at most 1 deg |
| lock_time | lock.lock_cycles | at most 100 cycles |
| startup | startup.started, at codes 0 and 15 | 1 |

## Running them

```
taskset -c 4,5 make crossings
```

This is `signoff run crossings/restria_crossings.toml`. From the CI bench times it should take about 50 core minutes (one lock search and two start-up runs at each of seven corners), so start it in the background. The table and figures land in `build/signoff/restria_crossings/` (`spec/table.md` and `report.json`). The lock check prints a note that the configuration includes no locked limits, which is expected. One bench at one point can be run while designing, for example:

```
signoff sim crossings/restria_crossings.toml startup --corner ss_rclow_1v62_m40C
```

A crossing that fails is mended, then kept as a row of `signoff/restria.toml` (a row with `at` on one corner reaches a supply or temperature crossing) or listed in `signoff/pending` with its reason.

## Results

No crossing has been run yet. `make crossings` has not been started, because the ring and transconductor are being resized, and the table below waits for that run.

| Corner | lock_4400 | lock_4725 | lock_5100 | phase_error (deg) | lock_time (cycles) | startup, code 0 | startup, code 15 | Commit |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | not run | not run | not run | not run | not run | not run | not run | |
| ss_1v62_85C | not run | not run | not run | not run | not run | not run | not run | |
| ff_1v98_m40C | not run | not run | not run | not run | not run | not run | not run | |
| ss_rclow_1v62_m40C | not run | not run | not run | not run | not run | not run | not run | |
| ss_rclow_1v62_85C | not run | not run | not run | not run | not run | not run | not run | |
| ff_rchigh_1v98_m40C | not run | not run | not run | not run | not run | not run | not run | |
| ff_rchigh_1v98_85C | not run | not run | not run | not run | not run | not run | not run | |

### Trial of the configuration

To prove that the configuration runs, the start-up bench alone was run at ss_rclow_1v62_m40C with `signoff sim` on commit 5ada6f9, whose cells are still the first cut. Code 15 started at 96.6 ns with pgate settled at 115.8 ns. Code 0 did not start: from 300 ns to the end of the 400 ns window all three outputs sat between 1.60 and 1.65 V, with pgate settled at 0.712 V by 102.4 ns. This is the first cut's behaviour, not a crossing result, but it marks code 0 at ss with low passives as the start-up point to watch after the resizing.
