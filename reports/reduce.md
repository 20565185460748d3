# Reduced nets

Made by `otwirereduce --jobs 3 reduce tests/fixtures/gcd/6_final.spef --lib /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --verilog tests/fixtures/gcd/6_final.v --out build/reduce-report --report reports/reduce.md` at commit f480cd1.

Its ngspice sessions ran without the kit's init (`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`), which every run has read since 2e24f53.

Every net of `6_final.spef` (gcd, 504 nets, 926 loads) was reduced by each method. The receivers' pin capacitance is the larger of rise and fall capacitance from `sky130_fd_sc_hd__tt_025C_1v80.lib`, with each cell named by `*D`. 7544 coupling capacitors (896.4 fF) were grounded at full value. 36 nets are driven by a top-level port, so they have no R_NET; their SPICE and SDF models are written.

Here every net is reduced by every method, with no class and no playback, so the delays below are the models' own. With playback on, the command writes pi and d2m only for the nets whose own playback holds (the next section); with `--no-playback`, for the classes of shielding that the playback study passed (`reports/playback.md`). The Elmore delay is claimed only as an upper bound on the 50% step delay.

| method | *RC of each load | load delay median (ps) | load delay max (ps) | R1 median (ohm) |
|---|---|---|---|---|
| elmore | m1, a delay | 0.3671 | 18.97 | 0 |
| pi | m1, a pole | 0.2544 | 13.15 | 36.25 |
| d2m | m1^2/sqrt(m2), a pole | 0.2512 | 14.21 | 36.25 |

## Written with playback, by corner

`reduce` played every net of `6_final.spef` back at each corner, as the command does with its defaults: 100 ps input slew, the Liberty search order of the README, the cells at the corner's temperature. A method is written for a net only where the net's own playback holds at the driver pin and every load within 5% or 2 ps, both input edges; Elmore is written for every net. CPU seconds are this process's and its ngspice runs', from the classing to the last session. Against OpenSTA is that time over the CPU seconds of OpenSTA's whole process reading the same file and running `report_dcalc` at every driver pin (1.47 s, the median of the runs in the last section). Each session first loads the corner's device models and the cell netlists; model loads is the sessions times the CPU seconds of one ngspice run, made in this run, that loads them, solves one operating point and stops. The rest is the transients, which step every circuit of a session at every time point.

| corner | nets | played | pi written | d2m written | pi worst written | d2m worst written | CPU s | CPU s a played net | against OpenSTA | sessions | model loads, CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 504 | 431 | 431 | 431 | 0.182 | 0.29 | 1445 | 3.35 | 983 | 18 | 138 |
| ss_100C_1v60 | 504 | 431 | 431 | 431 | 0.108 | 0.15 | 1374 | 3.19 | 935 | 20 | 220 |
| ff_n40C_1v95 | 504 | 431 | 431 | 431 | 0.199 | 0.321 | 1661 | 3.85 | 1.13e+03 | 18 | 200 |

Nets not written, by reason and driver kind:

| corner | method | reason | nets | driver kinds |
|---|---|---|---|---|
| tt_025C_1v80 | pi | driven by a port | 36 | port 36 |
| tt_025C_1v80 | pi | clocked driver, not played back | 35 | edfxtp_1 32, dfxtp_1 2, dfxtp_4 1 |
| tt_025C_1v80 | pi | driver has no timing arc | 2 | conb_1 2 |
| tt_025C_1v80 | d2m | driven by a port | 36 | port 36 |
| tt_025C_1v80 | d2m | clocked driver, not played back | 35 | edfxtp_1 32, dfxtp_1 2, dfxtp_4 1 |
| tt_025C_1v80 | d2m | driver has no timing arc | 2 | conb_1 2 |
| ss_100C_1v60 | pi | driven by a port | 36 | port 36 |
| ss_100C_1v60 | pi | clocked driver, not played back | 35 | edfxtp_1 32, dfxtp_1 2, dfxtp_4 1 |
| ss_100C_1v60 | pi | driver has no timing arc | 2 | conb_1 2 |
| ss_100C_1v60 | d2m | driven by a port | 36 | port 36 |
| ss_100C_1v60 | d2m | clocked driver, not played back | 35 | edfxtp_1 32, dfxtp_1 2, dfxtp_4 1 |
| ss_100C_1v60 | d2m | driver has no timing arc | 2 | conb_1 2 |
| ff_n40C_1v95 | pi | driven by a port | 36 | port 36 |
| ff_n40C_1v95 | pi | clocked driver, not played back | 35 | edfxtp_1 32, dfxtp_1 2, dfxtp_4 1 |
| ff_n40C_1v95 | pi | driver has no timing arc | 2 | conb_1 2 |
| ff_n40C_1v95 | d2m | driven by a port | 36 | port 36 |
| ff_n40C_1v95 | d2m | clocked driver, not played back | 35 | edfxtp_1 32, dfxtp_1 2, dfxtp_4 1 |
| ff_n40C_1v95 | d2m | driver has no timing arc | 2 | conb_1 2 |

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
| read and receivers | 0.325 | 0.645 | |
| read and elmore | 0.395 | 0.783 | 0.75 |
| read and pi | 0.391 | 0.777 | 0.74 |
| read and d2m | 0.392 | 0.778 | 0.74 |
| OpenSTA read_spef and report_dcalc | 0.527 | 1.05 | 1 |

## Whole-process time, measured apart

This section is not written by the command above. At ab3dc27 the command `otwirereduce --jobs 3 reduce tests/fixtures/gcd/6_final.spef --method pi,d2m --verilog tests/fixtures/gcd/6_final.v` (tt_025C_1v80, its defaults, playback on) was timed as a whole process, ngspice runs included, three times in turn with OpenSTA running the `dcalc_time.tcl` of the last section (`read_spef` of the same file and `report_dcalc` at each of its 468 driver pins, after reading the Liberty and the netlist), while the playback study used five other cores. Medians of the three:

| process | CPU s | wall s | CPU s a played net (431) | against OpenSTA, CPU |
|---|---|---|---|---|
| otwirereduce reduce, playback on | 1,504 | 606 | 3.49 | 1,187 |
| OpenSTA | 1.27 | 1.39 | | 1 |

Against the code of 39a2031, which ran one session a driver cell and time scale and a second copy of the driver for d2m, the same command took 0.63 of the CPU time (medians of two runs each, taken in turn, with the playback code of 0550edf, while CI and test runs used other cores: 1,320 against 2,096 CPU s, 3.06 against 4.86 CPU s a played net).

Most of that time is the transients, as the table above gives: the model loads of its 18 sessions are some 140 CPU s. A transient steps every circuit of its session, each with its driver cell at transistor level (buf_12 alone is 32 transistors), at a fiftieth of the fastest edge expected in it. Sessions of 12 nets cost the same per net as sessions of 40 (3.2 to 3.3 CPU s a net in a trial on 160 gcd nets at d6dbd7f, one job each, while other runs shared the machine), so session size is not the lever.

