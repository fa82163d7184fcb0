CONFIG  := signoff/giecol.toml
CORNER  ?= tt
BENCHES := $(shell python3 scripts/typical_table.py --config $(CONFIG) --benches)

.PHONY: test pytest signoff table pending layout rules pictures datasheet crossings ctrl ctrl-check $(BENCHES)

# EVERY TEST, AS CI RUNS IT
test: layout pytest rules ctrl-check signoff

pytest:
	python3 -m pytest -q tests

signoff:
	scripts/signoff_all.sh

# CONTROL LOGIC
# The stock OpenROAD flow on giecol_ctrl in build/flow, then its cell netlist for the benches
ctrl:
	python3 -m giecol.flow
	python3 scripts/ctrl_netlist.py

# The committed netlist must be what this run of the flow gives
ctrl-check:
	python3 -m giecol.flow
	python3 scripts/ctrl_netlist.py --check

# TYPICAL CHARACTERISATION AND ITS TABLE
# Every bench at tt, misses marked; fails only where a bench could not run. make table JOBS=4 SAMPLES=2
table: layout
	python3 scripts/typical_table.py --config $(CONFIG) $(if $(JOBS),-j $(JOBS)) $(if $(SAMPLES),--samples $(SAMPLES))

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER: make row CORNER=sf_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The logic bench and the flow simulate no drawn cell
$(filter-out logic flow,$(BENCHES)): layout

# DRAWN CELLS
# Magic writes the GDS, then the rppd cells get the EXTBlock layer that Magic leaves out.
DRAWN  := giecol_cmfb giecol_ota
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/wires.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Our own measure of LU.b and the wide-metal spacing, beside the kit's deck in signoff
rules: layout
	python3 -m giecol.layout_rules $(DRAWN:%=build/layout/%.gds)

# The netlist that the benches simulate: Magic's extraction with its parallel fingers
# merged, and each n-well's junction to the substrate, which Magic leaves out
build/layout/%.spice: build/layout/%.gds layout/extract.tcl layout/wells.py layout/merge.py ip/%.sp
	rm -rf build/layout/$*.ext
	mkdir -p build/layout/$*.ext
	cd build/layout/$*.ext && CELL=$* $(MAGIC) ../../../layout/extract.tcl < /dev/null > extract.log 2>&1 || { tail -n 20 extract.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/wells.py build/layout/$*.gds build/layout/$*.ext/wells.txt
	python3 layout/merge.py build/layout/$*.ext/flat.spice ip/$*.sp $* build/layout/$*.ext/wells.txt $@

pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds scripts/layout_picture.py
	$(KLAYOUT_PYTHON) scripts/layout_picture.py $< $@

# DATASHEET
# Curves and the electrical table from the last whole signoff run of signoff/giecol.toml
datasheet: pictures
	python3 scripts/datasheet.py --run build/signoff/giecol --out doc

# CROSSINGS, ONCE OUTSIDE CI
crossings:
	python3 scripts/crossings.py
