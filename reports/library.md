# The combinational library at three corners

Made by `make libraries` at commit 5b44589: `otwirereduce liberty` at each corner, then `signoff run signoff/library.toml`, whose last line was:

    SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults

Per corner and cell: signoff's delay and slew items (arcs judged), the median error of our tables against the kit's (kit median, from signoff's reference table), the worst of signoff's items on the grid and between grid points against the slowest side state in ngspice, and the characteriser's grid, rounds, sessions and CPU time. The committed files are `lib/library/CORNER/otwirereduce.lib`.

## tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner tt_025C_1v80` at commit 5b44589. signoff's kit median over the corner: 8.61% (the median of its reference table, taken here again: 8.61%).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 6.31 | 0.46 | 1.56 | 12 x 13 | 3 | 4 | 86 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 15.22 | 0.33 | 2.72 | 11 x 16 | 3 | 7 | 304 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 6.99 | 0.63 | 3.39 | 9 x 12 | 2 | 3 | 101 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 7.83 | 0.44 | 2.07 | 9 x 11 | 2 | 3 | 164 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 6.03 | 0.44 | 3.49 | 9 x 13 | 2 | 12 | 588 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 13.62 | 0.77 | 2.23 | 7 x 7 | 1 | 2 | 48 |

## ss_100C_1v60

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ss_100C_1v60` at commit 5b44589. signoff's kit median over the corner: 18.41% (the median of its reference table, taken here again: 18.41%).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 14 | 12.59 | 0.83 | 1.28 | 13 x 19 | 3 | 4 | 117 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 26.96 | 0.67 | 4.24 | 8 x 10 | 2 | 3 | 134 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 16.02 | 0.71 | 1.76 | 12 x 13 | 3 | 4 | 134 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 20.50 | 1.07 | 2.56 | 11 x 13 | 2 | 4 | 237 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 17.84 | 0.62 | 2.53 | 9 x 13 | 2 | 12 | 601 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 21.32 | 1.02 | 3.77 | 7 x 7 | 1 | 2 | 46 |

## ff_n40C_1v95

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ff_n40C_1v95` at commit 5b44589. signoff's kit median over the corner: 11.42% (the median of its reference table, taken here again: 11.42%).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 14.05 | 1.55 | 0.98 | 17 x 21 | 4 | 5 | 190 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 9.08 | 1.95 | 2.62 | 14 x 17 | 4 | 9 | 466 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 14.11 | 2.63 | 4.10 | 12 x 14 | 3 | 4 | 169 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 12.55 | 2.66 | 3.02 | 12 x 14 | 3 | 5 | 310 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 10.04 | 1.63 | 2.74 | 12 x 20 | 3 | 26 | 1352 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 8.51 | 2.26 | 2.57 | 8 x 8 | 2 | 3 | 72 |
