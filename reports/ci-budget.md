# CI budget

Measured on commit 98127c9 with `git clone` of the repository, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores. It exited 0, and the last signoff line was `SIGNOFF OPEN otwirereduce (not signed off): 6 passed; open: liberty; not applicable: spec, goals`. Stage times are read from the time stamps of its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 40 |
| unit tests | `pytest -m "not flow"`, 270 tests | 4 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80, 11 sessions | 373 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 29 tests including the second simulation | 31 |
| signoff | `signoff run`, whole, with the planted fault | 13 |
| total | | 461 (7 min 41 s) |

CI must end within 60 minutes on two cores. The characterisation is the long stage, and buf_8 is most of it (327 CPU seconds of the 520), because each refinement round simulates the whole grid again.
