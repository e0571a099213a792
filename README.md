# elltank

elltank sizes the LC tank of a SiGe oscillator on IHP SG13G2, the VCO around it and the
low-noise LDO under it, and writes the views that each block needs for sign-off: SPICE
schematics, ngspice testbenches, KLayout layouts and a datasheet. The first block is the tank,
a symmetric spiral drawn with the SG13_dev inductor3 PCell, with a lumped two-port model made
from its geometry and the PDK's layer stack.

## Set-up

On a fresh machine two commands do all the set-up:

```
make        # creates .venv, installs elltank into it, sizes the tank and builds every view
make test   # runs the tests (pytest)
```

`make` needs Python 3.11, KLayout, ngspice and Verilator on the PATH (`make test` also Icarus Verilog,
for the band-select logic's bench) and the IHP SG13G2 PDK under
`$PDK_ROOT` (the layer stack is read from
`$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf`, and the PCells from the PDK's
klayout folder). Every Python package named in pyproject.toml (numpy, scipy, scikit-rf,
spicelib, jinja2, klayout, pytest, pytest-xdist and matplotlib) is installed from PyPI as named. The plots alone
need matplotlib, which is the optional extra plot (`pip install -e .[plot]`) and comes with the
test extra.

| Target | What it does |
|---|---|
| `make` | writes design/tank/params.toml and design/tank/spiral.spice, the model netlists in build/tank/ and build/tank/spiral.gds, sizes the VCO into design/vco/, draws the VCO core's layout build/vco/vco_core.gds from its schematic, with its floorplan doc/figures/vco_core.png, and builds the band-select logic's Verilator model build/bandsel/bandsel.so with ngspice's vlnggen |
| `make test` | pytest on tests/, on every core through pytest-xdist |
| `make doc` | the figures of doc/tank.rst, doc/figures/tank_q.png and doc/figures/table2_q.png |
| `make rules` | the project's own layout checks (rules/lu_b.py for LU.b, rules/wide_space.py for M1.e, M1.f, Mn.e, Mn.f and TM2.bR) on every built cell, and rules/guard_ring.py on the cells that hold the VCO's pair |
| `make codes` | writes design/bandsel/codes_tt.txt, the band-select table, from the tune bench at tt on vco's joined netlist; run it after the VCO changes |
| `make signoff` | `signoff run signoff/tank.toml` and `signoff run signoff/vco.toml` |

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the
specification in signoff/NAME.limits.toml. A block is signed off only when the last line of
`signoff run signoff/NAME.toml` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed
is on the list in signoff/pending, which is printed at the end of every CI run together with
the reason for each row.

CI is `.ci/run`: it installs what is missing, runs `make` and `make test`, checks that the
committed design files equal the ones the sizing writes, runs `signoff run` on every
configuration and prints signoff/pending.

## Command line

```
elltank tank-size --out design/tank          # size the spiral for 1 nH at 5.2 GHz
elltank tank-size --out DIR --target-nh 4 --turns 3 --width 10   # another target and geometry
elltank tank-views --params design/tank/params.toml --out build/tank
elltank tank                                 # the two-port table of the sized spiral (design/tank/params.toml)
elltank tank --turns 2 --width 12 --inner 114.4 --corner slow_hot --freq 5.2
elltank tank --turns 3 --width 15 --target-nh 6   # sizes the inner diameter for 6 nH at --at
elltank tank --s2p-out build/tank/spiral.s2p # also writes the model's S-parameters
elltank tank --s2p-in FILE.s2p               # the same table for a two-port from EM or a measurement
elltank tank --plot FILE.png                 # also draws Qse and Qd at the three corners
elltank table2                               # the Table 2 model of the paper, beside the paper's peaks
elltank table2 --plot FILE.png               # also draws its Qse and Qd with the paper's peaks
elltank vco-size --out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml
elltank vco-views --params design/vco/params.toml --out design/vco
elltank vco-parasitics                       # the drawn feeds and the extracted tank wiring, as vco-size options
elltank vco-join                             # vco's extracted netlist from the core, the spiral's model and the feeds
elltank vco-join --every-net --out FILE      # the same with every net's resistance, for the cross-check
elltank vco-join --full-rc --out FILE        # every net's resistance and every finger its own instance
```

`elltank tank-size` finds the inner diameter that gives the target differential inductance
(`--target-nh`, 1 nH) at `--freq` (5.2 GHz) for the given turns, width and spacing (2, 8 um and
2.1 um), and writes params.toml and spiral.spice. With its defaults it writes exactly the
committed design/tank files. A target that inductor3 cannot reach with that geometry is
refused, and the message gives the smallest and the largest inductance that it can draw. The
largest spiral is the one whose differential self-resonance lies at twice the target frequency,
or an inner diameter of 2 mm if that comes first. When even the smallest spiral resonates below
twice the target frequency, the target frequency is refused.

`elltank tank` prints L, r, Qse, Qd and the gain 100 (Qd - Qse) / Qse at the frequencies of
`--freq` (GHz), the excitation with the higher Q at `--at` (5.2 GHz), the peak of each Q with
its frequency and the self-resonances. The spiral is the cell of `--params` unless the command
line gives another one. With `--inner` or `--outer` it is drawn as given. With `--turns`,
`--width`, `--spacing` or `--shape` alone, the inner diameter is sized for `--target-nh` (the
cell's target) at `--at`, and the first line of the output says so. `--shape square` is the
model's own shape, which inductor3 does not draw. A frequency at or above the point where the
series branch stops being inductive is refused with that frequency, because L turns negative
there.

The winding and the underpass can be any two conductors of the layer-stack file that a via
joins (`--winding`, `--underpass`, TopMetal2 and TopMetal1 by default). At tt every layer
takes its sheet resistance (RPSQ) from the stack file. The kit gives slow_hot and fast_cold
values and temperature coefficients for TopMetal2 and TopMetal1 only, so other layers are
modelled at tt. `--substrate` sets the substrate resistivity (50 ohm cm), and
`--substrate-um` the substrate thickness, which caps the depth of Rsi and Csi under a large
spiral. `elltank tank --help` lists every option with its default.

A Touchstone file for `--s2p-in` is checked line by line before scikit-rf reads it: one option
line, two ports, nine finite numbers in every row and rising positive frequencies. `--at` and
every frequency of `--freq` must lie inside the file's span.

`elltank vco-size` sizes the VCO around the tank with small-signal ngspice runs (in
build/vco/sizing), prints the predicted frequency, Rp, swing, junction peaks, lv stress and
currents at tt, slow_hot and fast_cold for codes 0, 8 and 15 against the specification's
rows, and writes design/vco/params.toml with the schematics vco_core.spice and vco.spice. When
a predicted figure misses its row it prints the misses, writes nothing and exits with status 2.
`elltank vco-views` writes the schematics again from a parameter file. The sizing also
prints how fast the tail bias comes up after en, the time constant and off-state Q of each
bank cell's bias, a small-signal pushing budget for the pair, the bank and the buffer, and
the small-signal loop gain at codes 0 and 15 at each corner.
`make` sizes twice: the first sizing gives a layout, and the second takes `--feed-ph`,
`--wiring-ff`, `--bank-ff` and `--series-mohm` from `elltank vco-parasitics`, which reads the
feeds that design/vco/layout.py draws and the core that `signoff extract signoff/vco.toml
vco_core` writes with its wiring resistance. `--series-mohm` is the resistance in series with
each side's tank capacitors, each piece of wiring weighted by the square of the share of the
capacitance that it feeds, and the sizing puts it between la or lb and their capacitors.
`elltank vco-join` then writes build/vco/vco.extracted.spice, the joined netlist of vco, and
signoff judges every VCO row on it. It keeps the wiring resistance of the nets that carry the
oscillation's current (the list is `KEPT_NETS` in src/elltank/join.py), merges every other
net into one node, lumps each device's fingers at one node of each of its nets so that they
merge into one instance under the schematic's name, and removes the nodes of the kept nets
that carry no device or capacitor.

The VCO benches are benches/vco_tune.sp (the 16 codes), benches/vco_startup.sp (en raised
with the tank's thermal noise as the only stimulus), benches/vco_push.sp (vdd plus and
minus 50 mV) and benches/vco_step.sp (bank code steps while running). Each writes its
waveforms into its run folder, and the script of the same name (benches/vco_tune.py,
vco_startup.py, vco_push.py, vco_step.py) prints the figures that signoff judges.
Every bench drives iref from an ideal 50 uA source, so none sees the pin's voltage. The source
that iref needs in use is given in the Pins section of the VCO datasheet.
benches/vco_tank.py is the tank's .ac bench, which signoff runs as a command: the tank's Q at
codes 0 and 15 with en low, with the core's wiring and with it shorted. Two study scripts run
outside signoff: benches/vco_fullrc.py holds the joined netlist against the one with every
net's resistance (`make`, then `elltank vco-join --every-net --out FILE` and
`.venv/bin/python benches/vco_fullrc.py build/vco/vco.extracted.spice FILE`), and
benches/vco_fingers.py compares one extracted device's fingers as separate instances with their
merged instance.

The first line of every generated file names the command in one canonical form (with the
values that differ from the defaults, and no paths) or the parameters it was written from,
together with the elltank version. `make` and the commands above therefore write the same
files.

Bad input gives `elltank: error: ...` on one line and exit status 2. This covers a missing,
garbled or binary input file, an output folder that does not exist, an unknown layer, a
geometry that the PCell cannot draw, and a zero, negative or non-finite value of a numeric
option (`--temp` takes any finite temperature, and `--feed-ph` takes zero). Output into a
closed pipe, as in `elltank tank | head -1`, ends quietly.

The datasheets are in doc/.
