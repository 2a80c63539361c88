PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIG := signoff/illas.toml
CONFIGS := signoff/illas.toml signoff/comparator.toml
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic typ test unit signoff lock corners mc core model bank cal datasheet clean

all: logic

# calibration logic mapped to sg13g2_stdcell, and the same netlist for d_cosim in the benches
logic: build/cal_fsm.vvp build/cal_fsm_step.vvp

build/cal_fsm.v: rtl/cal_fsm.sv flow/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c flow/synth.tcl

# the kit's cell models carry specify blocks that Icarus does not support; they only warn
build/cal_fsm.vvp: build/cal_fsm.v tb/cal_fsm_cosim.sv
	iverilog -g2012 -o $@ -s cal_fsm_cosim tb/cal_fsm_cosim.sv build/cal_fsm.v \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/cosim.log

# the offset bench's own wrapper, which moves both codes by 4 after calibration
build/cal_fsm_step.vvp: build/cal_fsm.v tb/cal_fsm_step.sv tb/cal_fsm_cosim.sv
	iverilog -g2012 -o $@ -s cal_fsm_step tb/cal_fsm_step.sv tb/cal_fsm_cosim.sv build/cal_fsm.v \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/cosim_step.log

# the whole monitor at 27 C and 2.6 V
typ: logic
	signoff sim $(CONFIG) system --corner tt

unit:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

signoff: logic
	@echo "pending rows:"; sed 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: logic unit signoff

corners mc core model bank cal datasheet:
	@echo "make $@: not built yet; its rows stand in signoff/pending" >&2
	@exit 2

clean:
	rm -rf build
