# patleak: build the logic's gate netlist, test the measurement code and run the sign-off.

KIT       := $(PDK_ROOT)/ihp-sg13g2
LIBERTY   := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON    ?= python3
# the kit's PCells need KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS   := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout pytest signoff test timer crossed clean

all: rtl layout

# PYTHON PACKAGES
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# LOGIC
# mapped at build time to kit cells and written for ngspice, outputs first as the kit's subcircuits want
rtl: build/rtl/patleak_ctrl.spice

build/rtl/patleak_ctrl.json: rtl/patleak_ctrl.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/patleak_ctrl.sv; \
	  synth -top patleak_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  read_liberty -lib $(LIBERTY); \
	  opt_merge -share_all; opt_clean; \
	  tee -o build/rtl/cells.txt stat; \
	  write_verilog -noattr build/rtl/patleak_ctrl.v; \
	  write_json $@"

build/rtl/patleak_ctrl.spice: build/rtl/patleak_ctrl.json scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py $< $(KIT_SPICE) --top patleak_ctrl > $@.tmp
	mv $@.tmp $@

# LAYOUT
# the drawn core, read by signoff/core.toml; never committed
layout: build/layout/patleak_core.gds

build/layout/patleak_core.gds: layout/patleak_core.py spice/patleak_core.spice spice/patleak_array.spice spice/patleak_comp.spice
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/patleak_core.py --out $@

# the layout plot in doc/, written from the same script
doc/patleak_core.png: build/layout/patleak_core.gds
	$(KLAYOUT_PYTHON) layout/patleak_core.py --out build/layout/patleak_core.gds --png $@

# TESTS
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# MAIN JOB
# the timer at typical: period, retention and their ratio
timer: setup rtl layout
	signoff sim signoff/patleak.toml timer --corner tt --samples 0

# CROSSED CORNERS
# each block's shortest bench at the crossings of sweeps/crossed.toml, outside CI
CROSSED := ss_cold_high,ff_hot_low,ss_cold_rc_best,ff_hot_rc_worst,sf_cold_rc_best,sf_cold_rc_worst,fs_hot_rc_best,fs_hot_rc_worst
crossed: setup rtl layout
	signoff sim sweeps/crossed.toml comp bias_op oneshot oneshot_slow bias_level timer --corner $(CROSSED) --samples 0 --out build/crossed

clean:
	rm -rf build
