# CI budget

Measured on commit da87fa0 with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores. Other work of this session ran on the machine's other cores meanwhile. It exited 0 after 2,244 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 63 |
| unit tests | `pytest -m "not flow"`, 1,184 tests and 1 strict xfail | 41 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 281 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 86 tests | 171 |
| signoff | `signoff run`, whole | 1,688 |
| total | | 2,244 (37 min 24 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 630, 1,103 |
| spec | the device and wire benches at tt, ss and ff, and the reduce bench at tt | 1,210 |
| faults | lvt-for-hvt, ladder-one-section and tc1-sign, each its bench again at three corners, and the rise-energy and SPEF-unit tests | 476 |

CI must end within 60 minutes on two cores. Against the run of 705afbb (2,518 s), the characterisation fell from 726 s to 281 s, because the rounds reuse their points and split into sessions (below). The unit tests grew by 20 s with 235 more tests. Of those, the two that start the command with a stand-in ngspice and signal it take about 9 s together. signoff's own checks did not change, and their times moved with the load that other work put on the machine.

## make library on two cores

`make library` was timed with `/usr/bin/time -v` in fresh clones with an empty cache, under `taskset` on two cores, while other work of this session ran on the machine's other cores.

| commit | characterisation | wall | CPU s of all processes | ngspice sessions | transients |
|---|---|---|---|---|---|
| 4244cda | one session a cell and round, every grid point and midpoint simulated again in each round | 649 s (10 min 49 s) | 866 | 11 | 3,542 |
| c5ffdf2 | points of earlier rounds reused, vectors freed after each transient, rounds split into sessions by work | 286 s (4 min 46 s) | 507 | 14 | 2,294 |

Before, each cell ran in one worker, so buf_8 alone (570 CPU s in four sessions) set the wall time. Now all cells run at once and buf_8's second and third rounds run as two and three sessions side by side. The per-cell figures and the CPU seconds per table point before and after are in `reports/characterisation.md`.
