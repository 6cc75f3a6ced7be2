# Release run

`signoff run signoff/restria.toml --release` was run once outside CI, on commit 2df403d, from 03:27 to 03:56 UTC on 2026-12-23 on the 8-core machine, while a lock-range search at ss and a crossing run of the model shared its cores. The layouts had been drawn by `make layout` just before. The release bars allow no open item, and `signoff/pending` was empty. The whole output follows, unchanged.

```
signoff 1.6c: restria (models, sky130); logs in build/signoff/restria
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: Restria is an analog divider with no timing arcs, so the specification rows below judge its transistor benches and its Python lock model
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: Restria is an analog divider with no timing arcs, so the specification rows below judge its transistor benches and its Python lock model
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: Restria is an analog divider with no timing arcs, so the specification rows below judge its transistor benches and its Python lock model
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: Restria is an analog divider with no timing arcs, so the specification rows below judge its transistor benches and its Python lock model
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         13 of 13 items passed, 1484 s
        note: divide_tt: the main function with the nominal code at typical alone; lock_4725 holds it at every corner with a searched code
        note: restria_dac, restria_feed, restria_input, restria_buffer: simulated from the SPICE netlist, with no layout extracted
        note: lock_range: the specification asks for the input lock range at one fixed code at typical only
        note: power: the specification sets total power at typical only
        note: stretch row model_lock_range, measured on the schematic: 13.5884 % (no limit) at tt_1v80_27C
        note: stretch row phase_noise, met on the schematic: -9.30654 dB (at least -10.5, at most -8.5) at ff_1v98_85C; 3 values from -9.4903 to -9.3065
        note: stretch row coverage_low, met on the schematic: 4.16551 GHz (at most 4.2) at ff_1v98_85C; 3 values from 3.3958 to 4.1655
        note: stretch row coverage_high, met on the schematic: 6.20221 GHz (at least 5.3) at ss_1v62_m40C; 3 values from 6.2022 to 6.7044
        note: stretch row coverage_gapless, met on the schematic: 1 (at least 1) at tt_1v80_27C; 3 values from 1 to 1
        note: not run, as no row uses them: input_ac
        note: the project's own commands, whose figures are taken as printed: lock, lockrange, model
PASS  goals        1 of 1 items passed, 0 s
PASS  faults       2 of 2 items passed, 254 s
figures: model_agreement_pct=7.0349
SIGNOFF PASS restria: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt
```

Both planted faults of this configuration were caught: the narrow DAC switch (`tests/faults/dac_switch_narrow.patch`, which fails dac_switch) and the transconductor's bias replica drawn 8 um wide (`tests/faults/gm_replica_decimal.patch`, which fails model_lock_range_corners through the model's block runs). The layout fault (`tests/faults/ring_shield_missing.patch`) belongs to `signoff/restria_ring.toml`, which this run does not cover. The figures of every row are in `datasheet.md`.
