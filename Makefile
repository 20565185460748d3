# otwirereduce: set-up, the main job and the checks

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := inv_2,buf_8,nand2_1
BUILT := build/lib/$(CORNER)
CORNERS := tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95
LIBRARY_CELLS := inv_2,buf_8,nand2_1,nand3_1,o21ai_2,clkbuf_4
LIBRARY := build/library

export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
COMMA := ,

.PHONY: library check unit flow signoff sample libraries libraries-sample device-reports wire-reports reduce-report \
	playback-report clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# summary.json of an earlier run, compared in the report when given
BASELINE ?=
# a commit holding an earlier reports/library.md, which the library report compares when given
LIBRARY_BASELINE ?=

library: $(VENV)/.installed
	$(BIN)/otwirereduce liberty --cells $(CELLS) --corner $(CORNER) --report $(BUILT)/report.md \
		$(if $(BASELINE),--baseline $(BASELINE))

unit: $(VENV)/.installed
	$(BIN)/python -m pytest -m "not flow"

flow: $(VENV)/.installed
	$(BIN)/otwirereduce map --lib $(BUILT)/otwirereduce.lib --design tests/cases/comparator4.v --top comparator4 --workdir out/map
	$(BIN)/python -m pytest -m flow

signoff:
	signoff run signoff/otwirereduce.toml; status=$$?; \
	echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
	exit $$status

# Characterise afresh: no cached session counts
check: $(VENV)/.installed
	rm -rf out/cache build/lib
	$(MAKE) unit
	$(MAKE) library
	$(MAKE) flow
	$(MAKE) signoff

# Copy the built sample and its report into the tree, to be committed
sample:
	cp $(BUILT)/otwirereduce.lib lib/$(CORNER)/otwirereduce.lib
	cp $(BUILT)/report.md reports/characterisation.md

# The six combinational cells at every corner, judged by signoff/library.toml; not part of CI
libraries: $(VENV)/.installed
	for corner in $(subst $(COMMA), ,$(CORNERS)); do \
		$(BIN)/otwirereduce liberty --cells $(LIBRARY_CELLS) --corner $$corner --out $(LIBRARY) \
			--report $(LIBRARY)/$$corner/report.md || exit 1; \
	done
	signoff run signoff/library.toml > $(LIBRARY)/signoff.log 2>&1; status=$$?; cat $(LIBRARY)/signoff.log; \
	$(if $(LIBRARY_BASELINE),git show $(LIBRARY_BASELINE):reports/library.md > $(LIBRARY)/baseline.md || exit 1;) \
	$(BIN)/otwirereduce liberty --library-report reports/library.md --corner $(CORNERS) --out $(LIBRARY) \
		$(if $(LIBRARY_BASELINE),--library-baseline $(LIBRARY)/baseline.md) || status=1; \
	exit $$status

# Copy the built library into the tree, to be committed
libraries-sample:
	for corner in $(subst $(COMMA), ,$(CORNERS)); do \
		mkdir -p lib/library/$$corner && cp $(LIBRARY)/$$corner/otwirereduce.lib lib/library/$$corner/ || exit 1; \
	done

# Driver tables of the five devices at every corner, and over 250 to 450 K, with their reports
device-reports: $(VENV)/.installed
	$(BIN)/otwirereduce device --all --corner $(CORNERS) --out build/device --report reports/device.md
	$(BIN)/otwirereduce device --all --temps 250K,300K,350K,400K,450K --out build/device-temperature \
		--temperature-report reports/device-temperature.md

# Wire fits and default ladders of every metal at every corner, and over 250 to 450 K, with their reports
wire-reports: $(VENV)/.installed
	$(BIN)/otwirereduce wire --report reports/wire.md --corner $(CORNERS) --out build/wire-report
	$(BIN)/otwirereduce wire --temperature-report reports/wire-temperature.md --out build/wire-temperature

# Every net of the gcd fixture by every method, the Elmore margins and the time beside OpenSTA's
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
reduce-report: $(VENV)/.installed
	$(BIN)/otwirereduce reduce tests/fixtures/gcd/6_final.spef --lib $(KIT_LIBERTY) \
		--verilog tests/fixtures/gcd/6_final.v --out build/reduce-report --report reports/reduce.md

# Pi and D2M against the full line over layers, widths, lengths, temperatures and drivers; decides the written classes
playback-report: $(VENV)/.installed
	$(BIN)/otwirereduce reduce --playback-report reports/playback.md --out build/playback-report

clean:
	rm -rf out build
