# The combinational library at three corners

Made by `make libraries` at commit 97dd405: `otwirereduce liberty` at each corner, then `signoff run signoff/library.toml`, whose last line was:

    SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults

Per corner and cell: signoff's delay and slew items (arcs judged), the median error of our tables against the kit's (kit median, from signoff's reference table), the worst of signoff's items on the grid and between grid points against the slowest side state in ngspice, and the characteriser's grid, rounds, sessions and CPU time, with the CPU seconds per point of the four timing tables of every arc, and those of the run at 60539b3 on its own grid (from its `reports/library.md`), with the same arcs. The committed files are `lib/library/CORNER/otwirereduce.lib`.

## tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner tt_025C_1v80` at commit 97dd405. signoff's kit median over the corner: 8.67% (the median of its reference table, taken here again: 8.67%). CPU seconds per table point over the corner: 0.3509, against 0.2173 at 60539b3 (1.61 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at 60539b3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 6.31 | 0.46 | 1.56 | 12 x 14 | 3 | 7 | 94 | 0.1402 | 0.1027 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 15.12 | 0.98 | 2.72 | 11 x 17 | 3 | 18 | 464 | 0.6197 | 0.4154 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 6.99 | 0.63 | 3.39 | 9 x 12 | 2 | 5 | 122 | 0.1415 | 0.0972 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 7.83 | 0.44 | 2.07 | 9 x 11 | 2 | 7 | 236 | 0.1984 | 0.1153 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 6.03 | 0.44 | 3.49 | 9 x 13 | 2 | 27 | 796 | 0.5668 | 0.3226 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 13.62 | 0.77 | 2.23 | 7 x 7 | 1 | 3 | 68 | 0.3490 | 0.1786 |

## ss_100C_1v60

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ss_100C_1v60` at commit 97dd405. signoff's kit median over the corner: 18.59% (the median of its reference table, taken here again: 18.59%). CPU seconds per table point over the corner: 0.2902, against 0.1889 at 60539b3 (1.54 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at 60539b3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 14 | 12.61 | 0.77 | 1.12 | 13 x 19 | 3 | 7 | 128 | 0.1295 | 0.0901 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 27.05 | 0.46 | 4.18 | 8 x 11 | 2 | 11 | 231 | 0.6554 | 0.4261 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 16.14 | 0.65 | 1.68 | 12 x 13 | 3 | 10 | 177 | 0.1415 | 0.0978 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 20.36 | 0.74 | 2.47 | 11 x 13 | 2 | 9 | 253 | 0.1475 | 0.0862 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 18.22 | 1.02 | 2.62 | 10 x 13 | 2 | 36 | 908 | 0.5822 | 0.4003 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 21.21 | 0.75 | 3.64 | 7 x 7 | 1 | 4 | 62 | 0.3151 | 0.2245 |

## ff_n40C_1v95

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ff_n40C_1v95` at commit 97dd405. signoff's kit median over the corner: 10.84% (the median of its reference table, taken here again: 10.84%). CPU seconds per table point over the corner: 0.3181, against 0.2036 at 60539b3 (1.56 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at 60539b3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 12.88 | 0.64 | 3.78 | 14 x 20 | 4 | 8 | 138 | 0.1230 | 0.0875 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 9.79 | 0.64 | 2.65 | 15 x 20 | 4 | 35 | 773 | 0.6445 | 0.4008 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 13.61 | 0.45 | 1.52 | 12 x 14 | 3 | 7 | 168 | 0.1253 | 0.0915 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 11.99 | 0.65 | 5.84 | 11 x 13 | 3 | 10 | 265 | 0.1544 | 0.1066 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 9.46 | 0.27 | 1.29 | 12 x 20 | 3 | 47 | 1284 | 0.4459 | 0.2708 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 7.56 | 0.26 | 0.44 | 8 x 8 | 2 | 5 | 80 | 0.3143 | 0.2695 |
