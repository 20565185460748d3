# CI budget

Measured on commit f953650 with `git clone` of the repository into a folder with a copy of `shared/` beside it, an empty HOME and `taskset -c 0,1 bash .ci/run`, so that the run had two cores and nothing else ran on the machine. It exited 0 after 2,291 s, and the last signoff line was `SIGNOFF PASS otwirereduce: 8 passed; not applicable: goals`. Stage times are read from time stamps put on its output lines.

| stage | what runs | seconds |
|---|---|---|
| install | `.venv` and the packages from PyPI | 57 |
| unit tests | `pytest -m "not flow"`, 687 tests and 1 strict xfail | 16 |
| characterisation | `otwirereduce liberty` for inv_2, buf_8 and nand2_1 at tt_025C_1v80 | 652 |
| mapping and flow tests | comparator mapping, `pytest -m flow`, 47 tests | 116 |
| signoff | `signoff run`, whole | 1,450 |
| total | | 2,291 (38 min 11 s) |

signoff runs its checks side by side on the two cores, so its own times overlap.

| signoff check | what runs | seconds |
|---|---|---|
| logic, arcs | fresh ngspice runs of the three cells | 765, 1,005 |
| spec | the device and wire benches at tt, ss and ff | 1,037 |
| faults | lvt-for-hvt, ladder-one-section and tc1-sign, each its bench again at three corners, and the rise-energy test | 411 |

CI must end within 60 minutes on two cores. The total equals that of the run of ca9a328 (38 min 13 s), which had the device bench alone, because signoff runs its checks side by side and the wire bench's time overlapped with logic and arcs. In this run one corner of the wire bench was five searches (one a metal) of about 15 CPU seconds each and a playback of about 27 CPU seconds, and about 8.5 s of each session is loading the model library. The searches build their candidate ladders from the kit's resistor model, so they do not depend on the fit. In the fault copies, whose logs show the searches `(cached)`, each wire fault simulated only the playback, whose reference lines are always fresh.
