# kelmo

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN = cells/ota/design.toml

.PHONY: all deps netlist layout signoff tables size gp1-report pelgrom-report test clean

all: deps tables size netlist layout signoff

# Install what is missing
deps:
	@$(PYTHON) -c "import kelmo.cli, numpy, pytest, sympy" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	@for tool in ngspice magic netgen klayout signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Write the netlist and the layout parameters
netlist: deps
	$(PYTHON) -m kelmo.cli emit $(DESIGN) --netlist cells/ota/ota.spice --layout-parameters build/ota/design.tcl

layout: netlist
	magic -dnull -noconsole -rcfile $(MAGICRC) cells/ota/ota.tcl < /dev/null

signoff: netlist layout
	signoff run signoff/ota.toml

# Sweep the kit's transistors into gm/ID tables at every locked corner, and the passives at every corner
tables: build/tables/done build/tables/passives.toml

build/tables/done: kelmo/sweep.py kelmo/corners.py signoff/ota.limits.toml | deps
	$(PYTHON) -m kelmo.sweep --out build/tables
	touch $@

build/tables/passives.toml: kelmo/passives.py kelmo/corners.py signoff/ota.toml signoff/ota.limits.toml | deps
	$(PYTHON) -m kelmo.passives --out build/tables

# Size the OTA into build/ota, and check that the committed design point is the one kelmo writes
size: tables
	$(PYTHON) -m kelmo.cli size cells/ota/sizing.toml --design build/ota/design.toml --prediction build/ota/prediction.csv
	cmp build/ota/design.toml $(DESIGN)

# Fit the output conductance's power law and write its report
gp1-report: tables
	$(PYTHON) -m kelmo.gp1 --tables build/tables --report doc/gp1.rst

# Fit the Pelgrom coefficients from the kit's mismatch models and write their report
pelgrom-report: deps
	$(PYTHON) -m kelmo.mismatch --out build/mismatch --report doc/pelgrom.rst

test: deps tables
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
