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

`make crossings` was run once on the circuits of commit bca33be, with the ring and transconductor drawn and extracted. The ring-noise default changed from a 1.26 to a 0.98 kohm load while the run was under way, so some trials used one and some the other. It finished with `SIGNOFF FAIL restria_crossings` and two misses: lock_4400 at ss_rclow_1v62_m40C and lock_5100 at ss_1v62_85C. Every other row held at every point.

| Corner | 3 f0 at codes 0 and 15 (GHz) | lock_4400 (code) | lock_4725 (code) | lock_5100 (code) | phase_error (deg) | lock_time (cycles) | feed V_SD at the ripple's peak (V) | startup at codes 0 and 15 |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 4.58 to 5.15 | 1 (1) | 1 (7) | 1 (14) | 0.065 | 17 | 0.44 | both start |
| ss_1v62_85C | 3.53 to 4.58 | 1 (12) | 1 (15) | **0** | 0.062 | 54 | 0.21 | both start |
| ff_1v98_m40C | 4.39 to 5.51 | 1 (1) | 1 (7) | 1 (11) | 0.061 | 21 | 0.68 | both start |
| ss_rclow_1v62_m40C | 4.87 to 5.45 | **0** | 1 (1) | 1 (10) | 0.062 | 10 | 0.37 | both start |
| ss_rclow_1v62_85C | 4.89 to 5.09 | 1 (5) | 1 (5) | 1 (15) | 0.065 | 16 | 0.41 | both start |
| ff_rchigh_1v98_m40C | 3.51 to 5.42 | 1 (7) | 1 (10) | 1 (13) | 0.076 | 49 | 0.35 | both start |
| ff_rchigh_1v98_85C | 3.61 to 4.96 | 1 (9) | 1 (12) | 1 (15) | 0.070 | 40 | 0.44 | both start |

The two misses are the two ends of the tuning range, where the present M runs out:

- At ss_1v62_85C the loads are at their highest (ss resistors, and the body's temperature coefficient at 85 C), so code 15 runs at only 4.58 GHz. Codes 13, 14 and 15 were tried at 5.1 GHz and none locked. This is the slowest point that R17 of the design review predicted.
- At ss_rclow_1v62_m40C slow transistors meet low loads, the floor of the tuning curve rises, and code 0 already runs at 4.87 GHz. Codes 0, 1 and 2 were tried at 4.4 GHz and none locked.
- At ss_rclow_1v62_85C the codes still lock every target, but five codes fall below the code before (`falling_codes` = 5), because the low codes sit under the floor of the U there. The tuning is monotonic at every other point.

Both misses are listed in `signoff/pending` with these figures. Mending them needs a wider tuning range than the ring's figure of merit gives now, which is the same limit that sets the feed's headroom at ss cold (`doc/design_notes.md`).
