RTL := rtl/whinchat_ctrl.sv rtl/whinchat_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/whinchat_cosim.so
PYTHON ?= python3
CORNER ?= tt
LAYOUT_DIR := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim test record sizing drivers_layout clean

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v source it is given. With only
# .sv sources it writes .so and _obj_dir, so the library is renamed here.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module whinchat_cosim $(abspath $(RTL))
	mv $(COSIM_DIR)/.so $@

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

record: $(COSIM_LIB)
	signoff sim signoff/whinchat.toml record --corner $(CORNER)

sizing:
	$(PYTHON) -m whinchat.sizing

drivers_layout: $(LAYOUT_DIR)/dac_drivers.gds

$(LAYOUT_DIR)/dac_drivers.gds: layout/cdac_drivers.tcl layout/drivers_main.tcl
	rm -f $@
	$(MAGIC) layout/drivers_main.tcl < /dev/null
	test -s $@

clean:
	rm -rf build
