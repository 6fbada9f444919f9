# Slaqo build targets

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3

STDCELL_LIB   := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/sar_logic.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

.PHONY: logic logic-test pytest signoff test frame-time convert power-corners

# synthesise the conversion logic to kit cells, in both views
logic: $(LOGIC_DIR)/sar_logic.spice $(LOGIC_DIR)/sar_logic_cosim.spice

$(LOGIC_DIR)/sar_logic.spice $(LOGIC_DIR)/sar_logic.v &: $(LOGIC_RTL) scripts/logic_netlist.py scripts/logic_drivers.py
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/yosys.log -p "\
	    read_liberty -lib $(STDCELL_LIB); \
	    read_slang $(LOGIC_RTL); \
	    synth -top sar_logic -flatten; \
	    dfflibmap -liberty $(STDCELL_LIB); \
	    abc -liberty $(STDCELL_LIB); \
	    opt_clean; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    insbuf -buf sg13g2_buf_1 A X; \
	    opt_clean; \
	    check -assert; \
	    tee -o $(LOGIC_DIR)/stat.txt stat -liberty $(STDCELL_LIB); \
	    write_json $(LOGIC_DIR)/sar_logic.json; \
	    write_verilog -noattr $(LOGIC_DIR)/sar_logic.gates.v"
	printf '`timescale 1ns / 1ps\n' | cat - $(LOGIC_DIR)/sar_logic.gates.v > $(LOGIC_DIR)/sar_logic.v
	$(PYTHON) scripts/logic_drivers.py $(LOGIC_DIR)/sar_logic.v
	$(PYTHON) scripts/logic_netlist.py $(LOGIC_DIR)/sar_logic.json $(LOGIC_DIR)/sar_logic.spice --cells $(STDCELL_SPICE)

# co-simulation view: the same gates in Icarus through d_cosim, kit cells at the pins
$(LOGIC_DIR)/sar_logic_cosim.spice: $(LOGIC_DIR)/sar_logic.v scripts/cosim_view.py
	$(PYTHON) scripts/cosim_view.py $(LOGIC_DIR)/sar_logic.json $@ --cells $(STDCELL_SPICE) \
	    --wrapper $(LOGIC_DIR)/sar_logic_cosim.v --vvp $(abspath $(LOGIC_DIR))/sar_logic_cosim.vvp
	iverilog -g2012 -s sar_logic_cosim -o $(LOGIC_DIR)/sar_logic_cosim.vvp \
	    $(LOGIC_DIR)/sar_logic_cosim.v $(LOGIC_DIR)/sar_logic.v $(CELL_MODELS) \
	    > $(LOGIC_DIR)/iverilog_cosim.log 2>&1 || { cat $(LOGIC_DIR)/iverilog_cosim.log; exit 1; }

# run the self-checking testbench on the RTL and on the synthesised gates, then on planted bugs
logic-test: $(LOGIC_DIR)/sar_logic.v
	for view in rtl gates; do \
	    if [ $$view = rtl ]; then source=$(LOGIC_RTL); else source=$(LOGIC_DIR)/sar_logic.v; fi; \
	    echo "logic-test: $$view ($$source)"; \
	    iverilog -g2012 -Wall -s tb_sar_logic -o $(LOGIC_DIR)/tb_sar_logic_$$view.vvp \
	        tests/logic/tb_sar_logic.sv $$source $(CELL_MODELS) > $(LOGIC_DIR)/iverilog_$$view.log 2>&1 \
	        || { cat $(LOGIC_DIR)/iverilog_$$view.log; exit 1; }; \
	    vvp -n $(LOGIC_DIR)/tb_sar_logic_$$view.vvp | tee $(LOGIC_DIR)/tb_sar_logic_$$view.log; \
	    grep -q '^[0-9]* passed, 0 failed$$' $(LOGIC_DIR)/tb_sar_logic_$$view.log || exit 1; \
	done
	for bug in tests/logic/bug_*.patch; do \
	    name=$$(basename $$bug .patch); \
	    echo "logic-test: rtl with $$name planted"; \
	    patch -s -o $(LOGIC_DIR)/$$name.sv $(LOGIC_RTL) $$bug || exit 1; \
	    iverilog -g2012 -Wall -s tb_sar_logic -o $(LOGIC_DIR)/tb_$$name.vvp \
	        tests/logic/tb_sar_logic.sv $(LOGIC_DIR)/$$name.sv $(CELL_MODELS) > $(LOGIC_DIR)/iverilog_$$name.log 2>&1 \
	        || { cat $(LOGIC_DIR)/iverilog_$$name.log; exit 1; }; \
	    vvp -n $(LOGIC_DIR)/tb_$$name.vvp > $(LOGIC_DIR)/tb_$$name.log; \
	    grep -m 1 '^FAIL' $(LOGIC_DIR)/tb_$$name.log; \
	    grep '^[0-9]* passed, [0-9]* failed$$' $(LOGIC_DIR)/tb_$$name.log; \
	    grep -q '^[0-9]* passed, [1-9][0-9]* failed$$' $(LOGIC_DIR)/tb_$$name.log \
	        || { echo "logic-test: $$name was not caught" >&2; exit 1; }; \
	done

# draw the comparator core with the kit's PCells, and its picture for the docs
.PHONY: layout layout-picture
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Each run gets its own TMPDIR: the kit's PCell library writes and deletes its preprocessed modules
# under fixed names in the temporary folder, so two layout builds at once (the planted layout
# faults) deleted each other's files.
layout:
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KLAYOUT_KIT) TMPDIR=$$tmp klayout -zz -r layout/comparator.py; \
	    status=$$?; rm -rf $$tmp; exit $$status

layout-picture: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/plot.py build/layout/comparator.gds doc/comparator-layout.png

# the comparator configuration judges the drawn core
signoff: layout

# run the Python unit tests
pytest:
	$(PYTHON) -m pytest -q tests

# run every sign-off configuration; SIGNOFF FAIL stops the build
signoff: logic
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the whole test suite, as CI runs it
test: logic pytest logic-test signoff

# route the simulated netlist through the kit's OpenROAD flow and print its slack and routing violations
.PHONY: flow
flow: $(LOGIC_DIR)/sar_logic.v
	$(PYTHON) flow/run.py --netlist $(LOGIC_DIR)/sar_logic.v

# one co-simulated frame at tt for the datasheet, outside CI
.PHONY: datasheet-frame datasheet
datasheet-frame: logic
	$(PYTHON) scripts/frame_waveform.py --corner tt --out build/datasheet-frame

# the datasheet plots from a signoff run and the frame (RUN names the run's folder)
RUN ?= build/signoff/slaqo
datasheet:
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) --frame build/datasheet-frame/tt --out doc/datasheet

# time one co-simulated whole-circuit frame at tt and ss_cold; a frame may take 60 CPU seconds
frame-time: logic
	$(PYTHON) -m slaqo.frametime --corners tt ss_cold --max-cpu 60 --out build/frame-time

# convert a few DC inputs at tt on the whole circuit and print the words
INPUTS ?= 0.1 0.45 0.78
convert: logic
	$(PYTHON) -m slaqo.demo $(INPUTS)

# run the power deck, logic as transistors, at the slow and fast corners (outside CI)
power-corners: logic
	mkdir -p build/power-corners
	for corner in ss_cold ff_hot; do \
	    echo "power-corners: signoff sim power at $$corner"; \
	    signoff sim signoff/slaqo.toml power --corner $$corner 2>&1 | tee build/power-corners/$$corner.log; \
	    rm -rf build/power-corners/$$corner; \
	    cp -r build/signoff/slaqo.sim.power build/power-corners/$$corner; \
	    grep -q 'words_wrong *= *0\b' build/power-corners/$$corner.log \
	        || { echo "power-corners: a word is wrong or missing at $$corner" >&2; exit 1; }; \
	done

# run the block benches at the three crossing corners, outside CI (doc/crossings.rst)
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py

# convert the pedestal and six levels after trim on five mismatch samples at ss_cold and ff_hot, outside CI
.PHONY: levels-mismatch
LEVELS_JOBS ?= 8
levels-mismatch: logic layout
	mkdir -p build/levels-mismatch
	echo "levels-mismatch: levels_hg and levels_lg at ss_cold and ff_hot, 5 samples, $(LEVELS_JOBS) cores"
	{ signoff sim signoff/slaqo.toml levels_hg levels_lg --corner ss_cold,ff_hot --samples 5 \
	    -j $(LEVELS_JOBS) --out build/levels-mismatch/signoff; echo $$? > build/levels-mismatch/status; } 2>&1 \
	    | tee build/levels-mismatch/levels.log
	exit $$(cat build/levels-mismatch/status)
