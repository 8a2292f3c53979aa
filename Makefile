# gardelta build and tests

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

HD_LIB     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY = $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   = $(HD_LIB)/spice/sky130_fd_sc_hd.spice
HD_VERILOG = $(HD_LIB)/verilog

SEQ_DIR = build/gd_seq

.PHONY: all deps seq test test-python test-seq test-seq-rtl test-seq-gates signoff sim crossings plots clean

all: seq

# Python packages, pinned, and patch for signoff's planted faults; the stamp keeps a second make from asking again
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	command -v patch >/dev/null || (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# sequencer synthesis
seq: $(SEQ_DIR)/gd_seq.spice

# lpflow cells are kept out because they are meant for power-gated domains
$(SEQ_DIR)/gd_seq.json $(SEQ_DIR)/gd_seq.v: rtl/gd_seq.sv $(HD_LIBERTY)
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQ_DIR)/yosys.log -p " \
	    read_liberty -lib $(HD_LIBERTY); \
	    read_slang rtl/gd_seq.sv; \
	    synth -top gd_seq -flatten; \
	    dfflibmap -liberty $(HD_LIBERTY); \
	    abc -liberty $(HD_LIBERTY) -dont_use *lpflow*; \
	    opt_clean; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean; \
	    check -assert; \
	    tee -o $(SEQ_DIR)/stat.txt stat -liberty $(HD_LIBERTY); \
	    write_verilog -noattr -noexpr $(SEQ_DIR)/gd_seq.v; \
	    write_json $(SEQ_DIR)/gd_seq.json"

$(SEQ_DIR)/gd_seq.spice: $(SEQ_DIR)/gd_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(HD_SPICE) $@

# tests
test: deps seq test-python test-seq

test-python: deps
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

test-seq: test-seq-rtl test-seq-gates

test-seq-rtl:
	mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -o $(SEQ_DIR)/tb_rtl.vvp tests/seq/tb_gd_seq.sv rtl/gd_seq.sv
	$(VVP) -n $(SEQ_DIR)/tb_rtl.vvp

# the kit's cell models are read in their functional form with unit delays
test-seq-gates: $(SEQ_DIR)/gd_seq.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $(HD_VERILOG) -o $(SEQ_DIR)/tb_gates.vvp \
	    tests/seq/tb_gd_seq.sv $(SEQ_DIR)/gd_seq.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
	$(VVP) -n $(SEQ_DIR)/tb_gates.vvp

# sign-off of the whole configuration, and one bench at one corner while designing
BENCH  ?= tran_dc
CORNER ?= tt

# every configuration in signoff/; make -k runs the others when one fails
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS    = $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

.PHONY: $(SIGNOFF_RUNS)

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: deps seq layout
	signoff run signoff/$*.toml

sim: deps seq layout
	signoff sim signoff/gardelta.toml $(BENCH) --corner $(CORNER)

# crossings of the specification's ranges, outside CI; doc/crossings.md records what they printed
CROSSINGS        = signoff/crossings/crossings.toml
CROSSING_CORNERS = ss_cold_rcnom,ff_hot_lowv,ss_cold_rclow,ff_hot_rchigh,ff_cold
CROSSING_BLOCKS  = bias_start switch_ron comp_decide offset_comp ota1_loop ota1_sat ota2_loop int1_step moscap_cv \
                   bootsw_stress
JOBS            ?= 6

crossings: deps seq layout
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(CROSSING_BLOCKS) --corner $(CROSSING_CORNERS) -j $(JOBS) --samples 0 \
	    --out build/crossings/blocks | tee build/crossings/blocks.log
	signoff sim $(CROSSINGS) tran_dc --corner ss_cold_cm085,ss_cold_cm095,ss_cold_vin_p05,ss_cold_vin_m05 \
	    -j $(JOBS) --samples 0 --out build/crossings/tran_dc | tee build/crossings/tran_dc.log
	signoff sim $(CROSSINGS) supply_ramp --corner tt,ss_cold,ff_hot -j $(JOBS) --samples 0 \
	    --out build/crossings/supply_ramp | tee build/crossings/supply_ramp.log

# drawn first integrator core and its picture (KLayout's Python)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/gd_int1.py build/layout/gd_int1.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/gd_int1_png.py build/layout/gd_int1.gds doc/gd_int1_layout.png

# datasheet plots from the records of the last sign-off run
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements-plots.txt
	$(PYTHON) scripts/plots.py

clean:
	rm -rf $(SEQ_DIR)
