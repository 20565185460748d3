# CI budget

Measured on commit 9922bdb with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 5,6 bash .ci/run`, so that the run had two cores. A second CI run of an earlier commit ran on two other cores for part of the time, and more work of this session on the rest. It exited 0 after 2,182 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 48 |
| unit tests | `pytest -m "not flow"`, 1,683 tests and 1 strict xfail | 50 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 235 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 161 tests | 475 |
| signoff | `signoff run`, whole | 1,372 |
| total | | 2,182 (36 min 22 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 149, 416 |
| spec | the device, wire and playback benches at tt, ss and ff, and the reduce bench at tt | 587 |
| faults | lvt-for-hvt, ladder-one-section, tc1-sign, pi-caps-swapped and d2m-no-root, each its bench again at three corners, and the rise-energy, SPEF-unit and Tcl-unit tests | 784 |

CI must end within 60 minutes on two cores. Against 21d9ed5 the playback bench now judges every driver of the class table (buf_8, clkbuf_4 and inv_2, 24 gate wires a corner, in sessions of like time scale), which makes its two fault reruns longer, and the Tcl-unit fault and the flow tests of the Tcl form and of `report_dcalc` are new. The same run at f322b95, before the class table gained inv_2, took 2,178 s, and at b135190, with it, 2,069 s. At 19ac483, whose code differs from 9922bdb by one unit test, it took 2,732 s on cores 0 and 1 with nothing else running, every stage slower in proportion (flow tests 563 s, signoff 1,671 s), so one run's wall time on this machine varies by a quarter and the budget is taken at the slower figure, 46 min. Run alone with `signoff sim` on eight cores, the playback bench at three corners took 79 to 95 s of wall time and about 400 CPU s. Earlier measurements: 2,013 s at 21d9ed5, 1,725 s at c1cf184, after the playback bench, and 2,369 s at f23be47, before it.

## make library on two cores

`make library` was timed with `/usr/bin/time -v` in fresh clones with an empty cache, under `taskset` on two cores, while other work of this session ran on the machine's other cores.

| commit | characterisation | wall | CPU s of all processes | ngspice sessions | transients |
|---|---|---|---|---|---|
| 4244cda | one session a cell and round, every grid point and midpoint simulated again in each round | 649 s (10 min 49 s) | 866 | 11 | 3,542 |
| c5ffdf2 | points of earlier rounds reused, vectors freed after each transient, rounds split into sessions by work | 286 s (4 min 46 s) | 507 | 14 | 2,294 |

Before, each cell ran in one worker, so buf_8 alone (570 CPU s in four sessions) set the wall time. Now all cells run at once and buf_8's second and third rounds run as two and three sessions side by side. The per-cell figures and the CPU seconds per table point before and after are in `reports/characterisation.md`.

## make libraries, outside CI

`make libraries` was timed in fresh clones at 5b44589 with an empty cache and an empty HOME, from `make` to its last line, the venv and its packages included. Other work of this session ran on the machine's other cores meanwhile.

| cores | characterisation wall at tt, ss, ff | whole run | verdict |
|---|---|---|---|
| eight | 219, 218 and 375 s | 895 s (14 min 55 s) | `SIGNOFF FAIL`, failed only in rebuilt: a fresh clone of that commit held no `lib/library` yet |
| two (`taskset -c 2,3`), with `lib/library` copied in | 732, 798 and 1,396 s | 3,017 s (50 min 17 s) | `SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults`: this fresh build equals the committed one, which the eight-core run made, within rebuilt's 1% |

The same clone of the eight-core run, after `make libraries-sample`, ran again from its cache in 67 s and ended in `SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults`; that run wrote `reports/library.md`.
