PDK_ROOT ?= /opt/pdk
PYTHON ?= .venv/bin/python
ISOQUART ?= .venv/bin/isoquart
CELLS = input_combiner output_combiner
BANDGAP = bandgap_core bandgap_amp bandgap_startup
LOOP = servo bias multiplier
NETLISTS = $(CELLS) multiplier_core replica $(BANDGAP) bandgap $(LOOP)
BUILD = build

export PDK_ROOT

.PHONY: all pdk venv fits fits-check tables tables-check sizes sizes-check bandgap-check docs pictures \
	pictures-schematics pictures-layouts pictures-k pictures-bandgap netlists layout schematics test signoff clean \
	offset-spread levers

all: netlists layout tables

# KIT
pdk:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { \
	    echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A kit; set PDK_ROOT to the folder that holds sky130A,"; \
	    echo "for example: make PDK_ROOT=/opt/pdk"; exit 1; }

# TOOL
venv: $(ISOQUART)

$(ISOQUART): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test,plots]'
	@touch $@

# FITS
# the whole set is rebuilt outside CI; CI reruns the typical corner at 27 C and compares
JOBS ?= $(shell nproc)

fits: $(ISOQUART) | pdk
	$(ISOQUART) fit --jobs $(JOBS) --runs $(BUILD)/fits --out design/fits --table-runs $(BUILD)/table-runs \
	    --tables $(TABLES)

fits-check: $(ISOQUART) | pdk
	$(ISOQUART) fit --typical --temp 27 --jobs $(JOBS) --runs $(BUILD)/fits-check --out design/fits --compare

# DRAIN-CURRENT TABLES
# built here and never committed; CI reruns nfet_01v8 at tt and 27 C and compares
TABLES = $(BUILD)/tables

tables: $(TABLES)/index.json

$(TABLES)/index.json: $(ISOQUART) src/isoquart/fit/tables.py | pdk
	$(ISOQUART) fit --tables-only --jobs $(JOBS) --table-runs $(BUILD)/table-runs --tables $(TABLES)

tables-check: tables
	$(ISOQUART) fit --tables-only --typical --temp 27 --device nfet_01v8 --jobs $(JOBS) \
	    --table-runs $(BUILD)/tables-check --tables $(TABLES) --compare

# SIZING
# the search takes a quarter of an hour (doc/sizing.rst), so CI checks the committed sizes over the grid instead;
# it refines from the sizes written before as well as from its start grid
sizes: $(ISOQUART) tables
	$(ISOQUART) size --jobs $(JOBS) --start design/sizes.toml --rst doc/sizing_search.rst
	$(ISOQUART) schematic

sizes-check: $(ISOQUART) tables
	$(ISOQUART) predict --grid --check > $(BUILD)/predict_grid.txt || { tail -1 $(BUILD)/predict_grid.txt; exit 1; }
	@tail -1 $(BUILD)/predict_grid.txt

# BANDGAP
# the tool's headroom over the grid, and the start-up with the amplifier's 3 sigma offset at the cold corners
bandgap-check: $(ISOQUART) $(BUILD)/netlist/bandgap.spice
	$(ISOQUART) predict --bandgap --grid > $(BUILD)/bandgap_grid.txt || { tail -1 $(BUILD)/bandgap_grid.txt; exit 1; }
	@tail -1 $(BUILD)/bandgap_grid.txt
	$(ISOQUART) bandgap-check --offset-only --runs $(BUILD)/bandgap-offset --jobs $(JOBS) > $(BUILD)/bandgap_offset.txt \
	    || { tail -1 $(BUILD)/bandgap_offset.txt; exit 1; }
	@tail -1 $(BUILD)/bandgap_offset.txt

# OFFSET OVER THE FULL-SCALE OUTPUT
# The tool's offset by device group against mismatch samples at tt and ff_cold_high, then all mismatch at the
# corners of the offset fraction row. Every table is written before a miss fails the target.
OFFSET_CORNERS = tt ff_cold_high

offset-spread: $(ISOQUART) $(BUILD)/netlist/multiplier_core.spice tables
	@status=0; \
	for corner in $(OFFSET_CORNERS); do \
	    $(ISOQUART) offset-spread --corner $$corner --samples 40 --runs $(BUILD)/offset-spread --jobs 3 \
	        --rst doc/offset_spread_$$corner.rst > $(BUILD)/offset_spread_$$corner.txt || status=1; \
	done; \
	$(ISOQUART) offset-spread --corners --samples 40 --runs $(BUILD)/offset-spread --jobs 3 \
	    --rst doc/offset_corners.rst > $(BUILD)/offset_corners.txt || status=1; \
	exit $$status

# SCHEMATICS
schematics: $(ISOQUART) design/sizes.toml design/bandgap.toml design/servo.toml
	$(ISOQUART) schematic

# NETLISTS
# xschem exits with no netlist when HOME has no .xschem, so it is made first
netlists: schematics $(NETLISTS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/multiplier_core.spice: xschem/input_combiner.sch xschem/output_combiner.sch
$(BUILD)/netlist/bandgap.spice: $(BANDGAP:%=xschem/%.sch) $(BANDGAP:%=xschem/%.sym)
BIAS_SHEETS = $(BANDGAP) bandgap servo
MULTIPLIER_SHEETS = $(BIAS_SHEETS) bias $(CELLS) multiplier_core replica
$(BUILD)/netlist/bias.spice: $(BIAS_SHEETS:%=xschem/%.sch) $(BIAS_SHEETS:%=xschem/%.sym)
$(BUILD)/netlist/multiplier.spice: $(MULTIPLIER_SHEETS:%=xschem/%.sch) $(MULTIPLIER_SHEETS:%=xschem/%.sym)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym design/sizes.toml | pdk
	@mkdir -p $(HOME)/.xschem $(BUILD)/netlist
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(BUILD)/netlist -N $*.spice $< > $(BUILD)/netlist/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# LAYOUT
BANDGAP_LAYOUT = layout/bandgap.tcl layout/bandgap_groups.tcl layout/bandgap_route.tcl layout/combiner.tcl

layout: $(CELLS:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/bandgap.gds

$(BUILD)/layout/sizes.tcl: $(ISOQUART) design/sizes.toml
	$(ISOQUART) export-sizes --tcl $@

$(BUILD)/layout/%.gds: layout/%.tcl layout/combiner.tcl $(BUILD)/layout/sizes.tcl | pdk
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/$*.tcl < /dev/null > $*.magic.log 2>&1 || { tail -1 $*.magic.log; exit 1; }
	@test -s $@ || { echo "no layout in $@, see $(BUILD)/layout/$*.magic.log"; exit 1; }

# the bandgap reads its sizes from design/bandgap.toml itself
$(BUILD)/layout/bandgap.gds: $(BANDGAP_LAYOUT) design/bandgap.toml | pdk
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/bandgap.tcl < /dev/null > bandgap.magic.log 2>&1 || { tail -1 bandgap.magic.log; exit 1; }
	@test -s $@ || { echo "no layout in $@, see $(BUILD)/layout/bandgap.magic.log"; exit 1; }

# PICTURES OF THE NOTES
# xschem writes SVG without an X display, and rsvg-convert (Debian's librsvg2-bin) turns it into PNG.
# The layouts are read by the klayout module of $(PYTHON_EXE), run in its own process.
SHEETS = multiplier_core input_combiner output_combiner bandgap $(BANDGAP) $(LOOP)
PICTURES = doc/pictures

pictures: pictures-schematics pictures-layouts pictures-k pictures-bandgap

pictures-schematics: $(ISOQUART) | pdk
	@mkdir -p $(HOME)/.xschem
	$(ISOQUART) plot schematic --out $(PICTURES) $(SHEETS:%=xschem/%.sch)

pictures-layouts: $(ISOQUART) layout
	$(ISOQUART) plot layout --out $(PICTURES) $(CELLS:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/bandgap.gds

pictures-k: $(ISOQUART) $(BUILD)/netlist/multiplier_core.spice tables
	$(ISOQUART) plot k --netlist $(BUILD)/netlist/multiplier_core.spice --runs $(BUILD)/plot-k --jobs 3 \
	    --out $(PICTURES)/k_vcm.png

pictures-bandgap: $(ISOQUART) $(BUILD)/netlist/bandgap.spice
	$(ISOQUART) plot bandgap --netlist $(BUILD)/netlist/bandgap.spice --runs $(BUILD)/plot-bandgap --jobs 3 \
	    --out $(PICTURES)/bandgap_vr.png

# GENERATED TABLES AND PICTURES OF THE NOTES
docs: pictures $(ISOQUART) $(BUILD)/netlist/multiplier_core.spice $(BUILD)/netlist/replica.spice \
	$(BUILD)/netlist/bandgap.spice $(BUILD)/netlist/multiplier.spice tables
	$(ISOQUART) fit-report --out doc/fit_tables.rst
	$(ISOQUART) k-check --peak --netlist $(BUILD)/netlist/multiplier_core.spice --runs $(BUILD)/k-check-peak \
	    --rst doc/k_check_peak.rst --write design/peak_error.toml
	$(ISOQUART) predict --grid --rst doc/predict_grid.rst > $(BUILD)/predict_grid.txt
	$(ISOQUART) k-check --margins --netlist $(BUILD)/netlist/multiplier_core.spice --runs $(BUILD)/k-margins \
	    --rst doc/sizing_check.rst
	$(ISOQUART) k-check --replica --netlist $(BUILD)/netlist/multiplier_core.spice \
	    --replica-netlist $(BUILD)/netlist/replica.spice --runs $(BUILD)/k-replica --rst doc/replica_check.rst
	$(ISOQUART) k-check --netlist $(BUILD)/netlist/multiplier_core.spice --runs $(BUILD)/k-check --rst doc/k_check.rst
	$(ISOQUART) k-check --netlist $(BUILD)/netlist/multiplier_core.spice --runs $(BUILD)/k-check-between \
	    --temp -20 --temp 76 --rst doc/k_check_between.rst
	$(ISOQUART) bandgap-check --runs $(BUILD)/bandgap-check --samples 40 --rst doc/bandgap_check.rst > $(BUILD)/bandgap_check.txt
	$(ISOQUART) bandgap-spread --corner tt --runs $(BUILD)/bandgap-spread --rst doc/bandgap_spread_tt.rst \
	    > $(BUILD)/bandgap_spread_tt.txt
	$(ISOQUART) bandgap-spread --corner ss_hot_low --group every --runs $(BUILD)/bandgap-spread \
	    --rst doc/bandgap_spread_ss_hot_low.rst > $(BUILD)/bandgap_spread_ss_hot_low.txt
	$(ISOQUART) startup-check --runs $(BUILD)/startup-check --jobs 3 --rst doc/startup_check.rst \
	    > $(BUILD)/startup_check.txt || { tail -1 $(BUILD)/startup_check.txt; exit 1; }
	$(ISOQUART) k-check --sizes tests/cases/moderate_inversion.toml --netlist tests/cases/moderate_inversion_core.spice \
	    --runs $(BUILD)/k-check-moderate --rst doc/k_check_moderate.rst
	$(MAKE) offset-spread

# LEVERS OF THE DYNAMIC-RANGE STUDY
# the sizes with one device's width doubled, from design/sizes.toml
levers: $(ISOQUART) design/sizes.toml
	$(PYTHON) design/levers/widths.py

# each sizes file of design/levers gets its own copy of the schematics and a core netlist
$(BUILD)/levers/%/multiplier_core.spice: design/levers/%.toml xschem/multiplier_core.sch $(ISOQUART) | pdk
	@mkdir -p $(HOME)/.xschem
	rm -rf $(BUILD)/levers/$*/xschem && mkdir -p $(BUILD)/levers/$* && cp -r xschem $(BUILD)/levers/$*/xschem
	$(ISOQUART) schematic --sizes $< --folder $(BUILD)/levers/$*/xschem
	xschem -n -s -q -x --rcfile $(BUILD)/levers/$*/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(BUILD)/levers/$* -N multiplier_core.spice $(BUILD)/levers/$*/xschem/multiplier_core.sch \
	    > $(BUILD)/levers/$*/xschem.log 2>&1
	@grep -q '^\.subckt multiplier_core ' $@ || { echo "no .subckt multiplier_core in $@"; exit 1; }

# the tests simulate the built netlists, so a fresh clone builds them first
test: $(ISOQUART) tables netlists
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/multiplier.toml

clean:
	rm -rf $(BUILD)
