# Drivers over temperature

Made by `otwirereduce device --all --temps 250K,300K,350K,400K,450K --out build/device-temperature --temperature-report reports/device-temperature.md` at commit 0f84e2a.

Its ngspice sessions ran without the kit's init (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`), which every run has read since 2e24f53.

Rth and the transistor's 50% delay at 100 ps and 16 fF, over the dissertation's 250 to 450 K. Points outside the kit's -40 to 125 C are extrapolated by the models, and are marked so here and drawn hollow in the plot (device-temperature.png).

| device | corner | temp (K) | temp (C) | extrapolated | Rth (kOhm) | Rth lowered | delay (ps) | table written |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | tt_025C_1v80 | 250.00 | -23.15 | no | 2.241 | yes | 58.33 | yes |
| sky130_fd_pr__nfet_01v8_lvt | tt_025C_1v80 | 300.00 | 26.85 | no | 2.361 | yes | 59.78 | yes |
| sky130_fd_pr__nfet_01v8_lvt | tt_025C_1v80 | 350.00 | 76.85 | no | 2.486 | yes | 61.39 | yes |
| sky130_fd_pr__nfet_01v8_lvt | tt_025C_1v80 | 400.00 | 126.85 | yes | 2.621 | yes | 63.16 | yes |
| sky130_fd_pr__nfet_01v8_lvt | tt_025C_1v80 | 450.00 | 176.85 | yes | 2.765 | yes | 65.11 | yes |
| sky130_fd_pr__nfet_01v8 | tt_025C_1v80 | 250.00 | -23.15 | no | 2.263 | yes | 70.23 | yes |
| sky130_fd_pr__nfet_01v8 | tt_025C_1v80 | 300.00 | 26.85 | no | 2.393 | yes | 72.11 | yes |
| sky130_fd_pr__nfet_01v8 | tt_025C_1v80 | 350.00 | 76.85 | no | 2.532 | yes | 73.93 | yes |
| sky130_fd_pr__nfet_01v8 | tt_025C_1v80 | 400.00 | 126.85 | yes | 2.677 | yes | 75.70 | yes |
| sky130_fd_pr__nfet_01v8 | tt_025C_1v80 | 450.00 | 176.85 | yes | 2.826 | yes | 77.42 | yes |
| sky130_fd_pr__pfet_01v8_hvt | tt_025C_1v80 | 250.00 | -23.15 | no | 8.195 | yes | 181.85 | yes |
| sky130_fd_pr__pfet_01v8_hvt | tt_025C_1v80 | 300.00 | 26.85 | no | 7.706 | yes | 169.52 | yes |
| sky130_fd_pr__pfet_01v8_hvt | tt_025C_1v80 | 350.00 | 76.85 | no | 7.336 | yes | 159.15 | yes |
| sky130_fd_pr__pfet_01v8_hvt | tt_025C_1v80 | 400.00 | 126.85 | yes | 7.059 | yes | 150.38 | yes |
| sky130_fd_pr__pfet_01v8_hvt | tt_025C_1v80 | 450.00 | 176.85 | yes | 6.871 | yes | 142.99 | yes |
| sky130_fd_pr__pfet_01v8_lvt | tt_025C_1v80 | 250.00 | -23.15 | no | 6.502 | yes | 134.17 | yes |
| sky130_fd_pr__pfet_01v8_lvt | tt_025C_1v80 | 300.00 | 26.85 | no | 6.827 | yes | 135.23 | yes |
| sky130_fd_pr__pfet_01v8_lvt | tt_025C_1v80 | 350.00 | 76.85 | no | 7.117 | yes | 135.51 | yes |
| sky130_fd_pr__pfet_01v8_lvt | tt_025C_1v80 | 400.00 | 126.85 | yes | 7.379 | yes | 135.18 | yes |
| sky130_fd_pr__pfet_01v8_lvt | tt_025C_1v80 | 450.00 | 176.85 | yes | 7.620 | yes | 134.36 | yes |
| sky130_fd_pr__nfet_g5v0d10v5 | tt_025C_1v80 | 250.00 | -23.15 | no | 3.948 | yes | 82.24 | yes |
| sky130_fd_pr__nfet_g5v0d10v5 | tt_025C_1v80 | 300.00 | 26.85 | no | 4.232 | yes | 87.09 | yes |
| sky130_fd_pr__nfet_g5v0d10v5 | tt_025C_1v80 | 350.00 | 76.85 | no | 4.580 | yes | 92.77 | yes |
| sky130_fd_pr__nfet_g5v0d10v5 | tt_025C_1v80 | 400.00 | 126.85 | yes | 4.993 | yes | 99.31 | yes |
| sky130_fd_pr__nfet_g5v0d10v5 | tt_025C_1v80 | 450.00 | 176.85 | yes | 5.469 | yes | 106.69 | yes |
