# The sequencer's views, built from the sources in rtl/ into build/rtl/.
# Works both ways:  make -C rtl TARGET   and, from the project's root,  make -f rtl/Makefile TARGET
#
#   cosim   build/rtl/skobal_seq_cosim.so     Verilator library for ngspice's d_cosim (vlnggen)
#   cells   build/rtl/skobal_seq_cells.spice  Yosys onto sky130_fd_sc_hd (tt Liberty), as a SPICE subcircuit
#   bench   Verilator lint, then the self-checking Icarus bench around the model (prints failures, reset_unknowns)
#   test    the bench, failing unless both counts are 0
#   test-gates  the same bench on a netlist (GATES=..., the synthesised one by default), on the kit's Verilog cell models
#   lint    Verilator lint: -Wall on the sequencer and its d_cosim wrapper, default on the bench
#   all     cosim cells test test-gates

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

RTL  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(patsubst %/,%,$(dir $(RTL)))
OUT  := $(ROOT)/build/rtl

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice

SEQ  := $(RTL)/skobal_seq.sv
WRAP := $(RTL)/skobal_seq_cosim_wrap.sv
TB   := $(RTL)/tb_skobal_seq.sv

MODEL_DIR ?= $(ROOT)/model
MODEL     := $(MODEL_DIR)/skobal_afe_model.sv

.PHONY: all cosim cells bench test test-gates lint clean
all: cosim cells test test-gates

# --- cosim: vlnggen names its library after a source ending in .v; with .sv sources it
# writes ".so" (no base name) into its working folder, so the build copies that out.
cosim: $(OUT)/skobal_seq_cosim.so

$(OUT)/skobal_seq_cosim.so: $(SEQ) $(WRAP)
	rm -rf $(OUT)/cosim
	mkdir -p $(OUT)/cosim
	cd $(OUT)/cosim && ngspice vlnggen -- --build-jobs 2 --top-module skobal_seq_cosim_wrap $(WRAP) $(SEQ) \
	    > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $(OUT)/cosim/.so || { cat $(OUT)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	cp $(OUT)/cosim/.so $@

# --- cells: every register keeps its own flop (keep, set before synth merges equal ones), so
# each output pin is a flop of its own. abc leaves out the kit's power-gating, clock and
# probe cells. The constant D of the first synchroniser flop comes from a tie cell.
cells: $(OUT)/skobal_seq_cells.spice

YOSYS_SCRIPT = read_liberty -lib $(LIBERTY); \
  read_slang $(SEQ) --top skobal_seq; \
  hierarchy -check -top skobal_seq; \
  proc; \
  select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr; \
  setattr -set keep 1 t:$$adff t:$$aldff t:$$dff; \
  synth -top skobal_seq -flatten; \
  select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$_DFF_[NP]_ t:$$_DFFE_[NP][NP]_ t:$$_SDFF*; \
  dfflibmap -liberty $(LIBERTY); \
  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *clk* -dont_use *probe*; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  opt_clean -purge; \
  check -assert; \
  tee -o $(OUT)/skobal_seq_cells.stat stat -liberty $(LIBERTY); \
  write_verilog -noattr $(OUT)/skobal_seq_cells.v; \
  write_json $(OUT)/skobal_seq_cells.json

$(OUT)/skobal_seq_cells.spice: $(SEQ) $(RTL)/cells_to_spice.py
	mkdir -p $(OUT)
	TMPDIR=/tmp yosys -q -l $(OUT)/skobal_seq_cells.yosys.log -p '$(YOSYS_SCRIPT)'
	python3 $(RTL)/cells_to_spice.py $(OUT)/skobal_seq_cells.json $(KIT_SPICE) $@ skobal_seq "make -C rtl cells"
	@head -2 $@

# --- bench: the figures, whatever they are, for sign-off to judge; it stops only when they are
# missing (a compile error, a crash, the time-out). test fails unless both counts are 0.
LOG := $(OUT)/tb_skobal_seq.log

bench: lint
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -DPARAMS_DIR=$(MODEL_DIR)/params -o $(OUT)/tb_skobal_seq.vvp $(TB) $(SEQ) $(MODEL)
	vvp -n $(OUT)/tb_skobal_seq.vvp | tee $(LOG)
	@grep -q '^failures = [0-9]*$$' $(LOG) && grep -q '^reset_unknowns = [0-9]*$$' $(LOG) \
	    || { echo "bench: no figures in $(LOG)"; exit 1; }

test: bench
	@grep -q '^failures = 0$$' $(LOG) && grep -q '^reset_unknowns = 0$$' $(LOG) \
	    || { echo "test: the sequencer failed its bench ($(LOG))"; exit 1; }

# The netlist (GATES, by default the synthesised one) is renamed so that the RTL, whose parameters
# give the counts, runs beside it.
GATES     ?= $(OUT)/skobal_seq_cells.v
GATES_OUT ?= $(OUT)/gates

$(OUT)/skobal_seq_cells.v: $(OUT)/skobal_seq_cells.spice ;

test-gates: $(GATES)
	mkdir -p $(GATES_OUT)
	sed 's/^module skobal_seq\([ (]\)/module skobal_seq_gates\1/' $(GATES) > $(GATES_OUT)/skobal_seq_gates.v
	grep -q '^module skobal_seq_gates[ (]' $(GATES_OUT)/skobal_seq_gates.v
	iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY= -DPARAMS_DIR=$(MODEL_DIR)/params -s tb_skobal_seq \
	    -o $(GATES_OUT)/tb_skobal_seq_gates.vvp $(TB) $(SEQ) $(MODEL) \
	    $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v $(GATES_OUT)/skobal_seq_gates.v
	vvp -n $(GATES_OUT)/tb_skobal_seq_gates.vvp | tee $(GATES_OUT)/tb_skobal_seq_gates.log
	@grep -q '^failures = 0$$' $(GATES_OUT)/tb_skobal_seq_gates.log && grep -q '^reset_unknowns = 0$$' $(GATES_OUT)/tb_skobal_seq_gates.log

# The bench is linted with Verilator's default warnings (-Wall's style rules are for synthesisable code).
lint:
	verilator --lint-only -Wall --top-module skobal_seq $(SEQ)
	verilator --lint-only -Wall --top-module skobal_seq_cosim_wrap $(WRAP) $(SEQ)
	verilator --lint-only -Wall --top-module skobal_afe_model $(MODEL)
	verilator --lint-only --timing -DPARAMS_DIR=$(MODEL_DIR)/params --top-module tb_skobal_seq $(TB) $(SEQ) $(MODEL)

clean:
	rm -rf $(OUT)
