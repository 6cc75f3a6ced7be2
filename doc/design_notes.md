# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench, the corner and the circuit state that produced them.

## The first ring ran 20% fast

With 24 um loads (2.9 kohm) the ring ran at 3 f0 = 5.71 GHz with code 7 (`signoff sim` of the divide bench, tt_1v80_27C). The estimate had left out how little the buffer's coupling capacitor loads a ring node. The loads are now 31 um long (3.7 kohm), and code 7 runs at 4.72 GHz (lock bench, tt_1v80_27C).

## Too much injection broke the lock

The first transconductor was 30/0.15 at about 1.2 mA. It swung the rail by 1.1 V peak to peak, and the output periods alternated between two and three input cycles, which is no lock at all (divide bench, tt_1v80_27C). The injected current was more than twice the ring's own. At 6/0.15 and about 0.5 mA the rail ripple is 350 mV, the divider locks within 7 output cycles, and the lock range at code 7 is 9.2% (lockrange bench, tt_1v80_27C).

## Thermal jitter failed a per-period lock test

The lock test first held every output period to three input periods within 0.1%. The load-resistor noise on the ring nodes moves single periods by 0.06% rms and up to 0.19% (divide bench, tt_1v80_27C, last 40 periods of each output), so a divider that held its phase within 1 degree read as unlocked. The test now holds the mean of the last 40 periods to 0.1% and each period to 1%, and keeps the 2 degree bound on phase drift. A divide-by-two, a slipped cycle or a free-running output still fail it, and the unit tests keep those cases.

## Ladder switches were as large as their segments

The first complementary switches (8/0.15 and 8/0.35) had an on-resistance of 1.08 times their own segment at tt, which would squeeze the low codes together (dac bench, tt_1v80_27C). The widths now go 64, 32, 24 and 16 um from the least to the most significant bit. The worst ratio is 0.135 at tt, 0.178 at ss cold and 0.103 at ff hot (dac bench, each corner), under the limit of a fifth.

## A lock time of -1 passed its row

An unlocked start phase first printed lock_cycles as -1, on the belief that the sign-off command fails a negative figure against a lone max. It only does that when the magnitude alone would miss, so -1 cycles passed the 100-cycle row at ff hot, where nothing locks (CI run of the first cut). The lock bench and the divide measurement now leave out a lock time that does not exist, and the row fails as not measured.

## Open: tuning range and corners

The first cut covers 4.52 to 5.48 GHz at tt, 3.58 to 4.85 GHz at ss cold and 5.40 to 5.94 GHz at ff hot (lock bench, CI run of the first cut). The spread between the slow and fast corners is larger than the tuning range, so no code reaches 5.1 GHz at ss cold and none reaches 4.725 GHz at ff hot. Below code 4 the frequency also rises again as the code falls, at tt and ff. At a low rail the ring leaves its large-signal regime, its gain and so its Miller load drop, and the ring speeds up. The feed's V_SD at code 15 is 0.18 V at ss cold, below the 0.25 V target. These are left for the corner work.

## Open: phase spacing sigma

The 30-sample mismatch run gives a spacing sigma of 1.75 degrees against 1.5 (divide bench, tt_1v80_27C, CI run of the first cut). The split between the ring and the buffer chains has not been measured yet.
