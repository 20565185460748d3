# Characterisation at tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` at commit 4213eb1.

| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 1 | 12 x 13 | 3 | 4 | 1232 | 60 | 0.096 |
| sky130_fd_sc_hd__buf_8 | yes | 1 | 11 x 16 | 3 | 4 | 1182 | 264 | 0.374 |
| sky130_fd_sc_hd__nand2_1 | yes | 2 | 9 x 12 | 2 | 3 | 1128 | 58 | 0.067 |

Each round simulates the grid and the midpoint of every interval in both axes. Points are (input transition in ns, load in pF).

sky130_fd_sc_hd__inv_2:

- round 1: 7 x 7, 17 midpoints miss, worst A/Y/fall/delay 62.1% at (1.07537, 0.002918)
- round 2: 11 x 12, 1 midpoints miss, worst A/Y/fall/delay 5.8% at (1.28769, 0.00648794)
- round 3: 12 x 13, every midpoint within its limit

sky130_fd_sc_hd__buf_8:

- round 1: 7 x 7, 9 midpoints miss, worst A/X/rise/delay 20.0% at (3.38739, 0.0014104)
- round 2: 9 x 11, 6 midpoints miss, worst A/X/rise/delay 7.3% at (4.19369, 0.00443364)
- round 3: 11 x 16, every midpoint within its limit

sky130_fd_sc_hd__nand2_1:

- round 1: 7 x 7, 17 midpoints miss, worst B/Y/fall/delay 12.0% at (1.07537, 0.000908275)
- round 2: 9 x 12, every midpoint within its limit
