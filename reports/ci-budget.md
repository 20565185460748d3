# CI budget

Measured on commit ca9a328 with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores and nothing else ran on the machine. It exited 0 after 2,293 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 62 |
| unit tests | `pytest -m "not flow"`, 515 tests and 1 strict xfail | 10 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 654 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 43 tests | 95 |
| signoff | `signoff run`, whole | 1,472 |
| total | | 2,293 (38 min 13 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 657, 667 |
| spec | the device bench at tt, ss and ff: five devices, three temperatures, refinement and playback | 1,078 |
| faults | the lvt-for-hvt bench again at three corners, and the rise-energy test | 393 |

CI must end within 60 minutes on two cores. The device bench is now the long stage. Its characterisation sessions are cached by content, so the fault's copy of the project reuses them and simulates only the playback, whose transistor runs are always fresh. In the run of `reports/device.md` one corner of all five devices took 920 to 1,220 CPU seconds. About a quarter of that is loading the model library, about 8.5 s once for each of the 28 transistor sessions of a corner (one a device and round, and one for the playback).
