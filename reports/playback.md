# Playback of Pi and D2M against the full line

Made by `otwirereduce --jobs 5 reduce --playback-report reports/playback.md --out build/playback-report` at commit 546b28f, corner tt_025C_1v80.

Its ngspice sessions ran without the kit's init (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`), which every run has read since 2e24f53.

Each wire was written as `wire` gives it (R from the fitted resistor law, C from formula (3.2)), as a SPEF net of 20 Pi sections with a receiver one section (5%) from the driver and one at the far end. `reduce` read it back, with each receiver's pin capacitance from the Liberty, and wrote its Pi and D2M models. The kit driver cell, at the corner's temperature, drove the written subcircuit and, beside it, the 100-segment line of the kit's resistor model at the wire's temperature, with each receiver as the pin capacitance that the model carries, so that the figures are the reduction's alone. The 50% time (from the input's threshold crossing) and the 20-80% slew at the driver pin and both loads were compared for both input edges. A figure's error is given as its share of 5% or 2 ps, whichever is larger. Each transient's largest time step was a fiftieth of the driver's output transition at the net's total capacitance, and wires of like time scale shared a session.

| swept | values |
|---|---|
| layers | met1, met2, met3, met4, met5 |
| widths | 1, 2, 7 times the minimum |
| lengths (um) | 50, 100, 200, 400, 800, 1600, 3200, 5000 |
| temperatures (C) | -40, 27, 125 |
| drivers | inv_2, buf_8, nand2_1, nand3_1, o21ai_2, clkbuf_4 |
| receivers | inv_2 and nand3_1, swapped between the near and far end on every other length |
| input slews (ps) | 50, 300 |

4320 points were played in 236 sessions (8640 circuits, 443 CPU minutes). 0 wire and slew pairs put a load beyond the driver's table and were not classed.

## Classes

The worst share of each class and driver, at the driver pin and at the loads, 50% time and slew apart. A class is written for a driver only where every point of that driver passes.

| method | driver | class | R1/Rd | points | pin 50% | pin slew | loads 50% | loads slew | written |
|---|---|---|---|---|---|---|---|---|---|
| pi | buf_8 | A | 0 to 0.25 | 548 | 0.0017 | 0.0112 | 0.0185 | 0.469 | yes |
| pi | buf_8 | B | 0.25 to 1 | 112 | 0.42 | 0.698 | 1.21 | 3.41 | refused |
| pi | buf_8 | C | 1 to 4 | 44 | 2.68 | 3.56 | 9.96 | 5.13 | refused |
| pi | buf_8 | D | 4 and above | 16 | 7.87 | 5.2 | 23.2 | 15.7 | refused |
| pi | clkbuf_4 | A | 0 to 0.25 | 644 | 0.00306 | 0.0668 | 0.0373 | 0.501 | yes |
| pi | clkbuf_4 | B | 0.25 to 1 | 56 | 0.666 | 0.674 | 1.6 | 3.36 | refused |
| pi | clkbuf_4 | C | 1 to 4 | 20 | 4.18 | 4.05 | 12.8 | 5.39 | refused |
| pi | clkbuf_4 | D | 4 and above | 0 |  |  |  |  | no points |
| pi | inv_2 | A | 0 to 0.25 | 656 | 0.00363 | 0.0845 | 0.0369 | 0.545 | yes |
| pi | inv_2 | B | 0.25 to 1 | 48 | 1.03 | 0.622 | 1.27 | 3 | refused |
| pi | inv_2 | C | 1 to 4 | 16 | 4.92 | 4.29 | 13.9 | 5.34 | refused |
| pi | inv_2 | D | 4 and above | 0 |  |  |  |  | no points |
| pi | nand2_1 | A | 0 to 0.25 | 704 | 0.00375 | 0.0914 | 0.0433 | 0.583 | yes |
| pi | nand2_1 | B | 0.25 to 1 | 16 | 0.246 | 0.165 | 0.225 | 1.69 | refused |
| pi | nand2_1 | C | 1 to 4 | 0 |  |  |  |  | no points |
| pi | nand2_1 | D | 4 and above | 0 |  |  |  |  | no points |
| pi | nand3_1 | A | 0 to 0.25 | 712 | 0.0044 | 0.0804 | 0.0439 | 0.504 | yes |
| pi | nand3_1 | B | 0.25 to 1 | 8 | 0.00795 | 0.106 | 0.124 | 1.07 | refused |
| pi | nand3_1 | C | 1 to 4 | 0 |  |  |  |  | no points |
| pi | nand3_1 | D | 4 and above | 0 |  |  |  |  | no points |
| pi | o21ai_2 | A | 0 to 0.25 | 676 | 0.00373 | 0.0748 | 0.0149 | 0.593 | yes |
| pi | o21ai_2 | B | 0.25 to 1 | 40 | 1.01 | 0.388 | 0.959 | 2.57 | refused |
| pi | o21ai_2 | C | 1 to 4 | 4 | 0.237 | 0.691 | 3.92 | 3.93 | refused |
| pi | o21ai_2 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | buf_8 | A | 0 to 0.25 | 548 | 0.0017 | 0.0112 | 0.321 | 0.737 | yes |
| d2m | buf_8 | B | 0.25 to 1 | 112 | 0.42 | 0.698 | 1.41 | 4.36 | refused |
| d2m | buf_8 | C | 1 to 4 | 44 | 2.68 | 3.56 | 3.83 | 9.04 | refused |
| d2m | buf_8 | D | 4 and above | 16 | 7.87 | 5.2 | 9.6 | 10.4 | refused |
| d2m | clkbuf_4 | A | 0 to 0.25 | 644 | 0.00306 | 0.0668 | 0.493 | 0.783 | yes |
| d2m | clkbuf_4 | B | 0.25 to 1 | 56 | 0.666 | 0.674 | 2.24 | 4.25 | refused |
| d2m | clkbuf_4 | C | 1 to 4 | 20 | 4.18 | 4.05 | 4.49 | 9.72 | refused |
| d2m | clkbuf_4 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | inv_2 | A | 0 to 0.25 | 656 | 0.00363 | 0.0845 | 0.549 | 0.851 | yes |
| d2m | inv_2 | B | 0.25 to 1 | 48 | 1.03 | 0.622 | 2.7 | 4.07 | refused |
| d2m | inv_2 | C | 1 to 4 | 16 | 4.92 | 4.29 | 3.76 | 9.55 | refused |
| d2m | inv_2 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | nand2_1 | A | 0 to 0.25 | 704 | 0.00375 | 0.0914 | 0.584 | 0.907 | yes |
| d2m | nand2_1 | B | 0.25 to 1 | 16 | 0.246 | 0.165 | 1.73 | 2.56 | refused |
| d2m | nand2_1 | C | 1 to 4 | 0 |  |  |  |  | no points |
| d2m | nand2_1 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | nand3_1 | A | 0 to 0.25 | 712 | 0.0044 | 0.0804 | 0.617 | 0.787 | yes |
| d2m | nand3_1 | B | 0.25 to 1 | 8 | 0.00795 | 0.106 | 1.02 | 1.64 | refused |
| d2m | nand3_1 | C | 1 to 4 | 0 |  |  |  |  | no points |
| d2m | nand3_1 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | o21ai_2 | A | 0 to 0.25 | 676 | 0.00373 | 0.0748 | 0.551 | 0.922 | yes |
| d2m | o21ai_2 | B | 0.25 to 1 | 40 | 1.01 | 0.388 | 2.62 | 3.74 | refused |
| d2m | o21ai_2 | C | 1 to 4 | 4 | 0.237 | 0.691 | 1.66 | 4.56 | refused |
| d2m | o21ai_2 | D | 4 and above | 0 |  |  |  |  | no points |

![worst share per point and class](playback.png)

## Refused classes

- pi, buf_8, class B: 71 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 slew, input fall: 229.5 ps against 276.6 ps, 3.41 of the bound.
- pi, buf_8, class C: 44 of 44 points fail, worst met1 0.28 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, input fall: 236.3 ps against 157.7 ps, 9.96 of the bound.
- pi, buf_8, class D: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, input fall: 314.1 ps against 145.4 ps, 23.2 of the bound.
- pi, clkbuf_4, class B: 36 of 56 points fail, worst met1 0.28 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 slew, input fall: 781.2 ps against 939 ps, 3.36 of the bound.
- pi, clkbuf_4, class C: 20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 50% time, input fall: 485.4 ps against 296.1 ps, 12.8 of the bound.
- pi, inv_2, class B: 36 of 48 points fail, worst met1 0.14 x 3200 um at 27 C, inv_2, 50 ps, load near inv_2 slew, input rise: 626.4 ps against 737 ps, 3 of the bound.
- pi, inv_2, class C: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 50% time, input rise: 448.7 ps against 264.6 ps, 13.9 of the bound.
- pi, nand2_1, class B: 8 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, nand2_1, 300 ps, load far inv_2 slew, input rise: 5764 ps against 5316 ps, 1.69 of the bound.
- pi, nand3_1, class B: 4 of 8 points fail, worst met1 0.14 x 5000 um at 125 C, nand3_1, 50 ps, load far inv_2 slew, input rise: 7311 ps against 6940 ps, 1.07 of the bound.
- pi, o21ai_2, class B: 24 of 40 points fail, worst met2 0.14 x 5000 um at 27 C, o21ai_2, 50 ps, load near nand3_1 slew, input rise: 1782 ps against 2045 ps, 2.57 of the bound.
- pi, o21ai_2, class C: 4 of 4 points fail, worst met1 0.14 x 5000 um at 125 C, o21ai_2, 50 ps, load near nand3_1 slew, input rise: 1617 ps against 2013 ps, 3.93 of the bound.
- d2m, buf_8, class B: 101 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load far inv_2 slew, input fall: 605.1 ps against 496.8 ps, 4.36 of the bound.
- d2m, buf_8, class C: 44 of 44 points fail, worst met1 0.28 x 5000 um at 27 C, buf_8, 50 ps, load near nand3_1 slew, input fall: 117.3 ps against 214.1 ps, 9.04 of the bound.
- d2m, buf_8, class D: 16 of 16 points fail, worst met1 0.14 x 5000 um at 27 C, buf_8, 50 ps, load near nand3_1 slew, input rise: 291.5 ps against 609.1 ps, 10.4 of the bound.
- d2m, clkbuf_4, class B: 52 of 56 points fail, worst met1 0.28 x 5000 um at 125 C, clkbuf_4, 50 ps, load far inv_2 slew, input fall: 1977 ps against 1631 ps, 4.25 of the bound.
- d2m, clkbuf_4, class C: 20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 slew, input fall: 338.3 ps against 658.3 ps, 9.72 of the bound.
- d2m, inv_2, class B: 46 of 48 points fail, worst met1 0.14 x 3200 um at 27 C, inv_2, 50 ps, load far nand3_1 slew, input rise: 1451 ps against 1206 ps, 4.07 of the bound.
- d2m, inv_2, class C: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 slew, input rise: 459.3 ps against 879.1 ps, 9.55 of the bound.
- d2m, nand2_1, class B: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, nand2_1, 300 ps, load far inv_2 slew, input rise: 5997 ps against 5316 ps, 2.56 of the bound.
- d2m, nand3_1, class B: 8 of 8 points fail, worst met1 0.14 x 5000 um at 125 C, nand3_1, 50 ps, load far inv_2 slew, input rise: 7509 ps against 6940 ps, 1.64 of the bound.
- d2m, o21ai_2, class B: 36 of 40 points fail, worst met2 0.14 x 5000 um at 27 C, o21ai_2, 50 ps, load far inv_2 slew, input rise: 3655 ps against 3079 ps, 3.74 of the bound.
- d2m, o21ai_2, class C: 4 of 4 points fail, worst met1 0.14 x 5000 um at 125 C, o21ai_2, 50 ps, load near nand3_1 slew, input rise: 1553 ps against 2013 ps, 4.56 of the bound.

## Receivers as capacitances

Every reference was played a second time with the kit netlists of the receivers on its loads. The share below is the line with the pin capacitances against the line with the receiver cells, the error that taking a receiver as its Liberty capacitance adds on top of the reduction's. It does not decide the class table. Transistor receivers are judged in the whole path of `sta`.

| driver | class | points | pi worst | d2m worst | receivers median | receivers worst | where |
|---|---|---|---|---|---|---|---|
| buf_8 | A | 548 | 0.469 | 0.737 | 0.251 | 0.546 | met2 0.14 x 100 um at 125 C, buf_8, 300 ps, load far inv_2 slew, input rise: 35.87 ps against 36.97 ps, 0.546 of the bound |
| buf_8 | B | 112 | 3.41 | 4.36 | 0.0748 | 0.391 | met1 0.14 x 400 um at 125 C, buf_8, 300 ps, load far inv_2 slew, input fall: 49.86 ps against 50.85 ps, 0.391 of the bound |
| buf_8 | C | 44 | 9.96 | 9.04 | 0.132 | 0.205 | met2 0.14 x 1600 um at -40 C, buf_8, 300 ps, load far inv_2 slew, input fall: 205 ps against 207.1 ps, 0.205 of the bound |
| buf_8 | D | 16 | 23.2 | 10.4 | 0.102 | 0.142 | met2 0.14 x 3200 um at 125 C, buf_8, 300 ps, load near inv_2 slew, input fall: 123.7 ps against 124.6 ps, 0.142 of the bound |
| clkbuf_4 | A | 644 | 0.501 | 0.783 | 0.245 | 0.791 | met4 0.3 x 50 um at -40 C, clkbuf_4, 50 ps, load far nand3_1 slew, input rise: 41.59 ps against 43.31 ps, 0.791 of the bound |
| clkbuf_4 | B | 56 | 3.36 | 4.25 | 0.128 | 0.268 | met2 0.14 x 800 um at 125 C, clkbuf_4, 300 ps, load far nand3_1 slew, input fall: 188 ps against 190.5 ps, 0.268 of the bound |
| clkbuf_4 | C | 20 | 12.8 | 9.72 | 0.0969 | 0.257 | met2 0.14 x 3200 um at 125 C, clkbuf_4, 50 ps, load near inv_2 50% time, input rise: 372.8 ps against 377.7 ps, 0.257 of the bound |
| inv_2 | A | 656 | 0.545 | 0.851 | 0.287 | 1.47 | met4 0.3 x 50 um at -40 C, inv_2, 300 ps, pin driver 50% time, input rise: 86.9 ps against 80.95 ps, 1.47 of the bound |
| inv_2 | B | 48 | 3 | 4.07 | 0.114 | 0.271 | met2 0.14 x 800 um at 125 C, inv_2, 50 ps, pin driver 50% time, input rise: 139.9 ps against 138 ps, 0.271 of the bound |
| inv_2 | C | 16 | 13.9 | 9.55 | 0.0833 | 0.197 | met2 0.14 x 3200 um at 125 C, inv_2, 50 ps, pin driver 50% time, input fall: 819.4 ps against 827.6 ps, 0.197 of the bound |
| nand2_1 | A | 704 | 0.583 | 0.907 | 0.304 | 1.74 | met4 0.3 x 50 um at 125 C, nand2_1, 50 ps, load near inv_2 50% time, input rise: 89.45 ps against 82.29 ps, 1.74 of the bound |
| nand2_1 | B | 16 | 1.69 | 2.56 | 0.0608 | 0.112 | met2 0.14 x 3200 um at 125 C, nand2_1, 50 ps, pin driver 50% time, input fall: 2136 ps against 2148 ps, 0.112 of the bound |
| nand3_1 | A | 712 | 0.504 | 0.787 | 0.304 | 1.81 | met4 0.3 x 50 um at 125 C, nand3_1, 50 ps, pin driver 50% time, input rise: 119.1 ps against 109.3 ps, 1.81 of the bound |
| nand3_1 | B | 8 | 1.07 | 1.64 | 0.0607 | 0.0643 | met2 0.14 x 5000 um at 125 C, nand3_1, 50 ps, load far inv_2 50% time, input fall: 5141 ps against 5158 ps, 0.0643 of the bound |
| o21ai_2 | A | 676 | 0.593 | 0.922 | 0.302 | 1.17 | met4 0.3 x 50 um at -40 C, o21ai_2, 50 ps, load near inv_2 50% time, input rise: 69.12 ps against 65.3 ps, 1.17 of the bound |
| o21ai_2 | B | 40 | 2.57 | 3.74 | 0.0655 | 0.156 | met2 0.14 x 1600 um at 125 C, o21ai_2, 50 ps, load far inv_2 50% time, input fall: 1539 ps against 1551 ps, 0.156 of the bound |
| o21ai_2 | C | 4 | 3.93 | 4.56 | 0.0613 | 0.0629 | met2 0.14 x 5000 um at 125 C, o21ai_2, 50 ps, load far inv_2 50% time, input fall: 5198 ps against 5214 ps, 0.0629 of the bound |

## Written

| method | driver | classes |
|---|---|---|
| pi | buf_8 | A |
| pi | clkbuf_4 | A |
| pi | inv_2 | A |
| pi | nand2_1 | A |
| pi | nand3_1 | A |
| pi | o21ai_2 | A |
| d2m | buf_8 | A |
| d2m | clkbuf_4 | A |
| d2m | inv_2 | A |
| d2m | nand2_1 | A |
| d2m | nand3_1 | A |
| d2m | o21ai_2 | A |
