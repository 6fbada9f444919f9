# Slaqo build targets

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3

STDCELL_LIB   := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/sar_logic.sv

.PHONY: logic logic-test pytest signoff test frame-time convert

# synthesise the conversion logic to kit cells
logic: $(LOGIC_DIR)/sar_logic.spice

$(LOGIC_DIR)/sar_logic.spice: $(LOGIC_RTL) scripts/logic_netlist.py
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
	    write_json $(LOGIC_DIR)/sar_logic.json"
	$(PYTHON) scripts/logic_netlist.py $(LOGIC_DIR)/sar_logic.json $@ --cells $(STDCELL_SPICE)

# run the self-checking RTL testbench
logic-test:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb_sar_logic.vvp tests/logic/tb_sar_logic.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_DIR)/tb_sar_logic.vvp | tee $(LOGIC_DIR)/tb_sar_logic.log
	grep -q '^[0-9]* passed, 0 failed$$' $(LOGIC_DIR)/tb_sar_logic.log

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

# time one whole-circuit frame at tt and ss_cold
frame-time: logic
	$(PYTHON) -m slaqo.frametime --corners tt ss_cold --out build/frame-time

# convert a few DC inputs at tt on the whole circuit and print the words (about 7 CPU minutes a frame)
INPUTS ?= 0.1 0.45 0.78
convert: logic
	$(PYTHON) -m slaqo.demo $(INPUTS)
