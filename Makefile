# elltank: `make` builds every view, `make test` runs the tests, `make signoff` judges them

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# The kit's PCell library writes and removes fixed names in the temporary folder, so each
# KLayout run gets a folder of its own, and a fault's build beside another run cannot race it.
KLAYOUT ?= TMPDIR=$$(mktemp -d) klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

TANK_DESIGN := design/tank/params.toml design/tank/spiral.spice
TANK_VIEWS := build/tank/inductor3.spice build/tank/spiral.extracted.spice
TANK_GDS := build/tank/spiral.gds
VCO_DESIGN := design/vco/params.toml design/vco/vco_core.spice design/vco/vco.spice design/vco/reference.spice
VCO_GDS := build/vco/vco_core.gds
VCO_TOP := build/vco/vco.gds build/vco/feeds.toml
VCO_JOINED := build/vco/vco.extracted.spice
VCO_FLOORPLAN := doc/figures/vco_core.png

.PHONY: all venv tank vco bandsel codes test doc rules signoff clean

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

# vco: the sizing runs ngspice on the core and the tank's model, twice. The first sizing has no
# parasitics and gives a layout, and the second takes that layout's drawn feeds and extracted
# la and lb wiring.
vco: $(VCO_DESIGN) $(VCO_GDS) $(VCO_TOP) $(VCO_JOINED)

VCO_SIZE := $(BIN)/elltank vco-size --out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml
DRAW_VCO = $(KLAYOUT) -zz -rd netlist=design/vco/vco_core.spice -rd out=$(VCO_GDS) -rd png=$(VCO_FLOORPLAN) \
	-rd spiral=$(TANK_GDS) -rd vco=build/vco/vco.gds -rd feeds=build/vco/feeds.toml -r design/vco/layout.py

$(VCO_DESIGN) &: $(BIN)/elltank $(wildcard src/elltank/*.py src/elltank/templates/*.j2) design/tank/params.toml signoff/vco.limits.toml design/vco/layout.py $(TANK_GDS)
	$(VCO_SIZE)
	mkdir -p build/vco doc/figures
	$(DRAW_VCO)
	signoff extract signoff/vco.toml vco_core
	$(VCO_SIZE) $$($(BIN)/elltank vco-parasitics --core build/extracted/vco_core.spice --feeds build/vco/feeds.toml)

# the core's layout and its floorplan figure, drawn from the core's schematic, and vco with
# the spiral, its feeds and their drawn lengths
$(VCO_GDS) $(VCO_FLOORPLAN) $(VCO_TOP) &: design/vco/layout.py design/vco/vco_core.spice $(TANK_GDS)
	mkdir -p build/vco doc/figures
	$(DRAW_VCO)

# vco's own extraction: the core from Magic, joined with the spiral's model and the feeds
$(VCO_JOINED): $(VCO_GDS) $(VCO_TOP) build/tank/spiral.extracted.spice design/vco/vco.spice $(BIN)/elltank $(wildcard src/elltank/*.py)
	signoff extract signoff/vco.toml vco_core
	$(BIN)/elltank vco-join --core build/extracted/vco_core.spice --feeds build/vco/feeds.toml --out $@

# the tests on every core, each ngspice and KLayout run in a folder of its own
test: all
	$(BIN)/pytest -q -n auto tests

# bandsel: the Verilator model that d_cosim loads in benches/vco_bandsel.sp, built by ngspice's vlnggen
BANDSEL_MODEL := build/bandsel/bandsel.so

bandsel: $(BANDSEL_MODEL)

$(BANDSEL_MODEL): design/bandsel/bandsel.v
	mkdir -p build/bandsel && rm -f $@
	cd build/bandsel && ngspice vlnggen ../../design/bandsel/bandsel.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/bandsel/vlnggen.log; exit 1; }

# the band-select table: the tune bench's frequencies at tt on vco's extracted netlist
CODES_RUN := build/signoff/vco.sim.tune/spec/tune/tt_cload_1e-13/post.log

codes: all
	signoff sim signoff/vco.toml tune --corner tt --samples 0
	{ echo "# written by make codes, from signoff sim signoff/vco.toml tune --corner tt"; \
	  grep -E '^f_code[0-9]+_ghz = ' $(CODES_RUN); } > design/bandsel/codes_tt.txt
	test $$(grep -c '^f_code' design/bandsel/codes_tt.txt) -eq 16

# figures of doc/tank.rst, drawn with the test extra's matplotlib
doc: $(BIN)/elltank
	mkdir -p doc/figures
	$(BIN)/elltank tank --plot doc/figures/tank_q.png
	$(BIN)/elltank table2 --plot doc/figures/table2_q.png

# own layout checks on every built cell, as GDS:TOPCELL
RULE_CELLS := $(TANK_GDS):spiral $(VCO_GDS):vco_core build/vco/vco.gds:vco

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
