# The combinational library at three corners

Made by `make libraries` at commit 60539b3: `otwirereduce liberty` at each corner, then `signoff run signoff/library.toml`, whose last line was:

    SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults

Per corner and cell: signoff's delay and slew items (arcs judged), the median error of our tables against the kit's (kit median, from signoff's reference table), the worst of signoff's items on the grid and between grid points against the slowest side state in ngspice, and the characteriser's grid, rounds, sessions and CPU time, with the CPU seconds per point of the four timing tables of every arc, and those of the run at fb515e9 on its own grid (from its `reports/library.md`), with the same arcs. The committed files are `lib/library/CORNER/otwirereduce.lib`.

## tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner tt_025C_1v80` at commit 60539b3. signoff's kit median over the corner: 8.76% (the median of its reference table, taken here again: 8.76%). CPU seconds per table point over the corner: 0.2173, against 0.4091 at fb515e9 (0.53 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at fb515e9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 6.31 | 0.46 | 1.56 | 12 x 14 | 3 | 7 | 69 | 0.1025 | 0.1949 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 14.87 | 0.98 | 2.72 | 12 x 17 | 4 | 13 | 339 | 0.4155 | 0.7488 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 6.99 | 0.63 | 3.39 | 9 x 12 | 2 | 5 | 84 | 0.0969 | 0.1748 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 7.83 | 0.44 | 2.07 | 9 x 11 | 2 | 5 | 137 | 0.1155 | 0.2231 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 6.03 | 0.44 | 3.49 | 9 x 13 | 2 | 16 | 453 | 0.3224 | 0.6204 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 13.62 | 0.77 | 2.23 | 7 x 7 | 1 | 3 | 35 | 0.1802 | 0.3776 |

## ss_100C_1v60

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ss_100C_1v60` at commit 60539b3. signoff's kit median over the corner: 18.43% (the median of its reference table, taken here again: 18.43%). CPU seconds per table point over the corner: 0.1889, against 0.3006 at fb515e9 (0.63 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at fb515e9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 14 | 12.61 | 0.77 | 1.12 | 13 x 19 | 3 | 7 | 89 | 0.0899 | 0.1579 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 27.05 | 0.46 | 4.18 | 8 x 11 | 2 | 5 | 150 | 0.4265 | 0.6903 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 16.14 | 0.65 | 1.68 | 12 x 13 | 3 | 7 | 122 | 0.0976 | 0.1538 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 20.36 | 0.74 | 2.47 | 11 x 13 | 2 | 6 | 148 | 0.0863 | 0.1352 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 17.61 | 0.44 | 2.67 | 9 x 13 | 2 | 20 | 562 | 0.4006 | 0.6296 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 21.21 | 0.75 | 3.64 | 7 x 7 | 1 | 3 | 44 | 0.2240 | 0.3469 |

## ff_n40C_1v95

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4 --corner ff_n40C_1v95` at commit 60539b3. signoff's kit median over the corner: 10.84% (the median of its reference table, taken here again: 10.84%). CPU seconds per table point over the corner: 0.2035, against 0.3861 at fb515e9 (0.53 times).

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s | CPU s a table point | at fb515e9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 8 | 12.88 | 0.64 | 3.78 | 14 x 20 | 4 | 7 | 98 | 0.0872 | 0.1534 |
| sky130_fd_sc_hd__buf_8 | yes | 8 | 9.79 | 0.64 | 2.65 | 15 x 20 | 4 | 17 | 481 | 0.4008 | 0.8083 |
| sky130_fd_sc_hd__nand2_1 | yes | 16 | 13.61 | 0.45 | 1.52 | 12 x 14 | 3 | 7 | 123 | 0.0913 | 0.1682 |
| sky130_fd_sc_hd__nand3_1 | yes | 24 | 11.99 | 0.65 | 5.84 | 11 x 13 | 3 | 8 | 183 | 0.1066 | 0.1984 |
| sky130_fd_sc_hd__o21ai_2 | yes | 24 | 9.46 | 0.27 | 1.29 | 12 x 20 | 3 | 28 | 780 | 0.2708 | 0.5521 |
| sky130_fd_sc_hd__clkbuf_4 | yes | 8 | 7.56 | 0.26 | 0.44 | 8 x 8 | 2 | 5 | 69 | 0.2686 | 0.4609 |
