# Playback of Pi and D2M against the full line

Made by `otwirereduce reduce --playback-report reports/playback.md --out build/playback-report` at commit c4704ac-dirty, corner tt_025C_1v80.

Each wire was written as `wire` gives it (R from the fitted resistor law, C from formula (3.2)), as a SPEF net of 20 Pi sections with a receiver one section (5%) from the driver and one at the far end. `reduce` read it back and wrote its Pi and D2M models. The kit driver cell drove the written subcircuit and, beside it, the 100-segment line of the kit's resistor model at the same temperature, with the kit's transistor netlists of the receivers on both loads. The 50% time (from the input's threshold crossing) and the 20-80% slew at the driver pin and both loads were compared for both input edges. A figure's error is given as its share of 5% or 2 ps, whichever is larger.

| swept | values |
|---|---|
| layers | met1, met2, met3, met4, met5 |
| widths | 1, 2, 7 times the minimum |
| lengths (um) | 50, 100, 200, 400, 800, 1600, 3200, 5000 |
| temperatures (C) | -40, 27, 125 |
| drivers | buf_8, clkbuf_4, inv_2 |
| receivers | inv_2 and nand3_1, swapped between the near and far end on every other length |
| input slews (ps) | 50, 300 |

2160 points were played in 45 sessions (3960 circuits, 256 CPU minutes). 0 wire and slew pairs put a load beyond the driver's table and were not classed.

## Classes

The worst share of each class and driver, at the driver pin and at the loads, 50% time and slew apart. A class is written for a driver only where every point of that driver passes.

| method | driver | class | R1/Rd | points | pin 50% | pin slew | loads 50% | loads slew | written |
|---|---|---|---|---|---|---|---|---|---|
| pi | buf_8 | A | 0 to 0.25 | 548 | 0.512 | 0.619 | 0.512 | 0.621 | yes |
| pi | buf_8 | B | 0.25 to 1 | 112 | 0.377 | 0.476 | 0.734 | 2.58 | refused |
| pi | buf_8 | C | 1 to 4 | 44 | 2.76 | 3.81 | 10 | 5.26 | refused |
| pi | buf_8 | D | 4 and above | 16 | 8.05 | 5.19 | 23.9 | 11 | refused |
| pi | clkbuf_4 | A | 0 to 0.25 | 644 | 0.517 | 0.959 | 0.518 | 0.973 | yes |
| pi | clkbuf_4 | B | 0.25 to 1 | 56 | 0.852 | 0.793 | 1.36 | 3.26 | refused |
| pi | clkbuf_4 | C | 1 to 4 | 20 | 3.79 | 4.74 | 11.7 | 5.67 | refused |
| pi | clkbuf_4 | D | 4 and above | 0 |  |  |  |  | no points |
| pi | inv_2 | A | 0 to 0.25 | 656 | 1.8 | 1.18 | 1.8 | 1.18 | refused |
| pi | inv_2 | B | 0.25 to 1 | 48 | 0.863 | 0.633 | 1.38 | 2.99 | refused |
| pi | inv_2 | C | 1 to 4 | 16 | 3.2 | 3.47 | 10.8 | 5.66 | refused |
| pi | inv_2 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | buf_8 | A | 0 to 0.25 | 548 | 0.512 | 0.619 | 0.512 | 0.849 | yes |
| d2m | buf_8 | B | 0.25 to 1 | 112 | 0.377 | 0.476 | 1.47 | 3.79 | refused |
| d2m | buf_8 | C | 1 to 4 | 44 | 2.76 | 3.81 | 3.6 | 9.66 | refused |
| d2m | buf_8 | D | 4 and above | 16 | 8.05 | 5.19 | 9.99 | 10.4 | refused |
| d2m | clkbuf_4 | A | 0 to 0.25 | 644 | 0.517 | 0.959 | 0.522 | 0.973 | yes |
| d2m | clkbuf_4 | B | 0.25 to 1 | 56 | 0.852 | 0.793 | 2.56 | 4.33 | refused |
| d2m | clkbuf_4 | C | 1 to 4 | 20 | 3.79 | 4.74 | 3.59 | 10 | refused |
| d2m | clkbuf_4 | D | 4 and above | 0 |  |  |  |  | no points |
| d2m | inv_2 | A | 0 to 0.25 | 656 | 1.8 | 1.18 | 1.81 | 1.18 | refused |
| d2m | inv_2 | B | 0.25 to 1 | 48 | 0.863 | 0.633 | 2.42 | 4.04 | refused |
| d2m | inv_2 | C | 1 to 4 | 16 | 3.2 | 3.47 | 3.28 | 8.72 | refused |
| d2m | inv_2 | D | 4 and above | 0 |  |  |  |  | no points |

![worst share per point and class](playback.png)

## Refused classes

- pi, buf_8, class B: 68 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 slew, input fall: 306.5 ps against 351.9 ps, 2.58 of the bound.
- pi, buf_8, class C: 44 of 44 points fail, worst met1 0.28 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, input fall: 241.7 ps against 161.1 ps, 10 of the bound.
- pi, buf_8, class D: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, input fall: 318.3 ps against 144.9 ps, 23.9 of the bound.
- pi, clkbuf_4, class B: 40 of 56 points fail, worst met1 0.14 x 3200 um at -40 C, clkbuf_4, 50 ps, load near inv_2 slew, input fall: 425.2 ps against 507.8 ps, 3.26 of the bound.
- pi, clkbuf_4, class C: 20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 50% time, input fall: 513 ps against 323.4 ps, 11.7 of the bound.
- pi, inv_2, class A: 143 of 656 points fail, worst met2 0.14 x 50 um at 27 C, inv_2, 300 ps, load far nand3_1 50% time, input rise: 87.3 ps against 80.08 ps, 1.8 of the bound.
- pi, inv_2, class B: 36 of 48 points fail, worst met1 0.14 x 3200 um at 27 C, inv_2, 50 ps, load near inv_2 slew, input rise: 630.6 ps against 741.5 ps, 2.99 of the bound.
- pi, inv_2, class C: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 50% time, input rise: 503 ps against 326.9 ps, 10.8 of the bound.
- d2m, buf_8, class B: 88 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load far inv_2 slew, input fall: 652.1 ps against 548.3 ps, 3.79 of the bound.
- d2m, buf_8, class C: 44 of 44 points fail, worst met1 0.28 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 slew, input fall: 135.8 ps against 262.7 ps, 9.66 of the bound.
- d2m, buf_8, class D: 16 of 16 points fail, worst met1 0.14 x 5000 um at 27 C, buf_8, 50 ps, load near nand3_1 slew, input rise: 291.4 ps against 608 ps, 10.4 of the bound.
- d2m, clkbuf_4, class B: 40 of 56 points fail, worst met1 0.14 x 3200 um at -40 C, clkbuf_4, 300 ps, load far nand3_1 slew, input fall: 1101 ps against 904.7 ps, 4.33 of the bound.
- d2m, clkbuf_4, class C: 20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 slew, input fall: 432.2 ps against 867.6 ps, 10 of the bound.
- d2m, inv_2, class A: 143 of 656 points fail, worst met2 0.14 x 50 um at 27 C, inv_2, 300 ps, load far nand3_1 50% time, input rise: 87.33 ps against 80.08 ps, 1.81 of the bound.
- d2m, inv_2, class B: 44 of 48 points fail, worst met2 0.14 x 3200 um at 27 C, inv_2, 50 ps, load far nand3_1 slew, input rise: 1411 ps against 1173 ps, 4.04 of the bound.
- d2m, inv_2, class C: 16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 slew, input rise: 680.7 ps against 1207 ps, 8.72 of the bound.

## Receiver pin capacitance

`reduce` writes one Pi with the larger of each receiver's rise and fall capacitance. OpenSTA reduces each edge with its own. At 27 C every wire also played a Pi built with the rise capacitance on the rising wire edge and the fall capacitance on the falling one. The median and worst share of each point set:

| class | points | Pi, larger capacitance (median, worst) | Pi, capacitance per edge (median, worst) |
|---|---|---|---|
| A | 620 | 0.232, 1.8 | 0.222, 1.68 |
| B | 68 | 1.35, 2.99 | 1.35, 2.99 |
| C | 28 | 4.94, 8.49 | 4.94, 8.48 |
| D | 4 | 14.8, 18.3 | 14.8, 18.2 |

## Written

| method | driver | classes |
|---|---|---|
| pi | buf_8 | A |
| pi | clkbuf_4 | A |
| pi | inv_2 | none |
| d2m | buf_8 | A |
| d2m | clkbuf_4 | A |
| d2m | inv_2 | none |
