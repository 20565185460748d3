# Characterisation at tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` at commit 55a871e.

| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 1 | 12 x 13 | 3 | 4 | 644 | 84 | 0.135 |
| sky130_fd_sc_hd__buf_8 | yes | 1 | 11 x 16 | 3 | 7 | 774 | 316 | 0.448 |
| sky130_fd_sc_hd__nand2_1 | yes | 2 | 9 x 12 | 2 | 3 | 876 | 93 | 0.108 |

Each round simulates the grid and the midpoint of every interval in both axes, less the points that an earlier round simulated. Points are (input transition in ns, load in pF).

sky130_fd_sc_hd__inv_2:

- round 1: 7 x 7, 170 runs, 17 midpoints miss, worst A/Y/fall/delay 62.1% at (1.07537, 0.002918)
- round 2: 11 x 12, 342 runs and 142 reused, 1 midpoints miss, worst A/Y/fall/delay 5.8% at (1.28769, 0.00648794)
- round 3: 12 x 13, 130 runs and 446 reused, every midpoint within its limit

sky130_fd_sc_hd__buf_8:

- round 1: 7 x 7, 170 runs, 9 midpoints miss, worst A/X/rise/delay 20.0% at (3.38739, 0.0014104)
- round 2: 9 x 11, 228 runs and 130 reused, 6 midpoints miss, worst A/X/rise/delay 7.3% at (4.19369, 0.00443364)
- round 3: 11 x 16, 374 runs and 278 reused, every midpoint within its limit

sky130_fd_sc_hd__nand2_1:

- round 1: 7 x 7, 340 runs, 17 midpoints miss, worst B/Y/fall/delay 12.0% at (1.07537, 0.000908275)
- round 2: 9 x 12, 532 runs and 252 reused, every midpoint within its limit

## Against an earlier run

The earlier run is `otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80`, read from `reports/summary-4244cda.json`.

| cell | runs before | runs now | sessions before | sessions now | CPU s before | CPU s now | CPU s per table point before | now |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 1232 | 644 | 4 | 4 | 145 | 84 | 0.233 | 0.135 |
| sky130_fd_sc_hd__buf_8 | 1182 | 774 | 4 | 7 | 570 | 316 | 0.810 | 0.448 |
| sky130_fd_sc_hd__nand2_1 | 1128 | 876 | 3 | 3 | 145 | 93 | 0.167 | 0.108 |
