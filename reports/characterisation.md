# Characterisation at tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` at commit 2e24f53.

| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 1 | 12 x 14 | 3 | 7 | 848 | 73 | 0.108 |
| sky130_fd_sc_hd__buf_8 | yes | 1 | 12 x 17 | 4 | 13 | 1440 | 336 | 0.412 |
| sky130_fd_sc_hd__nand2_1 | yes | 2 | 9 x 12 | 2 | 5 | 1292 | 84 | 0.097 |

Each round simulates the grid and the midpoint of every interval in both axes, and the quarter points of every cell that curvature screens, less the points that an earlier round simulated. Points are (input transition in ns, load in pF).

sky130_fd_sc_hd__inv_2:

- round 1: 7 x 7, 258 runs, 11 cells screened, 18 points miss, worst A/Y/fall/delay 62.1% at (1.07537, 0.002918)
- round 2: 11 x 13, 428 runs and 186 reused, 11 cells screened, 1 points miss, worst A/Y/fall/delay 5.8% at (1.28769, 0.00648794)
- round 3: 12 x 14, 160 runs and 534 reused, 9 cells screened, every midpoint and quarter point within its limit

sky130_fd_sc_hd__buf_8:

- round 1: 7 x 7, 290 runs, 15 cells screened, 9 points miss, worst A/X/rise/delay 20.0% at (3.38739, 0.0014104)
- round 2: 9 x 11, 448 runs and 142 reused, 29 cells screened, 6 points miss, worst A/X/rise/delay 7.3% at (4.19369, 0.00443364)
- round 3: 11 x 16, 566 runs and 350 reused, 33 cells screened, 2 points miss, worst A/X/fall/transition 5.0% at (4.79842, 0.443364)
- round 4: 12 x 17, 134 runs and 810 reused, 23 cells screened, every midpoint and quarter point within its limit

sky130_fd_sc_hd__nand2_1:

- round 1: 7 x 7, 516 runs, 11 cells screened, 17 points miss, worst B/Y/fall/delay 12.0% at (1.07537, 0.000908275)
- round 2: 9 x 12, 772 runs and 268 reused, 16 cells screened, every midpoint and quarter point within its limit
