LAYOUT_DIR := build/layout
LAYOUT_BLOCKS := ea svsa pushpull pass bias clamp comp divider
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

# DRAWN BLOCKS
# Each script runs in its own folder, where Magic leaves the generated device cells, and
# writes BLOCK.gds there. Magic exits 0 after a Tcl error, so the GDS itself is the proof.
layout: $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_DIR)/$(block).gds $(LAYOUT_DIR)/$(block).spice)

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_layers.py
	@rm -rf $(LAYOUT_DIR)/$* && mkdir -p $(LAYOUT_DIR)/$*
	cd $(LAYOUT_DIR)/$* && $(MAGIC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	@test -s $(LAYOUT_DIR)/$*/$*.gds || { echo "layout: $< wrote no $*.gds (see $(LAYOUT_DIR)/$*/magic.log)" >&2; exit 1; }
	$(LOGIC_PYTHON) layout/resistor_layers.py $(LAYOUT_DIR)/$*/$*.gds
	cp $(LAYOUT_DIR)/$*/$*.gds $@

# EXTRACTED NETLISTS
# signoff extracts each block (after its LVS match), and the parallel fingers are merged so that
# the whole regulator simulates as many transistors as its schematic holds
$(LAYOUT_DIR)/%.spice: $(LAYOUT_DIR)/%.gds layout/merge_fingers.py circuits/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $* $(EXTRACT_FLAGS) > $(LAYOUT_DIR)/$*/extract.log 2>&1 \
	  || { echo "layout: signoff extract failed for $* (see $(LAYOUT_DIR)/$*/extract.log)" >&2; exit 1; }
	$(LOGIC_PYTHON) layout/merge_fingers.py build/extracted/$*.spice $(MERGE_FLAGS) > $@.tmp
	mv $@.tmp $@

# The divider's wiring capacitors are folded to gnd, a coupling counted at both of its ends: its
# string couplings made every whole-regulator run 1.7 times slower as couplings. Its configuration
# signs off on this netlist, so Magic's own is extracted with no netlist named.
$(LAYOUT_DIR)/divider.spice: EXTRACT_FLAGS := -D netlist=
$(LAYOUT_DIR)/divider.spice: MERGE_FLAGS := --lump-to gnd

# The pass device is extracted twice: with resistance for its lumped pin-to-finger resistors, and
# with capacitance alone for the fingers to merge. A pattern rule's recipe is taken over by this one.
$(LAYOUT_DIR)/pass.spice: $(LAYOUT_DIR)/pass.gds layout/merge_fingers.py layout/pass_lumped.py circuits/pass.spice signoff/pass.toml
	$(SIGNOFF) extract signoff/pass.toml pass > $(LAYOUT_DIR)/pass/extract.log 2>&1 \
	  || { echo "layout: signoff extract failed for pass (see $(LAYOUT_DIR)/pass/extract.log)" >&2; exit 1; }
	$(SIGNOFF) extract signoff/pass.toml pass -D parasitics=c --out build/signoff/pass.extract.c \
	  --to $(LAYOUT_DIR)/pass/c > $(LAYOUT_DIR)/pass/extract_c.log 2>&1 \
	  || { echo "layout: signoff extract -D parasitics=c failed for pass (see $(LAYOUT_DIR)/pass/extract_c.log)" >&2; exit 1; }
	$(LOGIC_PYTHON) layout/merge_fingers.py $(LAYOUT_DIR)/pass/c/pass.spice > $(LAYOUT_DIR)/pass/merged.spice
	$(LOGIC_PYTHON) layout/pass_lumped.py build/extracted/pass.spice $(LAYOUT_DIR)/pass/merged.spice > $@.tmp
	mv $@.tmp $@

# TOP CELL
# The macro places the block GDS files and the register's routed GDS (make netlist copies it
# out of the flow's build) as they are, and writes its LEF abstract in the same run, whose pins
# must be the subcircuit's ports with vin, vout and vaux as power and gnd as ground.
# The top cell as drawn predates en, the mode blocks and the register's reload, so make layout
# leaves it out until it is redrawn with them; these rules stay for that redraw.
REGISTER_GDS := build/trim_reg/trim_reg.gds

$(LAYOUT_DIR)/picorail.lef: $(LAYOUT_DIR)/picorail.gds

$(LAYOUT_DIR)/picorail.gds: layout/picorail.tcl layout/draw.tcl layout/lef_pins.py circuits/picorail.spice $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_DIR)/$(block).gds) $(REGISTER_GDS)
	@rm -rf $(LAYOUT_DIR)/picorail && mkdir -p $(LAYOUT_DIR)/picorail
	cd $(LAYOUT_DIR)/picorail && $(MAGIC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	@test -s $(LAYOUT_DIR)/picorail/picorail.gds -a -s $(LAYOUT_DIR)/picorail/picorail.lef \
	  || { echo "layout: $< wrote no picorail.gds and .lef (see $(LAYOUT_DIR)/picorail/magic.log)" >&2; exit 1; }
	$(LOGIC_PYTHON) layout/lef_pins.py $(LAYOUT_DIR)/picorail/picorail.lef circuits/picorail.spice > $(LAYOUT_DIR)/picorail/lef_pins.txt
	cp $(LAYOUT_DIR)/picorail/picorail.lef $(LAYOUT_DIR)/picorail.lef
	cp $(LAYOUT_DIR)/picorail/picorail.gds $@

# The macro's own netlist: Magic's flat capacitance extraction of the whole macro (no netlist of
# ours named), its parallel fingers merged, and the pass device's lumped pin-to-finger resistors
# from that block's resistance extraction, which the pass rule leaves in build/extracted/pass.spice.
$(LAYOUT_DIR)/picorail.spice: $(LAYOUT_DIR)/picorail.gds $(LAYOUT_DIR)/pass.spice layout/merge_fingers.py layout/pass_lumped.py circuits/picorail.spice signoff/macro.toml $(LOGIC_NETLIST_DIR)/trim_reg.spice
	$(SIGNOFF) extract signoff/macro.toml picorail -D netlist= > $(LAYOUT_DIR)/picorail/extract.log 2>&1 \
	  || { echo "layout: signoff extract failed for picorail (see $(LAYOUT_DIR)/picorail/extract.log)" >&2; exit 1; }
	$(LOGIC_PYTHON) layout/merge_fingers.py build/extracted/picorail.spice > $(LAYOUT_DIR)/picorail/merged.spice
	$(LOGIC_PYTHON) layout/pass_lumped.py build/extracted/pass.spice $(LAYOUT_DIR)/picorail/merged.spice > $@.tmp
	mv $@.tmp $@

# WIRES BETWEEN BLOCKS
# the wiring capacitance that the top cell adds to each net between blocks, which
# circuits/picorail.spice loads on the nets of XDUT in the whole-regulator benches
TOP_WIRE_NETS := gate fb sv svf ibn_sv ibn_pp ibn_sf ibn_pk
.PHONY: top-wires
top-wires: $(LAYOUT_DIR)/picorail.spice
	$(LOGIC_PYTHON) layout/top_wires.py $(LAYOUT_DIR)/picorail.spice circuits/picorail.spice $(LAYOUT_DIR) $(TOP_WIRE_NETS)

# OWN RULES
# LU.b and the wide-metal spacing rules, measured on the drawn blocks as they are now
.PHONY: layout-rules layout-plots
layout-rules: layout
	$(LOGIC_PYTHON) layout/rules.py $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_DIR)/$(block).gds)

# PLOTS
# the small pictures of the drawn blocks in doc/
layout-plots: layout
	$(foreach block,$(LAYOUT_BLOCKS),$(LOGIC_PYTHON) layout/plot.py $(LAYOUT_DIR)/$(block).gds doc/layout_$(block).png &&) true
