Tank
====

The tank inductor is a symmetric octagonal spiral drawn with the SG13_dev ``inductor3`` PCell,
two turns of TopMetal2 crossed on TopMetal1, with its centre tap on TopMetal2. elltank sizes
its inner diameter for 1 nH differential at 5.2 GHz and writes a lumped two-port model of it
from the geometry and the PDK's layer stack. The model is the one of Fig. 1 in A Q-Factor
Enhancement Technique for MMIC Inductors: a series branch (L, r and the inter-winding Cs) and,
at each port, Cox in series with Rsi parallel to Csi to the substrate node.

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
     - 109.9 um
   * - Outer size, keep-out
     - 146.12 um, 206.12 um
   * - Cell area (spiral and substrate tie)
     - 45180 um\ :sup:`2`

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
     - 0.9932 nH
     - current-sheet expression, plus 33.4 pH of feed-lead loop
   * - r at 5.2 GHz
     - 3.741 ohm (1.675 ohm at DC)
     - sheet resistance times squares on TopMetal2 and TopMetal1, with skin effect
   * - Cs
     - 2.83 fF
     - underpass crossing the turns
   * - Cox per port
     - 51.23 fF
     - half the spiral's area and fringe capacitance to the substrate
   * - Rsi, Csi per port
     - 5114 ohm, 10.30 fF
     - half the spiral's area over 50 ohm cm silicon

The skin effect uses the effective thickness delta (1 - exp(-t/delta)) of each metal, with the
corner's sheet resistance and temperature. The lumped model takes r at one frequency, 5.2 GHz,
so its Q far above the band is optimistic. Above 10 GHz the peaks below are a guide only.

The shunt branches sit at the two ports. The centre tap has no shunt branch of its own in the
two-port form, because the tank analysis never drives it. The three-terminal form for the VCO
is later work.

The model is written twice. The series branch is the ``inductor3`` subcircuit
(build/tank/inductor3.spice) that signoff reads in spice.include, so that it follows the
corner's rs_tm2, rs_tm1 and temperature. The shunt branches are plain R and C elements in the
extracted netlist (build/tank/spiral.extracted.spice), so that signoff can count them against
Magic's wiring capacitance. They are written at the typical resistivity.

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
     - 1.675 ohm
     - 3.741 ohm
     - 8.25
     - 8.44
     - 2.38 %
   * - slow_hot
     - 0.0145, 0.021
     - 125 C
     - 2.746 ohm
     - 5.343 ohm
     - 5.84
     - 5.94
     - 1.84 %
   * - fast_cold
     - 0.0075, 0.015
     - -40 C
     - 1.020 ohm
     - 2.628 ohm
     - 11.57
     - 11.93
     - 3.13 %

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
     - 0.9932
     - 3.741
     - 0.83
     - 0.83
     - 0.06 %
   * - 1
     - 0.9933
     - 3.742
     - 1.66
     - 1.67
     - 0.12 %
   * - 2
     - 0.9936
     - 3.744
     - 3.31
     - 3.32
     - 0.38 %
   * - 5.2
     - 0.9962
     - 3.764
     - 8.25
     - 8.44
     - 2.38 %
   * - 10
     - 1.0043
     - 3.826
     - 13.95
     - 15.14
     - 8.51 %
   * - 12
     - 1.0093
     - 3.864
     - 15.55
     - 17.43
     - 12.09 %

L and r in this table are the series-equivalent values of the series branch, Im(Z) / 2 pi f
and Re(Z) of -1/Y21. At 5.2 GHz the tool picks the differential excitation, with a gain of
2.38 %. The gain is small in the band because the shunt branches load the ports lightly at
5.2 GHz. It grows with frequency.

.. list-table:: Peaks and self-resonances, ``elltank tank --corner C``
   :header-rows: 1

   * - Corner
     - Peak Qse
     - Peak Qd
     - Self-resonance, single-ended
     - Self-resonance, differential
   * - tt
     - 17.61 at 18.36 GHz
     - 23.89 at 24.53 GHz
     - 47.26 GHz
     - 59.83 GHz
   * - slow_hot
     - 13.73 at 19.97 GHz
     - 18.46 at 26.46 GHz
     - 47.26 GHz
     - 59.83 GHz
   * - fast_cold
     - 22.24 at 16.66 GHz
     - 30.41 at 22.45 GHz
     - 47.27 GHz
     - 59.83 GHz

The differential self-resonance is near 60 GHz, far above the 11.2 GHz that the srf_diff row
asks for. The tank bench sweeps up to 100 GHz to find it.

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
little. Read back from 201 points, the differential self-resonance comes out at 60.30 GHz
instead of 59.83 GHz.

Differential Q never below single-ended Q
-----------------------------------------

In admittance form the single-ended input is Y_B + Y_A and the differential one is Y_B +
Y_A / 2, with Y_B the series branch and Y_A one shunt branch. Qd >= Qse follows while the
series branch is inductive. The test draws 200 geometries with a fixed seed (2 to 5 turns,
widths of 2 to 20 um, both shapes, three corners and 37.5 to 62.5 ohm cm) and sweeps each from
0.1 GHz to just under its series self-resonance. It fails on the first point where Qd < Qse.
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
     - 3835 ohm
     - 8.15
     - 8.39
     - 2.99 %
     - 21.82 at 22.85 GHz
   * - 50 ohm cm
     - 5114 ohm
     - 8.25
     - 8.44
     - 2.38 %
     - 23.89 at 24.53 GHz
   * - 62.5 ohm cm
     - 6392 ohm
     - 8.31
     - 8.48
     - 2.00 %
     - 25.46 at 25.76 GHz

In the band the substrate moves Q by about 1 %, so one typical value in the extracted netlist
is enough for the tank rows.

Differential Q at 5.2 GHz
-------------------------

The stretch row q_diff_5g2 asks for a differential Q of 15 at 5.2 GHz at every corner. It is
not met. At 1 nH, 5.2 GHz needs r under 2.2 ohm for a Q of 15, and at slow_hot the widest
spiral of 1 nH that inductor3 can draw has 1.89 ohm at DC and 3.79 ohm once the skin effect is
counted. Three sizes were tried, each with ``elltank tank --inner D --width W --corner C --freq
5.2``.

.. list-table::
   :header-rows: 1

   * - Width, d
     - Qd tt
     - Qd slow_hot
     - Qd fast_cold
   * - 8 um, 109.9 um (the cell)
     - 8.44
     - 5.94
     - 11.93
   * - 12 um, 114.4 um
     - 11.53
     - 8.09
     - 16.38
   * - 12.5 um, 114.8 um
     - 11.83
     - 8.30
     - 16.78

At 13 um and above, and at three turns of any width from 8 um, the smallest spiral that the
PCell can draw is already above 1 nH, so the sizing refuses them. The best figure reached at
slow_hot is 8.30. The cell keeps its 8 um width, because a wider spiral
raises Cox by about a quarter and takes tuning range from the VCO. The row stays printed as
unmet.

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
SIGNOFF PASS, in 19 s on two cores.

.. list-table:: ``signoff run signoff/tank.toml``
   :header-rows: 1

   * - Row
     - Limit
     - Least, at its corner
     - Range over the corners
   * - q_gain_min
     - at least 0
     - 0.00048 at tt
     - 0.00048 to 0.00055
   * - q_diff_5g2 (stretch)
     - at least 15
     - 5.94 at slow_hot, missed
     - 5.94 to 11.93
   * - q_gain_5g2_pct (stretch)
     - none
     - 1.84 %
     - 1.84 to 3.14 %
   * - srf_diff (stretch)
     - at least 11.2 GHz
     - 59.83 GHz
     - 59.83 GHz

q_gain_min is least at 0.5 GHz, the bottom of its range, where both Q values are under 1. Magic
finds 123.1 fF of wiring capacitance, against the 2 x 51.2 fF of Cox in the extracted netlist.
The planted faults are both caught. The eq. (3) and (4) swap fails the never-below test, and a
spacing of 1.9 um in the spiral's own PCell call gives 30 TM2.b violations in drc.

The project's own checks rules/lu_b.py and rules/wide_space.py run on the cell with ``make
rules`` and find it clean. The cell has no N+ area, so LU.b has nothing to measure, and the
turns lie inside IND, where TM2.bR does not apply. doc/rules.rst says what each check measures.
