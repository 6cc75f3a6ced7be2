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

## The tuning range did not span the corners

The first cut covered 4.52 to 5.48 GHz at tt, 3.58 to 4.85 GHz at ss cold and 5.40 to 5.94 GHz at ff hot (lock bench, CI run of the first cut), so nothing locked at ff and 5.1 GHz failed at ss. A resistor-loaded ring's frequency against its rail current is U-shaped, and the floor of the U at ff sat above the top that the feed's headroom allows at ss. The fix was a stronger ring against its loads. The pull-downs are now nfet_01v8_lvt 40/0.3, which puts the ff floor near 4.5 GHz, and the ladder and feed were sized so that code 0 sits at that floor at ff and code 15 reaches the headroom at ss cold. On the schematic with 10 um loads the ring's figure of merit M (the ss top at a 1.22 V rail over the ff floor) came to 1.10, and every lock row was met at the three corners (lock bench, `signoff sim` of commit 4537240's circuits).

## The extracted ring ran 8% slow

Each drawn ring node extracts about 21.4 fF of wiring and finger routing, where the schematic had a 4 fF estimate. The nodes match within 0.23 fF, but the free-running 3 f0 fell by about 8% at every corner (ring bench on the extracted ring against the schematic, 1.2 mA). The lock bench on the extracted core then found tt running 3.59 to 4.65 GHz and ss topping out at 4.61 GHz. The lock, lock-range and phase rows now run on the extracted ring and transconductor, and the loads were shortened to make the frequency back.

## The larger buffers slowed the ring by 15%

To bring the spacing sigma down, the buffers' first stages went from 2/4 to 8/16 um with a 0.40 pF coupling capacitor. A buffer input then loads its ring node with about 33 fF instead of about 6 fF, and the free-running 3 f0 fell from 5.52 to 4.67 GHz at code 11 (tt, extracted ring, 7.5 um loads). The first 30-sample draw with the new buffers ran on the 10 um loads and locked none of its 30 samples, because code 11 then ran at 3.61 GHz. The loads are now 7.5 um long. The price is a little of M: the shorter loads raise the ff floor faster than the ss top, and the tuning table of the extracted ring (`sizing/tables/ring_tuning.txt`, made by `make sizing` on the circuits of 606b710) gives M = 1.084 with these loads, against 1.10 for the schematic ring with 10 um loads.

## Smaller ladder segments broke the switch rule at ss cold

With the unit segment cut from 1 kohm to 390 ohm for the new current range, the old switch widths gave an on-resistance of 0.26 of a segment at ss cold (dac bench, ss_1v62_m40C), against the limit of a fifth. Both halves of a switch are weakest there. The pairs are now 280, 150, 90 and 60 um from the least to the most significant bit, and the worst ratio is 0.158 at ss cold (dac bench, `signoff sim`, every corner).

## The buffers carried most of the spacing sigma

The first cut gave 1.75 degrees over 30 samples, and the ring nodes alone only 0.36 degrees (divide bench, tt_1v80_27C, CI run of the first cut). The buffers' self-bias cancels only part of the first stage's offset, and the ring's edge is slow at the buffer's input (about 4.6 mV/ps), so the first stage's area sets the buffer's share. With 8/16 um first stages the 30-sample draw reads 1.17 degrees, with the ring nodes at 0.23 degrees (`signoff sim` of the divide bench with 30 samples, on the circuits of commit 8953df5 at code 11). A second draw with another seed has not been run. The old buffer's coupling corner was also wrong. Its comment assumed an inverter gain of 5, but the gain is about 9.4, so the corner sat near 103 MHz, only 15 times below 1.575 GHz. The new one sits near 48 MHz (46 MHz from an AC run at tt).

## The feed left saturation at the ripple's peak at ss cold

With the 40/0.3 ring, 5.1 GHz needed code 15 at ss_1v62_m40C, where the feed had 0.35 V across it on the mean rail but only 0.16 V at the rail's peak with the input on (lock bench, `lock.feed_vsd_code15_input_on_v`, circuits of commit 8953df5). There the feed sits near triode for part of each cycle and takes some of the injected current. The re-sized ring of the next note reaches the band with room to spare, so 5.1 GHz now locks with code 9 at ss cold (CI run of 1860da1), whose mean rail of 1.20 V leaves 0.42 V across the feed (free-running codes of the lock bench, run outside signoff on the circuits of 937e0ee). Code 15 still drops to 0.13 V at the ripple's peak at ss cold (CI run of 1860da1), but it runs free at 5.89 GHz there and no target needs it.

## Two crossings fell outside the tuning range

The crossing run of bca33be (`make crossings`) missed lock_5100 at ss_1v62_85C, where code 15 ran at 4.58 GHz, and lock_4400 at ss_rclow_1v62_m40C, where code 0 ran at 4.87 GHz. The figure that decides both is the lowest top over the highest floor among all the points: the top is 3 f0 at a 1.22 V rail at ss and 85 C, and the floor is the bottom of the U at ss with low passives at -40 C or at ff and 85 C. We read it from `sizing/tuning.sp` (the ring and its buffers fed from an ideal rail current) at those corners, run by hand outside signoff. For the 40/0.3 ring with 7.5 um loads, extracted, it was 0.94. Three attempts followed.

1. Longer loads (8.6 um, schematic ring) raised it only to 0.99, and every corner ran slower.
2. Wider pull-downs at L = 0.3 um (schematic ring, 8.6 um loads) gave 1.11 at 60 um and 1.21 at 80 um, but the ss hot top fell to 4.0 and 3.3 GHz. Winning the speed back with 5 um loads at 80 um left 1.11.
3. Shorter pull-downs, drawn and extracted. At L = 0.15 um, 80 um with 5.5 um loads gave 1.15 between the two crossings, but the floor at ff and 85 C rose to 5.12 GHz, so the CI ff corner would have lost 4.4 GHz. At L = 0.25 um it was 1.11. At L = 0.2 um, 80 um with 4.8 um loads gave 1.14, with the ff floor (4.26 GHz) below the floor of ss with low passives (4.38 GHz) and the ss hot top at 4.98 GHz.

The third is the ring now. It runs at more current (the floors sit at 1.2 to 1.6 mA and the ss hot top near 2.7 mA), so the feed went from 200 to 300 um, which puts code 0 near 1.4 mA at every corner, and the ladder's unit segment from 390 to 560 ohm, so that code 15 reaches 5.31 GHz at ss and 85 C (crossing run of 937e0ee). With 590 ohm segments the lock bench, run outside signoff on the same ring, gave a largest step of 5.02% at ss cold, over the 5% we allow, and 560 ohm brings it to 4.8% (free-running codes of the same bench). The nominal code moved from 12 to 7. The crossing run of 937e0ee then met every row at all seven points (`doc/crossings.md`), and the tuning table of the extracted ring (`make sizing` on 937e0ee) gives M = 1.21 between the CI corners, against 1.08 before.

## The linear ring's Q put the model's lock range 1.8 times too high

The lock model first followed the plan as written. Adler's equation took the open-loop Q of a linear three-stage ring, (N/4) sin(2 pi / N) = 0.65, the third-to-first harmonic ratio of the node's slope as the weight of the rail's 4.725 GHz tone, the 4.725 GHz current through the three loads as the injection, and a stage's current at f0 as the oscillation current. At code 7, tt_1v80_27C, the block runs gave a ratio of 0.22, 0.77 mA through the loads in a locked run and 1.19 mA for the stage (the node's 0.41 V fundamental over the 690 ohm load, with the pull-down's current leading the node by 60 degrees). That is a lock range of 22.6%, against 12.70% from the transistor search, 78% high. These runs were made by hand outside signoff on the circuits of 03eb85f, with the model's own probed top level. We checked the stage current on the same run: the node capacitance read off the rising edge, where the pull-down is off, is 240 fF against the 253 fF that a 60 degree lead implies, so the pull-down's fundamental is 1.15 mA and the current is not the error.

We then measured the impulse sensitivity directly, with 5 fC kicks at 32 instants of a free-running run (same decks and commit). On n1 alone its fundamental is 8.5e12 rad/C and its third harmonic 0.18 of that, against 0.22 from the slope. With all three nodes kicked together the third harmonic is 4.1e12 rad/C. Two things were wrong with the plan's form. The slope ratio reads about 20% high, and the ring's phase responds to a current at f0 only two thirds as much as a linear RC ring with the same stage current does, so its effective Q is about 1.0 and not 0.65. Taking the measured ratio and keeping Q at 0.65 still gave 18%, 44% high.

The model now uses Adler's equation in its impulse-sensitivity form at the nominal code. The phase equation is d(theta)/dt = dw - (G3 I / 2) sin(theta), where G3 is the third harmonic of the three nodes' impulse sensitivity, taken from six kicks spread over a third of a period, and I is the current that the rail's 4.725 GHz swing drives through one load with its node held. At tt that is 0.34 mA a node and a lock range of 13.65%, 7.5% above the transistors (`signoff sim signoff/restria.toml model`, working tree of 9a3f92a before its last edits to the run lengths). The Q that this implies for the plan's form (1.40 at tt, which also takes up the slope ratio's error and the held-node current) then carries Adler's equation to the other codes, with each code's own slope ratio and stage current. The plan's linear-Q figure is still printed beside it as `lock_range_linear_q_pct` (29.5% at tt), so a reader can see the gap. The current through the loads in the locked run (0.77 mA for all three) would give 10.5%. We use the held-node current because the impulse runs are made with the loads in place, so the node's own response to the rail is already inside the sensitivity.

## The mismatch model finds most of the spacing sigma in the ring

The lock model's mismatch estimate reads each device's share of the spacing from the slopes of the locked run. A threshold shift moves an edge by its size over the slope at the device's gate, and a load's shift moves its node's rise by the same fraction of the rise time. The sigmas are the kit's matching constants, including the contact heads of res_high_po. At tt it gives 1.36 degrees, 1.27 from the ring and 0.49 from the buffers, against the 1.18 degrees of the 30-sample run (model bench at tt on 9a3f92a, divide bench in the CI run of 1860da1). That contradicts the earlier note that the buffers carry most of it. The outputs follow the ring nodes' falling edges, which move with the pull-down's threshold and with the load of the node on its gate. The 0.38 degrees printed for the ring nodes is read on their rising edges at mid-level, so it is not the ring's share at the outputs. Single-device shifts of 20 mV or 2% in a locked run, made by hand outside signoff on the same circuits, put the ring's share at 1.09 degrees and the buffers' at 0.63. The load resistors' heads dominate, so a wider load would cut the sigma most. We have not changed the circuit, because the row is met (1.18 against 1.5 degrees) and a second 30-sample draw with another seed has not been run.

## The feed's mirror set the free-running spread

On the 30-sample draw at tt, the free-running 3 f0 at code 7 spread by 2.17% (sigma over mean, 4.456 to 4.946 GHz), and it followed each sample's mean rail (`signoff sim signoff/restria.toml divide --samples 30` on the circuits of ec5cf7b, with the divide bench's new `free_three_f0_ghz`). The DAC's diode was one pfet_01v8_lvt of 4.4/0.5, 2.2 um2 of gate, so its threshold mismatch was 7.3 mV. An operating-point Monte Carlo of the DAC and feed alone (40 seeds, rail held at 1.0 V, run by hand outside signoff) gave a feed current spread of 3.58% at code 7, and the ring's 3 f0 moves about 0.6 times as fast as its current, which accounts for nearly all of the 2.17%.

In a plain mirror at a fixed current the current's mismatch depends only on the channel length, not the width, and the feed cannot grow longer without more drain capacitance on the rail. Two ways were tried by hand with the same Monte Carlo.

1. A diode of 45/0.5 with a fixed res_high_po segment between it and the ladder, to give back the gate drive that a wider diode loses at 20 uA. The feed's gate drive then came mostly from a resistor drop, so its current followed the PMOS mobility. Code 0 read 1.81 mA at ss cold against 0.85 mA at ff hot (1.35 and 1.29 mA before), and cold gave more current than hot, which would have made the temperature drift worse. Rejected.
2. More current in the diode. The pin's 20 uA is copied by long-channel devices (pfet_01v8_lvt 64/4 pair, nfet_01v8 16/4 with a 7.71 times sink) so that the diode carries about 174 uA in nine fingers of the old 4.4/0.5 at the old current density, while the ladder still carries a copy of 20 uA. Each finger behaves as the old diode did, so the code currents stay within 2% of the old ones at every corner and crossing, with ss cold about 2% low and ff hot about 2% high. The feed current spread fell to 1.30%, and the pin sits at 0.76 V at ss cold.

The second is the design. On the transistors the spread at code 7 is 0.85% (30-sample draws of the working trees described in the next note), and the copier adds 0.31 mW.

## The spacing aim of 1.0 degree was missed within the power budget

The spacing sigma read 1.18 degrees on the CI draw (ec5cf7b). The mismatch estimate put most of the ring's share in the loads' contact heads, so the loads went from 2.85 x 4.8 um to 5.73 x 10.9 um (about the same 690 ohm, with half the mismatch). The drawn ring needed a wider column pitch for the loads' implants, which `layout/draw.py` now takes from the load. The copier of the previous note was in every run below, and each is a 30-sample draw of the divide bench at tt with the CI seed, on an uncommitted working tree.

| Attempt | Ring loads | Buffer stages (first, second, third) | Code | Spacing sigma | Power |
|---|---|---|---|---|---|
| 1 | 5.73 x 10.9 | 5.66/11.32 at L = 0.21, 4/8, 10/20 | 7 | 1.214 deg | 11.15 mW |
| 2 | 5.73 x 10.9 | 4/8 at L = 0.3, 4/8, 10/20 | 6 | 1.384 deg | 10.84 mW |
| 3 | 5.73 x 10.9 | 8/16, 4/8, 10/20 (as before) | 7 | 0.934 deg | 11.40 mW |
| 4 | 5.73 x 10.6 | 8/16, 2.4/4.8, 6/12 | 7 | 1.055 deg | 10.91 mW |

The wider loads did what the estimate said (attempt 3 against 1.18 degrees), but with the copier the divider drew 11.40 mW, over the 11 mW that we allow at tt. The first stages were the obvious place to save, because their class-A current is most of the buffers' static power, but a longer channel at the same gate area made the spacing worse in both tries: the slower first-stage edge lets the second stage's offset through. The fourth keeps the first stage and shrinks the output stages instead, which saves 0.5 mW for a rise time of 73 ps (52 ps before) into 50 fF. It reads 1.055 degrees, 5% above the aim and 30% under the specification's limit, so the aim stays missed after three recorded attempts, and the design takes the fourth. Loads of 10.6 um rather than 10.9 um put code 7 back at 4.705 GHz free-running.

## The search's code does not hold over temperature at 1.62 V

The temperature-hold record (`doc/temperature_hold.md`, `make temperature-hold` steps on 961eaaa) picks the code with the search's rule from the model's lock bands at -40, 27 and 85 C and holds it on transistors at the other end. 19 of 24 checks hold, and every check at 1.98 V holds. The five misses are all at 1.62 V: tt with code 9 chosen at 27 or 85 C and held at -40 C, ss with code 8 chosen at -40 C and held at 85 C, ss with code 11 chosen at 85 C and held at -40 C, and ff with code 8 chosen at -40 C and held at 85 C.

Two causes show in the record. At 1.62 V the free-running frequency moves more with temperature than the plan assumed: tt code 9 runs at 4.871 GHz at 85 C and 5.149 GHz at -40 C, 5.7% apart, so one step of about 3.7% in from the fast end does not keep 4.725 GHz inside the band at the cold end. The model's bands for codes away from the nominal one are also too wide there. In four of the five misses the model said the held code would lock, and in the ss case chosen at 85 C it offered code 11 at all, which the transistors do not lock at -40 C. The model's other codes take the Q of the nominal code and their own slope ratios, and that reads wide at low supply.

The rule stays, and the record counts as the first attempt.

### Second attempt: a ladder whose drop follows the feed's falling gain

The drift is not the ring's alone. At a held code, a code step is the feed's gain times the step's drop, and the feed's gain at a fixed diode current falls with the PMOS mobility, about 28% from -40 to 85 C. So the higher codes drift most: at tt and 1.62 V, code 4 moved -1.5% and code 9 -5.5% over the range in free-running runs made by hand with the model bench's decks. The res_high_po ladder's body rises only 6% over the range. An n-diffusion segment (res_generic_nd, +1.42e-3/K) rises about 20%, so the drop takes back most of the lost gain. The ladder is now fifteen res_generic_nd segments of 2.85 x 13.75 um, 560 ohm at 27 C as before. At 27 C the codes stay where they were at tt (code 7 at 4.704 GHz free-running against 4.705), while ss runs about 1.3% slower and ff 1.6% faster at the same code, because the diffusion's sheet corners differ from the poly's. The kit models no mismatch for n-diffusion, so the divide bench's mismatch draw no longer sees the ladder's segments. They have 3.6 times the area of the old segments, and the ladder's share of the spread was already small.

Free-running 3 f0 in GHz from the model runs of the two temperature-hold records (`make temperature-hold` steps on 961eaaa and on 3c94f6d):

| Corner | Code | 961eaaa: -40 C | 85 C | drift | 3c94f6d: -40 C | 85 C | drift |
|---|---|---|---|---|---|---|---|
| tt_1v62 | 7 | 4.778 | 4.579 | -4.2% | 4.679 | 4.635 | -0.9% |
| tt_1v62 | 9 | 5.153 | 4.873 | -5.4% | 5.026 | 4.944 | -1.6% |
| tt_1v98 | 5 | 4.565 | 4.476 | -1.9% | 4.492 | 4.517 | +0.6% |
| tt_1v98 | 7 | 4.977 | 4.771 | -4.1% | 4.868 | 4.832 | -0.7% |
| ss_1v62 | 8 | 4.769 | 4.513 | -5.4% | 4.586 | 4.525 | -1.3% |
| ss_1v62 | 10 | 5.158 | 4.779 | -7.4% | 4.941 | 4.791 | -3.0% |
| ss_1v98 | 6 | 4.614 | 4.390 | -4.9% | 4.457 | 4.400 | -1.3% |
| ss_1v98 | 8 | 5.070 | 4.739 | -6.5% | 4.860 | 4.752 | -2.2% |
| ff_1v62 | 4 | 4.531 | 4.613 | +1.8% | 4.523 | 4.660 | +3.0% |
| ff_1v62 | 6 | 4.793 | 4.809 | +0.3% | 4.781 | 4.892 | +2.3% |
| ff_1v98 | 3 | 4.532 | 4.646 | +2.5% | 4.527 | 4.684 | +3.5% |
| ff_1v98 | 5 | 4.841 | 4.867 | +0.5% | 4.829 | 4.940 | +2.3% |

Our own estimate of what the rule needs: with one step in from the fast end, a drift D over the range can only be held when the step is at least D and two steps plus D fit inside the lock band, so D must stay under about a third of the band (about 4% for a band of 12%). The drift now stays within 3.5% everywhere, against 7.4% before. The dac bench at ss_1v62_m40C gives a switch ratio of 0.132 (0.117 before, because the diffusion is lower when cold) and the ibias pin at 0.76 V, and the start-up bench at that corner starts both code ends within 236 ns with pgate settled by 282 ns (`signoff sim` runs on 3c94f6d).

The record on 3c94f6d (in the history of `doc/temperature_hold.md`) holds 21 of 24 checks. Every check at tt and ss now holds, at both supplies. The three misses are all at ff and 85 C: ff_1v62 with code 8 chosen at -40 C and code 7 chosen at 27 C, and ff_1v98 with code 6 chosen at -40 C, none of which locks at 85 C (ff_1v62 code 7 runs free at 5.015 GHz there, 5.8% above the input). At ff the drift now goes the other way, up as the die warms, but we read the misses as the model's fast end: at ff and -40 C it gives the codes around the chosen ones bands of 17 to 21% of 4.725 GHz, wider than any lock range the lockrange bench has given (the widest, 14.84%, at tt and -40 C), so it offers fast ends that the transistors may not lock, and the search, which counts the real output, would not take them. The record did not hold those fast ends at -40 C on transistors, so this stays a reading until the third attempt.

### Third attempt: the fast end found on transistors

The record now walks the fast end of each run on transistors at the search temperature, from the model's fast end, down while a code misses and up while the next code holds, and only then applies the rule and holds the search's code at the other ends (`restria/temperature.py`, `make temperature-hold`). The model still proposes the run and its slow end. The circuit is that of 3c94f6d.

The record on 3c94f6d with that walk (`doc/temperature_hold.md`, the model runs of the second attempt and 45 held-code runs, made with the steps of `make temperature-hold` by hand) holds 23 of 24 checks. The walk moved the search's code at 8 of the 18 points, always down by one, and in each case the transistors' fast end lay at or below the model's. The one miss is ff_1v62 searched at -40 C. There the transistors lock codes 5 to 8 (the model said 0 to 9), so the search takes code 7, which runs free at 4.924 GHz cold and 5.015 GHz hot, and at 85 C 4.725 GHz lies 5.8% below it, outside the band (code 6, 3.4% below at 85 C, holds). At ff the diffusion ladder over-corrects, so a held code speeds up by 2 to 3.5% as it warms, while the band is widest cold (code 8 still locks 7.5% below its free-running frequency at -40 C) and narrowest hot. The rule's one step in from the fast end then leaves too little room at the hot end.

This is the third recorded attempt, and the row stays open in `signoff/pending` with its best figure, 23 of 24 checks. Two changes would reach it, and neither was tried: a ladder that mixes res_high_po and n-diffusion segments, so that ff does not over-correct while ss keeps most of the gain (ss drifts -1.3 to -3.0% and ff +2.3 to +3.5% now), or a wider band at ff and 85 C.

### Fourth attempt: the middle of the run, both ends found on transistors

The search now walks up and then down from the code it first finds, so it knows both ends of the run, and holds the middle code, rounded towards the slow end (`rtl/restria_search.sv`). The record walks both ends on transistors at each point, from the model's ends, and its case tables feed the logic bench (`restria/temperature.py`). The circuit is that of 15fa2b1, with the drawn ring, transconductor, feed, buffers and input stage. The ladder and prescaler were still schematics in it.

The record (`doc/temperature_hold.md`, 89 held-code runs, made with the steps of `make temperature-hold` by hand) holds 23 of 24 checks again. The transistors' runs are four or five codes long at every point, one or two codes longer than the model's. The one miss is ss_1v62 searched at -40 C. Its run is 9 to 12 cold and 11 to 14 hot, so only 11 and 12 lock at both ends. The middle of 9 to 12, rounded down, is 10, which does not lock at 85 C. Rounding up would take 11 there, but the run 11 to 14 found hot would then give 13, which does not lock at -40 C. No rule that reads the run at one temperature can land in a two-code overlap of a four-code run that moves by two codes, so the rule cannot close this. The ladder or the code steps must change: a held code at ss_1v62 drifts about two steps over the range, and the step there would have to be finer, or the drift smaller, for the middle to hold.

The model at ff_1v62 and 85 C stopped at code 15 with a time step too small on the feed's probe at the 20 ps largest step. That point was run again with `--at tmax=10p` (its folder is named in the record). Only the walks' starting codes come from the model.

## Enable, prescaler and the code search

The enable pin en powers the blocks down from vdd. In the DAC a pfet header (16/0.25) opens the shared source of the pin copier, so the bias generator's 20 uA has no path once pbias and pgate are pulled up, and the pin falls towards vss. The transconductor's gate is held at vss through the 19 kohm feed. Each buffer has two pfet headers, one on the first stage (192/0.25) and one on the last (360/0.25), and a small pull-down that holds first low, so the feedback resistor carries no current and out stays low. No switch sits on a ring node or on the rail.

We met these failures on the way, each in a `signoff sim` run on b63dd35 with the enable changes in place:

- The DAC's pull-ups were first 0.25 um long. At tt and code 0 the start-up run stopped at 449 ns with "Timestep too small" on the DAC's enb node. The run passes with 0.15 um and with 0.5 um pull-ups, and we kept 0.5 um. That convergence looks fragile, so a change near the DAC's enable should rerun the start-up bench at every corner.
- With only the first-stage header, each buffer's 12 um output pfet leaked 0.52 uA at ff and 85 C, and the power-down current was 8.5 uA there. The second header on the last stage takes it out. The feed itself (300 um lvt, gate at vdd) still leaks 3.9 uA into the ring's pull-downs at ff and 85 C, most of the 4.21 uA that the power-down bench reads there.
- The kit's pfet_01v8 at L = 0.15 leaks about 52 nA/um at ff and 85 C, against 2.6 pA/um at L = 0.25, so no pfet that en adds is minimum length.
- The headers add 3.8 ps to the buffer's 117 ps from ring node to output at tt, alike on the three outputs. Headers half as wide added 7.1 ps.

The prescaler divides lo000 by eight with three TSPC stages. Each stage leaves its output floating while its clock is low, so when en stops the ring a stage could drift to mid-rail and the next would draw crowbar current. An idle node, charged by a weak pfet and emptied by every rising edge of lo000, resets the three stages about 60 ns after the clock stops. The first idle detector was emptied while quarter was high, so a clock stopped with quarter high left idle low and the stages floating (292 nA at tt). A second try gated the detector from the first stage's tail, and the divider then stalled against its own resets when it started from reset. The detector clocked by lo000 itself fixed both.

The dummy inputs on lo120 and lo240 first copied the five clocked devices of the real input with their channels on the rails, and took 5 to 8% more charge than lo000, because the real input's stacked gates see inner nodes that follow the clock. Each dummy is now one pfet and one nfet, both 7% narrower than the real input's clocked width, which matches lo000 within 0.07 fF at the five points of the prescaler bench and cuts the prescaler from 44 to 38 transistors. The prescaler still adds about a third to every run of the whole divider (a 112 ns divide run at tt took 69 s without it and 92 s with it, two runs at a time), because ngspice's cost here grows with the transistor count. That is one reason why CI's CPU time stays over its budget.

For the logic, the search bench found four cases on its list of misses, and they stay listed. At ff the held code speeds up as the die warms while its band narrows, so the rule's code picked at -40 C does not lock at 85 C at any of the three mismatch shifts, as the temperature-hold record already showed at ff_1v62. At ff and 85 C with +3 sigma, code 4's band starts 0.06% above 4.725 GHz and its mean beat of +0.7% (2.7 counts) reads within the two-count tolerance in some windows, so the search takes code 3 where the rule names code 2. Code 3 locks at both temperature ends.

Two traps came from the tools. ngspice's adc_bridge with in_low below in_high sends X while an input crosses between them, and Icarus then counts 0 to X to 1 as extra clock edges, so the whole-circuit counts came out noisy (32 to 41 where 39 was expected). The bridges now have one threshold at vdd/2. ngspice also takes `>` in a `let` as output redirection, so the prescaler deck compares with `gt`.

We first put the synthesised logic (about 4,000 transistors of standard cells) into the power-down bench itself. Under the bench's 20 ps steps and its 4.725 GHz input window, one corner ran for over ten minutes before we stopped it. The logic now has its own power-down bench with en low and refclk running, which reads 4.1 nA at tt and 35.7 nA at ff and 85 C (`signoff sim signoff/restria.toml logic_powerdown` on 355d0d9), so the clock gate at the pin holds. The analog bench's 4.21 uA and the logic's 0.036 uA together stay under the 5 uA budget at ff, and the logic's own row of 100 nA is our split of that budget.

The first whole-circuit runs (the `whole` bench at the three CI corners on the tree of 355d0d9) stopped at 1.587 us at every corner with "Timestep too small" on the DAC's enb node. That time is refclk's 125th rising edge, and with a period of 12.6984 ns that edge lands on the ring noise's 10 ps grid, whose samples are breakpoints too. Two breakpoints a rounding error apart left the solver a step of 2.5e-24 s. The search had moved the code four times by then at ss and ff. refclk in that bench is now a smooth source (tanh of a sine, edges of about 0.2 ns) with no breakpoints at all.

## The drawn buffers slowed the ring by 5.5%

With restria_buffer drawn, code 7 no longer locked 4.725 GHz at tt or ss (divide bench, ratio 3.076 at tt and 3.353 at ss, on the first cut of the buffer). The free-running 3 f0 at code 7 fell from 4.703 to 4.446 GHz at tt. Each ring node now sees 52 fF through the buffer's coupling MIM, where the schematic gave 36 fF. About 8 fF of that is the MIM's bottom plate to the substrate (10 fF), which reaches the ring through the 0.4 pF coupling whichever plate faces the ring, about 4 fF is the Miller copy of 1.3 fF between bias and first, and about 4 fF is wiring on first. The tuning DAC is there for exactly this, so we moved the nominal code from 7 to 9, the code that the lock bench picks at tt on the drawn cells (4.796 GHz free-running, lock bench on the first cut). The lock codes became 7, 9 and 11 at tt, 9, 10 and 13 at ss and 3, 5 and 8 at ff for 4.4, 4.725 and 5.1 GHz, and code 15 still reaches 5.33 GHz at ss. The sizing tables were remade with the extracted buffer.

## Header fingers doubled the cost of every divider run

The first cut of the drawn buffer had its headers in 12 um fingers (16 and 30 of them) and the feed had 20 fingers of 15 um. Magic extracts each finger as its own transistor, so a buffer held 66 devices where the schematic has 12, and a divide run at tt took 84 s against 48 s with the same netlist's parallel fingers merged by hand (three runs side by side on one machine, build folders only). The headers are now 8 and 15 fingers of 24 um and the feed 10 fingers of 30 um. The headers and the feed carry DC only, so their gate resistance does not matter. A buffer now holds 43 devices, the divide run takes 66 s, and the buffer's own rows and fault moved by under 0.1 ps.

## Drawing the buffer

Magic takes length off a bent resistor at each bend, so the feedback resistor drawn as 4 legs of 24 um extracted as L = 92.2 and failed LVS. It is now 8 legs of 12.4 um (L = 95.95). The first floorplan added 33% to the buffer's delay at ss (304 ps against 227.5 ps on the schematic). The MIM over the headers put about 20 fF on bias, shielded channel tracks put about 14 fF on first, and gate and drain wires ran 0.26 um apart. With nothing under the MIM, a short channel, drain wires 0.9 um from the gate wires and contacts over half of each finger, the drawn buffer adds 19% (271.6 ps). The psdm spacing between neighbouring NMOS guard rings (0.38 um) and the met1 area of unused gate pads also failed DRC on the way.

The buffer's own bench first took its operating point with the ring node at its low level. The first stage then saturated, and the self-bias recovered through the whole 90 kohm rather than its Miller-divided value (about 40 ns), which read as a 1.9 ns rise time at ss. The operating point is now taken with the node at its mean.

## Drawing the feed

The second via row on each of the feed's drain strips first sat 0.40 um below the first, which left 0.08 um notches between the via pads on the 0.23 um strips (met1 spacing, 20 errors in KLayout and 80 in Magic). The rows are now 0.32 um apart so that the pads touch. The drawn feed puts 122.6 to 134.5 fF on the rail (feed_alone bench), against 114 to 144 fF for the schematic's single device. Sharing the drains halves the junction, and the wiring between the interleaved strips gives most of it back.

## The 2 ps references of the step study

The power-down deck did not run with a 2 ps largest step: ngspice stopped at 649 ns with a vanishing time step on ibias, which floats while the divider is off. It has always run at 20 ps, and a 10 ps run gave the same figures. The model's kicked runs with `tmax=2p` given beside the 2 ps print step failed the bench's own repeat check (a kicked run's edges before its kick 21.6 fs off the unkicked run's, limit 1 fs), while the same deck with the print step alone repeats to 0 fs. We took the model's 2 ps reference from the deck before the change and did not find the cause. `doc/step_study.md` has both.

## The whole-circuit run kept every node

Each whole-circuit ngspice grew to 6 to 7 GB by 2.5 us in the clean-clone CI of 58e9f85. The bench gave its `save` list before `alterparam` and `reset`, and `reset` rebuilds the circuit and forgets it, so all 651 node voltages were kept at every time point (about 2 GB a simulated microsecond in a 300 ns run on the same deck). The event-node history, the bridges and the d_cosim shim together took 16 MB over a microsecond. Every search bench and the divide deck had the same order. The save list now follows each reset, and the whole run's ngspice peaks at 0.24 GB (CI of ef96c98). A `.noise` run with a save list then wrote nothing, so the model's noise run keeps none.

Any XSPICE device also makes ngspice lower trtol from 7 to 1 for the whole circuit, which took 1.5 times the time points of the transistor benches. `set xtrtol=7` keeps their value. Side by side at tt the two settings took the same code path, code step times within 0.01 ns and the same lock time, with phase errors of 0.095 and 0.075 deg, and 41% less CPU (runs under `build/` of the memory work, not kept). A `--at stop=300n` once crashed the bench, because it read the stop time with `float()`, and it now reads SPICE suffixes.

## Drawing the input stage

The termination's met3 landing first sat 1.02 um from the MIM's bottom plate, and other met3 must keep 1.34 um from it (DRC capm.2b_a and capm.11). The gap is now 1.5 um, and that gap is the whole rfin route. Contacts added to the 19 kohm resistor's heads, as on the buffer's resistor, doubled those that this generator had already placed (ct.1_b, ct.2, mcon.2), so only the heads' met1 is widened for the via now. The schematic's 5 fF wire estimate on gate was an ideal capacitor, which LVS refuses. It moved to the top level (`spice/restria.spice`) and the input bench as a route estimate. The extracted stage returns 26.8, 25.5 and 22.9 dB at tt, ss cold and ff hot against 31.1, 28.5 and 24.0 dB for the schematic, mostly from the MIM's 44 fF of edge capacitance between gate and rfin (`signoff run signoff/restria_input.toml` on the helper's branch at 47e8bff).

## Drawing the ladder

The ladder is one row of seventeen n-diffusion segments, fifteen and a dummy at each end, with the copier pairs interdigitated (ABBA BAAB), the diode's nine fingers between two dummies and each switch pair beside its segments, bit 0 next to pgate. It is 403.7 x 34.0 um, one long row that would fold into two. Guard rings of the same kind 0.5 um apart left their tap implants closer than 0.38 um (nsdm.1, psdm.1), and they are now 0.8 um apart. The header's gate and drain columns first landed 0.54 um apart, which the draw script's own column check caught. The schematic's 5 fF pgate estimate was an ideal capacitor that LVS refuses, and it moved to the top level. pgate settles within half a code step in 52 to 84 ns over the CI corners on the extracted cell (`dac_alone`, limit 240 ns from the search's 305 ns wait less the ring's 65 ns lock). pgate's whole extracted wiring is 136 fF against about 2.6 pF of feed gate, so no slip of the ladder's geometry that passes LVS can fail that row, and the ladder has no layout fault. The input stage carries the step's layout fault.

## The first drawn prescaler does not divide at ss cold

A first cut of restria_prescaler (branch draw-prescaler at 7d71450, not merged) passes DRC and LVS and divides by eight at tt and ff, but at ss_1v62_m40C it divides by 24 at 1.575 GHz and gives no figure at 1.7 GHz. It was drawn from the kit's device generator with a guard ring a device and every net in a met2 and met3 channel. That put 11.5 fF of wiring on half, 7.8 fF of it coupled to switching nets, against about 4 fF of gates. The same coupling added into the schematic stops it at ss, while the ground capacitance alone does not. Its input also loads lo000 with 8.6 fF against the 5 fF row, and the dummies differ from in by 1.05 fF against 0.5 fF, because in couples to the first stage's switching nodes. The next cut must be compact in the way of a standard cell, with poly shared between the P and N gates, stacks on shared diffusion, routes in li and met1 and no ring a device. The prescaler therefore still runs as its schematic, and it stays listed in `signoff/pending`.

## The logic bench read past its tables

The first run of the logic bench on the record's 18 tables slowed to a crawl after 34 cases and grew to 1.4 GB. The synthetic cases indexed the table array with the synthetic corner times three plus a temperature, which lies past the array's end, so the behavioural divider read zeros there. The synthetic table now has its own index. The drift case also first shifted every code by nine sigma, which left no code with a band, because the synthetic codes outside the run have none. It now moves the synthetic run from codes 5 to 8 to codes 9 to 12 (logic bench on 44d8c5c: 70 cases, no failure, three listed misses).

## The drawn ladder pushed CI past its time-out

The CI of the commit that drew the input stage and the ladder did not finish within its 120 minutes. The drawn ladder extracted as 196 transistors, where its schematic has about 30, because Magic extracts each finger as its own device and the bypass switches alone were 116 fingers of 10 um. A divide run at tt took 121 s on that netlist and 85 s with the ladder's schematic in its place (one run each on 0094ff6), and the whole-circuit run at 1.04 s a simulated nanosecond would have needed about 75 minutes at ff, past its 60-minute limit. The ladder's switches, copier pair and sink only carry DC while a code is held, so they are now drawn in long fingers (up to 75 um), and the cell extracts as 69 devices. The buffer's two headers went the same way, from 8 and 15 fingers of 24 um to 4 of 48 um and 5 of 72 um on their sides above the stages, and a buffer now extracts as 29 devices in place of 43.

Two things moved with them. With the sink in two fingers against one for the reference, the kit's width offset on each finger raises the sink's copy ratio by about 0.25%, and the free-running 3 f0 at code 9 rose 0.22% at tt (4.7964 against 4.7859 GHz, divide bench). And the long headers' source and drain strips have about 39 ohm of met1 end to end, against 13 ohm before, which this extraction (capacitance only) does not see. We estimate it at about 10 ohm in series with the third stage's header.

The same CI found two faults of the product configuration no longer caught, because their patches changed only the schematics of cells that are now simulated from their layouts. The ladder's switch fault and the transconductor's replica fault now make the same slip in the schematic and the layout module alike, so that LVS still matches, and both are rebuilt with `make layout`. The replica's slip needed the input stage's rows moved apart to fit an 8 um device.

## The drawn prescaler draws too much current at ff

With restria_prescaler listed as a drawn cell in the product configuration, `prescaler_current` reads 52.2 uA at ff_1v98_85C and 1.7 GHz against its 50 uA limit, where the schematic reads 34.9 uA (`signoff sim signoff/restria.toml prescaler --corner ff_1v98_85C`, local runs on f4af75f). Every other prescaler row passes at all three corners.

The extracted cell has the schematic's 38 devices with the same drains and sources, and its diffusion areas and perimeters do not matter here. With the wiring capacitors taken out of the extracted netlist the same bench reads 34.3 uA, so the whole 17.7 uA comes from the wiring. Half and quarter carry 3.4 fF of wiring each and eighth 2.7 fF, which is about as much as the gates they drive, and each latch and precharge node carries about 0.85 fF. At 1.98 V and each net's own toggle rate this is 15.1 uA of plain C V f. The rest comes from the slower edges in the minimum-size second and third dividers. A supply sense source on every device showed the extra current in the pull-ups that charge those nets:

| Pull-up | Net | Extracted (uA) | Schematic (uA) |
|---|---|---|---|
| xp4 | half | 17.1 | 10.4 |
| xp9 | quarter | 7.6 | 4.3 |
| xp3 | precharge1 | 7.6 | 6.4 |
| xp1 | latch1 stack | 5.7 | 3.8 |
| xp13 | eighth | 3.8 | 2.5 |

Taking out only the capacitors on half lowers the current by 8.6 uA, those on quarter by 5.5 uA and those on eighth by 2.2 uA, so each femtofarad costs about 2.5 uA on half and 1.6 uA on quarter at ff. Idle's 8.3 fF costs little, because idle stays low while the prescaler divides.

This is not mended yet, and the prescaler still runs as its schematic in the product configuration. Moving the runs of half and quarter to the next divider's clock pads onto met2 took half only from 3.37 to 3.34 fF, because most of its capacitance sits in the clocked poly columns and where they cross the stage's li. Smaller first-divider devices (xp4 at 1.0 um, xn2 and xn5 at 0.42 um, xp1 at 0.64 um) bring the extracted cell only to 49.6 uA and take speed from ss cold, so they were not kept. The next cut needs about 1.5 fF less on half, or the same current saved on quarter.
