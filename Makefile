RTL := rtl/tally_controller.sv
COSIM_WRAPPER := rtl/tally_cosim.v
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/tally_cosim.so
COSIM_PORTS := $(COSIM_DIR)/tally_cosim_obj_dir/outputs.h
LOGIC_DIR := build/logic
GDS_DIR := build/gds
DRAWN := tally_input tally_integrator tally_comparator tally_oneshot
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONTROLLER_BENCH := tb/tick_source.sv tb/tally_controller_tb.sv
RESET_BENCH := tb/tally_reset_tb.sv
MODEL_DIR := build/model
MODEL := model/tally_analog.sv
IVERILOG := iverilog -g2012 -Wall
VVP := vvp -n
NGSPICE := ngspice

.PHONY: all setup test signoff cosim logic model sweep layout extracted picture clean

all: signoff

setup:
	python3 -m pip install --quiet --no-cache-dir numpy==2.4.6 pytest==8.4.2 klayout==0.30.12

test: setup cosim
	python3 -m pytest -q tests
	$(MAKE) -s logic

signoff: setup cosim model extracted
	signoff run signoff/tally.toml

clean:
	rm -rf build

cosim: $(COSIM_LIB)

# decks list count before the other lines, which holds only while the
# generated port table keeps the declaration order of the wrapper
$(COSIM_LIB): $(COSIM_WRAPPER) $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen $(abspath $(COSIM_WRAPPER)) $(abspath $(RTL)) > vlnggen.log 2>&1 || true
	test -f $(COSIM_LIB) || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	grep -A1 -x 'VL_DATA(,out_count,17,0)' $(COSIM_PORTS) | tail -n 1 | grep -qx 'VL_DATA(,out_lines,18,0)' \
	  || { echo "unexpected output port order in $(COSIM_PORTS)"; rm -f $(COSIM_LIB); exit 1; }

model: $(MODEL_DIR)/held.vvp $(MODEL_DIR)/channel.vvp

$(MODEL_DIR)/held.vvp: $(MODEL) model/held_bench.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -o $@ $^

$(MODEL_DIR)/channel.vvp: $(RTL) $(MODEL) model/tally_model.sv model/channel_bench.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -o $@ $^

# the 20 ms sweep runs the model bench at each corner through signoff, then the model alone at each
# current; doc/sweep.csv and doc/sweep.png are committed, and a failed dwell is kept in the table
JOBS ?= 2
sweep: setup extracted model
	python3 -m pip install --quiet --no-cache-dir matplotlib==3.11.2
	python3 -m model.sweep --jobs $(JOBS); status=$$?; python3 -m model.plot && exit $$status

# IHP's PCells need the kit's KLayout set-up and the technology name that the script sets.
# The kit's PCell library writes and deletes fixed file names in the temporary folder as it loads,
# so two KLayout runs at once (the faults' builds) break each other; each run gets a folder of its own.
KLAYOUT := TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r

# layout/rules.py checks the kit's rules that its deck, as signoff runs it, misses
layout:
	mkdir -p $(GDS_DIR)
	tmp=$$(mktemp -d) && OUT=$(GDS_DIR) $(KLAYOUT) layout/frontend.py; status=$$?; rm -rf $$tmp; exit $$status
	python3 layout/rules.py $(DRAWN:%=$(GDS_DIR)/%.gds)

# Magic extracts each finger as a device of its own; the benches simulate the fingers joined
extracted: layout
	signoff extract -D merged= signoff/tally.toml $(DRAWN)
	mkdir -p build/merged
	for cell in $(DRAWN); do python3 layout/parallel.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# doc/frontend_layout.png is committed; this target remakes it from the drawn blocks
picture: layout
	tmp=$$(mktemp -d) && $(KLAYOUT) layout/picture.py; status=$$?; rm -rf $$tmp; exit $$status

logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/controller.vvp $(RTL) $(CONTROLLER_BENCH)
	$(IVERILOG) -o $(LOGIC_DIR)/reset.vvp $(RTL) $(RESET_BENCH)
	$(VVP) $(LOGIC_DIR)/controller.vvp > $(LOGIC_DIR)/controller.log || { cat $(LOGIC_DIR)/controller.log; exit 1; }
	$(VVP) $(LOGIC_DIR)/reset.vvp > $(LOGIC_DIR)/reset.log || { cat $(LOGIC_DIR)/reset.log; exit 1; }
	grep -v 'finish called' $(LOGIC_DIR)/controller.log
	grep -q '^failures = ' $(LOGIC_DIR)/controller.log
	grep '^unknown_outputs = ' $(LOGIC_DIR)/reset.log
