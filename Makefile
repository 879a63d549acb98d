# datasensecolumn build and checks
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

CONFIG := signoff/datasensecolumn.toml
CORE_CONFIG := signoff/column_core.toml
PYTHON ?= python3
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LAYOUT := build/layout/column_core.gds
TOOLS := ngspice yosys iverilog vvp openroad signoff $(PYTHON)

# ngspice and the kit's start-up file read PDK
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all tools sequencer logic flow test check pending tables plots clean layout lvs-klayout antenna

# the pattern bench reads the sequencer's netlist and the drawn core
all: tools sequencer $(LAYOUT)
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
		--ports "CLK A WE D TM OUT OUTB A_R WLE PRE_N SAE RST WRS D_R TME Q RDY"

# sequencer's Icarus testbench and power-up test, and its OpenROAD flow with timing at both corners
logic: tools
	$(PYTHON) scripts/logic_bench.py

flow: tools
	bash flow/run.sh

# Q to RDY and the TME rise on the synthesised sequencer at ff and ss, kept out of CI
.PHONY: sequencer-edges
sequencer-edges: tools sequencer
	$(PYTHON) scripts/sequencer_edges.py

# drawn column core, and the kit's KLayout LVS on it
# The kit's KLayout deck reads devices as M cards, so its schematic is the core's SPICE in
# one file with the sg13_lv subcircuit calls turned into M cards. Deep mode compares block by
# block; a flat run sees the sixteen cells' own WL labels as one name on sixteen nets.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_LVS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
CORE_SPICE = circuits/bitcell.sp circuits/precharge.sp circuits/sense_amp.sp circuits/write_driver.sp circuits/column_core.sp

# The file target is always redrawn too, because tools is phony. The kit's PCell library writes
# and deletes fixed file names in the temporary folder as it loads, so two drawings at once (the
# fault builds of a sign-off run) broke each other; each drawing gets a folder of its own.
layout $(LAYOUT): tools
	@scratch=$$(mktemp -d); trap 'rm -rf "$$scratch"' EXIT; \
	echo "$(KLAYOUT_PYTHON) scripts/draw_core.py"; TMPDIR=$$scratch $(KLAYOUT_PYTHON) scripts/draw_core.py

lvs-klayout: layout
	rm -rf build/lvs_klayout
	mkdir -p build/lvs_klayout
	cat $(CORE_SPICE) | grep -v -i '^\.include' \
		| sed -E 's/^X(\S+(\s+\S+){4}\s+sg13_lv_[np]mos\b)/MX\1/I' > build/lvs_klayout/column_core.cdl
	$(PYTHON) $(KIT_LVS) --layout=build/layout/column_core.gds --netlist=build/lvs_klayout/column_core.cdl \
		--topcell=column_core --run_dir=build/lvs_klayout --run_mode=deep > build/lvs_klayout/run.log 2>&1 || true
	@report=build/lvs_klayout/column_core.log; \
	if [ ! -f "$$report" ]; then echo "error: no KLayout LVS report ($$report)" >&2; exit 1; fi; \
	if grep -q "Netlists don't match" "$$report" || ! grep -q "Congratulations! Netlists match" "$$report"; then \
		echo "error: KLayout LVS of column_core does not match, see $$report" >&2; exit 1; fi; \
	echo "KLayout LVS of column_core: netlists match"

# The kit's antenna rules on the drawn core, which signoff's DRC leaves out; any marker fails.
# The deck takes its thread count from --density_thr, which defaults to every core.
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

antenna: layout
	rm -rf build/antenna
	mkdir -p build/antenna
	$(KLAYOUT_PYTHON) $(KIT_DRC) --path=build/layout/column_core.gds --topcell=column_core --antenna_only --density_thr=1 \
		--run_dir=build/antenna > build/antenna/run.log 2>&1 || true
	@report=build/antenna/column_core_column_core_antenna.lyrdb; \
	if [ ! -f "$$report" ] || ! grep -q "Completed running Antenna checks" build/antenna/run.log; then \
		echo "error: the antenna run left no report, see build/antenna/run.log" >&2; exit 1; fi; \
	markers=$$(grep -c "<item>" "$$report" || true); \
	if [ "$$markers" != "0" ]; then echo "error: $$markers antenna markers on column_core, see $$report" >&2; exit 1; fi; \
	echo "antenna rules on column_core: no markers"

test: tools
	$(PYTHON) -m pytest -q tests

# the test command: unit tests, the whole sign-off, the bench times and the open items
# The core's own configuration runs first, so the column's verdict is the last line.
check: tools sequencer test layout lvs-klayout antenna
	@start=$$(date +%s); status=0; signoff run $(CORE_CONFIG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "signoff runs took $$(( $$(date +%s) - start )) s"; \
	$(PYTHON) scripts/bench_times.py build/signoff/datasensecolumn || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# recorded design sweeps behind the sizes, kept out of CI
tables: tools
	$(PYTHON) scripts/device_tables.py
	$(PYTHON) scripts/block_sweeps.py
	$(PYTHON) scripts/bitcell_sweep.py

# datasheet plots from the decks of the last sign-off run
plots: tools
	$(PYTHON) scripts/datasheet_plots.py build/signoff/datasensecolumn

clean:
	rm -rf build

# the read model's bit-error probability against sense timing, kept out of CI
.PHONY: model-ber
model-ber: tools sequencer layout
	$(PYTHON) model/ber.py

# recorded runs kept out of CI, each on its own configuration in records/
.PHONY: write-mismatch trip-spread read-mismatch crossings

# least, mean and sample sigma of one row's samples at each corner: $(call sample_summary,ROW,VALUES_CSV)
sample_summary = awk -F, -v row=$(1) '$$1 == row { split($$2, where, " "); corner = where[1]; \
	count[corner]++; sum[corner] += $$3; squares[corner] += $$3 * $$3; \
	if (!(corner in least) || $$3 < least[corner]) least[corner] = $$3 } \
	END { if (length(count) == 0) { print "error: no samples of " row " in $(2)" > "/dev/stderr"; exit 1 } \
	for (corner in count) { mean = sum[corner] / count[corner]; \
	sigma = count[corner] > 1 ? sqrt((squares[corner] - count[corner] * mean * mean) / (count[corner] - 1)) : 0; \
	printf "%s %s: %d samples, least %.2f, mean %.2f, sigma %.2f\n", row, corner, count[corner], least[corner], mean, sigma } }' $(2)

write-mismatch: tools layout
	@status=0; signoff run records/write_mismatch.toml -j 2 --out build/write_mismatch || status=$$?; \
	$(call sample_summary,write_margin_samples,build/write_mismatch/spec/values.csv) || status=1; \
	exit $$status

trip-spread: tools sequencer layout
	@status=0; signoff run records/trip_spread.toml -j 2 --out build/trip_spread || status=$$?; \
	$(call sample_summary,trip_pad_samples,build/trip_spread/spec/values.csv) || status=1; \
	exit $$status

# Each sample's read and test-mode firings share one mismatch draw, so the table pairs the
# sample's least latch-node differential with its own trip point.
read-mismatch: tools sequencer layout
	@status=0; signoff run records/read_mismatch.toml -j 6 --out build/read_mismatch || status=$$?; \
	$(call sample_summary,read_margin_samples,build/read_mismatch/spec/values.csv) || status=1; \
	$(PYTHON) scripts/read_mismatch_table.py build/read_mismatch > doc/read_mismatch_samples.md || status=1; \
	exit $$status

# the read bench stands in for the row decoder, which has no bench of its own
crossings: tools sequencer layout
	mkdir -p build
	signoff sim records/crossings.toml snm write offset clamp_loop clamp_startup read -j 2 --out build/crossings 2>&1 \
		| tee build/crossings.log
