# Reduced nets

Made by `otwirereduce reduce tests/fixtures/gcd/6_final.spef --lib /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --verilog tests/fixtures/gcd/6_final.v --out build/reduce-report --report reports/reduce.md` at commit 55608b1.

Every net of `6_final.spef` (gcd, 504 nets, 926 loads) was reduced by each method. The receivers' pin capacitance is the larger of rise and fall capacitance from `sky130_fd_sc_hd__tt_025C_1v80.lib`, with each cell named by `*D`. 7544 coupling capacitors (896.4 fF) were grounded at full value. 36 nets are driven by a top-level port, so they have no R_NET; their SPICE and SDF models are written.

Here every net is reduced by every method, with no class and no playback, so the delays below are the models' own. The command writes pi and d2m only for the classes of shielding that the playback study passed (`reports/playback.md`). The Elmore delay is claimed only as an upper bound on the 50% step delay.

| method | *RC of each load | load delay median (ps) | load delay max (ps) | R1 median (ohm) |
|---|---|---|---|---|
| elmore | m1, a delay | 0.3671 | 18.97 | 0 |
| pi | m1, a pole | 0.2544 | 13.15 | 36.25 |
| d2m | m1^2/sqrt(m2), a pole | 0.2512 | 14.21 | 36.25 |

## Elmore bound

Each RC tree of balanced.spef, side_branches.spef, small_large.spef, uneven.spef, 6_final.spef was stepped at its root in ngspice, with no driver and only the loads that the file gives (`*L`). The margin of a node is (m1 - t50)/t50. 1547 nodes were measured. The least margin is 27.45%, at node `dpath\.a_reg\.out\[7\]\$_DFFE_PP_:CLK` of net `clknet_2_3__leaf_clk` in 6_final.spef (m1 0.6771 ps, t50 0.5312 ps). Nodes per margin band:

| margin (%) | balanced.spef | side_branches.spef | small_large.spef | uneven.spef | 6_final.spef |
|---|---|---|---|---|---|
| 0 to 30 | 0 | 0 | 0 | 3 | 13 |
| 30 to 40 | 0 | 11 | 4 | 14 | 362 |
| 40 to 60 | 28 | 10 | 2 | 6 | 632 |
| 60 to 100 | 2 | 3 | 1 | 7 | 184 |
| 100 to 200 | 0 | 5 | 1 | 5 | 125 |
| 200 to 500 | 0 | 3 | 1 | 7 | 79 |
| 500 and above | 1 | 3 | 9 | 5 | 21 |

## Time per 1,000 nets

Wall seconds inside each process, past start-up and the Liberty read, the median of 5 runs taken in turn in one run. Ours is the SPEF read with the receivers, and each method on every net. OpenSTA's is `read_spef` and `report_dcalc` to each of the 468 driver pins, timed with `clock microseconds` in its own Tcl.

| step | s | per 1,000 nets | against OpenSTA |
|---|---|---|---|
| read and receivers | 0.316 | 0.627 | |
| read and elmore | 0.372 | 0.737 | 1.00 |
| read and pi | 0.381 | 0.756 | 1.03 |
| read and d2m | 0.389 | 0.773 | 1.05 |
| OpenSTA read_spef and report_dcalc | 0.371 | 0.737 | 1 |
