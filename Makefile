RTL := rtl/whinchat_ctrl.sv rtl/whinchat_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/whinchat_cosim.so
PYTHON ?= python3
export PDK_ROOT
CORNER ?= tt
LAYOUT_DIR := build/layout
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all lint cosim layout picture test record logic flow sizing trim-reach spectrum power-sweep figures datasheet clean

all: lint cosim layout

lint:
	verilator --lint-only -Wall --top-module whinchat_cosim $(RTL)

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v source it is given. With only
# .sv sources it writes .so and _obj_dir, so the library is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module whinchat_cosim $(abspath $(RTL))
	mv $(COSIM_DIR)/.so $@

layout: $(LAYOUT_DIR)/cdac_array.gds $(LAYOUT_DIR)/sampling_switch.gds $(LAYOUT_DIR)/comparator.gds

# Magic exits 0 when it cannot load the tech file, so the GDS files are removed first and looked for after.
$(LAYOUT_DIR)/cdac_array.gds: layout/cdac.tcl
	rm -f $(LAYOUT_DIR)/cdac_array.gds $(LAYOUT_DIR)/dac_drivers.gds
	mkdir -p $(LAYOUT_DIR)
	$(MAGIC) layout/cdac.tcl </dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	test -s $(LAYOUT_DIR)/cdac_array.gds
	test -s $(LAYOUT_DIR)/dac_drivers.gds

$(LAYOUT_DIR)/%.gds: layout/%.tcl
	rm -f $@
	mkdir -p $(LAYOUT_DIR)
	$(MAGIC) $< </dev/null > build/layout_$*.log 2>&1 || (tail -20 build/layout_$*.log; false)
	test -s $@

# The four leaves placed as in the core's floorplan, with the estimated loads of the core's own wires. The
# picture is committed, so it is remade by hand after the drawing changes.
picture: layout
	$(KLAYOUT_PYTHON) layout/floorplan.py $(LAYOUT_DIR) doc/core_layout.png > build/floorplan.txt
	cat build/floorplan.txt

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

record: $(COSIM_LIB)
	signoff sim signoff/whinchat.toml record --corner $(CORNER)

logic:
	PYTHONPATH=. $(PYTHON) benches/logic/run.py

# The control through the stock OpenROAD flow into build/flow, with its figures.
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py

# Cp and Cx come from the drawn array's C-only extraction.
sizing: layout
	signoff extract signoff/cdac.toml cdac_array
	$(PYTHON) -m whinchat.sizing --extracted build/extracted/cdac_array.spice

# Design review R8: the array redrawn in a copy with Cb altered for gamma of about 0.96 (57 units) and 1.04
# (63 units) at code 8 at tt, then the gamma bench with the model's trim choice at three corners. The results
# are recorded in the datasheet.
TRIM_REACH_UNITS := 57 63
TRIM_REACH_CORNERS := tt,ss_cold,ff_hot
TRIM_REACH_DIR := build/trim_reach

trim-reach:
	rm -rf $(TRIM_REACH_DIR)
	set -e; for units in $(TRIM_REACH_UNITS); do \
	  copy=$(TRIM_REACH_DIR)/bridge_$$units; \
	  mkdir -p $$copy; \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $$copy; \
	  sed -i "s/^set bridge_units [0-9]*/set bridge_units $$units/" $$copy/layout/cdac.tcl; \
	  grep -q "^set bridge_units $$units " $$copy/layout/cdac.tcl; \
	  $(MAKE) -C $$copy layout; \
	  commit=$$($(PYTHON) -c "from whinchat import figures; print(figures.commit_of())"); \
	  (cd $$copy && signoff sim signoff/whinchat.toml gamma --corner $(TRIM_REACH_CORNERS) --samples 0 -j $(JOBS)) \
	    | tee $(TRIM_REACH_DIR)/bridge_$$units.log; \
	  echo "$$commit" > $$copy/build/signoff/whinchat.sim.gamma/commit.txt; \
	done

# The converter on transistors at tt, longer than CI: 128 samples of a coherent tone as eight chunks of 16 from a
# reset, and the power at 17 static levels, each run side by side. Their results are recorded in the datasheet,
# with the commit that each run started on (signoff sim empties its folder, so it is written beside it first).
JOBS ?= 8
CHUNKS := 0,1,2,3,4,5,6,7
LEVELS := $(shell $(PYTHON) -c "from whinchat import sweeps; print(','.join(map(str, sweeps.LEVELS_V)))")

spectrum: cosim layout
	$(PYTHON) -c "from whinchat import figures; print(figures.commit_of())" > build/spectrum_commit.txt
	signoff sim signoff/whinchat.toml spectrum --corner tt --at chunk=$(CHUNKS) -j $(JOBS) --out build/spectrum
	mv build/spectrum_commit.txt build/spectrum/commit.txt
	$(PYTHON) -m whinchat.sweeps spectrum build/spectrum

power-sweep: cosim layout
	$(PYTHON) -c "from whinchat import figures; print(figures.commit_of())" > build/power_sweep_commit.txt
	signoff sim signoff/whinchat.toml power_sweep --corner tt --at level=$(LEVELS) -j $(JOBS) --out build/power_sweep
	mv build/power_sweep_commit.txt build/power_sweep/commit.txt
	$(PYTHON) -m whinchat.sweeps power_sweep build/power_sweep

# The figures of the last sign-off run of each configuration and of the trim-reach sweep, kept in
# doc/figures.csv, and the datasheet and its plots written from them by the error model.
FIGURE_SOURCES := whinchat=build/signoff/whinchat cdac=build/signoff/cdac crossings=build/signoff/crossings \
	frontend=build/signoff/frontend spectrum=build/spectrum power_sweep=build/power_sweep floorplan=build/floorplan.txt \
	$(foreach units,$(TRIM_REACH_UNITS),trim_reach_$(units)=$(TRIM_REACH_DIR)/bridge_$(units)/build/signoff/whinchat.sim.gamma)

figures:
	$(PYTHON) -m whinchat.figures --output doc/figures.csv $(FIGURE_SOURCES)

datasheet:
	$(PYTHON) -m whinchat.datasheet --figures doc/figures.csv --output doc/datasheet.md

clean:
	rm -rf build
