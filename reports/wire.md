# Wires

Made by `otwirereduce wire --report reports/wire.md --corner tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95 --out build/wire-report` at commit 084aebc.

Its ngspice sessions ran without the kit's init (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`), which every run has read since 2e24f53.

Each metal was taken at its minimum width, 800, 2400 and 3200 um long, at each corner and the temperature listed with it below. Its resistance is a fit of sheet resistance, width bias, tc1 and tc2 to the kit's res_generic model of that metal (sky130_fd_pr__res_generic_m1 for met1, and so on), simulated 100 um long at 1, 2 and 7 times the minimum width and at -40, 27 and 125 C. C is from the dissertation on temperature-dependent SWCNT interconnects, Section 3.1, formula (3.2), with no neighbours, so coupling to other wires is not in these figures. The default ladder is the least number of Pi sections whose far-end 50% delay, driven by the kit's buf_8, is within 0.5% of the 100-segment line of the kit's resistor model. The search asks for 0.49%, because the search and the playback run on different time grids.

Each ladder was then played back from its written file against a fresh 100-segment line at input slews of 30 and 300 ps. Its playback error is the worst far-end delay error of either input edge at either slew. The fit was checked against the kit's model at 1, 1.5, 4 and 12 times the minimum width, 800 um long, at 0, 85 and 150 C, none of which the fit saw.

The fit and geometry of each metal at tt_025C_1v80. Rs is at tref, and tc1 and tc2 are about it.

| layer | Rs at tref (ohm/sq) | tref (C) | width bias (um) | tc1 (1/K) | tc2 (1/K^2) | Magic sheet (ohm/sq) | h (um) | t (um) | eps_r | min width (um) | C per um (fF/um) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| met1 | 0.124 | 27 | 0.039 | 0.003179 | 3.094e-07 | 0.125 | 1.3761 | 0.36 | 4.007 | 0.14 | 0.1116 |
| met2 | 0.124 | 27 | 0.039 | 0.003161 | -7.272e-07 | 0.125 | 2.0061 | 0.36 | 3.965 | 0.14 | 0.1081 |
| met3 | 0.046 | 27 | 0.025 | 0.003424 | -7.739e-07 | 0.047 | 2.7861 | 0.845 | 3.892 | 0.3 | 0.1091 |
| met4 | 0.046 | 27 | 0.025 | 0.003424 | -7.739e-07 | 0.047 | 4.0211 | 0.845 | 3.824 | 0.3 | 0.1049 |
| met5 | 0.0275 | 27 | 0.09 | 0.0035 | -7.5e-07 | 0.029 | 5.3711 | 1.26 | 3.834 | 1.6 | 0.1131 |

The default N of each wire at each corner, with its playback error in brackets.

| layer | length (um) | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| met1 | 800 | 3 (0.415%) | 3 (0.384%) | 3 (0.363%) |
| met1 | 2400 | 5 (0.412%) | 5 (0.400%) | 5 (0.386%) |
| met1 | 3200 | 5 (0.458%) | 5 (0.448%) | 5 (0.439%) |
| met2 | 800 | 3 (0.417%) | 3 (0.382%) | 3 (0.362%) |
| met2 | 2400 | 5 (0.403%) | 5 (0.393%) | 5 (0.395%) |
| met2 | 3200 | 5 (0.457%) | 5 (0.443%) | 5 (0.438%) |
| met3 | 800 | 2 (0.148%) | 2 (0.133%) | 2 (0.127%) |
| met3 | 2400 | 3 (0.349%) | 3 (0.310%) | 3 (0.317%) |
| met3 | 3200 | 4 (0.278%) | 3 (0.447%) | 3 (0.470%) |
| met4 | 800 | 2 (0.147%) | 2 (0.132%) | 2 (0.127%) |
| met4 | 2400 | 3 (0.337%) | 3 (0.309%) | 3 (0.312%) |
| met4 | 3200 | 4 (0.279%) | 3 (0.441%) | 3 (0.449%) |
| met5 | 800 | 1 (0.066%) | 1 (0.060%) | 1 (0.058%) |
| met5 | 2400 | 1 (0.399%) | 1 (0.349%) | 1 (0.381%) |
| met5 | 3200 | 2 (0.151%) | 2 (0.131%) | 2 (0.146%) |

The worst resistance and playback errors of each corner, and the sessions and CPU seconds it took.

| corner | temp (C) | worst resistance error (%) | at | worst ladder error (%) | at | sessions | CPU s |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25 | 3.7e-11 | met5 19.2 um at 85 C | 0.458 | wire_met1_w0p14_l3200_25C (5 pi) at 30 ps, input fall | 6 | 220 |
| ss_100C_1v60 | 100 | 3.7e-11 | met5 19.2 um at 85 C | 0.448 | wire_met1_w0p14_l3200_100C (5 pi) at 30 ps, input fall | 6 | 218 |
| ff_n40C_1v95 | -40 | 3.7e-11 | met5 19.2 um at 85 C | 0.470 | wire_met3_w0p3_l3200_m40C (3 pi) at 30 ps, input fall | 6 | 217 |

The 100-segment line differs from one of 200 segments by 0.001% in far-end delay at its worst (wire_met1_w0p14_l3200_25C, 100 against 200 segments at 30 ps, input rise), within the 0.1% it must stay within.
