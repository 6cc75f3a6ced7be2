# Fresh clone

The README's commands must work in a clone that has never been built, with an empty home folder, because the Makefile makes its own Python environment in `build/venv`. `make sim` was run that way at commit 855fdef:

```
git clone /work/main /tmp/fresh && cd /tmp/fresh
HOME=$(mktemp -d) taskset -c 4,5 make sim
```

It made `build/venv` with `/root/.pyenv/shims/python3` (Python 3.11.7), installed numpy, matplotlib, pytest and gdstk from the package registry, ran the divide bench at tt_1v80_27C and wrote `doc/divide_tt.png`. It exited 0 after 1 min 24 s of wall time, about 25 s of which was the install. The bench printed the same figures as the CI run of 2724075:

| Figure | Value |
|---|---|
| locked | 1 |
| ratio | 3.00017 |
| lock_cycles | 7 |
| phase_error_deg | 0.0036 |
| rail_ripple_mv | 341.7 |
| power_mw | 4.20 |

The clone's schematics are the committed ones, not the resizing then under way in the working tree.

`make test` was not run in full, because its `signoff run` takes about 40 core minutes. Its first step, `make unit`, was run the same way in another clone with no `build/` folder (53 passed), and so was a copy of `.ci/run` that ends in `make unit` instead of `make test`, started with `HOME=` empty and `CI=true` (exit 0, 53 passed). Neither run had to install a system package, since make and a working `python3 -m venv` were already on this machine, so the apt-get step of `.ci/run` has not been exercised.

## Run with the drawn core

`make sim` now draws the ring and transconductor first, because the divide bench simulates them from their extracted layouts. It was last run the same way in a fresh clone of commit 095ba59, with an empty home folder, after the ring was re-sized to 80/0.2 against 4.8 um loads. It made `build/venv`, drew both cores, ran the divide bench at tt_1v80_27C and wrote `doc/divide_tt.png` (the copy in the repository is that plot). It exited 0 after 1 min 47 s, with locked = 1, ratio 3.0001, lock_cycles 32, phase_error_deg 0.047 and power_mw 11.02, the same figures as the CI run of 1860da1.

`make test` itself was last run from a fresh clone of 1860da1 through `.ci/run`, with HOME empty and CI=true. It gave 87 passed, then `SIGNOFF OPEN` for restria and `SIGNOFF PASS` for restria_gm and restria_ring, in 22 min 22 s.
