# HARLEV build and verification

PYTHON ?= python3
CONFIG := signoff/harlev.toml
STAGE_CONFIGS := signoff/vga_stage1.toml signoff/vga_stage2.toml
BENCHES := agc agc_rtl envelope mismatch steps thd bw wake pd active stage noise stability peakdet detsel erramp seqcheck
SETUP := build/setup.stamp
SEQ_NET := build/seq/harlev_seq.spice
SEQ_VVP := build/seq/harlev_seq_bank.vvp
IVLNG_VPI := $(dir $(shell command -v ngspice))../lib/ngspice/ivlng.vpi

LAYOUT_CELLS := harlev_vga_stage1 harlev_vga_stage2 harlev_vga_stage1_core harlev_vga_stage2_core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

export TMPDIR ?= /tmp

.PHONY: all tables seq seqbench typ test pytest signoff layout layout_png model flow datasheet clean

all: tables seq

# gm/ID tables of sg13_lv devices at the locked corners
tables:
	$(PYTHON) scripts/gmid_tables.py --out build/tables

doc/gmid.png:
	$(PYTHON) scripts/gmid_tables.py --out build/tables --plot $@

# sequencer: Yosys onto sg13g2_stdcell, then a SPICE netlist of kit cells;
# and the RTL in Icarus, with ngspice's VPI module, for the co-simulated benches
seq: $(SEQ_NET) $(SEQ_VVP) build/seq/ivlng.vpi

$(SEQ_NET): rtl/harlev_seq.sv synth/harlev_seq.ys scripts/seq_netlist.py
	mkdir -p build/seq
	yosys -q -s synth/harlev_seq.ys
	$(PYTHON) scripts/seq_netlist.py build/seq/harlev_seq.json $@

$(SEQ_VVP): benches/harlev_seq_bank.sv rtl/harlev_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ $^

build/seq/ivlng.vpi: $(IVLNG_VPI)
	mkdir -p build/seq
	cp $< $@

# sequencer RTL in Icarus: the self-checking bench against the reference
# model, and the reset test; prints failures and unknown_outputs
seqbench:
	$(PYTHON) scripts/seq_bench.py --out build/seqbench

# Python package and test tools
$(SETUP): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# whole macro at the typical corner, one bench a job
typ: $(SETUP) seq layout
	JOBS=8 $(PYTHON) scripts/typ_table.py $(CONFIG) $(BENCHES)

pytest: $(SETUP)
	$(PYTHON) -m pytest -v tests

# every configuration, the drawn cells' too; one that fails does not stop the others
signoff: $(SETUP) seq layout
	status=0; \
	for config in $(CONFIG) $(STAGE_CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config -j 8 || status=1; \
	done; \
	exit $$status

test: pytest signoff

# VGA stage cells: KLayout and the kit's PCells, sizes read from the cells' SPICE
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/vga_stage.py cells/%.spice
	$(KLAYOUT) -rd cell=$* -r layout/vga_stage.py

# a core alone, common-mode loop open, for the stability bench
build/gds/%_core.gds: layout/vga_stage.py cells/%.spice
	$(KLAYOUT) -rd cell=$*_core -r layout/vga_stage.py

# pictures of the drawn cells for doc/
layout_png: doc/vga_stage1_layout.png doc/vga_stage2_layout.png

doc/vga_stage%_layout.png: layout/vga_stage.py cells/harlev_vga_stage%.spice
	$(KLAYOUT) -rd cell=harlev_vga_stage$* -rd png=$@ -r layout/vga_stage.py

# sequencer: the stock OpenROAD flow to a routed layout in build/flow/,
# timed at the slow and fast corners (scripts/flow.py, flow/)
SEQ_GDS := build/flow/results/ihp-sg13g2/harlev_seq/base/6_final.gds
FLOW_SOURCES := rtl/harlev_seq.sv scripts/flow.py $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)

flow:
	$(PYTHON) scripts/flow.py

$(SEQ_GDS): $(FLOW_SOURCES)
	$(PYTHON) scripts/flow.py

# picture of the routed sequencer for doc/
doc/harlev_seq_layout.png: $(SEQ_GDS) flow/layout_png.py
	$(KLAYOUT) -rd gds=$(SEQ_GDS) -rd png=$@ -r flow/layout_png.py

# behavioural model at typ, from the parameters that the last sign-off run's
# model bench measured: tables and summary.json in build/model/, plots in doc/
PARAMS ?= build/signoff/harlev/spec/model/typ/model_params.json

model:
	@test -f $(PARAMS) || { echo "make model: no parameter file $(PARAMS); run make test first (its signoff run's model bench writes it), or give PARAMS=path"; exit 1; }
	PYTHONPATH=. $(PYTHON) -m harlev.model report --params $(PARAMS) --out build/model --plots doc

# doc/datasheet.md and its plots, from the last whole sign-off run in
# build/signoff/harlev (make test) and the model's build/model/summary.json
# (make model); SIM="FOLDER ..." previews signoff sim folders instead
datasheet:
	$(PYTHON) scripts/datasheet.py $(if $(SIM),--sim $(SIM))

clean:
	rm -rf build
