# The combinational library at three corners

Made by `make libraries` at commit fb515e9: `otwirereduce liberty` at each corner, then `signoff run signoff/library.toml`, whose last line was:

    SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults

Per corner and cell: signoff's delay and slew items (arcs judged), the median error of our tables against the kit's (kit median, from signoff's reference table), the worst of signoff's items on the grid and between grid points against the slowest side state in ngspice, and the characteriser's grid, rounds, sessions and CPU time, with the CPU seconds per point of the four timing tables of every arc, and those of the run at 5b44589 on its own grid (from its `reports/library.md`), with the same arcs. The committed files are `lib/library/CORNER/otwirereduce.lib`.

## tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner tt_025C_1v80` at commit fb515e9. signoff's kit median over the corner: 8.76% (the median of its reference table, taken here again: 8.76%). CPU seconds per table point over the corner: 0.4093, against 0.2592 at 5b44589 (1.58 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at 5b44589 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 6.31 | 0.46 | 1.56 | 12 x 14 | 3 | 7 | 131 | 0.1947 | 0.1378 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 14.87 | 0.98 | 2.72 | 12 x 17 | 4 | 13 | 611 | 0.7491 | 0.4318 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 6.99 | 0.63 | 3.39 | 9 x 12 | 2 | 5 | 151 | 0.1750 | 0.1169 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 7.83 | 0.44 | 2.07 | 9 x 11 | 2 | 5 | 265 | 0.2235 | 0.1380 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 6.03 | 0.44 | 3.49 | 9 x 13 | 2 | 16 | 871 | 0.6202 | 0.4188 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 13.62 | 0.77 | 2.23 | 7 x 7 | 1 | 3 | 74 | 0.3782 | 0.2449 |

## ss_100C_1v60

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ss_100C_1v60` at commit fb515e9. signoff's kit median over the corner: 18.47% (the median of its reference table, taken here again: 18.47%). CPU seconds per table point over the corner: 0.3006, against 0.2161 at 5b44589 (1.39 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at 5b44589 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 14 | 12.59 | 0.83 | 1.28 | 13 x 19 | 3 | 7 | 156 | 0.1581 | 0.1184 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 27.20 | 0.67 | 4.24 | 8 x 11 | 2 | 5 | 243 | 0.6898 | 0.4188 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 16.02 | 0.71 | 1.76 | 12 x 13 | 3 | 7 | 192 | 0.1542 | 0.1074 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 20.50 | 1.07 | 2.56 | 11 x 13 | 2 | 6 | 232 | 0.1349 | 0.1381 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 17.84 | 0.62 | 2.53 | 9 x 13 | 2 | 20 | 884 | 0.6293 | 0.4281 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 21.32 | 1.02 | 3.77 | 7 x 7 | 1 | 3 | 68 | 0.3462 | 0.2347 |

## ff_n40C_1v95

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ff_n40C_1v95` at commit fb515e9. signoff's kit median over the corner: 11.42% (the median of its reference table, taken here again: 11.42%). CPU seconds per table point over the corner: 0.3861, against 0.2883 at 5b44589 (1.34 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at 5b44589 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 14.05 | 1.55 | 0.98 | 17 x 21 | 4 | 7 | 219 | 0.1533 | 0.1331 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 9.72 | 2.70 | 2.05 | 15 x 20 | 4 | 17 | 970 | 0.8083 | 0.4895 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 14.11 | 2.63 | 4.10 | 12 x 14 | 3 | 7 | 226 | 0.1685 | 0.1257 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 12.55 | 2.66 | 3.02 | 12 x 14 | 3 | 8 | 400 | 0.1984 | 0.1538 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 10.04 | 1.63 | 2.74 | 12 x 20 | 3 | 28 | 1590 | 0.5519 | 0.4694 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 8.51 | 2.26 | 2.57 | 8 x 8 | 2 | 5 | 118 | 0.4625 | 0.2812 |
