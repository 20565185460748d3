# Characterisation at tt_025C_1v80

Made by `otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` at commit b0348dd.

| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | yes | 1 | 12 x 13 | 3 | 4 | 1232 | 98 | 0.157 |
| sky130_fd_sc_hd__buf_8 | yes | 1 | 11 x 16 | 3 | 4 | 1182 | 357 | 0.507 |
| sky130_fd_sc_hd__nand2_1 | yes | 2 | 9 x 12 | 2 | 3 | 1128 | 92 | 0.107 |
