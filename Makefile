SHELL := /bin/bash
comma := ,
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR ?= /tmp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := rf stability noise loop servo_dc startup por por_cycle linereg whole mode_change sleep powerup powerup_late powercycle short_wake logic flow model por_trip servo_step ref_start ctl_cells

.PHONY: all setup build balun balun-check layout layout-core layout-plot rtl main results test pytest rtl-test signoff crossings p1db flow plots model-params model-sweep clean

all: build

# set-up on a fresh machine: the Python packages the project imports (and patch, for the planted faults)
setup:
	@if ! command -v patch >/dev/null && [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
	  apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch >/dev/null; fi
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

build: setup balun-check rtl layout

# the balun's lumped model, generated from its geometry and the kit's metal stack at the three
# wiring corners, which ip/skobal_balun.spice holds in one subcircuit chosen by metal_rc
build/balun/skobal_balun.spice: balun/geometry.toml $(wildcard balun/*.py)
	@mkdir -p build/balun
	$(PYTHON) -m balun generate --geometry balun/geometry.toml --kit sky130A \
	  --out $@ --report build/balun/report.txt --touchstone build/balun/skobal_balun.s3p

build/balun/skobal_balun_%.spice: balun/geometry.toml $(wildcard balun/*.py)
	@mkdir -p build/balun
	$(PYTHON) -m balun generate --geometry balun/geometry.toml --kit sky130A --corner $* \
	  --out $@ --report build/balun/report_$*.txt --touchstone build/balun/skobal_balun_$*.s3p

build/balun/skobal_balun_corners.spice: build/balun/skobal_balun.spice build/balun/skobal_balun_high.spice build/balun/skobal_balun_low.spice
	$(PYTHON) -m balun combine --nom build/balun/skobal_balun.spice --high build/balun/skobal_balun_high.spice \
	  --low build/balun/skobal_balun_low.spice --out $@

# regenerate ip/skobal_balun.spice (the committed, generated file)
balun: build/balun/skobal_balun_corners.spice
	cp $< ip/skobal_balun.spice

# the committed model must be what the tool makes now
balun-check: build/balun/skobal_balun_corners.spice
	@cmp -s $< ip/skobal_balun.spice || { echo "ip/skobal_balun.spice differs from the balun tool's output: run make balun"; exit 1; }
	@echo "ip/skobal_balun.spice is the balun tool's output"

layout: build/gds/skobal_balun.gds layout-core

# the balun's layout, drawn from the same geometry (KLayout's Python module)

build/gds/skobal_balun.gds: layout/skobal_balun.py balun/geometry.toml balun/geometry.py
	$(KLAYOUT_PYTHON) layout/skobal_balun.py --geometry balun/geometry.toml --out $@

# the sequencer: Verilator library for d_cosim and the kit-cell netlist
rtl:
	$(MAKE) -C rtl cosim cells

# the core's layout from its Magic script (the GDS stays in build/)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout-core:
	@mkdir -p build/layout
	@rm -f build/layout/*.mag build/layout/skobal_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/skobal_core.tcl < /dev/null > magic.log 2>&1; \
	  test -s skobal_core.gds || { tail -20 magic.log; echo "layout: no GDS written (build/layout/magic.log)"; exit 1; }
	@grep "core bbox" build/layout/magic.log

# the layout picture in doc/
layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot.py build/layout/skobal_core.gds doc/skobal_core.png 1400
	$(or $(PYTHON_EXE),python3) layout/plot.py build/gds/skobal_balun.gds doc/skobal_balun.png 700

rtl-test:
	$(MAKE) -C rtl test

pytest:
	$(PYTHON) -m pytest -q tests

# every bench once at the typical corner on the extracted core, side by side, then the results table
JOBS ?= $(shell nproc)
# sim judges every row at tt and exits 1 on rows meant for other corners; the table keeps the rows of tt
main: build
	@rm -rf build/main
	-signoff sim signoff/skobal.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/main
	$(PYTHON) doc/results.py --main build/main/spec/values.csv

# doc/results.md and the README's table from the last signoff run of every configuration
results:
	$(PYTHON) doc/results.py

# the model's parameters at the four corners, for the sequencer's bench (model/params/, generated)
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
# each model bench runs four simulations at a time
MODEL_JOBS ?= 2
# extracted core, or schematic for every block (MODEL_NETLIST=schematic)
MODEL_NETLIST ?= extracted core
model-params: build
	rm -rf build/model-params
	signoff sim signoff/skobal.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS) \
	  $(if $(filter schematic,$(MODEL_NETLIST)),--schematic) --out build/model-params
	@mkdir -p model/params
	@set -o pipefail; for c in $(MODEL_CORNERS); do \
	  f=build/model-params/spec/model/$$c/params.txt; test -s $$f || { echo "model-params: no $$f"; exit 1; }; \
	  { echo "# generated by make model-params: benches/model.py at corner $$c, $(MODEL_NETLIST)"; tail -n +2 $$f; } > model/params/$$c.txt; \
	done

# the model woken at every phase of the clock, each corner's parameters (build/model-sweep/)
model-sweep:
	@mkdir -p build/model-sweep
	iverilog -g2012 -o build/model-sweep/tb_model_phase.vvp rtl/skobal_seq.sv model/skobal_afe_model.sv model/tb_model_phase.sv
	@set -o pipefail; for c in $(MODEL_CORNERS); do \
	  echo "== $$c"; \
	  vvp -n build/model-sweep/tb_model_phase.vvp +model_params=model/params/$$c.txt +out=build/model-sweep/$$c.txt \
	    | grep " = " | tee build/model-sweep/$$c.log || exit 1; \
	done

# the short benches at the crossings, outside CI (build/crossings/figures.csv)
crossings: build
	$(PYTHON) benches/crossings.py

# input P1dB at tt and ss_cold on the schematic, outside CI (build/p1db/figures_schematic.txt)
p1db: build
	$(PYTHON) benches/p1db.py --corner tt,ss_cold

# the datasheet's plots into doc/ and its figures into build/plots/figures.txt, outside CI
plots: build
	$(PYTHON) doc/plots.py

# the configurations run side by side; each log is printed whole when all have ended
signoff:
	@mkdir -p build/logs
	@pids=; for c in $(CONFIGS); do \
	  ( start=$$(date +%s); signoff run $$c > build/logs/$$(basename $$c .toml).log 2>&1; rc=$$?; \
	    echo "$$c: exit $$rc after $$(( $$(date +%s) - start )) s" >> build/logs/$$(basename $$c .toml).log; exit $$rc ) & pids="$$pids $$!"; \
	done; fail=0; for p in $$pids; do wait $$p || fail=1; done; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; \
	exit $$fail

# the sequencer's OpenROAD flow, as the flow bench runs it (build/flow)
flow:
	flow/run.sh

# the sequencer's bench runs once, as bench logic of signoff/skobal.toml (make rtl-test runs it alone)
test: build pytest signoff

clean:
	rm -rf build
