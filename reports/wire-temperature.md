# Wires over temperature

Made by `otwirereduce wire --temperature-report reports/wire-temperature.md --out build/wire-temperature` at commit 084aebc.

Its ngspice sessions ran without the kit's init (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`), which every run has read since 2e24f53.

Each metal at its minimum width, 800 um long, at tt_025C_1v80, over the 250 to 450 K of the dissertation on temperature-dependent SWCNT interconnects (Chapter 5). R is the fitted law at each temperature, and N is the default ladder, searched again at each temperature. The delays are the far-end 50% delays of that ladder, played back from its written file and driven by the kit's buf_8 at the 30 ps input. Rise and fall name the edge at the driver's input. The playback error is the worst of either edge at either input slew against a fresh 100-segment line of the kit's resistor model. Points outside the kit's -40 to 125 C are extrapolated by the fitted law and the kit's models, and are marked so here and drawn hollow in the plot (wire-temperature.png).

The plot's left panel is each layer's R over its own R at 300 K, and its right panel is the far-end rise delay at the 30 ps input. The kit's range is shaded.

| layer | temp (K) | temp (C) | extrapolated | R (ohm) | N | far-end delay rise (ps) | far-end delay fall (ps) | playback error (%) |
|---|---|---|---|---|---|---|---|---|
| met1 | 250.00 | -23.15 | no | 826.4 | 3 | 161.33 | 150.08 | 0.366 |
| met1 | 300.00 | 26.85 | no | 981.7 | 3 | 160.78 | 152.74 | 0.420 |
| met1 | 350.00 | 76.85 | no | 1139 | 3 | 162.00 | 156.38 | 0.468 |
| met1 | 400.00 | 126.85 | yes | 1297 | 4 | 164.35 | 160.51 | 0.276 |
| met1 | 450.00 | 176.85 | yes | 1457 | 4 | 168.28 | 165.65 | 0.287 |
| met2 | 250.00 | -23.15 | no | 824.7 | 3 | 157.92 | 148.34 | 0.360 |
| met2 | 300.00 | 26.85 | no | 981.7 | 3 | 157.49 | 150.86 | 0.418 |
| met2 | 350.00 | 76.85 | no | 1135 | 3 | 158.65 | 154.19 | 0.460 |
| met2 | 400.00 | 126.85 | yes | 1285 | 3 | 161.11 | 158.20 | 0.494 |
| met2 | 450.00 | 176.85 | yes | 1431 | 4 | 164.25 | 162.44 | 0.280 |
| met3 | 250.00 | -23.15 | no | 110.6 | 1 | 143.97 | 133.99 | 0.482 |
| met3 | 300.00 | 26.85 | no | 133.7 | 2 | 139.67 | 133.04 | 0.147 |
| met3 | 350.00 | 76.85 | no | 156.4 | 2 | 137.27 | 133.23 | 0.171 |
| met3 | 400.00 | 126.85 | yes | 178.5 | 2 | 135.97 | 133.98 | 0.189 |
| met3 | 450.00 | 176.85 | yes | 200.2 | 2 | 135.60 | 135.22 | 0.211 |
| met4 | 250.00 | -23.15 | no | 110.6 | 1 | 140.50 | 132.47 | 0.473 |
| met4 | 300.00 | 26.85 | no | 133.7 | 2 | 136.44 | 131.43 | 0.144 |
| met4 | 350.00 | 76.85 | no | 156.4 | 2 | 134.20 | 131.51 | 0.168 |
| met4 | 400.00 | 126.85 | yes | 178.5 | 2 | 133.03 | 132.15 | 0.188 |
| met4 | 450.00 | 176.85 | yes | 200.2 | 2 | 132.75 | 133.28 | 0.205 |
| met5 | 250.00 | -23.15 | no | 11.98 | 1 | 144.64 | 132.73 | 0.053 |
| met5 | 300.00 | 26.85 | no | 14.56 | 1 | 140.19 | 131.90 | 0.066 |
| met5 | 350.00 | 76.85 | no | 17.08 | 1 | 137.15 | 131.77 | 0.078 |
| met5 | 400.00 | 126.85 | yes | 19.55 | 1 | 135.25 | 132.20 | 0.089 |
| met5 | 450.00 | 176.85 | yes | 21.97 | 1 | 134.30 | 133.12 | 0.099 |
