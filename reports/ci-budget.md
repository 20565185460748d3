# CI budget

Measured on commit c1cf184 with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores. Other work of this session ran on the machine's other cores meanwhile. It exited 0 after 1,725 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 61 |
| unit tests | `pytest -m "not flow"`, 1,302 tests and 1 strict xfail | 54 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 255 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 110 tests | 231 |
| signoff | `signoff run`, whole | 1,122 |
| total | | 1,725 (28 min 45 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 187, 450 |
| spec | the device, wire and playback benches at tt, ss and ff, and the reduce bench at tt | 592 |
| faults | lvt-for-hvt, ladder-one-section, tc1-sign, pi-caps-swapped and d2m-no-root, each its bench again at three corners, and the rise-energy and SPEF-unit tests | 529 |

CI must end within 60 minutes on two cores. The same measurement at f23be47, before the playback, exited 0 after 2,369 s. The device bench now runs each device at the corner's own temperature only, which more than paid for the playback bench and its two faults. The playback bench measures its drivers' delay tables, fits met1 and met3 and plays 8 gate wires of buf_8 in one session at each corner (inv_2 writes no class, so it is not judged).

## make library on two cores

`make library` was timed with `/usr/bin/time -v` in fresh clones with an empty cache, under `taskset` on two cores, while other work of this session ran on the machine's other cores.

| commit | characterisation | wall | CPU s of all processes | ngspice sessions | transients |
|---|---|---|---|---|---|
| 4244cda | one session a cell and round, every grid point and midpoint simulated again in each round | 649 s (10 min 49 s) | 866 | 11 | 3,542 |
| c5ffdf2 | points of earlier rounds reused, vectors freed after each transient, rounds split into sessions by work | 286 s (4 min 46 s) | 507 | 14 | 2,294 |

Before, each cell ran in one worker, so buf_8 alone (570 CPU s in four sessions) set the wall time. Now all cells run at once and buf_8's second and third rounds run as two and three sessions side by side. The per-cell figures and the CPU seconds per table point before and after are in `reports/characterisation.md`.
