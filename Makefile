PYTHON ?= python3
BUILD := build
CELLS := tcam_nand_pair tcam_nand_pair_2x2 tcam_nor_cell tcam_nor_cell_2x2 tcam_nor_replica tcam_nor_replica_idle \
         tcam_precharge tcam_precharge_replica tcam_nor_sense tcam_starter tcam_repeater tcam_partial_match \
         tcam_main_match tcam_nand_row6 tcam_nand_row8 tcam_nand_replica tcam_nand_replica_row6 tcam_nand_replica_row8 \
         tcam_logic_inv tcam_logic_inv_2x2 tcam_logic_nand2 tcam_logic_nand2_2x2 tcam_logic_nor2 tcam_logic_nor2_2x2 \
         tcam_logic_latch tcam_logic_latch_2x2 tcam_logic_dff tcam_logic_dff_2x2 tcam_logic_delay tcam_logic_delay_2x2 \
         tcam_logic_pulse tcam_logic_pulse_2x2 tcam_strobe tcam_strobe_2x2 tcam_bank_enable tcam_bank_enable_2x2 \
         tcam_sl_driver tcam_sl_driver_2x2 tcam_sl_column tcam_bitline_nand tcam_bitline_nor \
         tcam_bitline_nand_x2 tcam_bitline_nor_x2 \
         tcam_wl_driver tcam_wl_driver_r0 tcam_wl_driver_r1 tcam_wl_driver_r2 tcam_wl_driver_r3 \
         tcam_wl_driver_nor tcam_row_decoder tcam_wl_driver_x4 \
         tcam_bitline_replica_nand tcam_bitline_replica_nor tcam_bitline_nand_rx tcam_bitline_nor_rx \
         tcam_wl_driver_nor_r0 tcam_nand_column tcam_nor_column
LOGIC := tcam_logic_inv tcam_logic_nand2 tcam_logic_nor2 tcam_logic_latch tcam_logic_dff tcam_logic_delay \
         tcam_logic_pulse
LOGIC += $(addsuffix _2x2,$(LOGIC)) tcam_strobe tcam_bank_enable
SCHEMATICS := $(CELLS) $(filter-out $(CELLS),$(LOGIC))

XSCHEM_TCL := set lvs_netlist 1; set top_is_subckt 1; set undo_type memory

.PHONY: all install layout schematics test clean

all: install layout schematics

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@mkdir -p $(BUILD) && touch $@

layout:
	$(PYTHON) -m pipit_tcam.build --build $(BUILD) $(CELLS)

# xschem exits 0 when a kit symbol is missing, so its messages and the netlist are checked too
schematics:
	@mkdir -p $(BUILD)/xschem $(BUILD)/xschem-home/.xschem
	@for cell in $(SCHEMATICS); do \
	  HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x -r --rcfile xschem/xschemrc \
	    --tcl '$(XSCHEM_TCL)' -o $(BUILD)/xschem xschem/$$cell.sch > $(BUILD)/xschem/$$cell.out 2>&1 \
	    || { cat $(BUILD)/xschem/$$cell.out; echo "xschem failed on $$cell"; exit 1; }; \
	  if grep -q "Symbol not found\|Error" $(BUILD)/xschem/$$cell.out || grep -q "IS MISSING" $(BUILD)/xschem/$$cell.spice \
	     || ! grep -qi "^\.subckt $$cell " $(BUILD)/xschem/$$cell.spice; then \
	    cat $(BUILD)/xschem/$$cell.out; echo "bad netlist for $$cell"; exit 1; fi; \
	  echo "$$cell: $(BUILD)/xschem/$$cell.spice"; \
	done

test: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
