VCO
===

The VCO is a cross-coupled npn13G2 pair on the tank's 1 nH spiral, tuned by a 4-bit bank of
cap_cmim capacitors with sg13_lv_nmos switches, and buffered by a pair of npn13G2 emitter
followers. The pair's tail is an sg13_lv_nmos mirror of iref in three segments, two of which
the bank bits b2 and b3 switch in, so that the current follows the tank's loss across the
band. A follower drives the tail gates, so that the bias is up within about 1 ns of en. This is
the datasheet's first form. The cell has no layout yet, so every figure below is from the
schematic.

Unless a figure names another run, the predictions come from ``make`` (``elltank vco-size
--out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml``) and the
simulated figures from ``signoff run signoff/vco.toml``, whose tune, startup and push benches
run on the schematic at tt, slow_hot and fast_cold with cload = 100 fF.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.2 V from the LDO, and ground with the substrate
   * - en
     - input
     - enables the bias; low pulls the mirror gates and the buffer's bias to vss
   * - iref
     - input
     - 50 uA into the reference mirror
   * - b0 to b3
     - input
     - bank code, 1.2 V logic, b3 the largest capacitor; b2 and b3 also add tail current
   * - outp, outn
     - output
     - emitter-follower outputs of la and lb

Circuit
-------

design/vco/vco_core.spice holds everything except the spiral, and design/vco/vco.spice joins
it to the tank's spiral cell with the centre tap at vdd. The sizing writes them from the
templates vco_core.spice.j2 and vco.spice.j2 in src/elltank/templates.

.. list-table:: ``make``, design/vco/params.toml
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Pair
     - XQ1, XQ2 npn13G2
     - Nx = 3
   * - Coupling
     - XCC1, XCC2 cap_cmim
     - 14 x 14 um
   * - Base bias
     - XRB1, XRB2 rppd from vbias
     - 0.5 x 9.6 um (about 5 kohm)
   * - Base drop
     - XRD rppd from vdd, XMD sinking a copy of iref
     - 1 x 12 um at an eighth of iref, a drop of 20 to 75 mV over the corners
   * - Reference
     - XMR (40/1 um) under the diode XMC, and the follower XMH with its load XRH
     - the follower drives ng, the gates of the tail, XMD and XMN1
   * - Tail
     - XMT0, XMT2, XMT3 sg13_lv_nmos, 40/1 um units
     - 24, 8 and 14 units; XMT2 and XMT3 switched by b2 and b3 at their sources
   * - Off bias
     - XMN1 (14/2 um) and the pmos mirror XMP1, XMP2 (40/2 um) into the diode XMOFF (1/2 um)
     - voff of 0.59 to 0.80 V over the corners while oscillating
   * - Bank
     - unit cap_cmim on each side of an sg13_lv_nmos switch, 1, 2, 4 and 8 units for b0 to b3
     - 8.495 x 8.495 um units, 67.655 um of switch for each unit
   * - Fixed capacitance
     - XCF cap_cmim across the tank
     - 17.21 x 17.21 um
   * - Buffer
     - XQB1, XQB2 npn13G2 followers with sg13_lv_nmos sinks, biased by their own diode XMBR
       fed from vdd through XRBR
     - Nx = 1, 80 units of 1/0.2 um (about 1 mA each)

The bases sit a fixed drop below vdd, so that the base-collector bias does not follow the
supply. XMC holds the reference's drain near the tail's drain voltage, which keeps the mirror
ratio close at the three corners. An off bank switch has its drain and source pulled through
20 kohm to voff, which is a diode voltage made from iref and so moves little with vdd. An on
switch has them pulled to vss, and its gate is the bank bit itself.

Sizing
------

``elltank vco-size`` sizes the circuit with small-signal ngspice runs of vco_core and the
tank's extracted spiral (with its shunt branches), one thread and one run folder at a time.

1. The bank. The fixed and unit capacitor areas are solved together so that the small-signal
   resonance of code 0 is 6.05 GHz and that of code 15 is 4.40 GHz at tt. The switches scale
   with the unit area, which keeps R C of each unit. The span is wider than the first-cut 4.45
   to 6.0 GHz. On the schematic the spiral has no shunt branches, which puts the band 1 to
   2 % higher than the sizing sees, and the VCO's feed lines, about 38 pH for some 42 um of
   feed, will lower it by about 1.9 % once they are drawn. The span keeps f_low 1.9 %
   inside its row on the schematic and leaves room at f_high for both.
2. The tail. The units of code 0 and of code 15 are scaled until the predicted swing at
   slow_hot is the swing row with 10 % margin. The prediction is (2/pi) I Rp at the tank, with
   Rp from a run with the pair off, the buffer's small-signal gain, and the tail current that
   the swing itself raises through the tail's output conductance.
3. The pair. Nx goes up from 2 until the pair's negative conductance is 1.4 times the tank's
   loss at slow_hot code 15 (Nx 2 gives 1.24, Nx 3 gives 1.46).

The feed lines between the spiral and the core are not drawn yet. ``--feed-ph`` puts their
loop inductance in series with the spiral, half in each lead, and the band is centred with it.
With ``--feed-ph 38`` (some 42 um of feed) the bank comes out at 8.345 um units and a
17 um fixed capacitor, and the window still closes.

It prints the table below and stops with exit status 2 when a predicted figure misses its
row. The peaks are closed-form formulas on the operating point: the collector swings by half the
tank's peak and the base by the coupling ratio of the small-signal run, and the tail node
follows the higher base.

.. list-table:: Predicted by ``make``
   :header-rows: 1

   * - Corner, code
     - f (GHz)
     - Rp (ohm)
     - Tail (mA)
     - Swing (mVpp)
     - Vce (V)
     - Vcb (V)
     - Veb (V)
     - lv (V)
     - Core (mA)
   * - tt, 0
     - 6.050
     - 354
     - 1.59
     - 630
     - 1.052
     - 0.372
     - -0.492
     - 1.200
     - 1.66
   * - tt, 8
     - 4.977
     - 237
     - 2.45
     - 664
     - 1.057
     - 0.384
     - -0.503
     - 1.200
     - 2.52
   * - tt, 15
     - 4.400
     - 188
     - 2.92
     - 635
     - 1.048
     - 0.366
     - -0.531
     - 1.200
     - 2.98
   * - slow_hot, 0
     - 5.796
     - 241
     - 1.83
     - 459
     - 0.937
     - 0.321
     - -0.508
     - 1.140
     - 1.90
   * - slow_hot, 8
     - 4.717
     - 157
     - 2.77
     - 474
     - 0.937
     - 0.331
     - -0.544
     - 1.140
     - 2.84
   * - slow_hot, 15
     - 4.145
     - 123
     - 3.28
     - 448
     - 0.927
     - 0.320
     - -0.578
     - 1.140
     - 3.35
   * - fast_cold, 0
     - 6.319
     - 520
     - 1.65
     - 1002
     - 1.193
     - 0.543
     - -0.367
     - 1.260
     - 1.72
   * - fast_cold, 8
     - 5.253
     - 356
     - 2.55
     - 1078
     - 1.210
     - 0.574
     - -0.352
     - 1.260
     - 2.62
   * - fast_cold, 15
     - 4.669
     - 288
     - 3.04
     - 1044
     - 1.199
     - 0.553
     - -0.379
     - 1.260
     - 3.11

It also predicts the bias start and budgets pushing, below with the benches.

Tune bench
----------

benches/vco_tune.sp runs the 16 codes in one ngspice run, each with alterparam and reset. The
operating point is solved with en high and 10 mV held across the tank, which is let go at
t = 0 as the only kick. Each code runs 20 ns of transient. The last 6 ns, on a 2 ps grid, go to
benches/vco_tune.py, which takes the frequency from the last 21 zero crossings of
v(outp) - v(outn), the swing as its peak-to-peak, the mean currents, and the junction and
terminal peaks of every npn13G2 and sg13_lv device that design/vco/vco_core.spice lists. The
core current is the supply current less the buffer's (its followers' collectors and its
reference branch). A code that does not oscillate gives no frequency and fails the bench.

.. list-table:: Frequency (GHz), swing (mVpp) and tail current (mA) of every code, ``signoff run signoff/vco.toml``
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 6.100, 754, 1.63
     - 5.849, 530, 1.83
     - 6.355, 1046, 1.75
   * - 1
     - 5.934, 742, 1.62
     - 5.680, 502, 1.82
     - 6.197, 1052, 1.74
   * - 2
     - 5.774, 724, 1.61
     - 5.516, 470, 1.81
     - 6.042, 1055, 1.73
   * - 3
     - 5.633, 705, 1.60
     - 5.372, 440, 1.80
     - 5.902, 1055, 1.71
   * - 4
     - 5.493, 816, 2.12
     - 5.236, 548, 2.35
     - 5.746, 1142, 2.26
   * - 5
     - 5.372, 804, 2.11
     - 5.112, 522, 2.34
     - 5.628, 1147, 2.26
   * - 6
     - 5.254, 786, 2.10
     - 4.991, 493, 2.33
     - 5.513, 1148, 2.25
   * - 7
     - 5.148, 768, 2.09
     - 4.882, 466, 2.32
     - 5.409, 1149, 2.25
   * - 8
     - 5.037, 839, 2.47
     - 4.772, 525, 2.72
     - 5.285, 1209, 2.65
   * - 9
     - 4.944, 823, 2.46
     - 4.676, 499, 2.71
     - 5.194, 1211, 2.64
   * - 10
     - 4.851, 802, 2.45
     - 4.580, 472, 2.71
     - 5.103, 1209, 2.64
   * - 11
     - 4.768, 782, 2.44
     - 4.494, 448, 2.70
     - 5.020, 1207, 2.63
   * - 12
     - 4.686, 879, 2.94
     - 4.414, 523, 3.21
     - 4.924, 1284, 3.15
   * - 13
     - 4.611, 862, 2.93
     - 4.336, 499, 3.20
     - 4.850, 1285, 3.14
   * - 14
     - 4.536, 839, 2.92
     - 4.258, 473, 3.19
     - 4.777, 1282, 3.14
   * - 15
     - 4.468, 818, 2.91
     - 4.187, 451, 3.19
     - 4.709, 1280, 3.13

.. list-table:: Tune rows, worst over the 16 codes, ``signoff run signoff/vco.toml``
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - f_low
     - at most 4.8 GHz
     - 4.468
     - 4.187
     - 4.709
   * - f_high
     - at least 5.6 GHz
     - 6.100
     - 5.849
     - 6.355
   * - reversals
     - none
     - 0
     - 0
     - 0
   * - gap_max (stretch)
     - at most 150 MHz
     - 165.9, missed
     - 169.1, missed
     - 157.4, missed
   * - core_current
     - at most 4.0 mA
     - 3.014
     - 3.280
     - 3.209
   * - buffer_current (stretch)
     - at most 4.0 mA
     - 1.873
     - 1.505
     - 2.496
   * - swing
     - at least 400 mVpp
     - 705 (code 3)
     - 440 (code 3)
     - 1046 (code 0)
   * - vce_peak
     - at most 1.4 V
     - 1.065 (XQB2)
     - 0.997 (XQ2)
     - 1.186 (XQB1)
   * - vcb_peak
     - at most 2.5 V
     - 0.567
     - 0.434
     - 0.897
   * - veb_peak
     - at most 0.5 V
     - -0.393
     - -0.494
     - -0.145
   * - lv_stress
     - at most 1.32 V
     - 1.215
     - 1.151
     - 1.282 (XMSW3, on)

Every binding tune row is met on the schematic at the three corners. The rows stay open on
signoff/pending until they are judged after extraction. The closest are f_low at fast_cold
(1.9 % inside), lv_stress at fast_cold (2.9 %), where an on switch's gate sits at vdd while its
drain and source swing a little about vss, and swing at slow_hot (10 %). The stretch row
gap_max is missed at every corner, because the wide span puts 157 to 169 MHz between codes 0
and 1.

The swing window closes because the tail follows the code. At slow_hot the spiral's Q of 5.9
holds Rp at code 15 to 123 ohm, so the tail needs about 3.2 mA there. The 1 um tail devices
keep the tail current nearly the same at the three corners (3.19, 2.91 and 3.13 mA at code 15),
so the core current stays at or under 3.28 mA.

The off switches stay within their oxide. Switches pulled to vdd would see 1.68 to 1.77 V at
fast_cold code 0. With the pull to voff the tune bench prints off_oxide_v, the largest voltage
from the drain or source of an off switch to its gate, and off_low_v, the lowest that drain or
source reaches, over every code (``signoff sim signoff/vco.toml tune --schematic``):

.. list-table::
   :header-rows: 1

   * - Corner
     - off_oxide_v
     - off_low_v
   * - tt
     - 0.865 V (code 4, XMSW3)
     - 0.448 V (code 4, XMSW3)
   * - slow_hot
     - 0.938 V (code 0, XMSW3)
     - 0.655 V (code 0, XMSW3)
   * - fast_cold
     - 0.920 V (code 12, XMSW1)
     - 0.257 V (code 4, XMSW3)

The junctions of the off switches stay reverse biased, since their drain and source never fall
below vss.

The pair is not kept out of saturation at fast_cold, where the collector swings below the base
for part of each cycle. No bench prints the forward base-collector bias yet, and it adds loss
and noise.

Start-up
--------

benches/vco_startup.sp holds en low for 1 ns and raises it in 100 ps, at codes 0 and 15. The
only stimulus is a differential trrandom current across the tank: a gaussian sample every
10 ps with 1.036 uA deviation, whose density (2 sigma^2 times the step, 2.15e-23 A^2/Hz) is
4kT/Rp at 233 K and 600 ohm, below the tank's own thermal noise at every corner and code. t_osc
runs from the 50 % point of en to the end of the first cycle of 400 mVpp at the buffer.

The follower slews the 12 pF of tail gates in about 1 ns (bias_settle in the table below) and
overshoots their final voltage. Only XRH pulls the gates back down. The startup bench prints
neither the overshoot nor the supply current, and the junction and lv peaks of the start are
not measured, because the tune bench starts from the settled operating point. The sizing's estimate takes the follower's square-law current
from its operating point with its gate at vdd, and is two to three times slower than the bench.

.. list-table:: Start-up, predicted by ``make`` and simulated by ``signoff run signoff/vco.toml``
   :header-rows: 1

   * - Corner
     - Tail gates
     - Follower current while slewing
     - 90 % predicted
     - 90 %, bench
     - t_osc code 0
     - t_osc code 15
   * - tt
     - 12.02 pF
     - 1.48 mA
     - 2.05 ns
     - 0.89 ns
     - 2.27 ns
     - 2.78 ns
   * - slow_hot
     - 12.17 pF
     - 1.00 mA
     - 3.12 ns
     - 1.11 ns
     - 3.21 ns
     - 4.59 ns
   * - fast_cold
     - 12.43 pF
     - 2.07 mA
     - 1.47 ns
     - 0.80 ns
     - 1.72 ns
     - 2.03 ns

The startup row is met at every corner with the largest t_osc 4.59 ns at slow_hot code 15, and
startup_mismatch is met over its 5 samples at tt (2.28 to 2.50 ns).

With the pair cut from Nx 3 to Nx 1 in a copy (tests/faults/halve_tail_hbt.patch, run by the
faults check), code 15 at slow_hot does not oscillate at all, so the startup row gives no value
there and the fault is caught.

Pushing
-------

benches/vco_push.sp runs codes 0, 8 and 15 at vdd - 50 mV and vdd + 50 mV, with en and the bank
bits at the same supply, and benches/vco_push.py prints the largest magnitude of df/dVDD. The
sizing budgets each part in small signal, moving only that part's supply: the pair (its base
drop, the reference follower and the centre tap), the bank (the off bias and the bits) and the
buffer.

.. list-table:: Pushing (MHz/V): budget by ``make``, bench by ``signoff run signoff/vco.toml``
   :header-rows: 1

   * - Corner, code
     - Pair
     - Bank
     - Buffer
     - Budget
     - Bench
   * - tt, 0
     - -5.0
     - 10.2
     - 1.4
     - 6.5
     - 31.3
   * - tt, 8
     - -0.1
     - 1.9
     - 0.6
     - 2.4
     - 25.7
   * - tt, 15
     - 2.7
     - -0.7
     - 0.3
     - 2.4
     - 29.5
   * - slow_hot, 0
     - -3.5
     - 12.2
     - 2.4
     - 11.0
     - 46.0
   * - slow_hot, 8
     - 1.6
     - 1.4
     - 1.0
     - 4.0
     - 61.4
   * - slow_hot, 15
     - 4.8
     - -1.5
     - 0.6
     - 4.0
     - 63.1
   * - fast_cold, 0
     - -2.8
     - 9.8
     - 0.8
     - 7.7
     - -38.8
   * - fast_cold, 8
     - 2.3
     - 2.2
     - 0.3
     - 4.9
     - -32.3
   * - fast_cold, 15
     - 4.9
     - -0.3
     - 0.2
     - 4.8
     - -18.5

The pushing row is missed at slow_hot: 63.1 MHz/V at code 15 against 50. The small-signal
budget stays under 12 MHz/V, so the rest is large-signal. At slow_hot the swing moves by about
15 % for 100 mV of vdd, because the tail's drain follows vdd through the base drop and the
buffer's reference is fed from vdd through a resistor, and the swing moves the frequency
through the pair's and the bank's nonlinear capacitance. Three attempts were run at slow_hot
with ``signoff sim signoff/vco.toml push --corner slow_hot --schematic``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst pushing at slow_hot
   * - 0.5 um tail devices, voff from a resistor
     - 77.7 MHz/V
   * - 1 um tail devices, voff from a resistor
     - 63.8 MHz/V
   * - 2 um tail devices, voff from a resistor
     - 58.0 MHz/V, with 34 pF of tail gates that the follower takes 8 ns to slew
   * - 1 um tail devices, voff from a diode (the design)
     - 63.1 MHz/V, and 46.0 MHz/V at code 0 where the resistor gave 81

Two more runs of the same command on copies of the schematic split the cause. With the
buffer's reference hung on a fixed 1.14 V node, slow_hot pushing is 44.7, 60.8 and 62.9 MHz/V
at codes 0, 8 and 15, so the buffer's part is small. With the base drop XRD hung on that fixed
node instead, it is 49.8, 32.7 and 26.3 MHz/V. The base bias that follows vdd, chosen to hold
the base-collector bias, moves the tail's drain and so the tail current and the
swing. A third copy held the reference's drain one Vbe under vbias with an npn replica in place of
XMC, so that the reference follows vdd as the tail does. Its slow_hot pushing was -8.8, 11.2
and 15.5 MHz/V, but at a smaller tail current (218 mVpp of swing, before the units were sized
again). In the sizing's runs with en already high the operating point either did not
converge or settled in a second state, with vbias pulled to 0.2 V through the replica and no
tail current, so the replica needs a start-up circuit and is not in the design. The next step
is that replica with its start-up, or a base bias that follows vdd only in part, with the
saturation at fast_cold checked beside it, and a term for the swing's supply dependence in
the sizing's budget.

Sizing against the bench
------------------------

The sizing's predictions are small-signal, so they are compared once with the tune bench at
tt (tests/test_vco.py, which runs codes 0 and 15 of the same deck on the schematic).

.. list-table:: Codes 0 and 15 at tt
   :header-rows: 1

   * - Figure
     - Predicted
     - Tune bench
     - Difference
   * - f, code 0
     - 6.050 GHz
     - 6.100 GHz
     - +0.8 %
   * - f, code 15
     - 4.400 GHz
     - 4.468 GHz
     - +1.5 %
   * - Tail current, code 0
     - 1.59 mA
     - 1.63 mA
     - +2.3 %
   * - Tail current, code 15
     - 2.92 mA
     - 2.91 mA
     - -0.2 %

Most of the frequency difference is the spiral's shunt branches, which the sizing includes and
the schematic does not. The test allows 3 % on frequency and 5 % on the tail current, so a
factor of 2 or a swapped code order fails it. The swing formula is only a guide: the bench
swings 754 mVpp at tt code 0 against 630 mVpp predicted, and at slow_hot code 15 it swings 451 mVpp
against 448 mVpp predicted. The bench is what the rows judge.

Layout
------

vco_core is drawn by design/vco/layout.py, which ``make`` runs as ``klayout -zz -rd
netlist=design/vco/vco_core.spice -rd out=build/vco/vco_core.gds -rd
png=doc/figures/vco_core.png -r design/vco/layout.py`` with KLAYOUT_PATH at the kit's klayout
folder. The script reads the core's subcircuit from the schematic and places one of the kit's
SG13_dev PCells for every instance (npn13G2, nmos and pmos with the sg13_lv models, cmim for
cap_cmim, rppd, ptap1 and ntap1), so a device that the sizing adds or drops is drawn or left
out on the next ``make``. A MOS instance with m greater than one is drawn as one PCell with m
times the fingers, and no finger is wider than 20 um. The other kinds are drawn with m of one
only, and the script stops on any other m. The vco top cell, with the spiral and
its feeds, is not drawn yet.

.. figure:: figures/vco_core.png
   :alt: Floorplan of vco_core, rows of devices with their routing channels

   vco_core as drawn by ``make`` from design/vco/vco_core.spice, in the kit's layer colours.
   The pair with its ring is at the top, the Metal4 spines at both sides.

Placement
~~~~~~~~~

The devices stand in rows, each centred on one vertical axis and each between two
ptap strips of the kit's ptap1, which keep every N+ area within reach of a tie (LU.b). From
the top:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - Pair
     - XRB1, XCC1, then XQ1 and XQ2 side by side in one closed ptap ring, then XCC2, XRB2
   * - Bank capacitors
     - Three rows, side A (XCA) on the left and side B (XCB) mirrored on the right, the fixed
       capacitor XCF in the middle of the first row
   * - Bank switches
     - XMSW0 to XMSW3
   * - Bank bias
     - The pull resistors XRBD and XRBS and the bit inverters XMBN and XMBP
   * - Tail
     - XMT0, XMT2, XMT3 and the segment switches XMS2, XMS3
   * - Bias
     - Base drop, reference and follower, enable, off-bias mirror and diode, with their
       capacitors
   * - Buffer
     - The followers XQB1, XQB2, their sinks and their reference branch

An instance that no row names goes to a last row of its own. A pmos carries an ntap1 in its
own well, tied to its body net, and keeps 0.8 um more room to its neighbours than other
devices, so that wells and the ntap's buried layer of different nets stay apart (NW.b1,
NBL.c). The ring around the pair is Activ under pSD, 1 um wide and 1 um outside both
devices, with a row of contacts along its middle under a Metal1 ring. The texts XQ1 and
XQ2 on TEXT.drawing mark the pair for rules/guard_ring.py.

Routing
~~~~~~~

Every pin leaves its device upwards on a Metal2 column. A MOS has a Via1 at the top of every
source and drain strip and one gate contact bar below its active, whose Metal1 ends in a
Via1 left of the device. An npn13G2 gives its collector and emitter each half of the width
of its collector bar and takes its base out to the left. A capacitor reaches Metal2 through
a via stack from a Metal5 tab of its bottom plate and, for its top plate, from a TopMetal1
strip through TopVia1 to a Metal5 island. Above each row lies a channel with one horizontal
Metal3 track per net of the row, where each column ends on its own net's track with Via2.
Nets that leave the row and every port run on vertical Metal4 spines beside the rows, each on
the side where most of its columns lie, so la runs on the left and lb on the right. The
ports are labelled on their spines.

The wiring is correct by construction, since a track, a column and a spine each carry one
net and vias are placed only where a net meets itself. The script stops when two columns of
different nets in one row come closer than the Metal2 space, on a model that it cannot draw,
on a size that it cannot read and on a port that reaches no device. la, lb, tail, vdd and vss carry
milliamps, so their tracks and spines are 3 um wide and the pair's collector and emitter
columns 2.475 um.

tests/test_vco_layout.py draws the core from the schematic, where every port must be labelled
once, and from copies with a device added and a device removed, which must be drawn and left
out. Copies with a model that has no layout, a garbled size or finger count, a capacitor with
m of two and no core subcircuit, and a missing file, must fail.

Results
~~~~~~~

.. list-table:: vco_core, from ``make`` and ``signoff run signoff/vco.toml --only drc,lvs,faults``
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 213.78 x 414.725 um
   * - vco_core.area_um2
     - 88660 um2
   * - drc, the kit's deck without density
     - no violation
   * - lvs
     - 86 devices and 12 ports match, parallel fingers merged
   * - ``make rules``: lu_b, wide_space, guard_ring
     - clean
   * - Fault short_bank_switch
     - caught by lvs
   * - Fault drop_guard_ring
     - caught, rules/guard_ring.py reports guard.closed

``signoff extract signoff/vco.toml vco_core`` writes the extracted netlist. Magic extracts
every finger as a device of its own, so the netlist holds 418 device instances against 86
in the schematic, with 319 coupling capacitors. Each rppd also leaves a floating node
in the netlist, tied to ground through 1e15 ohm. ``.venv/bin/python
benches/vco_core_speed.py NETLIST`` times a 5 ns transient of a core netlist with the tank's
spiral at tt, code 15, on one ngspice thread. The spread is that of repeated runs on a
shared machine:

.. list-table:: 5 ns transient at tt, code 15, ``benches/vco_core_speed.py``
   :header-rows: 1

   * - Netlist
     - Devices
     - s per simulated ns
   * - design/vco/vco_core.spice
     - 86
     - 0.29 to 0.41
   * - build/extracted/vco_core.spice
     - 418
     - 2.3 to 3.3

The extracted netlist is about eight times slower. The tune bench's 320 ns per corner would
take about 13 to 18 minutes of one thread on it. The joined netlist of the whole VCO, which is
not written yet, merges parallel fingers into one instance each, so the bench lengths are to be
fixed on it rather than on this netlist.

Not built yet
-------------

The band-select logic and its bench, the phase-noise bench, the layout of vco and vco_core,
and rules/guard_ring.py. The shorted bank switch and the dropped guard ring are faults of the
layout and wait on it. signoff counts no drc, lvs or pex item for a cell without layout, and
no faults row without a planted fault, so the layout shows on signoff/pending in the area row.
