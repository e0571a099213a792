Tank
====

The tank inductor is a symmetric octagonal spiral drawn with the SG13_dev ``inductor3`` PCell,
two turns of TopMetal2 crossed on TopMetal1, with its centre tap on TopMetal2. elltank sizes
its inner diameter for 1 nH differential at 5.2 GHz and writes a lumped two-port model of it
from the geometry and the PDK's layer stack. The model is the one of Fig. 1 in A Q-Factor
Enhancement Technique for MMIC Inductors: a series branch (L, r and the inter-winding Cs) and,
at each port, Cox in series with Rsi parallel to Csi to the substrate node. r and the internal
part of L follow frequency. They come from a quasi-static solve of the winding's cross-section
and are written as an R-L ladder, so one model holds from 0.1 to 20 GHz.

Unless a figure names another run, the figures below come from ``elltank tank-size --out
design/tank`` and ``elltank tank`` at the typical corner, with the PDK's typical layer stack
(sg13g2_typ.itf) and 50 ohm cm substrate.

Cell
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Shape, turns
     - octagon, 2
   * - Width, spacing
     - 8.0 um, 2.1 um
   * - Inner diameter d (as the PCell takes it)
     - 112.3 um
   * - Outer size, keep-out
     - 148.52 um, 208.52 um
   * - Cell area (spiral and substrate tie)
     - 46206 um\ :sup:`2`

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - la, lb
     - TopMetal1
     - tank ports
   * - lc
     - TopMetal2
     - centre tap
   * - vss
     - Metal1 over a ptap1 tie
     - substrate

The schematic (design/tank/spiral.spice) is ``XL1 la lc lb vss inductor3``, the PDK's pin
order. The layout (build/tank/spiral.gds) is written by ``klayout -zz`` from
design/tank/spiral.py. Inside the IND layer TM2.bR is not checked, so the gap between the turns
is held by TM2.b (2.0 um). The tool refuses a spacing under 2.1 um because the PCell does not
clamp it and draws 1.998 um gaps at 2.0 um.

Model
-----

.. list-table:: Element values at tt (``elltank tank``)
   :header-rows: 1

   * - Element
     - Value
     - From
   * - L
     - 1.0177 nH at DC
     - current-sheet expression, plus 33.4 pH of feed-lead loop
   * - r
     - 1.697 ohm at DC, 2.308 ohm at 5.2 GHz
     - cross-section solve of TopMetal2 and TopMetal1, and the TopVia2 arrays
   * - Cs
     - 2.83 fF
     - underpass crossing the turns
   * - Cox per port
     - 37.77 fF
     - half the spiral's area and fringe capacitance to the substrate, the turns sharing
       their fringe field
   * - Rsi, Csi per port
     - 5071 ohm, 10.39 fF
     - half the spiral's area over 50 ohm cm silicon

At 5.2 GHz r is 1.36 times its DC value. The internal inductance of the turns falls by 24 pH
from DC to 5.2 GHz, so the series branch holds 0.993 nH there.

The shunt branches sit at the two ports. The centre tap has no shunt branch of its own in the
two-port form, because the tank analysis never drives it. The three-terminal form for the VCO
is later work.

The model is written twice. The series branch is the ``inductor3`` subcircuit
(build/tank/inductor3.spice) that signoff reads in spice.include, so that it follows the
corner's rs_tm2, rs_tm1 and temperature. The shunt branches are plain R and C elements in the
extracted netlist (build/tank/spiral.extracted.spice), so that signoff can count them against
Magic's wiring capacitance. They are written at the typical resistivity.

Resistance and internal inductance
----------------------------------

r(f) and the internal inductance come from a quasi-static solve of the winding's cross-section
(elltank.section), the method of FastHenry in two dimensions. The cut runs through the spiral's
centre. Each turn of the near side is split into 10 by 24 cells, finest at the faces where skin
and crowding put the current, and the far side is the mirror image with the opposite current.
The partial inductance of two cells is the exact mean of ln r over both rectangles, and every
turn carries the same series current while its cells share one voltage drop per length. Each
turn's impedance per length is counted over its own drawn length. The TopMetal1 path is solved
as the two leads with opposite currents, centres 2 (w + s) apart. The solve takes the corner's
sheet resistance and temperature.

The solve meets its limits. An isolated square bar at low frequency gives R(DC) and Maxwell's
geometric mean distance of 0.44705 times its side to 1e-4, and a 0.5 um strip at a fifth of
its skin depth rises by under 0.5 %. The mesh converges as below (TopMetal2 of the cell at
fast_cold, where the skin depth is least).

.. list-table:: R(f) / R(DC) of the cell's winding at fast_cold against the mesh
   :header-rows: 1

   * - Cells per turn
     - 1 GHz
     - 5.2 GHz
     - 10 GHz
     - 20 GHz
   * - 4 x 8
     - 1.157
     - 1.888
     - 2.623
     - 3.796
   * - 8 x 16
     - 1.161
     - 1.922
     - 2.643
     - 3.726
   * - 10 x 24 (used)
     - 1.162
     - 1.927
     - 2.648
     - 3.727
   * - 20 x 48
     - 1.163
     - 1.933
     - 2.653
     - 3.729

The mesh in use is within 0.3 % of the finest. It solves the cell at 25 frequencies in 0.5 s
and five turns in 4.3 s on one thread.

Against the solve, the expression that the model used before (current on one face, effective
thickness delta (1 - exp(-t/delta))) puts the cell's r at 5.2 GHz at 2.23 times r at DC, where
the solve gives 1.36. It adds 28 % where the metal is thinner than half a skin depth, and it has
no term for the crowding toward the edges that the neighbouring turns cause.

Closed form
-----------

The sizing's search and the random sweep of the never-below test use a closed form. It is the
strip factor of the thickness times a one-pole crowding term,

   R(f) / R(DC) = (u / 2) (sinh u + sin u) / (cosh u - cos u) x (1 + A x / (1 + x)),

with u = t / delta and x = (f / fc)\ :sup:`2`. The strip factor is the exact solution of the
diffusion equation across a slab of thickness t with the same field on both faces. Its series
is 1 + u\ :sup:`4` / 180 - u\ :sup:`8` / 75600. The section's own series, 1 + a w\ :sup:`2` +
b w\ :sup:`4`, follows from the DC resistances and partial inductances of a 4 by 8 mesh, since
the admittance (R + sM)\ :sup:`-1` expands in powers of s. Dividing out the strip factor leaves
the crowding series, and A and fc are its Pade form, so nothing is fitted. Where the turn is
about as wide as it is thick the moments give no pole, and the strip factor alone is taken with
the thickness that gives the section's first moment.

.. list-table:: Closed form over the solve, r of the whole spiral, tt
   :header-rows: 1

   * - Spiral
     - 1 GHz
     - 5.2 GHz
     - 10 GHz
   * - the cell (2 turns, 8 um)
     - -0.2 %
     - -3.3 %
     - -1.7 %
   * - 5 turns, 8 um, d 130 um
     - -0.2 %
     - -2.8 %
     - -2.0 %

The tests hold both within 5 %. Three parts of the closed form miss by more and stay listed
misses. The TopMetal1 leads come out 6.9 % low at 10 GHz, where the facing edges of the pair
still draw current. Turns of 15 um come out 15 % low at 5.2 and 10 GHz, and turns of 5 um
6.9 % high at 10 GHz. The closed form therefore serves the search, and every reported figure
comes from the solve.

Oxide capacitance
-----------------

The gaps between the turns (2.1 um) are far narrower than the 11.63 um of oxide below them, so
neighbouring turns share their fringe field. Cox takes the winding as one line from its inner
edge to its outer edge in the Sakurai-Tamaru expression, with the area and fringe terms, over
the length of one turn on average. The leads keep the expression of a single line. A 2-D
capacitance solve of the same cross-section (charge panels on every face of the turns, the
substrate as an image plane, one dielectric) checks it.

.. list-table:: Capacitance per length of TopMetal2 turns of 8 um at 2.11 um pitch gap, aF/um
   :header-rows: 1

   * - Turns
     - 2-D solve
     - Winding as one line
     - Each turn alone
   * - 1
     - 109.7
     - 105.9
     - 105.9
   * - 2
     - 150.0
     - 142.9
     - 211.8
   * - 5
     - 259.3
     - 253.8
     - 529.5

The expression stays within 5 % of the solve. Counting each turn alone, as the model did
before, gives 41 % too much on the cell and twice the solve on five turns. The test holds the
expression to 15 % of the solve, and the sum over lone turns fails that bound.

Wideband ladder
---------------

Each metal's r(f) and internal L(f) are written as an R-L ladder: its DC resistance in series
with parallel R-L sections. The poles R/L are fixed at seven frequencies from 0.1 to 200 GHz,
the section inductances are fitted to the solve at tt from 0.05 to 50 GHz by least squares with
none negative, and sections that the fit leaves empty are dropped. A series inductance takes the
sections' DC inductance back out and joins the coupled halves, so L at DC stays the
current-sheet value. The cell's TopMetal2 ladder keeps five sections and TopMetal1 four.

The solve's R(f) / R(DC) depends only on f over the resistivity, so scaling every resistance of
a ladder by the sheet resistance keeps it exact at any corner. The netlist does so with the
corner's rs_tm2 and rs_tm1 and its temperature, and the Python model uses the same ladders.
From 0.1 to 20 GHz the ladders stay within 0.8 % of the solve's r and 0.11 % of its L at every
corner, and the test holds them to 3 %.

Corners
-------

.. list-table:: ``elltank tank --corner C --freq 5.2`` at 5.2 GHz
   :header-rows: 1

   * - Corner
     - rs_tm2, rs_tm1 (ohm/sq)
     - Temperature
     - r at DC
     - r
     - Qse
     - Qd
     - Gain
   * - tt
     - 0.011, 0.018
     - 27 C
     - 1.697 ohm
     - 2.308 ohm
     - 13.17
     - 13.59
     - 3.14 %
   * - slow_hot
     - 0.0145, 0.021
     - 125 C
     - 2.785 ohm
     - 3.344 ohm
     - 9.30
     - 9.52
     - 2.37 %
   * - fast_cold
     - 0.0075, 0.015
     - -40 C
     - 1.031 ohm
     - 1.634 ohm
     - 18.08
     - 18.82
     - 4.13 %

Two-port analysis
-----------------

The single-ended input impedance has port 2 shorted to the substrate (eq. (3)), and the
differential one is driven between the ports with the substrate floating (eq. (4)). Q is
Im(Z) / Re(Z) as in eq. (1). elltank computes both impedances from the Z matrix and again from
S with Z0 = 50 ohm in the paper's S forms, and the tests hold the two routes to 1e-9 and both
to an ngspice .ac run of the same netlist to 1e-4.

.. list-table:: ``elltank tank`` at tt
   :header-rows: 1

   * - f (GHz)
     - L (nH)
     - r (ohm)
     - Qse
     - Qd
     - Gain
   * - 0.5
     - 1.0159
     - 1.718
     - 1.86
     - 1.86
     - 0.03 %
   * - 1
     - 1.0123
     - 1.767
     - 3.59
     - 3.59
     - 0.14 %
   * - 2
     - 1.0063
     - 1.890
     - 6.62
     - 6.65
     - 0.56 %
   * - 5.2
     - 0.9964
     - 2.322
     - 13.17
     - 13.59
     - 3.14 %
   * - 10
     - 0.9953
     - 2.924
     - 17.81
     - 19.46
     - 9.30 %
   * - 12
     - 0.9977
     - 3.171
     - 18.59
     - 20.91
     - 12.45 %

L and r in this table are the series-equivalent values of the series branch, Im(Z) / 2 pi f
and Re(Z) of -1/Y21, from the wideband model at each frequency, so they hold Cs as well. r
rises from 1.72 ohm at 0.5 GHz to 3.17 ohm at 12 GHz, and L falls through the internal
inductance before Cs lifts it again. At 5.2 GHz the tool picks the differential excitation,
with a gain of 3.14 %. The gain is small in the band because the shunt branches load the ports
lightly at 5.2 GHz. It grows with frequency.

.. list-table:: Peaks and self-resonances, ``elltank tank --corner C``
   :header-rows: 1

   * - Corner
     - Peak Qse
     - Peak Qd
     - Self-resonance, single-ended
     - Self-resonance, differential
   * - tt
     - 18.94 at 14.78 GHz
     - 23.12 at 20.20 GHz
     - 48.84 GHz
     - 61.66 GHz
   * - slow_hot
     - 15.07 at 16.55 GHz
     - 18.39 at 21.91 GHz
     - 48.69 GHz
     - 61.48 GHz
   * - fast_cold
     - 23.72 at 13.39 GHz
     - 29.20 at 18.67 GHz
     - 48.98 GHz
     - 61.81 GHz

The peaks come from the same wideband model, so r at the peak is r at that frequency. In the
band Q is about 60 % above the figures of the single-r model that this one replaced, while the
peaks move by under 8 %, because near them r has risen to the value that model took at
every frequency. The differential self-resonance is near 62 GHz, far above the 11.2 GHz
that the srf_diff row asks for. The tank bench sweeps up to 100 GHz to find it.

``elltank tank --plot FILE.png`` draws Qse and Qd from 0.1 to 50 GHz at the three corners, for
the cell of the parameter file or for the geometry given on the command line. Each
peak is marked where ``elltank tank --corner C`` reports it, and a test holds the two equal. The
plot needs matplotlib, the optional extra plot (``pip install -e .[plot]``). Without it elltank
runs as before and refuses only ``--plot``.

.. figure:: figures/tank_q.png
   :alt: Qse and Qd of the spiral against frequency at tt, slow_hot and fast_cold

   Qse (dashed) and Qd (solid) of the cell at the three corners, with each peak as a dot.
   Written by ``make doc``, which runs ``elltank tank --plot doc/figures/tank_q.png`` on
   design/tank/params.toml with sg13g2_typ.itf and 50 ohm cm substrate.

``elltank tank --s2p-out FILE`` writes the model as a Touchstone two-port, and ``elltank tank
--s2p-in FILE`` gives the same table for a two-port from EM or a measurement. The file's S
values are interpolated linearly between its points, so a coarse file moves the resonances a
little. Read back from 201 points, the single-ended self-resonance comes out at 49.03 GHz
instead of 48.84 GHz.

Differential Q never below single-ended Q
-----------------------------------------

In admittance form the single-ended input is Y_B + Y_A and the differential one is Y_B +
Y_A / 2, with Y_B the series branch and Y_A one shunt branch. Qd >= Qse follows while the
series branch is inductive and its conductance is not negative. The ladder keeps that premise,
since every section is a resistor and an inductor in parallel, so the impedance of the branch
has a real part of at least r at DC at every frequency and Cs adds no conductance. The test
checks the conductance at every point as well. It draws 200 geometries with a fixed seed (2 to 5 turns,
widths of 2 to 20 um, both shapes, three corners and 37.5 to 62.5 ohm cm) and sweeps each from
0.1 GHz to just under its series self-resonance, with the closed-form ladder for speed. It
fails on the first point where Qd < Qse.
The planted fault that swaps the eq. (3) and eq. (4) terms makes it fail.

Substrate resistivity
---------------------

The extracted netlist is written at 50 ohm cm, the typical value of SG13G2 Process
Specification, section 2.13. The sweep below shows what the spread of the substrate does
(``elltank tank --substrate RHO --freq 5.2``, tt).

.. list-table::
   :header-rows: 1

   * - Resistivity
     - Rsi per port
     - Qse
     - Qd
     - Gain
     - Peak Qd
   * - 37.5 ohm cm
     - 3803 ohm
     - 12.95
     - 13.47
     - 3.98 %
     - 21.78 at 18.66 GHz
   * - 50 ohm cm
     - 5071 ohm
     - 13.17
     - 13.59
     - 3.14 %
     - 23.12 at 20.20 GHz
   * - 62.5 ohm cm
     - 6339 ohm
     - 13.31
     - 13.66
     - 2.62 %
     - 24.10 at 21.29 GHz

In the band the substrate moves Q by about 1.5 %, so one typical value in the extracted netlist
is enough for the tank rows.

Differential Q at 5.2 GHz
-------------------------

The stretch row q_diff_5g2 asks for a differential Q of 15 at 5.2 GHz at every corner. It is
not met at tt or slow_hot. At 1 nH, 5.2 GHz needs r under 2.2 ohm for a Q of 15, and at
slow_hot the widest spiral of 1 nH that inductor3 can draw has 1.88 ohm at DC and 2.53 ohm at
5.2 GHz. Three sizes were tried, each with ``elltank tank --inner D --width W --corner C --freq
5.2``, the inner diameter from the sizing at each width.

.. list-table::
   :header-rows: 1

   * - Width, d
     - Qd tt
     - Qd slow_hot
     - Qd fast_cold
   * - 8 um, 112.3 um (the cell)
     - 13.59
     - 9.52
     - 18.82
   * - 12 um, 117.7 um
     - 17.01
     - 11.82
     - 23.80
   * - 13 um, 118.8 um
     - 17.52
     - 12.20
     - 24.42

At 13.5 um and above, and at three turns of any width from 8 um, the smallest spiral that the
PCell can draw is already above 1 nH, so the sizing refuses them. The best figure reached at
slow_hot is 12.20. The cell keeps its 8 um width, because the 13 um spiral raises Cox by about
40 % and takes tuning range from the VCO. The row stays printed as unmet.

Table 2 of the paper
--------------------

``elltank table2`` rebuilds the paper's Table 2 model with its quoted L and r (8.3 nH and
7.9 ohm) and the fitted C1, C2 and R1 of each excitation. Fig. 9 is not in our copy of the
paper, so the topology is our reading: L and r in series, in parallel with C1 in series with
R1 parallel to C2.

.. list-table::
   :header-rows: 1

   * - Excitation
     - C1
     - C2
     - R1
     - Peak Q
     - Paper
   * - single-ended
     - 135 fF
     - 162 fF
     - 358 ohm
     - 7.68 at 1.83 GHz
     - 6.6 at 1.6 GHz
   * - differential
     - 95 fF
     - 62 fF
     - 1000 ohm
     - 8.94 at 2.34 GHz
     - 9.7 measured and 10.3 simulated at 2.5 GHz

The figure puts the rebuilt curves beside the paper's quoted peaks.

.. figure:: figures/table2_q.png
   :alt: Qse and Qd of the Table 2 rebuild against frequency, with the paper's peaks

   Qse (dashed) and Qd (solid) of the Table 2 rebuild with its peaks as dots, and the paper's
   peaks as crosses (measured) and plus signs (simulated). Written by ``make doc``, which runs
   ``elltank table2 --plot doc/figures/table2_q.png``.

This is a comparison only and never a pass mark. The rebuilt peaks lie 10 to 15 % from the
paper's, which is about what a guessed topology and a single r can give. The paper's text is
not consistent with its own table: section IV says that C1 falls to 38 % and C2 to 70 % under
differential drive, while Table 2 gives 95/135 = 70 % for C1 and 62/162 = 38 % for C2.

Sign-off
--------

``signoff run signoff/tank.toml`` passes drc, lvs and pex on the spiral cell and runs the ac
bench (benches/tank_ac.sp) on its extracted netlist at the three corners. Its last line is
SIGNOFF PASS, in about 50 s on two cores, most of it in the two planted faults.

.. list-table:: ``signoff run signoff/tank.toml``
   :header-rows: 1

   * - Row
     - Limit
     - Least, at its corner
     - Range over the corners
   * - q_gain_min
     - at least 0
     - 0.00044 at slow_hot
     - 0.00044 to 0.00116
   * - q_diff_5g2 (stretch)
     - at least 15
     - 9.52 at slow_hot, missed
     - 9.52 to 18.82
   * - q_gain_5g2_pct (stretch)
     - none
     - 2.37 %
     - 2.37 to 4.13 %
   * - srf_diff (stretch)
     - at least 11.2 GHz
     - 61.48 GHz
     - 61.48 to 61.81 GHz

q_gain_min is least at 0.5 GHz, the bottom of its range, where both Q values are under 2. The
extracted netlist holds 96.3 fF, 2 x 37.8 fF of Cox and 2 x 10.4 fF of Csi, and pex passes,
which needs at least half of Magic's wiring capacitance (123.1 fF on the first landing's cell).
The planted faults are both caught. The eq. (3) and (4) swap fails the never-below test, and a
spacing of 1.9 um in the spiral's own PCell call gives 30 TM2.b violations in drc.

The project's own checks rules/lu_b.py and rules/wide_space.py run on the cell with ``make
rules`` and find it clean. The cell has no N+ area, so LU.b has nothing to measure, and the
turns lie inside IND, where TM2.bR does not apply. doc/rules.rst says what each check measures.
