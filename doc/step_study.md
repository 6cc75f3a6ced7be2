# Time step study

Every transient bench used to take its largest step from its print step (`tran 2p`), which holds the divider to 500 steps a nanosecond, and the ring noise's samples every 10 ps added breakpoints of their own. The benches now give the largest step apart from the print step (`tran 2p STOP 0 $&tmax`) and hold the ring noise for `tnoise`, with both set in `benches/defaults.spice` (the prescaler deck sets its own `tmax`). The noise density stays 4kT/R of one ring load whatever the hold, because the fixture sizes each sample from `tnoise`.

## Tolerances

These were written down before any run of the study. A bench whose figures move more than this between the reference (2 ps largest step, 10 ps noise hold) and the proposed setting (20 ps and 20 ps) keeps the shorter step.

| Bench | Figure | Tolerance |
|---|---|---|
| divide | locked, ratio | equal |
| divide | phase_error_deg, spacing_error_deg, ring spacing | 0.02 deg |
| divide | free-running 3 f0 | 0.1% |
| divide | power_mw | 1% |
| divide | lock_cycles | 2 cycles |
| lock | the code used at 4.4, 4.725 and 5.1 GHz | equal |
| lock | phase_error_deg | 0.02 deg |
| lock | lock_cycles | 2 cycles |
| lock | free-running 3 f0, largest step | 0.1% and 0.1 points |
| lockrange | low and high edge | one bisection step (0.25% of 4.725 GHz) |
| model | G3 (impulse sensitivity) | 3% |
| model | lock_range_pct | 3% of its value |
| model | free-running 3 f0 at the nominal code | 0.1% |
| startup | started | equal |
| startup | start_ns, pgate_settle_ns | 2 ns |
| whole | code held, locked, divided | equal |
| whole | phase_error_deg | 0.02 deg |
| prescaler | ratios | equal |
| prescaler | input loads | 0.05 fF |
| prescaler | output rise and fall | 2 ps |
| prescaler | current | 1% |
| powerdown | current_ua | 1% or 1 nA, whichever is larger |
| powerdown | outputs' highest level | 1 mV |
