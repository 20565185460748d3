# otwirereduce

otwirereduce turns a sky130 wire and the cell or transistor driving it into reduced models that ngspice and OpenSTA both read, and reports point by point how much accuracy each reduction gives up. The method is the per-unit-length line of the chapter on interconnect challenges for nanoelectronics (Section 23.2.2), with lumped sections and N-segment ladders standing in for the distributed line.

Built so far are the kit layer, the ngspice runner, the Liberty characteriser and the `device`, `wire` and `reduce` commands. The characteriser writes sky130_fd_sc_hd__inv_2, buf_8 and nand2_1 at tt_025C_1v80 from the kit's own transistor netlists for CI, and `make libraries` writes those with nand3_1, o21ai_2 and clkbuf_4 at all three corners. `device` fits Thevenin ramp drivers to five kit transistors at the three corners. `wire` gives R, C and the default ladder of a met1 to met5 wire. `reduce` writes Elmore, Pi and D2M models of SPEF nets, as R_NETs, SPICE subcircuits, SDF and Tcl that OpenSTA applies on both edges, and plays Pi and D2M back against the net as read with kit driver cells, writing each net's model only where its own playback holds (or, with `--no-playback`, for the classes of resistive shielding where the playback study showed them to hold). The `sta` command is not built yet, and `signoff/pending` lists it with every other unbuilt part.

## Quick start

The machine must first have the tools below on the PATH and the kit under `$PDK_ROOT`. The Makefile and `.ci/run` take `/opt/pdk` when `PDK_ROOT` is not set, but the `otwirereduce` command reads it from the environment and stops when it is missing.

| tool | used for |
|---|---|
| Python 3.11 or later, with `venv` | the package and its tests |
| ngspice 45 | every simulation |
| Yosys | the mapping check, and signoff's Liberty read |
| OpenSTA (`sta`) | signoff's Liberty read, the read of the SPEF that `wire` writes, the read of every R_NET, Tcl model and SDF that `reduce` writes, and `report_dcalc` of the Tcl model |
| `signoff` | the project's sign-off, installed on the machine |
| sky130A under `$PDK_ROOT` | models, cell netlists, LEF and the shipped Liberty headers |

Then these two commands do all the set-up. Each creates `.venv` and installs the package from the clone, with its dependencies from PyPI, when needed.

| command | what it does |
|---|---|
| `make library` | characterises the first cells at tt_025C_1v80 and prints where the Liberty went (`build/lib/tt_025C_1v80/otwirereduce.lib`) |
| `make check` | the test command: unit tests, the same characterisation afresh, the mapping check and the flow tests, then `signoff run` (with the device and wire benches at every corner) and the pending list |

`make library` took 6 min 42 s on two cores (`taskset -c 0,1`) with an empty cache and an empty HOME in a fresh clone at d184823, with the virtual environment made beforehand (`reports/ci-budget.md`), and prints a line on stderr as each ngspice session ends. It writes these files.

| file | contents |
|---|---|
| `build/lib/tt_025C_1v80/otwirereduce.lib` | the library |
| `build/lib/tt_025C_1v80/verilog/CELL.v` | a Verilog model of each cell, with specify delays |
| `build/lib/tt_025C_1v80/summary.json` | the command and commit, and per cell the rounds, grid, sessions, runs, CPU seconds, round notes and worst miss |
| `build/lib/tt_025C_1v80/report.md` | the characterisation report |
| `out/run/KEY/`, `out/cache/KEY.json` | one folder per ngspice session, and the cache of their results |

`.ci/run` installs any missing Debian tools and runs `make check`. `make libraries` builds the whole combinational library at the three corners (see The library at three corners). `make device-reports` rewrites `reports/device.md` and `reports/device-temperature.md` from fresh runs, `make wire-reports` rewrites `reports/wire.md` and `reports/wire-temperature.md`, `make reduce-report` rewrites `reports/reduce.md`, and `make playback-report` rewrites `reports/playback.md` and its histogram. None of them is part of CI.

## Command line

The package is installed into `.venv` from the clone, with its dependencies from PyPI, and its commands live in `.venv/bin` once `make library` has run; `. .venv/bin/activate` puts them on the PATH. Every command takes `--kit` (default sky130A) and `--jobs` (ngspice sessions at once, default the cores that the process may use), before or after the subcommand, and `--help` gives every option with its default.

Bad input fails with exit status 2 and one line on stderr before any session starts (`reduce` exits with 1 where it ran and wrote nothing; see Reduced nets). This covers:

- an unknown kit, corner or cell, or an empty `--cells` (cell names are exact and lower case, as in the kit, and `inv_2` and `sky130_fd_sc_hd__inv_2` name the same cell once);
- an option given an empty or blank value, which the line names;
- a Liberty header of the kit whose thresholds lie outside 0 to 100, whose lower slew threshold is not below the upper or whose slew derate is not positive;
- a temperature outside 200 to 500 K (−73.15 to 226.85 C), a device size in no model bin (the line names the bins' ranges), or a wire outside the ranges under Wires;
- an input file given that does not exist, even where something else could stand in for it (`--verilog` where the SPEF has `*D`);
- an output path that cannot be created or written.

The temperature range starts at the dissertation's lowest, 200 K (its Tables 5.3 and 5.4), and stops at 500 K, below where the kit's transistor models fail: an operating point of the five drivers at ff, run once on this machine and not kept as a test, ran at 300 C and stopped on `Vsat ... is not positive` at 400 C. A temperature outside the kit's −40 to 125 C runs, gets a line on stderr and is marked `extrapolated` in the files. Where ngspice itself fails, the message quotes its first fatal line, not a warning printed before it.

Each ngspice session runs in a folder of its own under `out/run`, which holds the deck and, as `.spiceinit`, the kit's own start-up file (`libs.tech/ngspice/spinit`) followed by `set num_threads=1` and `set numdgt=10`. ngspice 45 reads that file in preference to the one that `SPICE_USERINIT_DIR` names, which signoff sets for the benches it starts, so a figure does not depend on whether signoff or a `make` target ran it. The kit's file sets `ngbehavior=hsa`, which decides the model bin of a device whose width lies on a bin edge, as the pfet_01v8_hvt pull-ups of the hd cells at W = 1 µm do. A session whose output does not show the modes that the file sets (`hs a`) fails, and the file's text is part of the cache key. The reports `device.md`, `device-temperature.md`, `wire.md`, `wire-temperature.md`, `reduce.md` and `playback.md` were made before the runs read the kit's init, and so were the figures that this README quotes from them.

Output files are written under a temporary name (`.NAME.part`) in the output folder and renamed into place when the run has finished them, so that a run that stops early leaves only files that were finished before. Each file that a run replaces is named on stderr (`replaced PATH`).

The first SIGINT or SIGTERM ends the running ngspice sessions, starts no more and leaves no cache entry for them. The command then prints `interrupted; N sessions finished and cached` and exits with 130 or 143.

## Sign-off

Sign-off is the `signoff` command, configured in `signoff/otwirereduce.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints. signoff reads only the rows under its own key. The project's `unbuilt:` rows (parts not built yet) and `miss:` rows (a table left out, or a test case that fails and is kept in) are for parts that signoff cannot see, so a run can end in `SIGNOFF PASS` while they stand, and no release is cut until the list is empty. An `unbuilt:` row may name a part that is an accuracy gate, such as the reduce playback, but `tests/test_pending.py` fails when any other row names one, because a gate that runs and misses must fail CI. The limits in `signoff/otwirereduce.limits.toml` are locked and must not be edited.

The Python packages that the specification names (numpy, scipy, Jinja2, liberty-parser, matplotlib, pytest) are all served by PyPI, so nothing stands in for any of them.

## Characterisation

`otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` runs three kinds of ngspice session per cell. Each session loads the combined model library once, which cost 4.1 to 4.5 s of CPU in three runs at 2e24f53, and runs its points one after another inside `.control`, freeing each transient's vectors (`destroy all`) once they are measured.

| session | what it gives |
|---|---|
| logic | output level, supply current and static output resistance at every input vector, by `op` |
| arcs | delay, transition, supply charge and input charge of every arc at a list of slew and load points, by `tran` |
| second simulation (tests only) | pin charge through a 100 kOhm resistor and leakage from a long transient |

The function of each output is the minimal sum of products of the simulated truth table. Every side state that sensitises an arc is simulated, and each table keeps its largest value over those states, so a transition or an energy can come from another state than the delay. One table per arc does not serve every path: OpenSTA on the committed library fails the whole-path bound of 10% on a path through o21ai_2 B1 with A1 and A2 both high, which the B1 table of the slowest side state times slow, so a hold check there is optimistic, and on a slow input edge into kit receivers, whose pin capacitance from the middle grid point overstates their load. Those paths were timed outside the project's benches, and its own comparison of whole paths is not built (`unbuilt:sta:command` on `signoff/pending`), so no figure of ours is given. The input ramp, the delay thresholds, the slew thresholds and the slew derate are read from the header of the shipped Liberty of the same corner, and they are written into our library unchanged.

The grids start from the seven input transitions and seven loads of the cell's first delay table in the shipped Liberty of the same corner; the table's `lu_table_template` in that file's header says which index is the input transition and which the load, and a table whose template is missing, names other variables or holds another count of indexes fails. Each round compares the table's bilinear interpolation with ngspice at points between the grid lines. Where a delay or transition point misses by more than 5% or 2 ps, whichever is larger, its interval is split and the round is run again, up to four rounds.

| points | simulated at | a miss splits |
|---|---|---|
| cell midpoints | every cell, the last interval included | both intervals |
| edge midpoints | every interval of each axis on every grid line of the other, the first and last lines included | the interval along the edge |
| cell quarter points | the four quarter points of a cell that curvature screens and whose midpoint passed | both intervals |
| edge search | up to three further steps along an edge whose error may still exceed the limit | the interval along the edge |

A midpoint alone does not bound the error where a table bends inside its cell: the ss library of 5b44589, made without the kit's init, put buf_8's A to X rise_transition 5.09% (1.02 of the bound) off at a quarter point of a cell whose midpoint passed. So each round also screens every cell of the delay and transition tables by the curvature at its four corners. Along each axis, |f''| at a grid line is twice the second divided difference through it and its neighbours (an end line takes its neighbour's), and the cell's bound is h1² max|f''1|/8 + h2² max|f''2|/8, which for a quadratic is its midpoint error. A cell whose bound exceeds 5% of its least corner value or 2 ps is simulated at its quarter points. In a run for that screen (not kept as a test, and without the kit's init), every quarter point of every cell of buf_8, clkbuf_4 and o21ai_2 in the ss and ff libraries of 5b44589 was simulated: the cells that the screen passes lay within 0.73 of the bound (o21ai_2 B1 to Y rise_transition at ff), and the only misses, those of buf_8 above, lay in screened cells.

On a grid line the table is a straight line between two grid points, so the error along an edge is a function of one variable, zero at both ends, and where the curve bends near one end the error peaks off the midpoint. The ss library of 1f84adf put o21ai_2's A2 to Y rise_transition 5.38% (1.075 of the bound) off at 135 ps on its least-load line, a third of the way along a cell whose centre read 5.00%. So each round searches every edge of the delay and transition tables for such a peak. An error that bends one way only lies under the lines through the two samples beyond either side of each interval, and the lower of the two lines bounds the interval. Where it bends both ways the lines bound nothing, and the search only guides where to look. Each interval is held to the limit at the lesser of its two values. With the midpoint alone the bound of each half is twice the midpoint's error, so a half whose midpoint error lies past half its limit is next simulated at its quarter point. Each later step simulates, in every interval whose bound still exceeds its limit, the point where the bound peaks, or the interval's midpoint where that peak is on a sample. An edge stops at a miss, when every interval's bound is within its limit, or after the third step, where it is judged on its samples alone. An edge whose interval a miss already splits is not searched. A miss on an edge splits only the interval along it, because the error on a grid line comes from that axis alone. Halves and quarters are taken as the midpoints of the split intervals, so the next round takes them from this one. Internal energy is held to 5% or 0.1 fJ at the cell midpoints only. A cell that still misses is left out of the written library and listed on `signoff/pending` with its measured error.

A point that an earlier round simulated is not simulated again, so a later round runs only the new grid points and the midpoints of the new cells and edges. All cells run at once, and the runner holds ngspice to `--jobs` sessions. A round's new points are split into sessions of about 2,400 runs times the cell's transistors, about five model loads' worth of transients, so that the rounds of a large cell such as buf_8 run on both cores. A line on stderr reports each session as it ends, with its cell, kind, round, runs, CPU seconds and the sessions done of those planned so far. A last line gives the totals and how many sessions came from the cache.

| figure | how it is measured |
|---|---|
| cell_rise, cell_fall | input threshold crossing to output threshold crossing |
| rise_transition, fall_transition | slew thresholds of the output, divided by the slew derate |
| rise_power, fall_power | energy from VPWR over the transient, less leakage and, on a rising output, the load's C V^2 |
| rise_capacitance, fall_capacitance | input charge over the swing at the middle grid point, the largest over side states |
| leakage_power | VPWR current times vdd per input vector, with gmin and abstol at 1e-15 |
| Verilog specify delays | the cell_rise and cell_fall tables at the middle grid point |

The transients run for twice the input ramp plus 0.5 ns plus 15 static output resistances times the load. A point whose output has not settled within 1% of its rail fails the session.

`otwirereduce map --lib build/lib/tt_025C_1v80/otwirereduce.lib --design tests/cases/comparator4.v --top comparator4` maps a design onto a written library with Yosys, as `make check` does with the comparator. It prints the count of each cell used and the path of the mapped netlist, which goes with the Yosys script and log under `--workdir` (default `out/map`). A library that lacks an inverter or a non-linear two-input gate, or a Yosys line that does not parse, fails naming the library and what it lacks.

## The library at three corners

`make libraries` characterises inv_2, buf_8, nand2_1, nand3_1, o21ai_2 and clkbuf_4 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, each corner on its own shipped Liberty's header and grids, and runs `signoff run signoff/library.toml` on what it wrote. That configuration includes the locked limits, names the three corners and the six cells, and compares each committed file with the one just built (`[[rebuilt]]`). Its rows on `signoff/pending` would carry the key `library:`; a cell left out at a corner stands there as `library:liberty:CELL/CORNER/present` with its measured error. CI does not run it: CI keeps its sample of three cells at tt.

| file | contents |
|---|---|
| `build/library/CORNER/otwirereduce.lib`, `verilog/CELL.v`, `summary.json`, `report.md` | as for `make library`, one folder a corner |
| `build/library/signoff.log` | signoff's output; its last line is the verdict |
| `reports/library.md` | per corner and cell: arcs judged, kit median, the worst of signoff's items on and between grid points, grid, rounds, sessions, CPU time and CPU seconds per table point (against an earlier run's report with `LIBRARY_BASELINE=COMMIT`), and the verdict, with the commit |

`make libraries-sample` copies the three libraries into `lib/library/CORNER/otwirereduce.lib`, to be committed; the first line of each names the commit and command that made it. In a fresh clone at d184823 with an empty cache and an empty HOME, `make libraries LIBRARY_BASELINE=1f84adf` took 1,295 s on six cores (`taskset -c 2-7`), of which the characterisation took 380, 323 and 547 s at tt, ss and ff, and every file differed from the one committed before in its first line only. That clone had no copy of `shared` beside it, so signoff judged no lock there. After `make libraries-sample` the same clone, at 97dd405 with the copy, ran again from its cache in 94 s to `SIGNOFF PASS library: 6 passed`. The CPU seconds per table point in `reports/library.md` are 1.54 to 1.61 times those of the run at 60539b3, on the same grids but two, because every edge's midpoint and its search are simulated as well. `reports/ci-budget.md` keeps the earlier runs.

The committed library, characterised in that fresh clone at d184823, holds all six cells at all three corners, and signoff's verdict on it was `SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults`. Against the kit's tables (made from extracted layouts, so the plain-netlist bound of 25% applies) its median error is 8.67% at tt, 18.59% at ss and 10.84% at ff, with buf_8 furthest at ss (27.05%). Every table point that signoff simulated again lies within 5% or 2 ps of ngspice. Nearest the bound is buf_8's A to X cell_rise between grid points at ss (4.18%, 0.84 of the bound), and the largest error in percent is nand3_1's B to Y cell_fall between grid points at ff (5.84%, which is 1.37 ps and so under the 2 ps floor). The grids are those of the library of 2e24f53 except o21ai_2 at ss, which went from 9 x 13 to 10 x 13 (151.49 ps added between 79.37 and 223.61 ps), and buf_8 at tt, which went from 12 x 17 in four rounds to 11 x 17 in three (`reports/library.md`).

The committed files are checked in CI by `tests/test_library_corners.py`: Yosys and OpenSTA read each with no warning, the comparator maps with each, a cell missing from one stands on `signoff/pending`, and the pin capacitance and leakage of nand3_1 and o21ai_2 at every corner lie within 2% of the second simulation.

## Driver tables

`otwirereduce device --model sky130_fd_pr__nfet_01v8_lvt --w 1 --l 0.15 --temps -40,27,125` replaces one kit transistor by a ramp source behind a Thevenin resistance Rth, per corner and temperature, over a grid of input slew and load. An nfet discharges its load from the supply as its gate rises, and a pfet charges it from 0 as its gate falls. `--all` takes the five drivers below at W = 1 µm and the least length that the kit's model bins allow, read from the model file. `--corner` takes one corner or several separated by commas, and `--temps` takes C or K (`250K`).

| device | W / L (µm) | supply tt / ss / ff (V) |
|---|---|---|
| sky130_fd_pr__nfet_01v8_lvt | 1 / 0.15 | corner vdd |
| sky130_fd_pr__nfet_01v8 | 1 / 0.15 | corner vdd |
| sky130_fd_pr__pfet_01v8_hvt | 1 / 0.15 | corner vdd |
| sky130_fd_pr__pfet_01v8_lvt | 1 / 0.35 | corner vdd |
| sky130_fd_pr__nfet_g5v0d10v5 | 1 / 0.5 | 5.0 / 4.5 / 5.5 |

At each grid point the transistor is simulated and the ramp is fitted to it. Rth is the load sensitivity of the delay, (∂t50/∂C)/ln 2, from the neighbouring loads at the same slew. The ramp's start t0 (from the input's threshold crossing) and full-swing duration Δt are then solved so that the 50% crossing and the 20-80% slew equal the transistor's exactly. A ramp behind R into C is never faster than its step response, whose slew is Rth C ln 4, so where that exceeds the transistor's slew Rth is lowered to slew/(C ln 4), Δt is 0, and the point is flagged `rth_lowered`. This is the usual case above a few fF, because the transistor's output falls almost as a constant-current ramp (297 of the 336 points of nfet_01v8_lvt at tt and 27 C, and 11,158 of the 12,477 points of all 45 tables, in `reports/device.md`). The residuals at the 20% and 80% crossings and the I-V effective resistance (the mean of Vds/Id from vdd/2 to vdd at full gate drive) are written beside each point.

The grid starts at 10, 30, 100, 300 and 1000 ps by 1, 4, 16, 64 and 256 fF. The lookup is bilinear in slew and load, as in NLDM. Each round simulates the transistor at the midpoint of every grid interval in both axes, the last interval included, and compares it with the ramp looked up there. Both intervals of a midpoint above 0.98 of the bound (5% or 2 ps, whichever is larger, on the 50% delay and on the slew) are split, for up to six rounds. Between rounds the ramp's crossings come from its closed form, and a table whose midpoints are all within the bound is written. The written CSV is then read back, each table is found by device and temperature, and its ramp is simulated in ngspice against a fresh transistor run at every midpoint. That playback gives the figures below. A device, corner and temperature that still misses after six rounds is left out of the CSV and must stand on `signoff/pending` as `miss:device:MODEL/CORNER/TEMPC` with its error.

| file | contents |
|---|---|
| `build/device/CORNER/MODEL.driver.csv` | one row per temperature, slew and load: model, corner, vdd_v, temp_c, extrapolated, slew_ps, load_ff, rth_ohm, t0_ps, dt_ps, residual20_ps, residual80_ps, flag, reff_iv_ohm |
| `build/device/CORNER/MODEL.iv.csv` | Id against Vgs at Vds = vdd, and against Vds at six gate voltages, per temperature (signed, so a pfet's are negative) |
| `build/device/CORNER/summary.json` | grids, rounds, sessions, runs, CPU seconds and the worst errors |

t0 is negative where the output crosses its threshold before the input does, as for slow inputs into small loads. A temperature outside the kit's -40 to 125 C is marked `extrapolated` in both files and in the reports.

One ngspice session per device and round loads the models once and loops over temperature (`option temp`), slew (`alter`) and load (`foreach`). A line on stderr reports each session as it ends.

`otwirereduce device --bench` is the `[[bench]]` named `device` in `signoff/otwirereduce.toml`. It runs all five devices at the corner that `signoff` gives and at that corner's own temperature (`$SIGNOFF_TEMP`; `make device-reports` keeps -40, 27 and 125 C), with `$SIGNOFF_HEADER` in place of the `.lib` line, and prints `worst_ratio` (the worst playback error as a share of its bound), `worst_delay_pct` and `worst_slew_pct` (the error at the point worst against its bound, in percent of the transistor's value, which can exceed 5% where the 2 ps floor governs) and `points`. The locked row `device_unseen_points` holds `worst_ratio` to at most 1 at every corner. The planted fault `tests/faults/lvt_for_hvt.patch` hands pfet_01v8_hvt the table of pfet_01v8_lvt in the lookup, and that row must fail on it.

## Wires

`otwirereduce wire --layer met2 --width 0.14 --length 800u --temp 125` prints R, C, their values per µm, the sheet resistance at that temperature, the metal's height and thickness and its dielectric constant, each with where it came from, and the section and N of the default ladder. It writes the ladder as a SPICE `.subckt` (ports `near` and `far`), the net as a SPEF D_NET and a one-row CSV summary under `--out` (default `build/wire`). Lengths, widths and `--spacing` take SI prefixes (`800u`, `3.2mm`, `140n`), and a bare number is in µm. `--temp` takes C or K and defaults to the corner's temperature. `--corner` picks the models that the driver runs on.

A wire must lie in the served ranges, which are checked before any session and given in the message: a width from the layer's minimum to 50 times it (the widest at which the wire bench checks the resistance law), a length from the layer's minimum area over the width to 100 mm, and a spacing from the layer's minimum spacing to 100 mm. The three rules come from the DRC section of the kit's Magic tech file. The far corner of the ranges, met1 at minimum width and 100 mm long at 500 K, runs in `tests/test_wire_flow.py`.

| figure | how it is found |
|---|---|
| R | Rs(T) l / (w − bias), with Rs(T) = Rs(27 C)(1 + tc1 ΔT + tc2 ΔT²) |
| Rs, bias, tc1, tc2 | least squares on ngspice operating points of the kit's res_generic model at the layer's minimum width, twice and seven times it, at −40, 27 and 125 C, 100 µm long; a 1000 µm point checks that R is proportional to length |
| C per µm | formula (3.2) of the dissertation on temperature-dependent SWCNT interconnects (Section 3.1), with h, t and εr of the layer; `--spacing` gives the neighbours' distance, and the default is none |
| h, t | the `height` line of the layer in the kit's Magic tech file |
| εr | the layer's `defaultareacap` to substrate in the same file, times h, over ε0 |
| minimum width | the layer's `width` rule in the same file |
| section, N | `--section` (pi, t or l, default pi); N is `--segments`, or else the least N whose far-end 50% delay is within 0.5% of the 100-segment line |

The 100-segment line is built from the kit's resistor model in every segment, so ngspice applies the kit's own temperature law to it. Both lines are driven by the kit's buf_8 at 30 and 300 ps input slews, both edges, with the far end open, and the error is the worst of the four delays. The search tries 1 to 6 sections in one session and more only when none is within its target. It asks for 0.49%, a little below the 0.5% claim, because its transients and the bench's playback run on different time grids. Note that the kit's resistor cards give `tref = 30`, which ngspice does not know and ignores with a warning, so the temperature law applies about ngspice's TNOM of 27 C. The fit uses 27 C for that reason, and its tc1 and tc2 then equal the cards'.

| file | contents |
|---|---|
| `NAME.sp` | `.subckt NAME near far` with plain R and C elements |
| `NAME.spef` | a D_NET from `drv:X` of sky130_fd_sc_hd__buf_8 to `load:A` of sky130_fd_sc_hd__inv_2, in 1 PS, 1 FF and 1 OHM |
| `NAME.csv` | layer, width_um, length_um, spacing_um, temp_c, extrapolated, corner, section, segments, ladder_error_pct, r_ohm, r_magic_ohm, c_ff, r_per_um_ohm, c_per_um_ff, rs_ohm_sq, rs_tref_ohm_sq, tref_c, bias_um, tc1, tc2, h_um, t_um, eps_r |

NAME is `wire_LAYER_wWIDTH_lLENGTH_TEMPC`, with `p` for the decimal point and `m` for a minus sign (`wire_met2_w0p14_l800_125C`). A spacing, a section other than pi and a given N add `_sSPACING`, `_SECTION` and `_nN` (`wire_met2_w0p14_l800_125C_s0p2_t_n4`). r_magic_ohm is the Magic sheet value times the squares of drawn width, for comparison only. A temperature outside −40 to 125 C is marked `extrapolated`.

`otwirereduce wire --bench` is the `[[bench]]` named `wire`. At the corner that signoff gives, with `$SIGNOFF_HEADER` in place of the `.lib` line, it fits met1 to met5, writes the default ladder of each at minimum width and 800, 2400 and 3200 µm, and plays the written files back against fresh 100-segment lines in one session. The same session runs the kit's resistor model at 1, 1.5, 4 and 12 times each minimum width, 800 µm long, at 0, 85 and 150 C. It prints `resistance_worst_pct` (the fitted law against those runs) and `ladder_worst_pct` (the written ladders against the lines), which the locked rows `wire_resistance` (1%) and `wire_ladder` (0.5%) hold at every corner. The planted faults `tests/faults/ladder_one_section.patch` (every ladder written as one section) and `tests/faults/tc1_sign.patch` (tc1 negated) must fail those rows.

`make wire-reports` writes `reports/wire.md` (the fit of each layer, the default N at each length and corner, the worst errors, and a 200-segment line against the 100-segment one) and `reports/wire-temperature.md` with its plot (R and the far-end delay of each metal at 800 µm over 250 to 450 K).

## Reduced nets

`otwirereduce reduce build/wire/wire_met2_w0p14_l800_125C.spef --method elmore,pi`, run after the `wire` example above, reads every D_NET of a SPEF file, classes each net by its resistive shielding, plays the model back in ngspice and writes it. That wire is in class C for the kit's buf_8, so it writes the Elmore model and says on stderr why pi is not written (16 s, timed during issue 24). `otwirereduce reduce tests/fixtures/gcd/6_final.spef --method pi,d2m --verilog tests/fixtures/gcd/6_final.v` reduces the routed gcd design, with each receiver's cell from the netlist and its Liberty found by the search order below. At each of the three corners its own playback passes every one of the 431 nets it can play, for pi and for d2m alike (the worst at 0.32 of the bound, d2m at ff_n40C_1v95), and it refuses the other 73 with their reason: 36 driven by a top-level port, 35 with a clocked driver (edfxtp_1 32, dfxtp_1 2, dfxtp_4 1) and 2 tied by conb_1 (`make reduce-report` at f480cd1, in `reports/reduce.md`). That playback took 1,374 to 1,661 CPU s a corner, 3.2 to 3.9 CPU s a played net, in 18 to 20 sessions; some 10 to 15% of it is the sessions' model loads and the rest their transients. Timed as a whole process at tt (three runs at ab3dc27), the command took a median of 1,504 CPU s, about 1,200 times OpenSTA's `read_spef` and `report_dcalc` of the same file; against the code of 39a2031, which gave each driver cell its own sessions and d2m its own copy of the driver, it takes 0.63 of the CPU time (two runs each, with the playback code of 0550edf). `--no-playback` writes by the class table in seconds and says so in every file. `--method` takes elmore, pi or d2m, or several separated by commas (it has no default). `--net NAME` or `--nets FILE` (one net a line) picks nets. Elmore is claimed only as an upper bound on the 50% step delay of an RC tree, and is written for every net. With playback on, pi and d2m are written for a net only where that net's own playback holds at the driver pin and every load; with `--no-playback`, only for the classes of shielding that the playback study passed. Each file written says which rule chose its nets, and names every net it leaves out and why.

Every file's header also gives the command line, the commit of the clone (`git describe --dirty`), the corner with its supply and temperature, and the Liberty files searched, in order, each marked `(not found)` where it is missing. `STEM.nets.csv` is written by every run that gets as far as writing, whether or not any model is: a row for each net and method with the net's class, both edges' R1/Rd and Rd, whether it is written, its own playback's worst share with its place, figure and edge, the worst share at the pin and over the loads for the 50% time and the slew apart, and the reason where it is not written. Where a method given is not written by this run, the files of an earlier run of that method in `--out` are renamed to `NAME.stale` and named on stderr (`moved aside`), so that none of them reads as this run's result.

| exit status | meaning |
|---|---|
| 0 | the files of one method or more are written |
| 1 | nothing is written: no net held its own playback (or, with `--no-playback`, is in a class that the class table writes); `STEM.nets.csv` gives each net's figures and reason |
| 2 | bad input, refused before any session, or a failed ngspice or OpenSTA run, with one line on stderr |
| 130, 143 | interrupted by SIGINT or SIGTERM |

A net's class is its shielding ratio, R1 of its Π over the driver's resistance Rd. Rd is (∂delay/∂C)/ln 2 of the driver's `cell_rise` or `cell_fall` table at the net's total capacitance (receivers included) and the input slew (`--slew`, default 100 ps). Each output edge is classed by its own Rd and the net takes the higher class, because a falling output is often twice as strong as a rising one (buf_8 at tt_025C_1v80 and 100 ps: about 1,350 Ω rising and 600 to 900 Ω falling). The Liberty should be characterised on the netlists that playback runs, which is why our own library comes before the kit's in the search order. The kit's Liberty was made from extracted layouts and puts Rd some 30% high at ss_100C_1v60 (buf_8 falling at 100 ps and 60 fF: 1,234 Ω, against 928 Ω from our library), so a cell that only the kit's Liberty holds gets an optimistic class. Such a cell is no driver of the class table and writes no pi or d2m.

| class | R1/Rd |
|---|---|
| A | below 0.25 |
| B | 0.25 to 1 |
| C | 1 to 4 |
| D | 4 and above |

With playback on, a net's model is written for a method only where the net's own playback holds: its worst figure at the driver pin and every load, both input edges, within 5% or 2 ps. Otherwise reduce writes nothing for that method and says why on stderr and in the header of every file of the method, with the measured error (model against reference, and its share of the bound). So one net can be refused by d2m and written by pi. A net that cannot be played (driven by a port with no `--driver`, a tie cell, a load beyond its driver's table, a clocked driver, or no load at all) gets only its Elmore model, with the reason. The class table is the study's summary: it says in advance where each method is expected to hold, and it alone decides what `--no-playback` writes. It is kept by driver cell in `WRITTEN` of `otwirereduce/reduce/classes.py`, with the study run that decided it, because a class can hold for one driver and not for another; under `--no-playback` a driver that the study did not run writes nothing for pi or d2m. The command exits non-zero only if nothing at all could be written.

The study at 546b28f (`reports/playback.md`, 4,320 points at tt_025C_1v80, 443 CPU minutes in 236 sessions) passed class A for both methods with each of the six combinational drivers: inv_2 (worst 0.55 of the bound for pi, 0.85 for d2m), buf_8 (0.47 and 0.74), nand2_1 (0.58 and 0.91), nand3_1 (0.50 and 0.79), o21ai_2 (0.59 and 0.92) and clkbuf_4 (0.50 and 0.78). It refused every class B, C and D that it reached; within 5 mm only buf_8 reaches class D, and nand2_1 and nand3_1 reach no class C. Class B fails on the loads' slew through one pole, up to 3.4 times the bound for pi and 4.4 for d2m; classes C and D of buf_8, clkbuf_4 and inv_2 fail at the pin as well, while o21ai_2's few class C points fail at the loads only. Each refused class stands on `signoff/pending` with its worst point. The study also plays every reference with the receivers' kit netlists and reports what taking a receiver as its pin capacitance adds on top of the reduction's error. In class A that is a median of 0.25 to 0.30 of the bound and at worst 1.81, with nand3_1 on met4 0.3 × 50 µm, where the two receivers are most of the load. It does not decide the class table, because the receivers are judged in the whole path of `sta`. The first study, at c4704ac, played the transistor receivers in the reference and refused class A for inv_2 on that error alone; the second, at d8aab59, ran buf_8, clkbuf_4 and inv_2 and passed the same class A for them.

| method | inv_2 | buf_8 | nand2_1 | nand3_1 | o21ai_2 | clkbuf_4 | other drivers |
|---|---|---|---|---|---|---|---|
| pi | A | A | A | A | A | A | none |
| d2m | A | A | A | A | A | A | none |


The driver is the cell that `*D` or `--verilog` names, or `--driver` where neither does; where they name another cell than `--driver`, theirs is taken and one note on stderr says so. `--driver` takes a full or short name (`buf_8`), and a cell in no Liberty searched is refused whether or not any net would use it. Before writing, reduce plays each classed net back in ngspice, in sessions by time scale (nets of every driver cell together, up to 40 a session), at the corner's temperature: the driver's kit netlist, its input ramp shaped and measured as the corner's Liberty header says, drives the written `.subckt` and, beside it, the reference. Each receiver is the pin capacitance that the model carries, on both sides (in the reference a capacitor at its load node, in the model the Π itself), so that playback measures what the reduction gives up and nothing else. The receivers' transistors are judged in the whole path of `sta`, and the playback study reports their own error. The reference is the network as read, except that a net which is one chain from the driver (as `wire` writes) is re-laid as a 100-section line of its total R and C, each load at the section nearest its share of R. The 50% time and the 20-80% slew are measured at the driver pin and at every load from the input's threshold crossing, both input edges, and a figure's error is its share of 5% or 2 ps, whichever is larger. The class and the worst share go to stdout for each net (up to 20 nets) and into every file's header and the CSV. A transient's largest time step is a fiftieth of the fastest edge expected in it, the driver's output transition (from its Liberty table) at the net's total capacitance, and nets of like time scale share a session, so that a long net does not set the step of a short one. A transient runs past the input ramp for the cell's own delay from its table plus four time constants of driver and wire and 100 ps. A session that fails is an error naming its nets, and a driver whose Liberty has no transition tables is refused before any session. Where a net's d2m model has the same Π as its pi model, as it always does, the d2m model's pin follows the pi model's pin through an ideal buffer in place of a second copy of the driver cell, which sees the same Π and so gives the same waveform; its loads, behind their own buffers, are its own. `--no-playback` writes by the class table without the sessions, and says so in every file. A clocked driver (dfxtp_1 CLK to Q) is classed from its clock-to-output tables but not played back yet.

The SPEF holds only the wire, so the pin capacitance of every load is added at its node before any moment is taken. It comes from the load's `*L` where the SPEF gives one, and otherwise from the Liberty through the receiver's cell, named by `*D` or by the netlist (`--verilog`). The value is the larger of the pin's rise and fall capacitance, which is also the upper end of OpenSTA's `report_net`. An output port is a load of 0, as STA takes it with no `set_load`. Coupling capacitors are grounded at full value, with a note of how many and how much. A net with no driver or two, a node with no resistor path to the driver, a load whose capacitance cannot be found, an unknown section, a unit that cannot be read or a missing `*END` is an error naming the net or the line. A zero-ohm resistor joins its two nodes.

Liberty files are searched in order for each cell, the driver's timing tables and the receivers' capacitance and function alike: every `--lib` given, then our library of the corner (`lib/library/CORNER/otwirereduce.lib`, from `make libraries`), then the CI sample (`lib/CORNER/otwirereduce.lib`) and last the kit's Liberty of the corner (`--corner`, default tt_025C_1v80). The two `lib` files are those of the clone that the package is installed from (editable, by `make library`), whatever the working folder; `--out` is under the working folder. A `--lib` must open a `library` group and give one `nom_voltage` and one `nom_temperature`, equal to those of `--corner`, and `--verilog` must hold a cell instance under its top module; a folder given for any input file is refused as one. A selection of nets none of which has a load is refused before any session, naming them.

m1 and m2 of every node and the driving-point moments y1, y2 and y3 come from path tracing on a tree and from a sparse LU solve on a mesh (`otwirereduce/moments.py`, which names the papers it follows).

| method | Π at the driver | `*RC` of each load | SDF delay of each load |
|---|---|---|---|
| elmore | C2 = total C, R1 = C1 = 0 | m1, which OpenSTA adds as a delay | m1 |
| pi | O'Brien and Savarino: C2 = y1 − y2²/y3, R1 = −y3²/y2³, C1 = y2²/y3 | m1, the time constant of one pole | ln 2 · m1 |
| d2m | the same Π | m1²/√m2 | ln 2 · m1²/√m2, the D2M delay |

| file | contents |
|---|---|
| `STEM.METHOD.spef` | one R_NET a net, in 1 FF, 1 OHM and 1 PS, with `*DRIVER`, `*CELL`, `*C2_R1_C1` and `*LOADS` |
| `STEM.METHOD.sp` | one `.subckt` a net: C2 at the pin, R1 and C1 behind it, and for each load a unity buffer, its pole (or, for elmore, a matched lossless line of delay m1) and a second buffer, so that a receiver hung on the load port does not change the pole |
| `STEM.METHOD.sdf` | SDF 3.0 `INTERCONNECT` delays from each driver pin to each load pin, in ps |
| `STEM.METHOD.csv` | after `#` lines of the header, a row per load: pin capacitance and where it came from, wire, total and coupling capacitance, the Π, m1, m2, `*RC` and delay, the driver cell, slew, class, both edges' R1/Rd and Rd, and the worst share at the pin and at the load, 50% time and slew apart |
| `STEM.METHOD.tcl` | Tcl for OpenSTA, in fF, ohm and ps, which it sets: one `sta::set_pi_model DRIVER C2 R1 C1` a net and one `sta::set_elmore DRIVER LOAD VALUE` a load, VALUE being the load's `*RC` |

OpenSTA 3.1.0 keeps an R_NET for the rising edge at max only. Read back, `sta::find_pi_elmore` of the driver pin gives the Π for rise at max and nothing for fall or for min, and `sta::find_elmore` gives 0 there, so a falling output is timed with the pins alone and no wire. On the met3 0.3 × 1000 µm wire of `tests/cases/dcalc` at 125 C, from buf_8 to two inv_2 loads (our Liberty at tt_025C_1v80, 100 ps input), OpenSTA times the falling output of the pi R_NET at 117.59 ps with an 18.00 ps slew, against 167.36 ps and 75.36 ps with the Tcl form and 168.14 ps and 74.11 ps in ngspice. Made 5000 µm long (a run for this change, not kept as a test), the R_NET gives the same 117.59 ps and 18.00 ps, against 208.93 ps and 257.85 ps from the Tcl form and from the same net read as a D_NET. The R_NET stays as the standard's form, and the limit stands on `signoff/pending`.

Every method therefore also writes its model as Tcl, which OpenSTA applies to both edges at min and max. Source it after `link_design` in place of reading the R_NET. Note that the file sets OpenSTA's command units to fF, ohm and ps with `set_cmd_units`, and they stay so for every command after it, so a script that gives times in ns must set its own units again. Pins are named as OpenSTA names them, braced, or escaped character by character where a brace or backslash is part of the name. A value that `sta::set_pi_model` or `sta::set_elmore` would refuse (negative or NaN), or one that is not finite (OpenSTA takes infinity), fails the command with the net's name before any file of the method is written. A net with no load gets its Π alone. The planted fault `tests/faults/tcl_cap_unit.patch` makes the writer set pF while it still writes fF, and the `[[fault]]` entry shows that the read-back of the Tcl form fails on it, with every C2 and C1 held at 1000 times ours.

With a Π applied, OpenSTA takes the pins to be inside it. For each edge and analysis it keeps as wire what the Π holds beyond that edge's pin capacitance (none where it holds no Π), and `report_net` adds the least pin and the least wire capacitance for its lower end and the greatest of each for its upper. With the Tcl form the two ends are the Π's total less and plus the pins' rise and fall difference, and with the R_NET the lower end is the pins alone. The read-back tests work both ends out from our Π and the pins' Liberty capacitance and compare them, so a pin counted twice or not at all is seen.

reduce writes no R_NET for a net driven by a top-level input port, because an R_NET names its driver's cell in `*CELL` and a port has none, and it lists such nets in each file's header. The Tcl form holds them. OpenSTA applies a Π set on a port on both edges: with a port driving met3 0.3 × 5000 µm to two inv_2 loads, in one run made for this change, the wire delays and load slews equalled those of the same net read as a D_NET, with and without `set_driving_cell`, and the read-back of gcd finds the Π of its 36 port-driven nets on all four edges. Design review B4 found that OpenSTA applied none of such an R_NET. Written with a stand-in cell name and read again on gcd for this change, OpenSTA 3.1.0 kept it on the rising edge at max like any R_NET (`clk` shows 0 to 11.95 fF of wire in `report_net`).

`otwirereduce reduce --bench` is the `[[bench]]` named `reduce`. It reads every SPEF file in `tests/cases/reduce` (four RC trees the project writes, made by `make_trees.py` beside them) and `tests/fixtures/gcd` (the routed gcd design, see its README), with only the loads that each file gives. One ngspice session per file steps every tree from an ideal source at once, with `$SIGNOFF_HEADER` included as signoff asks, and the 50% time of every node is measured from the step's midpoint. It prints `elmore_margin_pct`, the least (m1 − t50)/t50 over every node, which the locked row `reduce_elmore_bound` holds at 0 or above. A mesh cannot be judged against the bound and is counted in `elmore_meshes_not_judged`. The planted fault `tests/faults/spef_cap_unit.patch` makes the reader take every capacitance in fF whatever `*C_UNIT` says, and the `[[fault]]` entry shows that the total capacitance check against OpenSTA's reading of the gcd SPEF fails on it.

`otwirereduce reduce --bench playback` is the `[[bench]]` named `playback`. At the corner that signoff gives, with `$SIGNOFF_HEADER` in every deck, it fits met1 and met3 as `wire` does, measures the delay and transition tables at 100 ps of every driver that the class table names, with the characteriser (so that Rd comes from the netlist that playback runs, not from the kit's Liberty), and places wires at each written class's gate points: lengths that put the net's shielding ratio at 0.9 of the class's upper edge and at its middle (class D at 4 and 8), on met1 at minimum width and met3 at 1.5 times it (a width the resistance fit never saw), at 0 and 150 C (temperatures the study never used), driven by each of those drivers at 100 ps, with an inv_2 at 5% of the length and a nand3_1 at the far end, each as its pin capacitance on both sides. Each wire goes through the SPEF writer and reader and `reduce` as a user's would, but its reference is built from its layer, width, length and temperature with the kit's resistor model and C from its geometry, so a reader fault moves the model and not the reference. The cells run at the corner's temperature and each reference line at its wire's own, and the wires of each driver share sessions by time scale as above. It prints `pi_worst_ratio` and `d2m_worst_ratio`, which the locked rows `playback_pi` and `playback_d2m` hold to at most 1 at every corner, and for reading `pi_classes`, `d2m_classes`, `points` and `points_not_placed`. A gate point whose load would lie beyond the driver's measured table (4 pF), or whose ratio 20 mm of wire does not reach, is not placed; it is printed and counted. With the six drivers of the study at 546b28f, the weaker three (nand2_1, nand3_1 and o21ai_2) on met3 at 1.5 times minimum width miss 6, 9 and 3 of the 48 planned points at tt, ss and ff, which stand on `signoff/pending`; all of buf_8's, clkbuf_4's and inv_2's are placed. With those drivers the bench read `pi_worst_ratio` 0.49 to 0.50 and `d2m_worst_ratio` 0.77 to 0.78 in that run. A method with no judged point fails the bench, and so does a point that the written SPEF reads back in another class than the one it was placed in. The planted faults `tests/faults/pi_caps_swapped.patch` (C1 and C2 swapped in the written `.subckt`) and `tests/faults/d2m_no_root.patch` (the D2M pole m1²/m2) must fail those rows.

`otwirereduce reduce --bench routed` is the `[[bench]]` named `routed`. It reads the 24 gcd nets of `tests/cases/routed/nets.txt` from `tests/cases/routed/routed.spef`, both written by `make_routed.py` beside them from the gcd fixture. The rule, at tt_025C_1v80 with the kit's Liberty and 100 ps, over the nets driven by a combinational cell: the twelve driver cells that drive the most nets, each once by its net of largest total capacitance, and the twelve other nets of highest shielding ratio. The SPEF keeps those D_NETs as extracted but in `*C_UNIT 1 FF` and `*R_UNIT 1 KOHM`, every value rescaled in decimal, so that our reading is checked with a prefix in both units. At the corner that signoff gives, with the kit's Liberty of that corner for the pins and the drivers (the design's cells are the kit's), it first has OpenSTA read the same SPEF (`read_spef -keep_capacitive_coupling`, because OpenSTA 3.1.0 otherwise drops coupling capacitors at pins inside a hierarchical instance) and takes `sta::find_elmore` of every load after `sta::find_delays`, on both edges at max. Each must equal our m1 with each pin's capacitance of that edge within 1e-4, and the widest difference over 1e-4 is part of `worst_ratio`. It then plays every net with its own driver cell as `reduce` does, at 100 ps to decide what is written and at 20 and 500 ps to judge it, the three slews in the same sessions. It prints `worst_ratio`, the worst share of its own bound over all that it judges: every written model at 20 and 500 ps, the 100 ps playback of a listed net whose pi is not written (so such a net reads above 1), and the widest Elmore difference over 1e-4. The locked row `playback_routed` holds it to at most 1 at every corner, though its unit names only the playback's bound. For reading it prints `elmore_mismatch`, `elmore_loads`, `nets`, `pi_written` and `d2m_written`, and a listed net that could not be played at all fails the bench. The planted fault `tests/faults/spef_r_unit.patch` drops the `*R_UNIT` prefix in the reader, and the `[[fault]]` entry shows that `playback_routed` fails on it. A clocked driver (dfxtp_1 and edfxtp_1, CLK to Q) is not in the list until the sequential cells are built. Run with `signoff sim` at ab3dc27, every listed net was written by both methods at every corner, the Elmore delays agreed within 1.6e-7, and `worst_ratio` read 0.29, 0.15 and 0.33 at tt, ss and ff, each time at net242's load `_183_:S`, slew, 20 ps, falling input. The sessions took about 290, 170 and 300 CPU s.

`make playback-report` runs the playback study that decides the class table and writes `reports/playback.md` with its histogram. It is not part of CI. At 546b28f it took 97 min on five cores (`--jobs 5`, 443 CPU min in 236 sessions) in a clean worktree, while other runs of this session shared the machine.

`make reduce-report` writes `reports/reduce.md`: every gcd net by every method, the Elmore margins over the trees, our time per 1,000 nets beside OpenSTA's `read_spef` and `report_dcalc` on the same file, and at each corner every gcd net played back as `reduce` plays it with its defaults: how many nets each method writes, how many it refuses and why (by reason and driver kind), the worst share of the written ones, and the CPU seconds of the playback a net, against OpenSTA's and with the model loads' share. It is not part of CI.

## Checks of our own

`signoff` judges the written Liberty (reading, logic, arcs on and off the grid, the kit median and the rebuilt sample). The project checks what signoff does not judge exactly.

| check | bound | test |
|---|---|---|
| off-grid midpoints of every cell and edge of every delay and transition table | 5% or 2 ps | characteriser; `tests/test_table.py` |
| quarter points of every cell whose curvature bound exceeds the limit: the bound of a quadratic against its hand value and its midpoint error, a plane and a two-entry index unscreened, the screen just inside and past the floor and the percent, a bend near a cell's end that passes its midpoint and misses a quarter point, misses off the grid in both axes and in the last interval, worst first in both orders, a point outside the table or not finite refused | 5% or 2 ps | characteriser; `tests/test_table.py` |
| the edge search: each edge once, halves and quarters bit for bit the midpoints of split intervals, the envelope of a tent at its corner and of a parabola against values worked out in the test, a midpoint alone bounding twice its error, a knee that the midpoint and quarter points pass found at the second step, either sign of error alike, the search just inside and past half the limit at the lesser end of an interval, the edge rising or falling, an edge miss just inside and past the floor, worst first in both orders and splitting only its axis, an edge outside the table, a value not finite or no point refused; the characteriser splits such a knee on the least-load line in slew alone, and halves a bend near a cell's end until its peak is within the floor | 5% or 2 ps | characteriser; `tests/test_table.py`, `tests/test_characterise.py` |
| the committed library at the review's two ff points, at buf_8's ss quarter point, at five ff points of buf_8 and clkbuf_4 that the library of aed5b48 missed and at two ss points of o21ai_2 on and near its least-load edge that the library of 1f84adf missed, simulated afresh with the characteriser's deck, and the two ff points with a second deck (piecewise-linear inputs, 1 ps steps, run apart from the runner in its own folder with the kit's spinit) | 5% or 2 ps; 0.5 ps | `tests/test_library_points.py` |
| buf_8 A to X cell_rise of the committed ff library a third into a cell and at a grid point, against a deck of its own run apart from the runner with the kit's spinit | 5% or 2 ps | `tests/test_library_init.py` |
| off-grid midpoints of every internal energy table | 5% or 0.1 fJ | characteriser |
| pin capacitance and leakage against the second simulation (the CI sample at tt; nand3_1 and o21ai_2 of the committed library at every corner) | 2% | `tests/test_second_simulation.py`, `tests/test_library_corners.py` |
| o21ai_2's side states of every arc worked out from its function, and the largest of unequal side-state delays, transitions and energies kept in any order, each table apart | | `tests/test_characterise.py` |
| the index grid of each corner's shipped Liberty by its template; a missing or garbled template, or indexes unlike it, fail | | `tests/test_kit_grid.py` |
| `reports/library.md`: each cell's kit median against one worked out in the test, the corner's median against signoff's figure, the worst item in any order, a garbled input refused | 0.01 points | `tests/test_library_report.py` |
| rise energy flat against load (the load's C V^2 removed) | 5% of the load's C V^2 span | `tests/test_library.py` |
| Verilog specify delays equal the tables at the stated point | 0.1 ps | `tests/test_library.py` |
| the comparator in `tests/cases/comparator4.v` maps onto the written cells only | | `tests/test_mapping.py`, `tests/test_library.py` |
| no accuracy gate stands on `signoff/pending` | | `tests/test_pending.py` |
| a later round simulates only the points that no earlier round did, and a round split into sessions measures each point once | | `tests/test_characterise.py` |
| CPU seconds per table point, in the report and against an earlier run, against a hand calculation | 0.001 | `tests/test_characterisation_report.py` |
| a bad kit header, cell name, option or output path fails before any session | | `tests/test_cli.py`, `tests/test_kit.py` |
| `map` names the library and what it lacks: a line that does not parse, an inverter or a non-linear two-input gate | | `tests/test_mapping.py`, `tests/test_cli.py` |
| SIGINT and SIGTERM end the running ngspice children by their ids, start no more and cache none of them | | `tests/test_interrupt.py` |
| ramp fit: exact 50% crossing and slew, Rth lowered where needed, the design review's R1 point | to 1e-15 s | `tests/test_device_fit.py` |
| error figure: 5% or 2 ps, either side of 40 ps, worst of unequal values in both orders | | `tests/test_device_accuracy.py` |
| driver table lookup off the grid in both axes and in the last interval, and the R2 point; CSV read back | exact | `tests/test_device_table.py` |
| ramp deck in ngspice against the closed form, nfet and pfet | 0.05 ps | `tests/test_device_flow.py` |
| the delay slope between 64 and 256 fF at 10 ps over ln 2 (Rth before any lowering; the written Rth there is lowered) against the I-V effective resistance | 0.75 to 1.33 | `tests/test_device_flow.py` |
| a written Rth that is not lowered (300 ps, 4 fF, nfet and pfet), read back from its CSV, against the slope of the transistor's delays at 1 and 16 fF, worked out in the test | 1e-6 | `tests/test_device_flow.py` |
| bad input to `device` fails before any session, with nothing written; an extrapolated temperature is named on stderr | | `tests/test_device_cli.py` |
| an interrupted device run leaves no file, and a second run names the files it replaced | | `tests/test_device_cli.py`, `tests/test_staging.py` |
| temperatures just inside and just past 200 and 500 K | | `tests/test_device_temperature.py` |
| an empty or blank value of every option of every command fails, naming the option | | `tests/test_cli.py` |
| a failed ngspice session quotes its first fatal line, not a warning before it | | `tests/test_runner.py` |
| every session reads the kit's init: its modes against those that ngspice prints (none, one short, another, out of order, no line), a file with no `ngbehavior`, a run under another `SPICE_USERINIT_DIR`, as signoff sets one, a run that reads no init (`ngspice -n`) failing, the init in the cache key, the kit's file missing | | `tests/test_runner.py`, `tests/test_kit.py` |
| resistance fit: the law recovered, the design review's R7 case, fewer than three widths refused, proportionality just past its limit | 1e-9 | `tests/test_wire_fit.py` |
| resistance fit of met2 against the numbers in the kit's model text (Rs, bias, tc1, tc2) | 1e-6 to 1e-3 | `tests/test_wire_flow.py` |
| formula (3.2) and εr against hand calculations | 1e-9, 1e-4 | `tests/test_wire_geometry.py` |
| Π, T and L ladders sum to R and C; the delay error's worst edge and wire in both orders, and 0.5% just past | 1e-12 | `tests/test_wire_ladder.py` |
| least N within the search target, in both orders and just past it | | `tests/test_wire_files.py` |
| written SPEF reads back to R and C; OpenSTA reads it with no warning and its wire capacitance equals ours | 0.1% | `tests/test_wire_files.py`, `tests/test_spef.py` |
| metal facts and the width, spacing and area rules from the Magic tech file, and a copy without a `height`, `defaultareacap`, `spacing` or `area` line refused | | `tests/test_kit_metal.py` |
| bad input to `wire` fails before any session, with nothing written: width, length and spacing just past each end of their ranges | | `tests/test_wire_cli.py` |
| the longest, narrowest wire at 500 K runs and writes its files | | `tests/test_wire_flow.py` |
| wire reports: a missing figure refused, delays scaled to ps, extrapolated points marked | | `tests/test_wire_report.py` |
| m1, m2, y1 to y3 of a three-node tree against the values worked out in the test; Π and D2M of a uniform line against their closed forms; tree and mesh alike on a tree | 1e-12, 1e-5 | `tests/test_moments.py`, `tests/test_reduce_methods.py` |
| the same net in PF and FF, kΩ and Ω, gives the same model; garbled SPEF refused with the net or line named | | `tests/test_reduce_network.py` |
| receivers' pin capacitance from the kit's and our Liberty, and cells from a hierarchical netlist | exact | `tests/test_reduce_receivers.py` |
| Elmore margin just past 0, and the least of unequal margins in both orders | | `tests/test_reduce_bound.py` |
| total capacitance of every net against OpenSTA's `report_net` of the source SPEF | 1e-5 | `tests/test_reduce_flow.py` |
| OpenSTA reads every written R_NET and SDF with no warning; its Π and `*RC` equal ours on the rising edge at max and it holds none on the other three, so that a change in OpenSTA is seen; both ends of `report_net` equal those worked out from our Π and the pins' Liberty capacitance; every written arc is annotated | 1e-5 | `tests/test_reduce_flow.py` |
| OpenSTA reads every written Tcl model with no warning; its Π and every load's value equal ours on both edges at min and max, for every net of gcd and the four trees by every method, and both ends of `report_net` equal those worked out | 1e-5 | `tests/test_reduce_flow.py` |
| the Tcl model: values in the units it sets, a net driven by a port, a net with no load, a negative, NaN or infinite value refused with the net's name and nothing written, and pin names that come back whole through OpenSTA's Tcl | 1e-11 | `tests/test_reduce_tcl_model.py` |
| read-back, `report_net` and `report_dcalc` parsed: a case just past each tolerance, a missing value and a garbled line refused or found, a mismatch on one edge and analysis alone found (fall at min among them), both ends worked out with rise or fall the larger | | `tests/test_reduce_opensta.py` |
| second simulation of the `report_dcalc` figure: OpenSTA with our Liberty and the Tcl model against ngspice with the kit's buf_8 netlist driving the written `.subckt`, the driver pin's delay and slew and each load's arrival and slew, both edges, elmore, pi and d2m; a swapped edge and the R_NET's missing falling wire are past the bound | 5% | `tests/test_reduce_dcalc.py` |
| ngspice steps every written `.subckt` of gcd and the four trees; each load's 50% time equals its SDF delay | 0.2% | `tests/test_reduce_flow.py` |
| playback error share: just past 5% above 40 ps and just past 2 ps below, the worst of unequal shares in both orders | | `tests/test_reduce_playback.py` |
| playback time step: a fiftieth of the fastest edge with the fast circuit first or last; time-scale bins just inside and just past a factor of 2 in edge and window; a joining net never moves another to another bin; the least of unequal transitions over edges and slews in both orders; a missing or non-positive transition table fails | | `tests/test_reduce_playback.py` |
| a short wire's playback figures with a long wire joining its run, against the short wire alone | 0.1 ps | `tests/test_reduce_playback.py` |
| a transient outlasts the cell's own delay on either edge; clkdlybuf4s50_1 into a short net is played | | `tests/test_reduce_playback.py` |
| each receiver of a reference is its load's pin capacitance, written as a capacitor, none for a load of 0; a negative or infinite capacitance fails | | `tests/test_reduce_playback.py` |
| the Liberty search order (every `--lib`, `lib/library/CORNER`, `lib/CORNER`, the kit's), and our library's pin capacitance taken before the kit's at ss and ff | exact | `tests/test_reduce_receivers.py` |
| the playback bench's drivers are every driver of the class table, and a table that writes no class fails | | `tests/test_reduce_gates.py` |
| every refused class of the class table stands on `signoff/pending`, and no other | | `tests/test_reduce_classes.py` |
| the study report's receiver error: median and worst of unequal shares in both orders | | `tests/test_reduce_classes.py` |
| a driver whose Liberty has no transition tables is refused before any session; a receiver with `*L` and no Liberty, or with no kit netlist, is played as its capacitance | | `tests/test_reduce_cells.py` |
| class edges just below and above 0.25, 1 and 4, each edge by its own Rd, the higher class in both orders; one failing study point refuses its class | | `tests/test_reduce_classes.py` |
| Rd from a table of known slope against slope/ln 2, off the grid in both axes and in the last interval | 1e-9 | `tests/test_reduce_cells.py` |
| the 100-section line against Sakurai's closed form for a step through Rd | 3% | `tests/test_reduce_playback.py` |
| a chain re-laid as 100 sections summing to its R and C; a tree kept as read | 1e-9 | `tests/test_reduce_playback.py` |
| bad driver or receiver cell, a receiver with no netlist, a slew off the table fail before any session | | `tests/test_reduce_cells.py` |
| an empty or repeated `--method`, a missing `--verilog`, `--lib` or `--nets`; a second run names what it replaced, an interrupted one leaves no file | | `tests/test_reduce_cli.py` |
| reduce from another folder takes the clone's Liberty; every file names the command, commit, corner and Liberty files searched; `*D` beside another `--driver` is noted, an unknown `--driver` refused, a short one taken; an earlier run's files of a method not written now are moved aside; a folder as `--playback-report`, `--report` or `--nets`, a text file as `--lib` or `--verilog`, a Liberty of another corner and nets with no load are refused before any session; a net with no load beside others gets Elmore only; `STEM.nets.csv` keeps every net's class, figures and reason; exit 1 for nothing written against 2 for bad input, stated in `--help`; every `otwirereduce` command in this README parses, and the gcd example is the timed one | | `tests/test_reduce_use.py` |
| playback bench: a point read back in another class, and a method with no judged point, fail | | `tests/test_reduce_gates.py` |
| a net written by its own playback: a share just inside and just past 1, the worst of unequal figures in both orders, a net refused by d2m and written by pi, a net not played written only by the class table under `--no-playback`, and every file's header naming each refused net with its measured error | | `tests/test_reduce_written.py` |
| a d2m model whose pin follows pi's against the same model driven by its own cell; a follower has no driver cell in the deck | 0.01 ps | `tests/test_reduce_playback.py` |
| routed bench's list: a missing file, a line of too few or too many words, an unknown rule, a bad ratio, a net listed twice and a rule one net short or long fail; the committed list and SPEF equal what `make_routed.py` writes | | `tests/test_reduce_routed.py` |
| routed bench's Elmore check and verdict: OpenSTA's lines parsed, a garbled or repeated line, a load not printed or an extra one fail; each edge's pin capacitance; a difference just inside and just past 1e-4 reads just under and just over 1 in `worst_ratio`; the widest of unequal differences, and the larger of the Elmore and playback shares, in both orders; a listed net not written as one Π reads above 1, and one not played fails | | `tests/test_reduce_routed.py` |
| the reduce report by corner: nets written and refused by reason and driver kind, the worst written share, with the nets in either order; OpenSTA's whole-process CPU seconds | | `tests/test_reduce_report.py` |
| SDF delays read back, escaped names, and OpenSTA's annotation of them | 1e-6 | `tests/test_sdf.py` |

The planted fault `tests/faults/rise_energy_keeps_load.patch` takes the load's C V^2 off the wrong edge. signoff only sums rise and fall energy, so it cannot see this, and the `[[fault]]` entry shows that `tests/test_characterise.py` catches it.

## Layout

| path | contents |
|---|---|
| `otwirereduce/` | the package: `cli.py`, `kit.py`, `spice/`, `decks/`, `tcl/`, `liberty/`, `device/`, `wire/`, `reduce/`, `moments.py`, `spef.py`, `sdf.py`, `mapping.py`, `pending.py`, `report.py`, `staging.py` |
| `tests/` | tests; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `lib/` | the committed Liberty sample, rebuilt and compared by signoff |
| `reports/` | short reports, each naming the command and commit that made it |
| `doc/` | design notes and the design review table |

Runs go under `out/` (one folder per ngspice session, and a cache keyed by the SHA-256 of the deck, the init, the ngspice version and every included file), and built files under `build/`. Neither is committed. After a change that moves the sample, `make library sample` copies the new Liberty and its report into `lib/` and `reports/`.
