VCO
===

The VCO is a cross-coupled npn13G2 pair on the tank's 1 nH spiral, tuned by a 4-bit bank of
cap_cmim capacitors with sg13_lv_nmos switches, and buffered by a pair of npn13G2 emitter
followers. The pair's tail is an sg13_lv_nmos mirror of iref in three segments, two of which
the bank bits b2 and b3 switch in, so that the current follows the tank's loss across the
band. This is the first form of the datasheet. The cell has no layout yet, so every figure
below is from the schematic.

Unless a figure names another run, the predictions come from ``make`` (``elltank vco-size
--out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml``) and the
simulated figures from ``signoff run signoff/vco.toml``, whose tune bench runs on the
schematic at tt, slow_hot and fast_cold with cload = 100 fF.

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
     - enables the bias; low pulls the mirror gates to vss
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
it to the tank's spiral cell with the centre tap at vdd. Both are written by the sizing from
the template src/elltank/templates/vco_core.spice.j2.

.. list-table:: ``make``, design/vco/params.toml
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Pair
     - XQ1, XQ2 npn13G2
     - Nx = 4
   * - Coupling
     - XCC1, XCC2 cap_cmim
     - 14 x 14 um
   * - Base bias
     - XRB1, XRB2 rppd
     - 0.5 x 9.6 um (about 5 kohm)
   * - Base drop
     - XRD rppd from vdd, XMD sinking a copy of iref
     - 1 x 12 um at a quarter of iref
   * - Tail
     - XMT0, XMT2, XMT3 sg13_lv_nmos, 20/0.5 um units
     - 35, 10 and 19 units of 50 uA; XMT2 and XMT3 switched by b2 and b3 at their sources
   * - Off bias
     - XMP2 pmos copy of a quarter of iref into XROFF rppd
     - voff of 0.58 to 0.66 V over the corners
   * - Bank
     - unit cap_cmim on each side of an sg13_lv_nmos switch, 1, 2, 4 and 8 units for b0 to b3
     - 8.515 x 8.515 um units, 67.975 um of switch for each unit
   * - Fixed capacitance
     - XCF cap_cmim across the tank
     - 17.045 x 17.045 um
   * - Buffer
     - XQB1, XQB2 npn13G2 followers with sg13_lv_nmos sinks, biased by their own pmos
       copy (XMP3)
     - Nx = 1, 80 units of 1/0.2 um (about 1 mA each)

The bases sit a fixed drop below vdd (a mirrored current through XRD), so that the
base-collector bias does not follow the supply. An off bank switch has its drain and source
pulled through 20 kohm to voff, which comes from iref and not from vdd. An on switch has them
pulled to vss, and its gate is the bank bit itself.

Sizing
------

``elltank vco-size`` sizes the circuit with small-signal ngspice runs of vco_core and the
tank's extracted spiral (with its shunt branches), one thread and one run folder at a time.

1. The bank. The fixed and unit capacitor areas are solved together so that the small-signal
   resonance of code 0 is 6.05 GHz and that of code 15 is 4.40 GHz at tt. The switches scale
   with the unit area, which keeps R C of each unit. The span is wider than the plan's 4.45
   to 6.0 GHz. On the schematic the spiral has no shunt branches, which puts the band 1.3 to
   2.0 % higher than the sizing sees, and the VCO's feed lines, about 38 pH by the review's
   estimate, will lower it by about 1.9 % once they are drawn. The span keeps f_low 1.6 %
   inside its row on the schematic and leaves room at f_high for both.
2. The tail. Each segment is sized for the swing row with 10 % margin at slow_hot by the peak
   (2/pi) I Rp at the tank, with Rp from a run with the pair off, and the buffer's
   small-signal gain.
3. The pair. Nx goes up from 2 until the pair's negative conductance is 1.4 times the tank's
   loss at slow_hot code 15 (Nx 2 gives 1.20, 3 gives 1.40 but just under, 4 gives 1.52).

It then prints the table below and stops with exit status 2 when a predicted figure misses its
row. The peaks are hand formulas on the operating point: the collector swings by half the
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
     - 6.051
     - 355
     - 1.93
     - 766
     - 1.092
     - 0.469
     - -0.427
     - 1.200
     - 1.98
   * - tt, 8
     - 4.978
     - 237
     - 2.88
     - 781
     - 1.092
     - 0.469
     - -0.448
     - 1.200
     - 2.92
   * - tt, 15
     - 4.401
     - 188
     - 3.34
     - 728
     - 1.075
     - 0.438
     - -0.487
     - 1.200
     - 3.38
   * - slow_hot, 0
     - 5.790
     - 241
     - 1.86
     - 479
     - 0.953
     - 0.347
     - -0.495
     - 1.140
     - 1.90
   * - slow_hot, 8
     - 4.716
     - 158
     - 2.72
     - 475
     - 0.948
     - 0.346
     - -0.535
     - 1.140
     - 2.77
   * - slow_hot, 15
     - 4.145
     - 123
     - 3.14
     - 437
     - 0.936
     - 0.328
     - -0.571
     - 1.140
     - 3.19
   * - fast_cold, 0
     - 6.327
     - 522
     - 2.10
     - 1279
     - 1.265
     - 0.710
     - -0.239
     - 1.260
     - 2.15
   * - fast_cold, 8
     - 5.256
     - 357
     - 3.16
     - 1334
     - 1.275
     - 0.727
     - -0.237
     - 1.260
     - 3.20
   * - fast_cold, 15
     - 4.671
     - 288
     - 3.67
     - 1259
     - 1.252
     - 0.684
     - -0.284
     - 1.260
     - 3.71

Tune bench
----------

benches/vco_tune.sp runs the 16 codes in one ngspice run, each with alterparam and reset. The
operating point is solved with en high and 10 mV held across the tank, which is let go at
t = 0 as the only kick. Each code runs 20 ns of transient. The last 6 ns, on a 2 ps grid, go to
benches/vco_tune.py, which takes the frequency from the last 21 zero crossings of
v(outp) - v(outn), the swing as its peak-to-peak, the mean currents, and the junction and
terminal peaks of every npn13G2 and sg13_lv device that design/vco/vco_core.spice lists. The
core current is the supply current less the buffer's collector currents. A code that does not
oscillate gives no frequency and fails the bench.

.. list-table:: Frequency (GHz), swing (mVpp) and tail current (mA) of every code, ``signoff run signoff/vco.toml``
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 6.128, 868, 2.04
     - 5.869, 584, 1.85
     - 6.360, 1074, 2.25
   * - 1
     - 5.963, 855, 2.01
     - 5.700, 542, 1.84
     - 6.203, 1085, 2.25
   * - 2
     - 5.803, 838, 1.98
     - 5.535, 500, 1.83
     - 6.051, 1092, 2.25
   * - 3
     - 5.662, 821, 1.96
     - 5.390, 462, 1.82
     - 5.915, 1097, 2.25
   * - 4
     - 5.523, 921, 2.53
     - 5.256, 560, 2.29
     - 5.756, 1170, 2.81
   * - 5
     - 5.402, 907, 2.50
     - 5.131, 525, 2.27
     - 5.639, 1181, 2.81
   * - 6
     - 5.283, 889, 2.47
     - 5.007, 488, 2.26
     - 5.524, 1187, 2.82
   * - 7
     - 5.177, 871, 2.45
     - 4.896, 458, 2.25
     - 5.420, 1192, 2.82
   * - 8
     - 5.066, 949, 2.94
     - 4.787, 520, 2.66
     - 5.297, 1249, 3.31
   * - 9
     - 4.972, 933, 2.92
     - 4.689, 491, 2.65
     - 5.206, 1256, 3.31
   * - 10
     - 4.880, 910, 2.90
     - 4.591, 461, 2.64
     - 5.115, 1260, 3.31
   * - 11
     - 4.795, 888, 2.88
     - 4.503, 435, 2.63
     - 5.032, 1264, 3.31
   * - 12
     - 4.710, 975, 3.40
     - 4.421, 497, 3.06
     - 4.938, 1321, 3.84
   * - 13
     - 4.634, 955, 3.38
     - 4.342, 472, 3.05
     - 4.863, 1327, 3.85
   * - 14
     - 4.557, 928, 3.36
     - 4.262, 447, 3.04
     - 4.789, 1331, 3.85
   * - 15
     - 4.487, 904, 3.34
     - 4.191, 425, 3.04
     - 4.721, 1334, 3.85

.. list-table:: Tune rows, worst over the 16 codes, ``signoff run signoff/vco.toml``
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - f_low
     - at most 4.8 GHz
     - 4.487
     - 4.191
     - 4.721
   * - f_high
     - at least 5.6 GHz
     - 6.128
     - 5.869
     - 6.360
   * - reversals
     - none
     - 0
     - 0
     - 0
   * - gap_max (stretch)
     - at most 150 MHz
     - 165.6, missed
     - 169.3, missed
     - 158.8, missed
   * - core_current
     - at most 4.0 mA
     - 3.435
     - 3.110
     - 3.915
   * - buffer_current (stretch)
     - at most 4.0 mA
     - 1.988
     - 1.830
     - 2.373
   * - swing
     - at least 400 mVpp
     - 821 (code 3)
     - 425 (code 15)
     - 1074 (code 0)
   * - vce_peak
     - at most 1.4 V
     - 1.085 (XQB1)
     - 0.975 (XQ2)
     - 1.193 (XQ2)
   * - vcb_peak
     - at most 2.5 V
     - 0.730
     - 0.454
     - 1.127
   * - veb_peak
     - at most 0.5 V
     - -0.260
     - -0.471
     - -0.027
   * - lv_stress
     - at most 1.32 V
     - 1.219
     - 1.151
     - 1.295 (XMSW3, on)

Every binding tune row is met on the schematic at the three corners. The rows stay open on
signoff/pending until they are judged after extraction. The closest are f_low at fast_cold
(1.6 % inside), lv_stress at fast_cold (1.9 %), where the on switch's gate sits at vdd while
its drain and source swing a little about vss, core_current at fast_cold (2.1 %) and swing at
slow_hot code 15 (6.2 %). The stretch row gap_max is missed at every corner, because the
wider span puts 159 to 169 MHz between codes 0 and 1.

The swing window closes because the tail follows the code. At slow_hot the spiral's Q of 5.9
holds Rp at code 15 to 123 ohm, so the tail needs about 3 mA there. At fast_cold the same units
give 3.85 mA, because the tail node rises with the swing and the 0.5 um tail devices have a
large output conductance at 0.3 to 0.5 V. The core current at fast_cold code 15 is the row that
limits any more current at slow_hot.

The off switches stay within their oxide. At fast_cold code 0, where the review found 1.68 to
1.77 V with the switches pulled to vdd, the largest voltage from any terminal of an off switch
to its gate is 0.97 V, and the drain never falls below 0.18 V.

The pair is not kept out of saturation at fast_cold. Its base-collector junction is forward
biased by up to 0.88 V at fast_cold code 0 (0.59 V at tt, 0.25 V at slow_hot). No row measures
it, but it adds loss and noise, and the push and phase-noise benches will show its cost.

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
     - 6.051 GHz
     - 6.128 GHz
     - +1.3 %
   * - f, code 15
     - 4.401 GHz
     - 4.487 GHz
     - +2.0 %
   * - Tail current, code 0
     - 1.93 mA
     - 2.04 mA
     - +5.6 %, a listed miss
   * - Tail current, code 15
     - 3.34 mA
     - 3.34 mA
     - +0.2 %

Most of the frequency difference is the spiral's shunt branches, which the sizing includes and
the schematic does not. The test allows 3 % on frequency and 5 % on the tail current, so a
factor of 2 or a swapped code order fails it. The tail current at code 0 misses by 5.6 % and
stays in the test as a listed miss. The tail current rises with the swing, and the prediction
takes that swing from (2/pi) I Rp, which is low at code 0: the bench swings 868 mVpp at tt code
0 against 766 mVpp predicted, and 425 mVpp at slow_hot code 15 against 437 mVpp. With a large
tail-node capacitance the pair's current comes in pulses, and at slow_hot the pair does not
switch fully. The prediction is a guide for the sizing, and the bench is what the rows judge.

Not built yet
-------------

The startup, push, bandsel and pnoise benches, the band-select logic, the layout of vco and
vco_core, rules/guard_ring.py, and the faults that test them. The halved emitter-area fault
(tests/faults/halve_tail_hbt.patch, Nx 4 to 2 in design/vco/params.toml) is planted and waits
on the startup bench. The shorted bank switch and the dropped guard ring wait on the layout.
signoff counts no drc, lvs or pex item for a cell without layout, so those checks show in the
area row on signoff/pending until the layout exists.
