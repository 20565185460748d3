# CI budget

Measured on commit 21d9ed5 with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores. A two-core `make libraries` ran on two other cores meanwhile, and more work of this session on the rest. It exited 0 after 2,013 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 46 |
| unit tests | `pytest -m "not flow"`, 1,591 tests and 1 strict xfail | 42 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 291 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 135 tests | 477 |
| signoff | `signoff run`, whole | 1,155 |
| total | | 2,013 (33 min 33 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 390, 536 |
| spec | the device, wire and playback benches at tt, ss and ff, and the reduce bench at tt | 674 |
| faults | lvt-for-hvt, ladder-one-section, tc1-sign, pi-caps-swapped and d2m-no-root, each its bench again at three corners, and the rise-energy and SPEF-unit tests | 480 |

CI must end within 60 minutes on two cores. The flow tests grew by about four minutes with the committed library of three corners. Two things cost most: the second simulation of nand3_1 and o21ai_2 at every corner (six tests of 20 to 27 s each, run alone), and the longest wire of `wire` at 500 K (15 s). Earlier measurements: 1,725 s at c1cf184, after the playback bench, and 2,369 s at f23be47, before it. The device bench runs each device at the corner's own temperature only, and that saving paid for the playback bench and its two faults. The playback bench measures its drivers' delay tables, fits met1 and met3, and plays 8 gate wires of buf_8 in one session at each corner. inv_2 writes no class, so it is not judged.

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
