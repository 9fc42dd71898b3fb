# Inductive-coupling die-to-die data slice on ASAP7

PYTHON ?= python3
BUILD := build
SCHEMATICS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
CELLS := tx_ser4 tx_drv_unit rx_bias rx_cmp rx_samp rx_dff rx_dff_neg clk_div2 clk_quad clk_pi clk_buf clk_window
LEVELS := $(basename $(notdir $(wildcard spice/*.sp)))
NETLISTS := $(SCHEMATICS:%=$(BUILD)/netlist/%.spice) $(LEVELS:%=$(BUILD)/spice/%.sp)
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc

.PHONY: all netlists corners crossed coil budget model_tables sim test lane plots flow clean
.DELETE_ON_ERROR:

all: netlists corners coil model_tables

netlists: $(NETLISTS)

# Corner headers and ngspice start-up file for design benches
corners: $(BUILD)/corners/tt.spice
$(BUILD)/corners/tt.spice: signoff/slice.limits.toml tools/corner_header.py
	$(PYTHON) tools/corner_header.py $< $(BUILD)/corners

# Crossed corners of the block benches, outside CI
crossed: $(BUILD)/corners/ss_cold.spice
$(BUILD)/corners/ss_cold.spice: benches/crossed_corners.toml tools/corner_header.py
	$(PYTHON) tools/corner_header.py $< $(BUILD)/corners

# Run one design bench: make sim DECK=benches/tb_rx_cmp.sp
NGSPICE := SPICE_USERINIT_DIR=$(abspath $(BUILD)/corners) ngspice -b
sim: all
	$(NGSPICE) $(DECK)

# Leaf cells from xschem, with wire loads added
$(BUILD)/netlist/%.spice: xschem/cells/%.sch $(wildcard xschem/devices/*.sym) tools/wire_load.py
	@mkdir -p $(BUILD)/xschem $(BUILD)/netlist "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@test -s $(BUILD)/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) tools/wire_load.py $(BUILD)/xschem/$*.spice $@

# Hand-written levels above the leaf cells
$(BUILD)/spice/%.sp: spice/%.sp tools/wire_load.py
	@mkdir -p $(BUILD)/spice
	$(PYTHON) tools/wire_load.py $< $@

# Coil tables, and the link budget with its plot (both committed in doc/)
coil: $(BUILD)/coil/done
$(BUILD)/coil/done: model/coil.py
	$(PYTHON) model/coil.py tables -o $(BUILD)/coil
	for distance in 15 28 43 59; do \
	  $(PYTHON) model/coil.py netlist --distance-um $$distance --coils D1,D2,D3,CK -o $(BUILD)/coil/row_$${distance}um.sp || exit 1; \
	done
	@touch $@
# The budget characterises the blocks at tt, ss and ff, and takes each corner's worst trimmed residual from the
# offset bench of the last sign-off run (OFFSET_RUN)
BUDGET_DIR := $(BUILD)/budget
OFFSET_RUN := build/signoff/slice/spec/offset
budget: netlists corners
	@mkdir -p $(BUDGET_DIR)
	cat $(CELLS:%=$(BUILD)/netlist/%.spice) > $(BUDGET_DIR)/cells.spice
	for corner in tt ss ff; do \
	  SPICE_USERINIT_DIR=$(abspath $(BUILD)/corners) SIGNOFF_HEADER=$(abspath $(BUILD)/corners)/$$corner.spice \
	  SIGNOFF_NETLIST=$(abspath $(BUDGET_DIR)/cells.spice) SIGNOFF_DIR=$(abspath $(BUDGET_DIR))/char_$$corner \
	  SIGNOFF_CORNER=$$corner $(PYTHON) -m model.characterise || exit 1; \
	done
	$(PYTHON) model/link_budget.py --tables '$(BUDGET_DIR)/char_{corner}/tables' --corners tt,ss,ff \
	  --offset tt=$(OFFSET_RUN) --offset ss=$(OFFSET_RUN) --offset ff=$(OFFSET_RUN) \
	  -o doc/link_budget.rst --plot doc/coil_coupling.png

# Include file of the real-number model for the smoke test, from the test tables that the characterisation
# wrote at tt (the model and lane benches write theirs from the tables of their own run)
MODEL_TEST_TABLES := tests/cases/char_tables_tt
MODEL_TABLES := $(BUILD)/model/sv/tables_tt.svh
model_tables: $(MODEL_TABLES)
$(BUILD)/model/sv/tables_tt.svh: $(wildcard $(MODEL_TEST_TABLES)/*.json) model/sv_tables.py model/coil.py \
		model/link_budget.py model/levels.py lane/clock_path.py
	$(PYTHON) model/sv_tables.py --corner tt --tables $(MODEL_TEST_TABLES) -o $@

# Project tests: build everything, lint the logic, run its testbenches and the model's smoke test on every core,
# each target's output kept together, then the unit tests
JOBS ?= $(shell nproc)
test:
	$(MAKE) -j$(JOBS) --output-sync=target all lint rtl-test model-test
	$(PYTHON) -m pytest -q tests

# The lane at the typical corner, 43 um, two aggressors, 8 Gb/s, on the codes that the logic finds on the model
# after the blocks are characterised at the corner
LANE_DIR := $(BUILD)/lane/tt
lane: netlists corners
	@mkdir -p $(LANE_DIR)
	cat $(CELLS:%=$(BUILD)/netlist/%.spice) > $(LANE_DIR)/cells.spice
	SPICE_USERINIT_DIR=$(abspath $(BUILD)/corners) SIGNOFF_HEADER=$(abspath $(BUILD)/corners/tt.spice) \
	SIGNOFF_NETLIST=$(abspath $(LANE_DIR)/cells.spice) SIGNOFF_DIR=$(abspath $(LANE_DIR)) SIGNOFF_CORNER=tt \
	SIGNOFF_VDD=0.70 SIGNOFF_TEMP=25 SIGNOFF_RES_SCALE=1.0 SIGNOFF_CAP_SCALE=1.0 SIGNOFF_COUPLING_SCALE=1.0 \
	SIGNOFF_DISTANCE_UM=43 SIGNOFF_NEIGHBOURS=2 SIGNOFF_RATE_GBPS=8 SIGNOFF_WIRE_SCALE=1.0 \
	$(PYTHON) -m lane.run

# Logic through the kit's stock OpenROAD flow, timed at the slow and fast corners after routing
flow:
	SIGNOFF_DIR=$(abspath $(BUILD))/flow $(PYTHON) benches/flow.py

# Review plots in doc/ from a sign-off run (RUN); TRACED points at trainings traced apart from that run
RUN ?= build/signoff/slice
plots:
	$(PYTHON) tools/plot_margins.py all $(RUN) -o doc $(if $(TRACED),--traced $(TRACED)) $(if $(NAME),--name "$(NAME)")

clean:
	rm -rf $(BUILD)

# Logic: Verilator lint and the Icarus unit testbenches
RTL := rtl/slice_pkg.sv $(filter-out rtl/slice_pkg.sv,$(wildcard rtl/*.sv))
RTL_BENCHES := $(basename $(notdir $(wildcard tests/rtl/tb_*.sv)))
RTL_BUILD := $(BUILD)/rtl
.PHONY: lint rtl-test model-test
.PRECIOUS: $(RTL_BUILD)/%.vvp

lint:
	verilator --lint-only -Wall -Irtl $(RTL) --top-module slice_logic
	verilator --lint-only -Wall -Irtl rtl/sync_2ff.sv rtl/tx_gearbox.sv --top-module tx_gearbox
	verilator --lint-only -Wall rtl/level_decode.sv --top-module level_decode

# The top's testbench trains the logic about thirty times, so its cases run in four parts at once
SLICE_PARTS := 0 1 2 3
RTL_LOGS := $(patsubst %,$(RTL_BUILD)/%.log,$(filter-out tb_slice_logic,$(RTL_BENCHES))) \
            $(SLICE_PARTS:%=$(RTL_BUILD)/tb_slice_logic.part%.log)
rtl-test: $(RTL_LOGS)
	@grep -H "^failures = " $^

$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s $* -o $@ $(RTL) $<

$(RTL_BUILD)/%.log: $(RTL_BUILD)/%.vvp
	vvp -n $< | tee $@.run
	@grep -q "^failures = 0$$" $@.run || { echo "$*: testbench failed"; exit 1; }
	@mv $@.run $@

$(RTL_BUILD)/tb_slice_logic.part%.log: $(RTL_BUILD)/tb_slice_logic.vvp
	vvp -n $< +parts=$(words $(SLICE_PARTS)) +part=$* | tee $@.run
	@grep -q "^failures = 0$$" $@.run || { echo "tb_slice_logic part $*: testbench failed"; exit 1; }
	@mv $@.run $@

# Real-number model: smoke testbench at the typical corner, and one training that must give the same
# verdict and codes in Icarus and Verilator
model-test: model_tables
	sh tests/model/run.sh tt $(BUILD)
	$(PYTHON) tests/model/agree.py --tables $(BUILD)/model/sv/tables_tt.svh --work $(BUILD)/model/agree
