# CI budget

Measured on commit c9786c6 (issue 38: every run reads the kit's init, and the libraries rebuilt with it) the same way, on two cores (`taskset -c 6,7`), with nothing else of this session on those cores: `.ci/run` ended `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals` and exited 0 after 1,798 s (29 min 58 s). The unit tests took 44 s, the characterisation 289 s wall, the flow tests 315 s, and signoff's logic, arcs, spec and faults 150, 332, 513 and 601 s, side by side on the two cores. A model load took 4.1 to 4.5 s of CPU on this machine with or without the kit's init, so the init does not explain the drop against the runs below.

Measured on commit 9c90a73 (issue 28: the reduce command-line repair) the same way, on two cores (`taskset -c 6,7`), with nothing else of this session on those cores: `.ci/run` ended `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals` and exited 0 after 2,721 s (45 min 21 s): install 47 s, unit tests 63 s, characterisation 265 s, mapping and flow tests 488 s and signoff 1,857 s (spec 918 s, faults 938 s). It is faster than the run at f1a76c0 below with the same benches; that run shared the machine with other work in its first 20 minutes. The quarter points of fb515e9 add to CI the characteriser's screen in `make library` (610 s wall in a fresh clone on two cores, against 286 s at c5ffdf2; see below) and `tests/test_library_points.py` (about 60 CPU s).

Measured on commit f1a76c0 (issue 25: the routed bench, the playback bench with the six drivers of the study at 546b28f, and the R_UNIT fault) with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 6,7 bash .ci/run`, so that the run had two cores; nothing else of this session ran on the machine after its first 20 minutes. Stage times are read from time stamps put on its output lines. It exited 2 after 3,380 s (56 min 20 s): every stage and check passed except the fault entry `spef-r-unit`, which signoff did not count, because the bench printed the same figure at every corner without reading `$SIGNOFF_HEADER`. The bench now plays its nets whatever the Elmore check reads (c50b29c), which adds the routed playback at three corners to that fault's rerun, some 470 CPU s. **The whole CI run of c50b29c was not measured in this session**: the estimate from the stages below is 58 to 60 minutes on two cores, at the limit.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 75 |
| unit tests | `pytest -m "not flow"`, 1,736 tests and 1 strict xfail | 75 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 369 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 163 tests | 605 |
| signoff | `signoff run`, whole | 2,256 |
| total | | 3,380 (56 min 20 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 205, 481 |
| spec | the device, wire, playback and routed benches at tt, ss and ff, and the reduce bench at tt | 1,178 |
| faults | lvt-for-hvt, ladder-one-section, tc1-sign, pi-caps-swapped, d2m-no-root and spef-r-unit, each its bench again at three corners, and the rise-energy, SPEF-unit and Tcl-unit tests | 1,076 |

The same run at 881b35e, one commit of tests earlier, took 3,487 s, of which spec 1,212 s and faults 1,251 s; other runs of this session used three other cores during its first half hour. Against 9922bdb (2,182 s) the spec stage grew by the routed bench (tt, ss and ff took 271, 78 and 120 s of wall time in that run) and by the playback bench's three new drivers (210 to 291 s a corner, from 79 to 95 s on eight cores with three), and the faults by the two playback faults' reruns with six drivers. Most of the playback bench's time is not its sessions: at tt, 216 of its 270 CPU s went to measuring the six drivers' tables with the characteriser (a logic run and an arcs run a driver, each loading the kit's full model library), which each fault rerun repeats. That is the first place to save before another bench joins CI. Earlier measurements: 2,182 s at 9922bdb, 2,732 s at 19ac483, 2,333 s at 39a2031, 2,013 s at 21d9ed5, 1,725 s at c1cf184 and 2,369 s at f23be47.

## make library on two cores

`make library` was timed with `/usr/bin/time -v` in fresh clones with an empty cache, under `taskset` on two cores, while other work of this session ran on the machine's other cores.

| commit | characterisation | wall | CPU s of all processes | ngspice sessions | transients |
|---|---|---|---|---|---|
| 4244cda | one session a cell and round, every grid point and midpoint simulated again in each round | 649 s (10 min 49 s) | 866 | 11 | 3,542 |
| c5ffdf2 | points of earlier rounds reused, vectors freed after each transient, rounds split into sessions by work | 286 s (4 min 46 s) | 507 | 14 | 2,294 |
| fb515e9 | also the quarter points of every cell that curvature screens | 610 s (10 min 10 s), timed by `date` | 897 (ngspice sessions only) | 25 | 3,580 |
| 2e24f53 | every run reads the kit's init; the same grids | 332 s (5 min 32 s), empty HOME, `taskset -c 6,7` | 525 | 25 | 3,580 |
| 1ea620a | also the midpoint of every edge and the search along each edge toward its error's peak; buf_8 11 x 17 in three rounds | 370 s (6 min 10 s), empty HOME, `taskset -c 0,1`, the virtual environment made beforehand | 652 | 34 | 5,480 |
| d184823 | each interval of an edge held to the limit at the lesser of its two values; the same grids | 402 s (6 min 42 s), the same way | 698 | 30 | 5,348 |

Before, each cell ran in one worker, so buf_8 alone (570 CPU s in four sessions) set the wall time. Now all cells run at once and buf_8's second and third rounds run as two and three sessions side by side. The per-cell figures and the CPU seconds per table point before and after are in `reports/characterisation.md`.

## make libraries, outside CI

`make libraries` was timed in fresh clones at 5b44589 with an empty cache and an empty HOME, from `make` to its last line, the venv and its packages included. Other work of this session ran on the machine's other cores meanwhile.

| cores | characterisation wall at tt, ss, ff | whole run | verdict |
|---|---|---|---|
| eight | 219, 218 and 375 s | 895 s (14 min 55 s) | `SIGNOFF FAIL`, failed only in rebuilt: a fresh clone of that commit held no `lib/library` yet |
| two (`taskset -c 2,3`), with `lib/library` copied in | 732, 798 and 1,396 s | 3,017 s (50 min 17 s) | `SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults`: this fresh build equals the committed one, which the eight-core run made, within rebuilt's 1% |

The same clone of the eight-core run, after `make libraries-sample`, ran again from its cache in 67 s and ended in `SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults`; that run wrote `reports/library.md`.

At 2e24f53, where every run reads the kit's init, a fresh clone with an empty cache and an empty HOME took 884 s on six cores (`taskset -c 0-5`, `LIBRARY_BASELINE=aed5b48`), with the characterisation at 267, 212 and 363 s wall at tt, ss and ff. It ended `SIGNOFF FAIL` only in rebuilt, against the libraries committed before. After `make libraries-sample` the clone ran again from its cache in 57 s to `SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults`, and that run at 60539b3 wrote `reports/library.md`. A model load took 4.1 to 4.5 s of CPU in three runs on this machine with or without the kit's init, so the init does not explain the drop against the runs above.
