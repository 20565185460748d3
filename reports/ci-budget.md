# CI budget

Measured on commit 705afbb with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores. Other work of this session ran on the machine's other cores meanwhile. It exited 0 after 2,518 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 70 |
| unit tests | `pytest -m "not flow"`, 949 tests and 1 strict xfail | 21 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 726 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 78 tests | 182 |
| signoff | `signoff run`, whole | 1,519 |
| total | | 2,518 (41 min 58 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 720, 1,090 |
| spec | the device and wire benches at tt, ss and ff, and the reduce bench at tt | 1,124 |
| faults | lvt-for-hvt, ladder-one-section and tc1-sign, each its bench again at three corners, and the rise-energy and SPEF-unit tests | 392 |

CI must end within 60 minutes on two cores. Against the run of f953650 (2,291 s, before reduce) the flow tests grew by 66 s, because `tests/test_reduce_flow.py` reduces the gcd fixture and the four trees by every method, reads every written file in OpenSTA and steps every written `.subckt` in ngspice, one deck a net on two workers. The reduce bench is one ngspice session per SPEF file, five in all, and took about 8 s in `signoff sim` on its own. Its spec row runs at tt only, because a step into a fixed RC tree does not depend on the process corner. The SPEF-unit fault runs the total-capacitance test alone, in under 10 s. The characterisation, which did not change, took 726 s here against 652 s in the earlier run.

## make library on two cores

`make library` was timed with `/usr/bin/time -v` in fresh clones with an empty cache, under `taskset` on two cores, while other work of this session ran on the machine's other cores.

| commit | characterisation | wall | CPU s of all processes | ngspice sessions | transients |
|---|---|---|---|---|---|
| 4244cda | one session a cell and round, every grid point and midpoint simulated again in each round | 649 s (10 min 49 s) | 867 | 11 | 3,542 |
| c5ffdf2 | points of earlier rounds reused, vectors freed after each transient, rounds split into sessions by work | 286 s (4 min 46 s) | 507 | 14 | 2,294 |

Before, each cell ran in one worker, so buf_8 alone (570 CPU s in four sessions) set the wall time. Now all cells run at once and buf_8's second and third rounds run as two and three sessions side by side. The per-cell figures and the CPU seconds per table point before and after are in `reports/characterisation.md`.
