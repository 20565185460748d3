# Characterisation at tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` at commit d184823.

| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 1 | 12 x 14 | 3 | 7 | 1390 | 99 | 0.147 |
| sky130_fd_sc_hd__buf_8 | yes | 1 | 11 x 17 | 3 | 18 | 1878 | 455 | 0.609 |
| sky130_fd_sc_hd__nand2_1 | yes | 2 | 9 x 12 | 2 | 5 | 2080 | 134 | 0.155 |

Each round simulates the grid, the midpoint of every cell and of every edge between grid points, the quarter points of every cell that curvature screens, and up to three more steps along each edge toward where its error peaks, less the points that an earlier round simulated. Points are (input transition in ns, load in pF).

sky130_fd_sc_hd__inv_2:

- round 1: 7 x 7, 434 runs, 11 cells screened, 2 edges searched, 24 points miss, worst A/Y/fall/delay 62.1% at (1.07537, 0.002918)
- round 2: 11 x 13, 734 runs and 418 reused, 11 cells screened, 5 edges searched, 2 points miss, worst A/Y/fall/delay 5.8% at (1.28769, 0.00648794)
- round 3: 12 x 14, 220 runs and 1112 reused, 9 cells screened, 7 edges searched, every point within its limit

sky130_fd_sc_hd__buf_8:

- round 1: 7 x 7, 496 runs, 15 cells screened, 9 edges searched, 19 points miss, worst A/X/rise/delay 20.9% at (3.38739, 0.0005)
- round 2: 9 x 12, 638 runs and 400 reused, 22 cells screened, 21 edges searched, 11 points miss, worst A/X/rise/delay 6.9% at (5, 0.0205791)
- round 3: 11 x 17, 742 runs and 958 reused, 22 cells screened, 35 edges searched, every point within its limit

sky130_fd_sc_hd__nand2_1:

- round 1: 7 x 7, 892 runs, 11 cells screened, 7 edges searched, 23 points miss, worst B/Y/fall/delay 12.0% at (1.07537, 0.000908275)
- round 2: 9 x 12, 1184 runs and 732 reused, 16 cells screened, 16 edges searched, every point within its limit
