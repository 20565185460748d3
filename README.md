# otwirereduce

otwirereduce turns a sky130 wire and the cell or transistor driving it into reduced models that ngspice and OpenSTA both read, and reports point by point how much accuracy each reduction gives up. The method is the per-unit-length line of the chapter on interconnect challenges for nanoelectronics (Section 23.2.2), with lumped sections and N-segment ladders standing in for the distributed line.

This release step builds the ground the later commands stand on: the kit layer, the ngspice runner and the Liberty characteriser. It characterises sky130_fd_sc_hd__inv_2, buf_8 and nand2_1 at tt_025C_1v80 from the kit's own transistor netlists. The `device`, `wire`, `reduce` and `sta` commands are not built yet, and `signoff/pending` lists them with every other unbuilt part.

## Quick start

On a fresh machine these two commands do all the set-up. Each creates `.venv` and installs the package from PyPI when needed.

| command | what it does |
|---|---|
| `make library` | characterises the first cells at tt_025C_1v80 and prints where the Liberty went (`build/lib/tt_025C_1v80/otwirereduce.lib`) |
| `make check` | the test command: unit tests, the same characterisation afresh, the mapping check and the flow tests, then `signoff run` and the pending list |

`.ci/run` installs any missing Debian tools and runs `make check`.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| Yosys | the mapping check, and signoff's Liberty read |
| OpenSTA (`sta`) | signoff's Liberty read |
| `signoff` | the project's sign-off, installed on the machine |
| sky130A under `$PDK_ROOT` | models, cell netlists, LEF and the shipped Liberty headers |

Sign-off is the `signoff` command, configured in `signoff/otwirereduce.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints. The limits in `signoff/otwirereduce.limits.toml` are locked and must not be edited.

The Python packages that the specification names (numpy, scipy, Jinja2, liberty-parser, matplotlib, pytest) are all served by PyPI, so nothing stands in for any of them.

## Characterisation

`otwirereduce liberty --cells inv_2,buf_8,nand2_1 --corner tt_025C_1v80` runs three kinds of ngspice session per cell. Each session loads the combined model library once and loops over its points inside `.control`.

| session | what it gives |
|---|---|
| logic | output level, supply current and static output resistance at every input vector, by `op` |
| arcs | delay, transition, supply charge and input charge of every arc over a slew by load grid, by `tran` |
| second simulation (tests only) | pin charge through a 100 kOhm resistor and leakage from a long transient |

The function of each output is the minimal sum of products of the simulated truth table. Every side state that sensitises an arc is simulated, and the slowest is kept. The input ramp, the delay thresholds, the slew thresholds and the slew derate are read from the header of the shipped Liberty of the same corner, and they are written into our library unchanged.

The grids start from the kit's seven input transitions and seven loads of each cell. Each round also simulates the midpoint of every grid interval in both axes, the last interval included, and compares it with the table's bilinear interpolation. Where a delay or transition midpoint misses by more than 5% or 2 ps, whichever is larger, both intervals are split and the round is run again, up to four rounds. Internal energy is held to 5% or 0.1 fJ in the same way. A cell that still misses is left out of the written library and listed on `signoff/pending` with its measured error.

| figure | how it is measured |
|---|---|
| cell_rise, cell_fall | input threshold crossing to output threshold crossing |
| rise_transition, fall_transition | slew thresholds of the output, divided by the slew derate |
| rise_power, fall_power | energy from VPWR over the transient, less leakage and, on a rising output, the load's C V^2 |
| rise_capacitance, fall_capacitance | input charge over the swing at the middle grid point, the largest over side states |
| leakage_power | VPWR current times vdd per input vector, with gmin and abstol at 1e-15 |
| Verilog specify delays | the cell_rise and cell_fall tables at the middle grid point |

The transients run for twice the input ramp plus 0.5 ns plus 15 static output resistances times the load. A point whose output has not settled within 1% of its rail fails the session.

## Checks of our own

`signoff` judges the written Liberty (reading, logic, arcs on and off the grid, the kit median and the rebuilt sample). The project checks what signoff does not judge exactly.

| check | bound | test |
|---|---|---|
| off-grid midpoints of every delay and transition table | 5% or 2 ps | characteriser; `tests/test_table.py` |
| off-grid midpoints of every internal energy table | 5% or 0.1 fJ | characteriser |
| pin capacitance and leakage against the second simulation | 2% | `tests/test_second_simulation.py` |
| rise energy flat against load (the load's C V^2 removed) | 5% of the load's C V^2 span | `tests/test_library.py` |
| Verilog specify delays equal the tables at the stated point | 0.1 ps | `tests/test_library.py` |
| the comparator in `tests/cases/comparator4.v` maps onto the written cells only | | `tests/test_mapping.py`, `tests/test_library.py` |
| no accuracy gate stands on `signoff/pending` | | `tests/test_pending.py` |

The planted fault `tests/faults/rise_energy_keeps_load.patch` takes the load's C V^2 off the wrong edge. signoff only sums rise and fall energy, so it cannot see this, and the `[[fault]]` entry shows that `tests/test_characterise.py` catches it.

## Layout

| path | contents |
|---|---|
| `otwirereduce/` | the package: `cli.py`, `kit.py`, `spice/`, `decks/`, `liberty/`, `mapping.py`, `pending.py`, `report.py` |
| `tests/` | tests; `tests/cases/` inputs the project writes, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `lib/` | the committed Liberty sample, rebuilt and compared by signoff |
| `reports/` | short reports, each naming the command and commit that made it |
| `doc/` | design notes and the design review table |

Runs go under `out/` (one folder per ngspice session, and a cache keyed by the SHA-256 of the deck, the ngspice version and every included file), and built files under `build/`. Neither is committed. After a change that moves the sample, `make library sample` copies the new Liberty and its report into `lib/` and `reports/`.
