# datasensecolumn build and checks
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

CONFIG := signoff/datasensecolumn.toml
PYTHON ?= python3
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TOOLS := ngspice yosys iverilog signoff $(PYTHON)

# ngspice and the kit's start-up file read PDK
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all tools sequencer test check pending tables clean

all: tools sequencer
	signoff sim $(CONFIG) pattern --corner tt_1v20_27C

tools:
	@if [ -z "$${PDK_ROOT:-}" ]; then echo "error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2" >&2; exit 1; fi
	@if [ ! -f "$(STDCELL_SPICE)" ]; then echo "error: the IHP SG13G2 kit is not under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; fi
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@$(PYTHON) -c "import numpy, scipy, matplotlib" || { echo "error: numpy, scipy and matplotlib are needed (pip install -r requirements.txt)" >&2; exit 1; }

# sequencer, synthesised to the kit's cells and netlisted for ngspice
sequencer: build/sequencer/sequencer.sp

build/sequencer/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl | tools
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/synth.log -c scripts/synth_sequencer.tcl

build/sequencer/sequencer.sp: build/sequencer/sequencer.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py build/sequencer/sequencer.json $@ --top sequencer --cells $(STDCELL_SPICE) \
		--ports "CLK A WE D TM OUT OUTB A_R WLE PRE_N SAE PDL PDR TME Q RDY"

test: tools
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, the whole sign-off, the bench times and the open items
check: tools sequencer test
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	$(PYTHON) scripts/bench_times.py build/signoff/datasensecolumn || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# recorded design sweeps behind the sizes, kept out of CI
tables: tools
	$(PYTHON) scripts/device_tables.py
	$(PYTHON) scripts/block_sweeps.py
	$(PYTHON) scripts/bitcell_sweep.py

clean:
	rm -rf build
