# elltank: `make` builds every view, `make test` runs the tests, `make signoff` judges them

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

TANK_DESIGN := design/tank/params.toml design/tank/spiral.spice
TANK_VIEWS := build/tank/inductor3.spice build/tank/spiral.extracted.spice
TANK_GDS := build/tank/spiral.gds
VCO_DESIGN := design/vco/params.toml design/vco/vco_core.spice design/vco/vco.spice design/vco/reference.spice
VCO_GDS := build/vco/vco_core.gds
VCO_FLOORPLAN := doc/figures/vco_core.png

.PHONY: all venv tank vco bandsel test doc rules signoff clean

all: tank vco bandsel

venv: $(BIN)/elltank

$(BIN)/elltank: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# tank
tank: $(TANK_DESIGN) $(TANK_VIEWS) $(TANK_GDS)

$(TANK_DESIGN) &: $(BIN)/elltank $(wildcard src/elltank/*.py)
	$(BIN)/elltank tank-size --out design/tank

$(TANK_VIEWS) &: design/tank/params.toml $(BIN)/elltank $(wildcard src/elltank/*.py src/elltank/templates/*.j2)
	$(BIN)/elltank tank-views --params design/tank/params.toml --out build/tank

$(TANK_GDS): design/tank/spiral.py design/tank/params.toml
	mkdir -p build/tank
	$(KLAYOUT) -zz -rd params=design/tank/params.toml -rd out=$@ -r design/tank/spiral.py

# vco: the sizing runs ngspice on the core and the tank's model
vco: $(VCO_DESIGN) $(VCO_GDS)

$(VCO_DESIGN) &: $(BIN)/elltank $(wildcard src/elltank/*.py src/elltank/templates/*.j2) design/tank/params.toml signoff/vco.limits.toml
	$(BIN)/elltank vco-size --out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml

# the core's layout and its floorplan figure, drawn from the core's schematic
$(VCO_GDS) $(VCO_FLOORPLAN) &: design/vco/layout.py design/vco/vco_core.spice
	mkdir -p build/vco doc/figures
	$(KLAYOUT) -zz -rd netlist=design/vco/vco_core.spice -rd out=$(VCO_GDS) -rd png=$(VCO_FLOORPLAN) -r design/vco/layout.py

test: all
	$(BIN)/pytest -q tests

# bandsel: the Verilator model that d_cosim loads in benches/vco_bandsel.sp, built by ngspice's vlnggen
BANDSEL_MODEL := build/bandsel/bandsel.so

bandsel: $(BANDSEL_MODEL)

$(BANDSEL_MODEL): design/bandsel/bandsel.v
	mkdir -p build/bandsel && rm -f $@
	cd build/bandsel && ngspice vlnggen ../../design/bandsel/bandsel.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/bandsel/vlnggen.log; exit 1; }

# figures of doc/tank.rst, drawn with the test extra's matplotlib
doc: $(BIN)/elltank
	mkdir -p doc/figures
	$(BIN)/elltank tank --plot doc/figures/tank_q.png
	$(BIN)/elltank table2 --plot doc/figures/table2_q.png

# own layout checks on every built cell, as GDS:TOPCELL
RULE_CELLS := $(TANK_GDS):spiral $(VCO_GDS):vco_core

# the guard ring check, only on cells that hold the VCO's pair
RULE_CELLS_PAIR := $(VCO_GDS):vco_core

rules: all
	@for cell in $(RULE_CELLS); do \
		for check in rules/lu_b.py rules/wide_space.py; do \
			$(BIN)/python $$check $${cell%%:*} $${cell##*:} || exit 1; \
		done; \
	done
	@for cell in $(RULE_CELLS_PAIR); do \
		$(BIN)/python rules/guard_ring.py $${cell%%:*} $${cell##*:} || exit 1; \
	done

signoff: all
	signoff run signoff/tank.toml
	signoff run signoff/vco.toml

clean:
	rm -rf build
