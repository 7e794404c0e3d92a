VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VLNGGEN := $(shell dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen

CELLS := albedo_sampler albedo_cdac albedo_drv albedo_bias albedo_preamp1 albedo_preamp2 albedo_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/albedo_ctrl_cosim.so
MODEL := build/model/albedo_model
MODEL_SOURCES := rtl/albedo_ctrl.sv model/albedo_afe_model.sv model/albedo_adc_model.sv model/albedo_model_tb.sv
RTL := rtl/albedo_ctrl.sv rtl/albedo_ctrl_cosim.v
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/albedo_cdac.gds
LOGIC_SOURCES := rtl/albedo_ctrl.sv model/albedo_afe_model.sv model/albedo_adc_model.sv benches/logic_tb.sv
LOGIC := build/logic/logic_tb build/logic/logic_reset.vvp

.PHONY: all deps tools netlist cosim model logic layout flow lint unit test signoff bench crossings carry-mc dc2m-corners clean

all: netlist cosim model logic layout

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@touch $@

# tools that the project uses from the machine
tools:
	@for tool in ngspice xschem verilator iverilog magic netgen openroad yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD-flow-scripts: FLOW_HOME='$(FLOW_HOME)' has no Makefile"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "missing PDK xschemrc under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f "$(VLNGGEN)" || { echo "missing ngspice vlnggen script"; exit 1; }

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q "^.subckt $* " $@ || { echo "netlist of $* has no subcircuit"; cat build/xschem/$*.log; rm -f $@; exit 1; }

layout: $(LAYOUT)

$(LAYOUT): layout/albedo_cdac.tcl layout/albedo_cdac.sizes | tools
	@test -f "$(MAGICRC)" || { echo "missing magicrc under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/albedo_cdac.tcl > build/layout/albedo_cdac.log 2>&1 \
	  || { cat build/layout/albedo_cdac.log; exit 1; }
	@test -f $@ || { cat build/layout/albedo_cdac.log; echo "no layout written"; exit 1; }

cosim: $(COSIM)

# vlnggen names the library after the .v source and builds in the current folder
$(COSIM): $(RTL) | tools
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- --top-module albedo_ctrl_cosim -Wall \
	  ../../rtl/albedo_ctrl.sv ../../rtl/albedo_ctrl_cosim.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "no cosim library"; exit 1; }
	@# the netlist lists the ports in this order and with these widths
	@grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*' build/cosim/albedo_ctrl_cosim_obj_dir/outputs.h | cut -d, -f2,3 | tr '\n' ' ' \
	  | grep -qx 'control_bits,29 result_bits,19 ' || { echo "cosim output ports out of order"; rm -f $@; exit 1; }
	@grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*' build/cosim/albedo_ctrl_cosim_obj_dir/inputs.h | cut -d, -f2,3 \
	  | grep -qx 'in_bits,16' || { echo "cosim input port not as the netlist has it"; rm -f $@; exit 1; }

model: $(MODEL)

# the real controller around the real-number model of the analog blocks
$(MODEL): $(MODEL_SOURCES) | tools
	@rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT \
	  -Wno-ZERODLY --top-module albedo_model_tb --Mdir build/model/obj -o albedo_model $(MODEL_SOURCES) \
	  > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/albedo_model $@

# the controller through the stock OpenROAD flow into build/flow
flow: | tools
	bash flow/run.sh

logic: $(LOGIC)

# the controller's self-checking bench around the model, and its reset test in Icarus
build/logic/logic_tb: $(LOGIC_SOURCES)
	@rm -rf build/logic/obj && mkdir -p build/logic
	verilator --binary --timing --timescale 1ns/1ps -j 2 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET \
	  -Wno-ZERODLY --top-module logic_tb --Mdir build/logic/obj -o logic_tb $(LOGIC_SOURCES) \
	  > build/logic/verilator.log 2>&1 || { cat build/logic/verilator.log; exit 1; }
	cp build/logic/obj/logic_tb $@

build/logic/logic_reset.vvp: benches/logic_reset_tb.sv rtl/albedo_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s logic_reset_tb -o $@ benches/logic_reset_tb.sv rtl/albedo_ctrl.sv

lint: | tools
	verilator --lint-only -Wall --top-module albedo_ctrl rtl/albedo_ctrl.sv
	iverilog -g2012 -o /dev/null rtl/albedo_ctrl.sv

unit: deps
	$(PYTHON) -m pytest -q tests

# the tests: unit tests, then the whole sign-off
test: deps all lint unit signoff

# The drawn DAC's configuration runs beside the converter's, whose runs fill
# the cores that its DRC and LVS leave idle; its report follows. The sine
# bench's measurement runs on the project's Python.
signoff: deps all
	@PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/albedo_cdac.toml > build/albedo_cdac.signoff.log 2>&1 & \
	  cdac=$$!; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/albedo.toml; converter=$$?; \
	  wait $$cdac; drawn=$$?; \
	  cat build/albedo_cdac.signoff.log; \
	  test $$converter -eq 0 && test $$drawn -eq 0
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# main bench: the whole converter on the DC set at the typical corner. signoff
# sim returns 1 while rows of the project's own are open, so the target fails
# only when the bench gave no figures, which voids every row of its run.
bench: deps all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/albedo.toml dc --corner tt --out build/bench || true
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@grep -Eq '^dc_codes,tt,[-+0-9.eE]+,' build/bench/spec/values.csv 2>/dev/null \
	  || { echo "the dc bench gave no figures: see build/bench/spec/dc/tt/run.log"; exit 1; }

# outside CI: the short block benches at the crossings of the specification's ranges
JOBS ?= 6
CROSSING_BENCHES := sampler cmp noise startup offset cdac

crossings: deps all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
	  -j $(JOBS) --out build/crossings

# outside CI: the carry bench over 50 fixed-seed mismatch samples at tt, extracted DAC
carry-mc: deps all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/albedo.toml carry --corner tt --samples 50 \
	  -j $(JOBS) --out build/carry-mc

# outside CI: the 2 MS/s dc set at ss_cold and ff_hot, whole converter, extracted DAC
dc2m-corners: deps all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim benches/dc2m_corners.toml dc2m \
	  -j 2 --out build/dc2m-corners

clean:
	rm -rf build
