RTL := rtl/whinchat_ctrl.sv rtl/whinchat_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/whinchat_cosim.so
PYTHON ?= python3
export PDK_ROOT
CORNER ?= tt
LAYOUT_DIR := build/layout
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout picture test record sizing flow clean

all: cosim layout

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v source it is given. With only
# .sv sources it writes .so and _obj_dir, so the library is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module whinchat_cosim $(abspath $(RTL))
	mv $(COSIM_DIR)/.so $@

layout: $(LAYOUT_DIR)/cdac_array.gds

# Magic exits 0 when it cannot load the tech file, so the GDS files are removed first and looked for after.
$(LAYOUT_DIR)/cdac_array.gds: layout/cdac.tcl
	rm -f $(LAYOUT_DIR)/cdac_array.gds $(LAYOUT_DIR)/dac_drivers.gds
	mkdir -p $(LAYOUT_DIR)
	$(MAGIC) layout/cdac.tcl </dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	test -s $(LAYOUT_DIR)/cdac_array.gds
	test -s $(LAYOUT_DIR)/dac_drivers.gds

# The picture is committed, so it is remade by hand after the drawing changes.
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(LAYOUT_DIR) doc/cdac_layout.png

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

record: $(COSIM_LIB)
	signoff sim signoff/whinchat.toml record --corner $(CORNER)

# The control through the stock OpenROAD flow into build/flow, with its figures.
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py

# Cp and Cx come from the drawn array's C-only extraction.
sizing: layout
	signoff extract signoff/cdac.toml cdac_array
	$(PYTHON) -m whinchat.sizing --extracted build/extracted/cdac_array.spice

clean:
	rm -rf build
