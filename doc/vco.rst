VCO
===

The VCO is a cross-coupled npn13G2 pair on the tank's 1 nH spiral, tuned by a 4-bit bank of
cap_cmim capacitors with sg13_lv_nmos switches, and buffered by a pair of npn13G2 emitter
followers. The pair's tail is an sg13_lv_nmos mirror of iref in three segments, two of which
the bank bits b2 and b3 switch in, so that the current follows the tank's loss across the
band. The tail's reference sees the tail's own drain voltage through a replica of the pair's
base-emitter drop, so that the tail current does not follow vdd, and a follower with a diode
load drives the tail gates, so that the bias is up within about 1.3 ns of en without overshoot.
Both cells, vco_core and the vco top cell with the spiral, are drawn (section Layout). The top
cell is not yet given to signoff, because the joined extraction misses four rows (section Rows
after extraction), so a bench figure below is from the schematic unless it names the joined
extraction.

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
     - enables the bias; low pulls iref, the mirror gates and the buffer's bias to vss
   * - iref
     - input
     - 50 uA into the reference loop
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
     - Nx = 2
   * - Coupling
     - XCC1, XCC2 cap_cmim
     - 14 x 14 um
   * - Base bias
     - XRB1, XRB2 rppd from vbias
     - 0.5 x 9.6 um (about 5 kohm)
   * - Tail capacitor
     - XCT cap_cmim from the tail node to vss
     - 30 x 30 um (about 1.4 pF)
   * - Base drop
     - XRD rppd from vdd, XMD sinking a copy of iref, XMDS in series with XMD
     - 1 x 12 um at an eighth of iref, a drop of 20 to 63 mV over the corners
   * - Reference loop
     - the replica XQR (npn13G2, Nx = 1) above XMR (5/0.5 um), switched by XMSC; the follower
       XMH1 with its half-unit diode XMG1 drives nr, the gate of XMR
     - iref into the replica's collector; the loop sets nr so that XMR sinks it
   * - Tail gate drive
     - XMH2 and XMG2, the loop's follower and diode scaled by 16 (8 tail units of diode)
     - 400 uA; drives ng, the gates of the tail, XMD and XMN1
   * - Tail
     - XMT0, XMT2, XMT3 sg13_lv_nmos, 5/0.5 um units
     - 28, 5 and 9 units; XMT2 and XMT3 switched by b2 and b3 at their sources
   * - Off bias
     - XMN1 (5/4 um) and the pmos mirror XMP1, XMP2 (64/1 um) into the replica XMOR
       (20/0.13 um) over the diode XMOFF (3/2 um), the follower XMOF (80/0.13 um) sunk by two
       tail units (XMOS), and XCOFF
     - voff of 0.44 to 0.47 V over the corners while oscillating
   * - Bank
     - unit cap_cmim on each side of an sg13_lv_nmos switch, 1, 2, 4 and 8 units for b0 to b3
     - 9.11 x 9.11 um units, 77.805 um of switch for each unit
   * - Bank bias
     - XRBD, XRBS rppd from each side to bb, XMBV (nmos to voff, gate the inverted bit from
       XMBI, XMBJ) and XMBN (nmos to vss), both scaled with the cell
     - 0.5 um rppd, 42.4 um long for b0 and half as long for every next bit
   * - Fixed capacitance
     - XCF cap_cmim across the tank
     - 12.025 x 12.025 um
   * - Buffer
     - XQB1, XQB2 npn13G2 followers with sg13_lv_nmos sinks, biased by their own diode XMBR
       fed from vdd through XRBR and the enable switch XMPB
     - Nx = 1, 80 units of 1/0.2 um (about 1 mA each)

The bases sit a fixed drop below vdd, so that the base-collector bias does not follow the
supply. The tail node then sits one Vbe below vbias and moves with vdd, so a plain mirror would
see its output's drain move against its reference's and the tail current would follow vdd. The
reference loop holds XMR's drain at nref, one Vbe of the replica XQR below vbias, so the
reference's drain moves with vdd exactly as the tail's does and the mirror ratio stays put.
iref flows into the replica's collector. The follower XMH1 raises nr until XMR sinks all of
it, and XMH2 with XMG2, a scaled copy of XMH1 with XMG1, puts the same voltage on the tail
gates. The copy is driven open loop, so its settling does not depend on the loop's stability,
and the diode pulls ng down as hard as the follower pulls it up, which is the active pull-down
that the first form lacked.

XCT holds the tail node still at twice the oscillation frequency. Without it the tail node
follows the higher base, and the tail devices come close to running out of drain voltage at
the bottom of each swing, by an amount that follows vdd. We read that as most of the pushing
left at slow_hot code 0 once the replica was in, since XCT removed it (Pushing section).

The loop has no state without current with en high. While iref is held at vss by en low, XMSC
opens the replica's collector so that vbias does not feed iref through the replica's
base-collector junction. At en, iref charges the followers' gates, nr and ng rise, and the loop
settles once XMR sinks iref. XMDS starves the drop if vbias sags, a guard against the state with
vbias low and XMR in triode that an earlier replica bias settled in. tests/test_vco.py solves
the operating point and runs 30 ns of transient from a state with every bias node at vss and
from that latched state, and both end at the normal bias. A copy without XMDS ends there too,
so the guard is not shown to be needed (a listed miss of that test).

A base bias referred to vss also holds the tail current, since the tail node then stays put, but
the collector-emitter peak and Vcb then rise with vdd by the whole supply spread, about 120 mV
from slow_hot to fast_cold, where the pair is closest to its junction rows and furthest into
saturation. The replica keeps every pair voltage referred to vdd, so it was chosen and the
vss-referred base was not built.

An off bank switch has its drain and source pulled to voff through rppd resistors that scale
as 1/Ci, and voff comes from a follower (section Bank bias and code steps). An on switch has
them pulled to vss, and its gate is the bank bit itself.

Sizing
------

``elltank vco-size`` sizes the circuit with small-signal ngspice runs of vco_core and the
tank's extracted spiral (with its shunt branches), one thread and one run folder at a time.

1. The bank. The fixed and unit capacitor areas are solved together so that the small-signal
   resonance of code 0 is 6.05 GHz and that of code 15 is 4.40 GHz at tt. The switches scale
   with the unit area, which keeps R C of each unit. The span is wider than the first-cut 4.45
   to 6.0 GHz. On the schematic the spiral has no shunt branches, which puts the band 1 to
   2 % higher than the sizing sees. The span keeps f_low 1.9 % inside its row on the
   schematic and leaves room at f_high for the feeds and the wiring of la and lb.
2. The tail. The units of codes 3, 7, 11 and 15, the lowest frequency of each tail group
   (b3 b2 of 00, 01, 10 and 11), are scaled until the predicted swing at slow_hot is the swing
   row with 10 % margin. The base units serve code 3, b2 and b3 add what codes 7 and 11 lack,
   and b3 also what code 15 still lacks with both. Sized at codes 0 and 15, code 3 swung
   392 mVpp at slow_hot after extraction, since b0 and b1 lower the frequency and Rp with it
   while the tail stays the same. The prediction is (2/pi) I Rp at the tank, with
   Rp from a run with the pair off, the buffer's small-signal gain, and the tail current that
   the swing itself raises through the tail's output conductance.
3. The pair. Nx goes up from 2 until the pair's negative conductance is 1.4 times the tank's
   loss at slow_hot code 15 (Nx 2 gives 1.55).

``--feed-ph`` puts the feed lines' loop inductance in series with the spiral, half in each
lead, ``--wiring-ff`` puts the extracted wiring of la and lb across the tank, and ``--bank-ff``
puts each bank unit's wiring between bd and bs and from each to ground, scaled by 2^k for bit
k, so that the band is centred with all three and the bank absorbs the wiring. ``make`` sizes twice.
The first sizing has neither and gives a layout. ``elltank vco-parasitics`` then reads the feeds
that the layout draws and the core that ``signoff extract signoff/vco.toml vco_core`` writes,
and the second sizing takes its options, which the first line of design/vco/params.toml names
(``--feed-ph 13.9 --wiring-ff 104.8 --bank-ff 8.07 8.27``). The count of passes is fixed, so
``make`` writes the same files on every run. With them XCF shrinks from 17.21 um to 12.025 um
and the unit grows from 8.585 um to 9.11 um, since the wiring of the inner nodes narrows the
bank's ratio of on to off capacitance, and the window still closes. The layout of the second
design holds 107.0 fF across the tank and 8.84 fF and 8.76 fF for a bank unit, so the
extraction after the second sizing sits 2 to 10 % above what it was sized with.
``elltank vco-parasitics`` counts the bank's couplings to la and lb as ground, which errs
high. On the joined netlist at tt (``make codes``) code 0 comes out 2.4 % above the predicted
6.052 GHz and code 15 0.3 % below the predicted 4.4001 GHz.

It prints the table below and stops with exit status 2 when a predicted figure misses its
row. The peaks are closed-form formulas on the operating point: the collector swings by half the
tank's peak and the base by the coupling ratio of the small-signal run, and the tail node
follows the higher base.

.. list-table:: Predicted by ``make`` (its second sizing)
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
     - Buffer (mA)
   * - tt, 0
     - 6.052
     - 516
     - 1.46
     - 833
     - 1.105
     - 0.487
     - -0.382
     - 1.200
     - 2.03
     - 1.59
   * - tt, 8
     - 4.978
     - 366
     - 1.90
     - 792
     - 1.087
     - 0.453
     - -0.429
     - 1.200
     - 2.48
     - 1.59
   * - tt, 15
     - 4.400
     - 302
     - 2.14
     - 746
     - 1.071
     - 0.424
     - -0.465
     - 1.200
     - 2.71
     - 1.59
   * - slow_hot, 0
     - 5.850
     - 366
     - 1.42
     - 531
     - 0.954
     - 0.355
     - -0.457
     - 1.140
     - 1.99
     - 1.31
   * - slow_hot, 8
     - 4.752
     - 245
     - 1.84
     - 485
     - 0.932
     - 0.319
     - -0.516
     - 1.140
     - 2.41
     - 1.31
   * - slow_hot, 15
     - 4.175
     - 197
     - 2.06
     - 447
     - 0.918
     - 0.295
     - -0.553
     - 1.140
     - 2.64
     - 1.31
   * - fast_cold, 0
     - 6.267
     - 692
     - 1.52
     - 1222
     - 1.248
     - 0.666
     - -0.249
     - 1.260
     - 2.08
     - 2.04
   * - fast_cold, 8
     - 5.228
     - 518
     - 1.98
     - 1216
     - 1.241
     - 0.653
     - -0.272
     - 1.260
     - 2.55
     - 2.04
   * - fast_cold, 15
     - 4.653
     - 441
     - 2.23
     - 1174
     - 1.228
     - 0.627
     - -0.302
     - 1.260
     - 2.80
     - 2.04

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
The frequency of each half of those 6 ns is taken as well, over whole periods only so that an
offset between outp and outn cannot move it, and their largest difference over
the codes is printed as drift_mhz, which the own row tune_settled holds to 0.5 MHz, so that a
code measured before it settles fails. The largest forward base-collector voltage of any
npn13G2 is printed as vbc_forward_v, a stretch row at 0.4 V.

.. list-table:: Frequency (GHz), swing (mVpp) and tail current (mA) of every code on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 6.200, 720, 1.49
     - 5.990, 525, 1.40
     - 6.404, 936, 1.55
   * - 1
     - 6.025, 724, 1.48
     - 5.809, 513, 1.40
     - 6.241, 947, 1.55
   * - 2
     - 5.831, 729, 1.47
     - 5.611, 498, 1.39
     - 6.056, 960, 1.54
   * - 3
     - 5.685, 730, 1.46
     - 5.461, 480, 1.39
     - 5.918, 969, 1.54
   * - 4
     - 5.507, 777, 1.72
     - 5.283, 528, 1.63
     - 5.735, 1018, 1.81
   * - 5
     - 5.383, 779, 1.72
     - 5.157, 513, 1.62
     - 5.617, 1027, 1.81
   * - 6
     - 5.243, 781, 1.71
     - 5.017, 494, 1.62
     - 5.481, 1039, 1.80
   * - 7
     - 5.136, 779, 1.70
     - 4.908, 476, 1.61
     - 5.377, 1046, 1.80
   * - 8
     - 4.997, 818, 1.91
     - 4.770, 510, 1.80
     - 5.233, 1087, 2.01
   * - 9
     - 4.904, 817, 1.91
     - 4.677, 493, 1.80
     - 5.142, 1094, 2.01
   * - 10
     - 4.797, 815, 1.90
     - 4.571, 473, 1.79
     - 5.037, 1104, 2.01
   * - 11
     - 4.715, 811, 1.89
     - 4.488, 454, 1.79
     - 4.956, 1109, 2.01
   * - 12
     - 4.613, 860, 2.15
     - 4.388, 502, 2.02
     - 4.847, 1155, 2.27
   * - 13
     - 4.539, 857, 2.15
     - 4.314, 485, 2.02
     - 4.775, 1161, 2.27
   * - 14
     - 4.454, 854, 2.14
     - 4.230, 465, 2.01
     - 4.690, 1169, 2.27
   * - 15
     - 4.388, 848, 2.14
     - 4.164, 447, 2.01
     - 4.625, 1174, 2.26

.. list-table:: Tune rows, worst over the 16 codes on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - f_low
     - at most 4.8 GHz
     - 4.388
     - 4.164
     - 4.625
   * - f_high
     - at least 5.6 GHz
     - 6.200
     - 5.990
     - 6.404
   * - reversals
     - none
     - 0
     - 0
     - 0
   * - gap_max (stretch)
     - at most 150 MHz
     - 194.3
     - 197.9
     - 185.0
   * - core_current
     - at most 4.0 mA
     - 2.735
     - 2.592
     - 2.858
   * - buffer_current (stretch)
     - at most 4.0 mA
     - 1.723
     - 1.359
     - 2.261
   * - swing
     - at least 400 mVpp
     - 720
     - 447
     - 936
   * - vce_peak
     - at most 1.4 V
     - 1.055 (XQB1, code 15)
     - 0.952 (XQ2, code 12)
     - 1.158 (XQB1, code 15)
   * - vcb_peak
     - at most 2.5 V
     - 0.694 (XQ1, code 0)
     - 0.463 (XQ1, code 0)
     - 0.936 (XQ1, code 0)
   * - veb_peak
     - at most 0.5 V
     - -0.299 (XQ1, code 0)
     - -0.456 (XQ1, code 0)
     - -0.151 (XQ1, code 0)
   * - lv_stress
     - at most 1.32 V
     - 1.216 (XMSW0, code 1)
     - 1.151 (XMSW0, code 1)
     - 1.277 (XMSW0, code 1)
   * - vbc_forward (stretch)
     - at most 0.4 V
     - 0.633 (XQ1, code 0)
     - 0.351 (XQ1, code 0)
     - 0.842 (XQ1, code 0)
   * - tune_settled
     - at most 0.5 MHz
     - 0.009
     - 0.012
     - 0.064

Every binding tune row is met on the joined netlist at the three corners. The closest are
lv_stress at fast_cold (3.2 % inside), where an on switch's gate sits at vdd while its drain
and source swing a little about vss, f_low at fast_cold (3.6 %) and swing at slow_hot (12 %).
The stretch row gap_max is missed at every corner, because the wide span puts 185 to 198 MHz
between neighbouring codes at the top of the band.

The swing window closes because the tail follows the code. At slow_hot the spiral's Q of 9.5
holds Rp at code 15 to 197 ohm in the sizing, so the tail needs about 2.0 mA there. The tail
current at code 15 is 2.01 mA at slow_hot, 2.14 mA at tt and 2.26 mA at fast_cold, where the
larger swing lifts the tail node and the 0.5 um tail devices pass a little more. With the
reference loop and the tail gate drive, the core current is at most 2.86 mA, at fast_cold.

The off switches stay within their oxide. Switches pulled to vdd would see 1.68 to 1.77 V at
fast_cold code 0. With the pull to voff the tune bench prints off_oxide_v, the largest voltage
from the drain or source of an off switch to its gate, and off_low_v, the lowest that drain or
source reaches, over every code. Their figures for the present bank bias are in section Bank
bias and code steps.

The pair is not kept out of saturation at fast_cold and tt, where the collector swings below
the base for part of each cycle. vbc_forward is 0.84 V at fast_cold code 0 and 0.60 V at tt
code 4 against the stretch row's 0.4 V, and 0.31 V at slow_hot. The base sits only the 20 to
63 mV drop below vdd, and at fast_cold the swing is twice that of slow_hot for the same
tail current, because Rp is. Where the junction is forward biased the pair's collector current
falls and its base current rises for part of the cycle, which loads the tank, adds shot noise
to the phase noise of the bench that follows, and ties the frequency to the swing: the swing
term of the pushing budget is largest at fast_cold code 0 (6.2 MHz/V). A larger base drop
would cut it, but it takes the tail's drain voltage at slow_hot (about 0.3 V at code 15), so the
next step is an amplitude loop that holds the swing at fast_cold, as the plan foresees.

Start-up
--------

benches/vco_startup.sp holds en low for 1 ns and raises it in 100 ps, at codes 0 and 15, and
runs 40 ns from en. The only stimulus is a differential trrandom current across the tank: a
gaussian sample every 10 ps with 1.036 uA deviation, whose density (2 sigma^2 times the step,
2.15e-23 A^2/Hz) is 4kT/Rp at 233 K and 600 ohm, below the tank's own thermal noise at every
corner and code. t_osc runs from the 50 % point of en to the end of the first cycle of 400 mVpp
at the buffer.

From the 50 % point of en to the end of the run, benches/vco_startup.py also prints the
junction and lv peaks of every device under the names of the tune bench's (vce_peak_v,
vcb_peak_v, veb_peak_v, lv_stress_v, vbc_forward_v), which the own rows vce_peak_start,
vcb_peak_start, veb_peak_start and lv_stress_start hold to the binding rows' limits. It prints
the supply current's peak and its mean over the first 10 ns (stretch rows at 8 mA, the sum of
the core and buffer rows), and the settling of the tail's bias. The bias is read as the current
of XMG2, a diode-connected set of tail units on the tail gates, since the tail's own current
also moves with the tail node as the swing grows. bias_rise_ns is the time until its 0.5 ns
trailing mean first reaches 90 % of the mean over the last 2 ns, at most 3 ns by the own row
bias_rise, and bias_error_pct its largest departure from that final value from 3 ns on, at most
5 % by the own row bias_error.

.. list-table:: Start-up at codes 0 and 15 on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Corner
     - Bias to 90 % (ns)
     - Bias error from 3 ns (%)
     - t_osc (ns)
     - Supply peak (mA)
     - Supply, first 10 ns (mA)
   * - tt
     - 2.13, 2.15
     - 1.4, 1.8
     - 4.49, 5.31
     - 4.65
     - 3.07
   * - slow_hot
     - 2.30, 2.33
     - 4.5, 3.7
     - 6.28, 12.94
     - 4.01
     - 2.63
   * - fast_cold
     - 2.00, 2.02
     - 1.9, 1.7
     - 3.24, 3.91
     - 5.34
     - 3.70

The sizing's estimate of the bias start (0.09, 0.15 and 0.06 ns to 90 % at tt, slow_hot and
fast_cold) counts only the follower's slew of the 0.9 pF of tail gates, and not iref charging
the followers' gates from vss nor the last approach through the diode's conductance, so it is
fifteen to thirty times faster than the bench. The comparison in tests/test_vco.py stays a listed
miss.

The bias rows are met at every corner on the joined netlist: 90 % within 2.33 ns of en, and
within 4.5 % of the final value from 3 ns on, both at slow_hot. On the schematic the bias
reached 90 % within 1.32 ns, and the tail gates' node ng carries about 290 fF of wiring in the
layout, which slows it. When the oscillation grows, the tail node rises by about 0.2 V to the top
of the base swing and kicks the tail gates up through the tail devices' gate-drain overlap. The
0.5 ns mean of that kick depends only on the charge and on the conductance that pulls it
back, not on the gates' own capacitance, so the design has 8 diode units on the gates (400 uA).
The first sizing of this form on the earlier tank model had 69 tail units, 1.6 times the charge,
and left no room in the core_current row for that many. Its attempts were run on copies of the
schematic in plain ngspice runs of the startup deck, 40 ns at fast_cold code 15 and tt code 0:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bias to 90 %
     - Bias error from 3 ns
     - Cost
   * - 4 diode units on ng
     - 1.44 to 1.55 ns
     - 6.8 to 8.9 %
     - core current 3.99 mA at fast_cold
   * - 4 diode units and 1.5 pF on ng
     - 2.34 to 2.42 ns
     - 4.2 to 5.6 %
     - 1.2 ns more of rise
   * - 6 diode units and 1 pF on ng
     - 1.57 to 1.60 ns
     - 4.1 to 5.8 %
     - 100 uA more, over the core_current row at fast_cold

With the tank model of the cross-section solve, Rp is higher and the tail has 43 units. With 3
diode units the bias error was 4.1, 2.0 and 8.6 % at tt, slow_hot and fast_cold (``signoff run
signoff/vco.toml``), and 8 units bring it to the figures of the table above.

Every junction and lv row holds over the whole start at the three corners. The supply draws at
most 5.34 mA (0.5 ns mean) after en, against 21.6 mA at tt with the first form's overshoot.

.. list-table:: Peaks from en to 40 ns after it, codes 0 and 15, on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Corner
     - vce_peak (V)
     - vcb_peak (V)
     - veb_peak (V)
     - lv_stress (V)
     - vbc_forward (V)
   * - tt
     - 1.059 (XQB1)
     - 0.693 (XQ1)
     - -0.300 (XQ1)
     - 1.218 (XMIN)
     - 0.635 (XQ1)
   * - slow_hot
     - 0.941 (XQ2)
     - 0.462 (XQ1)
     - -0.404 (XQB2)
     - 1.159 (XMIN)
     - 0.537 (XQR)
   * - fast_cold
     - 1.169 (XQB1)
     - 0.943 (XQ1)
     - -0.149 (XQ1)
     - 1.276 (XMIN)
     - 0.842 (XQ1)

The lv peak of the start is 1.276 V at fast_cold on XMIN, the nmos of the enable inverter,
in the first 3 ns, 44 mV inside the row. On the schematic it was 1.311 V on XMH1, whose source
nr is pulled below vss by the falling enb through XMENR while its drain is at vdd.
The forward base-collector peaks of the start are the replica's in the first nanosecond, when
XMSC joins its collector to iref still near vss, and the pair's once it oscillates.

The start at fast_cold code 15 against time, from the same run (the lines that
benches/vco_startup.py prints for each stretch after en; the tail current is its 0.5 ns
trailing mean):

.. list-table:: fast_cold, code 15, after the 50 % point of en, on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - ns
     - Tail (mA)
     - ng peak (V)
     - Swing (mVpp)
     - Vce (V)
     - Vcb (V)
     - Veb (V)
     - Vbc forward (V)
     - lv (V)
   * - 0 to 3
     - 0.000 to 2.366
     - 0.441
     - 30
     - 0.911
     - 0.028
     - -0.562
     - 0.680
     - 1.276
   * - 3 to 5
     - 2.005 to 2.238
     - 0.425
     - 1098
     - 1.165
     - 0.684
     - -0.361
     - 0.663
     - 1.275
   * - 5 to 10
     - 2.232 to 2.267
     - 0.425
     - 1172
     - 1.169
     - 0.823
     - -0.260
     - 0.759
     - 1.275
   * - 10 to 20
     - 2.258 to 2.272
     - 0.425
     - 1180
     - 1.164
     - 0.832
     - -0.257
     - 0.758
     - 1.274
   * - 20 to 30
     - 2.259 to 2.268
     - 0.425
     - 1173
     - 1.160
     - 0.833
     - -0.257
     - 0.755
     - 1.274
   * - 30 to 40
     - 2.259 to 2.268
     - 0.425
     - 1173
     - 1.159
     - 0.833
     - -0.257
     - 0.755
     - 1.274

The startup row is met at every corner on the joined netlist with the largest t_osc 12.94 ns
at slow_hot, and startup_mismatch is met over its 5 samples at tt (4.29 to 5.08 ns).

With the pair cut from Nx 2 to Nx 1 in a copy (tests/faults/halve_tail_hbt.patch, run by the
faults check of ``signoff run signoff/vco.toml -j 4``), code 15 at slow_hot swings only 38 mVpp
40 ns after en on the joined netlist, so the startup row gives no value there and the fault is
caught.

Pushing
-------

benches/vco_push.sp runs codes 0, 8 and 15 at vdd - 50 mV and vdd + 50 mV, with en and the bank
bits at the same supply. Each run starts from the operating point with a 10 mV kick, runs
20 ns, and benches/vco_push.py takes the frequency of each of the last two 5 ns windows from
its own zero crossings. The later window's frequency counts, and the difference between the
two is printed as drift_mhz, which the own row push_settled holds to 0.5 MHz. A run whose
windows differ by more gives no pushing for its code, so pushing_mhz_per_v, the largest
magnitude of df/dVDD, is not printed and the row fails. At 50 MHz/V the two supplies are 5 MHz
apart, and on the joined netlist the windows agree within 0.047 MHz at every corner.

The sizing budgets each part in small signal, moving only that part's supply: the pair (its
base drop, the reference loop, the tail gate drive and the centre tap), the bank (the off bias
and the bits) and the buffer. It adds the swing's share, the tank swing's change with vdd from
the closed-form prediction times the frequency's change with the tank swing, which it takes
from two 20 ns transients with iref 10 % below and above its value.

.. list-table:: Pushing (MHz/V): budget by ``make``, bench on the joined netlist by ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Corner, code
     - Pair
     - Bank
     - Buffer
     - Swing
     - Budget
     - Bench
   * - tt, 0
     - -3.4
     - 10.4
     - 1.7
     - 1.0
     - 9.8
     - 13.3
   * - tt, 8
     - -0.5
     - 1.8
     - 0.7
     - -0.1
     - 1.9
     - 5.6
   * - tt, 15
     - 0.6
     - -0.9
     - 0.4
     - -0.0
     - 0.0
     - 2.5
   * - slow_hot, 0
     - -5.3
     - 12.3
     - 2.8
     - -0.2
     - 9.6
     - 13.8
   * - slow_hot, 8
     - -1.3
     - 1.0
     - 1.2
     - 0.1
     - 1.0
     - 4.8
   * - slow_hot, 15
     - 0.4
     - -2.1
     - 0.7
     - 0.7
     - -0.3
     - 3.8
   * - fast_cold, 0
     - -3.3
     - 9.5
     - 0.9
     - 10.4
     - 17.5
     - 20.2
   * - fast_cold, 8
     - -0.5
     - 2.1
     - 0.4
     - 1.5
     - 3.5
     - 6.0
   * - fast_cold, 15
     - 0.6
     - -0.5
     - 0.2
     - -0.4
     - -0.1
     - 3.6

The pushing row is met at every corner and code on the joined netlist, with 20.2 MHz/V at
fast_cold code 0 the largest. tests/test_vco.py compares the budget
with the bench on the schematic at fast_cold code 0, where the swing's share is largest,
within 40 %, so that a factor of 2 or a swapped sign fails. The budget gives 17.5 MHz/V
against the schematic bench's 31.0, so the comparison is a listed miss: it has the right sign
only with the swing's share, but it is about half the bench. On the joined netlist the bench
gives 20.2 MHz/V, within 15 % of the budget. At slow_hot code 15 the bench gives 3.8 MHz/V
where the budget gives -0.3. A split of that code by part on the schematic of an earlier tank
model, each part's supply moved alone in 20 ns transients, put most of it on the pair's
supply, where the tail node sits close to the edge of saturation of the 0.5 um tail devices
while the VCO runs. The budget takes the tail current from the operating point without the
swing, so it cannot see that.

The first form missed the row at slow_hot. Its attempts, with ``signoff sim signoff/vco.toml
push --corner slow_hot --schematic`` on copies of the first form's schematic:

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
   * - 1 um tail devices, voff from a diode (the first form)
     - 63.1 MHz/V, and 46.0 MHz/V at code 0 where the resistor gave 81
   * - the base drop XRD hung on a fixed 1.14 V node
     - 49.8 MHz/V at code 0

The base bias that follows vdd moved the tail's drain and so the tail current, the swing and,
through the pair's and the bank's nonlinear capacitance, the frequency. With the replica loop
of this form on 10/1 um tail units and without XCT, an earlier sizing by ``make``, the same
bench gave 46.1, 4.5 and -10.4 MHz/V at slow_hot codes 0, 8 and 15. A split of slow_hot code 0 by part, each part's
supply moved alone in 20 ns transients of that schematic, put 35.3 MHz/V on the pair's supply
and 7.4 MHz/V on the bank's. With XCT of 25, 30 and 40 um sides on the tail node, that code
gave 9.4, 6.0 and 2.9 MHz/V, and at fast_cold code 0 with 30 um the tail current moved by 1 %
over the 100 mV. 30 um was kept, since f_high at slow_hot falls by about 80 MHz with it.

Bank bias and code steps
------------------------

An off cell's inner nodes bd and bs must float at the oscillation frequency. A node held at
AC ground through a low impedance turns the off cell into Ci/2, the capacitance of an on
cell, and the bank stops tuning. The node floats only where its bias impedance is well above
1/(omega Cn), about 600 ohm for 50 fF at 5 GHz. The bias resistors XRBD and XRBS of each cell
are therefore rppd of one width whose length halves from bit to bit, so that R scales as
1/Ci and R (Ci + Cn) is the same for every bit. The sizing sets the length of bit 0 for
4.3 ns at tt. It measures the time constant as the pole at the inner nodes of the cell's own
lines of the schematic, with voff held, and the off cell's Q across the tank at 5 GHz, which
must be at least 35 at every corner:

.. list-table:: Off bank cells, ``make`` (``elltank vco-size``)
   :header-rows: 1

   * - Corner
     - R (Ci + Cn), bits 0 to 3
     - Q at 5 GHz, bits 0 to 3
   * - tt
     - 4.29, 4.22, 4.24, 4.31 ns
     - 46.8, 43.2, 42.1, 42.5
   * - slow_hot
     - 5.60, 5.51, 5.51, 5.58 ns
     - 51.7, 47.8, 46.5, 46.7
   * - fast_cold
     - 3.41, 3.36, 3.37, 3.45 ns
     - 43.0, 39.7, 38.8, 39.3

The time constant follows the sheet resistance of rppd over the corners. The Q does not rise
much with a longer resistor, because the resistor's own capacitance to the substrate then
carries the node at 5 GHz, so the time constant is set from the Q at fast_cold and not
shorter. Since the sizing takes the bank's extracted wiring, the unit capacitors are larger
for the same band, and 3.9 ns left bit 2 at fast_cold with a Q of 34.9, so the time constant
is now 4.3 ns.

Each cell has its own inverter of the bit, XMBI and XMBJ. When the bit is low, the nmos XMBV,
whose gate is the inverted bit at vdd, joins the resistors' common node bb to voff. When it
is high, XMBN joins bb to vss. A pmos from voff, as on the first landing, has only voff as
its gate drive and passes a few microamps per micron, so the nodes would climb back from a
turn-off as a slow ramp. The nmos has about 0.8 V of gate drive, so the cell recovers with
its own time constant.

voff is driven by the nmos follower XMOF. Its gate sits one replica drop (XMOR) above the
long diode XMOFF. Both are fed from the pmos mirror XMP1, XMP2, which carries XMN1's copy of
the tail unit's current, and two tail units (XMOS) sink the follower's current. The follower
sources whatever the bank draws after a code change, and it comes up with the tail gates
after en, so voff is precharged at en and each off cell follows with its own time constant.
While the VCO runs, voff is 0.44 to 0.47 V over the corners (the step bench's mean voff before
each step). It is held that low so that the pmos mirror keeps its headroom over the two
stacked gates at slow_hot. The bank's share of the sizing's pushing budget is 9.5 to
12.3 MHz/V at code 0.

When a switch turns off, its channel charge drives bd and bs to about -0.3 V, where the drain
junctions clamp. The nodes recover through the bias resistors, and the frequency and the
swing follow. A switch that turns on starts from voff and discharges through its resistors
and its own channel. In steady state the off switches keep their oxide and junctions, as the
tune bench's off_oxide_v and off_low_v show on the joined netlist (``signoff run
signoff/vco.toml -j 4``):

.. list-table::
   :header-rows: 1

   * - Corner
     - off_oxide_v
     - off_low_v
   * - tt
     - 0.693 V (code 0, XMSW3)
     - 0.211 V (code 0, XMSW3)
   * - slow_hot
     - 0.619 V (code 0, XMSW3)
     - 0.316 V (code 0, XMSW3)
   * - fast_cold
     - 0.748 V (code 0, XMSW3)
     - 0.113 V (code 0, XMSW3)

The lower voff leaves 0.11 V of reverse bias on the off junctions at fast_cold, where the
first landing had 0.26 V.

Step bench
~~~~~~~~~~

benches/vco_step.sp runs four code steps at every corner, 15 to 0, 0 to 15, 7 to 8 and 8 to 7,
each in one run of 80 ns from the settled operating point at the first code. The bits change
in 100 ps at 20 ns, and the record from 10 ns goes to benches/vco_step.py. The script takes
the settled frequency from the last 10 ns, and the step never settles, which gives no
settle_ns and misses the row, unless the two halves of that stretch agree within a tenth of
half the local code step. The local code step is the step from the second code to its
neighbour towards the first, on the line of 1/f^2 over the code through the frequencies
before and after the step. That is the bank's own law, and it gives 168 MHz at code 0 and
71 MHz at code 15 from the first landing's 6.100 and 4.468 GHz at tt. settle_ns runs from the
50 % point of the first bit that changes to the end of the last frequency sample, taken over
8 zero crossings, outside half that step, or of the last cycle under 400 mVpp, whichever is
later. swing_mvpp is the least cycle from 20 ns after the step to the end. Both are rows of
the project's own configuration, settle at most 20 ns and swing_step at least 400 mVpp.

.. list-table:: settle_ns and least swing from 20 ns after each step on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Step
     - tt
     - slow_hot
     - fast_cold
   * - 15 to 0
     - 1.93 ns, 719 mVpp
     - 2.00 ns, 524 mVpp
     - 1.84 ns, 935 mVpp
   * - 0 to 15
     - 0.95 ns, 846 mVpp
     - 6.81 ns, 445 mVpp
     - 0.89 ns, 1173 mVpp
   * - 7 to 8
     - 0.42 ns, 817 mVpp
     - 3.39 ns, 508 mVpp
     - 0.25 ns, 1086 mVpp
   * - 8 to 7
     - 0.27 ns, 779 mVpp
     - 4.07 ns, 474 mVpp
     - 0.89 ns, 1046 mVpp

The step bench also prints, for each step, the mean frequency, the least cycle and the mean
voff over stretches around the step. The step 15 to 0 at tt, where all four cells turn off
at once:

.. list-table:: 15 to 0 at tt on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - ns from the step
     - Frequency (GHz)
     - Least cycle (mVpp)
     - Mean voff (V)
   * - -2 to 0
     - 4.3882
     - 847
     - 0.461
   * - 0 to 1
     - 5.9124
     - 545
     - 0.361
   * - 1 to 2
     - 6.0936
     - 654
     - 0.361
   * - 2 to 3
     - 6.1265
     - 730
     - 0.379
   * - 3 to 5
     - 6.1502
     - 725
     - 0.397
   * - 5 to 10
     - 6.1751
     - 721
     - 0.422
   * - 10 to 20
     - 6.1932
     - 720
     - 0.447
   * - 20 to 40
     - 6.1994
     - 719
     - 0.459
   * - 40 to 59
     - 6.2001
     - 719
     - 0.461

The least cycle stays above 400 mVpp (545 mVpp in the first nanosecond), and the frequency is
within half a code step of its settled 6.2001 GHz from 1.93 ns on. voff droops by 0.10 V
while the bank draws its charge and comes back over about 20 ns, by which time the frequency has long been
within half a code step, since Cn changes little with the bias.

With the first landing's bias, 20 kohm for every bit and voff from a diode fed by about
9 uA, the same bench on a copy of that schematic gave no settle_ns at tt: after 15 to 0 the
frequency was still 5.904 GHz at the end of the run against 6.100 GHz on the tune bench, with
275 mVpp, and 8 to 7 took 28.7 ns (``signoff sim signoff/vco.toml step --corner tt
--schematic``).

Settling after en
~~~~~~~~~~~~~~~~~

The startup bench also runs codes 0 and 15 for 20 ns from the settled operating point with
en high, as the tune bench runs them, and takes their frequency from the last 6 ns. settle_ns
runs from the 50 % point of en until the frequency stays within half the local code step of
that frequency and every cycle swings 400 mVpp, on the same measure as the step bench. It is
the project's row settle_start, at most 20 ns.

.. list-table:: settle_ns from en on the joined netlist, ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 15
   * - tt
     - 4.33 ns
     - 5.08 ns
   * - slow_hot
     - 6.11 ns
     - 12.70 ns
   * - fast_cold
     - 3.16 ns
     - 3.69 ns

The slower code settles just before the end of its first 400 mVpp cycle, whose t_osc is
5.31, 12.94 and 3.91 ns at tt, slow_hot and fast_cold, so the drift that the first landing
showed after en (5.995 to 6.032 GHz over 40 ns at tt code 0) is gone.

rppd and vmax
~~~~~~~~~~~~~

The kit's rppd model, r3_cmc, compares V(i1,c), the voltage from the resistor body to its
control node, with vmax, which the kit leaves at the model's default of 9.9e9 V. ngspice prints
"V(i1,c) voltage is greater than specified by vmax" for XRBD, XRBS and every other rppd of the
core, with or without the spiral's shunt branches. In every run log of the tune, startup, push
and step benches that shows it, on this schematic and on the first landing's, the warnings fall
between the start of the operating point's Newton iterations, or of its gmin stepping, and the
first time step, and none during a transient. They come from trial solutions far from any real
state, which the solver discards. No accepted solution comes near the limit, and the kit's card
sets no saturation current for the body diodes of rppd, so the control node carries only
capacitance and the warning says nothing against the resistors in the results.

Sizing against the bench
------------------------

The sizing's predictions are small-signal, so they are compared once with the tune bench at
tt. tests/test_vco.py runs codes 0 and 15 of the same deck on the schematic with the feeds and
the wiring that the sizing saw, and allows 3 % on frequency and 5 % on the tail current, so a
factor of 2 or a swapped code order fails it. The table gives the same comparison on the
joined netlist.

.. list-table:: Codes 0 and 15 at tt, ``make`` and the joined netlist in ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Figure
     - Predicted
     - Tune bench
     - Difference
   * - f, code 0
     - 6.052 GHz
     - 6.200 GHz
     - +2.4 %
   * - f, code 15
     - 4.400 GHz
     - 4.388 GHz
     - -0.3 %
   * - Tail current, code 0
     - 1.46 mA
     - 1.49 mA
     - +1.7 %
   * - Tail current, code 15
     - 2.14 mA
     - 2.14 mA
     - -0.1 %

Code 0 comes out high because ``elltank vco-parasitics`` counts the bank's couplings to la
and lb as ground, which overstates the off cells' capacitance. The swing formula is only a
guide: the bench swings 720 mVpp at tt code 0 against 833 mVpp predicted, and at slow_hot
code 15 it swings 447 mVpp against 447 mVpp predicted. The bench is what the rows judge.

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
only, and the script stops on any other m. Given the spiral's GDS (``-rd
spiral=build/tank/spiral.gds``), the script also draws the vco top cell into build/vco/vco.gds
and writes the drawn feeds into build/vco/feeds.toml (section Top cell).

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
   * - Bank
     - One row for each bit, bit 3 first. Side A's capacitors (XCA) stand on the left, then the
       pull resistor XRBD, the switch XMSW and the pull resistor XRBS, and side B's capacitors
       (XCB) mirrored on the right. The fixed capacitor XCF stands beside bit 0's switch.
   * - Buffer
     - The followers XQB1, XQB2, their sinks and their reference branch
   * - Bank bias
     - The bit inverters XMBI and XMBJ, the pull-up XMBV to voff and the pull-down XMBN
   * - Tail
     - XMT0, XMT2, XMT3 and the segment switches XMS2, XMS3
   * - Bias
     - Base drop, reference and follower, enable, off-bias mirror, diode, replica, follower
       and sink, with their capacitors

An instance that no row names goes to a last row of its own. A bank cell's inner nodes bd and
bs add to the tank's capacitance with the cell off, so each bit keeps its switch and pulls in
its capacitors' row and bd and bs never leave that row's channel. Only bb, a bias node, runs on
a spine to the bank bias row. The followers' bases are on la and lb, so the buffer stands right
under the bank. With the buffer at the bottom, la and lb ran on spines 373 um long and held
97.2 fF of differential wiring. Under the three bank rows of the first layout it was 83.2 fF,
and under the four rows of one bit each it is 107.0 fF, which the sizing absorbs. A pmos carries an ntap1 in its
own well, tied to its body net, and keeps 0.8 um more room to its neighbours than other
devices, so that wells and the ntap's buried layer of different nets stay apart (NW.b1,
NBL.c). An nmos whose fingers are 10 um or longer, the bank switches and the tail's segment
switches, carries a ptap1 of its own height beside it. Bit 0's row is as tall as its 42 um
pull resistors, and without that tap the top of its switch lay more than 20 um from a tie
(LU.b). The ring around the pair is Activ under pSD, 1 um wide and 1 um outside both
devices, with a row of contacts along its middle under a Metal1 ring. The texts XQ1 and
XQ2 on TEXT.drawing mark the pair for rules/guard_ring.py.

Routing
~~~~~~~

Every pin leaves its device upwards on a Metal2 column. A MOS has a Via1 at the top of every
source and drain strip and one gate contact bar below its active, whose Metal1 ends in a
Via1 left of the device. The bank switches and the buffer's sinks are drawn as combs instead.
Their drain strips meet a Metal2 bar and their source strips a Metal3 bar just above the
device, and each bar leaves by one column. With a column for every strip, the sinks' 41 drain
columns ran beside 40 vss columns up to the channel and put about 430 fF on each buffer
output, and bit 3's switch held 187 fF between bd3 and bs3. An npn13G2 gives its collector and emitter each half of the width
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
out. It counts the columns that leave a sink, a bank switch and a tail device, and checks
that bit 3's switch stands in its capacitors' row between the two sides. Copies with a model
that has no layout, a garbled size or finger count, a capacitor with m of two, a comb with an
odd number of fingers and no core subcircuit, and a missing file, must fail.

Results
~~~~~~~

.. list-table:: vco_core and vco, from ``make``, ``make rules`` and ``signoff run signoff/vco.toml -j 4``
   :header-rows: 1

   * - Figure
     - Value
   * - Size of vco_core
     - 277.76 x 477.41 um
   * - vco_core.area_um2
     - 132605 um2
   * - Size of vco
     - 277.76 x 700.98 um
   * - vco.area_um2
     - 194704 um2, against 250000 um2
   * - drc, the kit's deck without density
     - no violation in vco_core, vco and spiral
   * - lvs
     - vco_core: 103 devices and 12 ports match, parallel fingers merged. vco: 104 devices
       and 10 ports match with the kit's KLayout deck, for the inductor3
   * - pex
     - vco on the joined netlist (section Joined extraction), 2983 fF of wiring, against
       2881 fF in Magic's vco_core
   * - ``make rules``: lu_b and wide_space on vco_core, vco and spiral, guard_ring on vco_core
     - clean
   * - Fault short_bank_switch
     - caught by lvs of vco
   * - Fault drop_guard_ring
     - caught, rules/guard_ring.py reports guard.closed
   * - Fault halve_tail_hbt
     - caught by the startup row on the joined netlist, where slow_hot gives no start

The bank's rows are as wide as bit 3's sixteen capacitors and as tall as each bit's pull
resistors, so the core grew from 80157 um2 on the first layout to 132605 um2.

``signoff extract signoff/vco.toml vco_core`` writes the core's extracted netlist. Magic
extracts every finger as a device of its own, so the netlist holds 488 device instances against
103 in the schematic, with 377 capacitors. Each rppd also leaves a floating node in the
netlist, tied to ground through 1e15 ohm. ``.venv/bin/python benches/vco_core_speed.py
NETLIST`` times a 5 ns transient of a core netlist, or of vco with its own spiral, with the
tank's spiral at tt, code 15, on one ngspice thread (section Joined extraction).

Top cell
~~~~~~~~

The vco top cell places the tank's spiral cell (build/tank/spiral.gds) on the axis of vco_core,
with its lowest shape, the spiral's substrate tie, 2 um above the core. The spiral's ports LA
and LB then sit on the lower edge of its keep-out, 15.03 um above the core, and the pair's
channel lies just below the core's upper edge, so the feeds run straight down over nothing but
that channel.

.. list-table:: vco as drawn by ``make``
   :header-rows: 1

   * - Net
     - Drawn
   * - la, lb
     - TopMetal1 feeds as wide as the spiral's own leads, mirror images about the axis, from the
       ports down to the lower of the two Metal3 tracks of la and lb in the pair's channel. Each
       lands on its own track through a stack of Via3, Via4 and TopVia1 as wide as the feed.
   * - lc to vdd
     - TopMetal2 from the centre tap down to a 4 um bar across the cell just above the core,
       which crosses both feeds alike, and a stack down to vdd's Metal4 spine, drawn up to it
   * - vss
     - The spiral's ptap on Metal1, through a via stack and a Metal4 strip between the feeds, to
       the core's vss track in the same channel
   * - Ports
     - vdd, vss, en, iref, b0 to b3, outp and outn labelled on their Metal4 spines in the top
       cell, each on a short Metal4 box of its own

la's track lies above lb's in the channel, so la's current leaves its feed 3.6 um higher than
lb's. The feed metal itself is symmetric, and the difference is kept in the loop as the mean
length.

.. list-table:: Feeds, from build/vco/feeds.toml and ``elltank vco-parasitics`` after ``make``
   :header-rows: 1

   * - Figure
     - Value
   * - Length, la and lb
     - 20.23 um and 23.83 um, 22.03 um on average
   * - Width
     - 8 um, TopMetal1
   * - Centre distance
     - 20.2 um (12.2 um apart)
   * - Loop inductance
     - 13.9 pH, against 38 pH assumed before the feeds were drawn
   * - Resistance of each lead at tt
     - 0.050 ohm (2.75 squares of TopMetal1)
   * - Capacitance of each lead to the substrate
     - 2.87 fF
   * - Differential wiring of la and lb in vco_core
     - 107.0 fF, sized with 104.8 fF
   * - vco.area_um2
     - 194704 um2, against 250000 um2

elltank.spiral.feed_lines gives the loop inductance from Grover's partial inductances of two
bars, each lead's resistance from the TopMetal1 sheet resistance at the corner and its
capacitance from the line-over-plane formula that the spiral's model uses. tests/test_join.py
holds the loop of long lines within 3 % of two parallel strips (mu0/pi ln(D/g) per um, g the
bar's geometric mean distance), the resistance against the squares by hand and the capacitance
within 15 % of a round wire over a plane. The wiring figure counts every net but la and lb as
ground, the bank's inner nodes too, which errs high: the coupling across plus the two
capacitances to ground in series.

drc, lvs and pex of vco run in ``signoff run signoff/vco.toml``. signoff extracts vco with the
kit's KLayout deck for its inductor3, and judges pex on the joined netlist below.

Joined extraction
~~~~~~~~~~~~~~~~~

Magic cannot extract the inductor, so vco's extracted netlist is joined by ``elltank vco-join``,
which ``make`` runs after ``signoff extract signoff/vco.toml vco_core``. It writes
build/vco/vco.extracted.spice, which signoff/vco.toml names as vco's extracted netlist.

1. The core from Magic. MOS fingers with the same model, nets and length become one instance,
   with the widths, areas and perimeters summed and ng the count of fingers. A finger drawn
   with drain and source exchanged is turned round with its areas. The merged instance takes
   the schematic's name, and every device and inner net of the core is named as signoff names
   the schematic's, xcore.xmt0 and xcore_ng, so that the benches' probes reach them.
2. The feeds. A series resistor for each lead, with half of its capacitance to the substrate at
   each end. The loop inductance is the inductor3 model's lfeed, half in each lead, so it models
   the drawn wire as the rest of the spiral's model does. With lfeed at its default of 0 the
   model is the spiral cell's own.
3. The spiral. The inductor3 instance and its shunt branches from
   build/tank/spiral.extracted.spice, on the feeds' ends and vdd.

The merge takes the core from 488 device instances to 103, which is the schematic's count, and
tests/test_join.py holds the merged tail XMT0 at the schematic's width. On the first layout the
operating point of the joined netlist at tt code 0 agreed with the schematic's within 0.01 % in
the supply current. pex passes with 2983 fF of wiring in the joined netlist.

.. list-table:: 5 ns transient at tt, code 15, three runs each of ``.venv/bin/python benches/vco_core_speed.py NETLIST`` after ``make`` on the first layout
   :header-rows: 1

   * - Netlist
     - Devices
     - s per simulated ns
   * - design/vco/vco_core.spice
     - 86
     - 0.29 to 0.35
   * - build/extracted/vco_core.spice
     - 380
     - 2.09 to 2.16
   * - build/vco/vco.extracted.spice
     - 86 and the spiral
     - 0.32 to 0.33

Merging the fingers makes the extracted netlist about 6.5 times faster, as fast as the
schematic within the spread of the runs.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/vco.toml -j 4`` after ``make`` runs every bench on the joined netlist and
ends SIGNOFF PASS for vco. drc, lvs and pex pass for vco, vco_core and spiral, all 26 rows that
have a bench pass, and the three faults are caught. The phase-noise rows have no bench yet and
stay on signoff/pending. The schematic column comes from ``signoff sim signoff/vco.toml BENCH
--schematic --samples 0`` for tune, push, startup and step on the same design. The schematic
has neither the feeds nor the wiring that the design is sized with, so its band lies 6 to 16 %
higher and f_low misses there. Only the joined netlist is judged.

.. list-table:: Binding rows at their worst corner, joined netlist and schematic
   :header-rows: 1

   * - Row
     - Limit
     - Joined netlist
     - Schematic
   * - f_low
     - at most 4.8 GHz
     - 4.625 GHz, fast_cold
     - 4.908 GHz, fast_cold (missed)
   * - f_high
     - at least 5.6 GHz
     - 5.990 GHz, slow_hot
     - 6.930 GHz, slow_hot
   * - reversals
     - none
     - none
     - none
   * - core_current
     - at most 4 mA
     - 2.858 mA, fast_cold
     - 2.866 mA, fast_cold
   * - swing
     - at least 400 mVpp
     - 447.4 mVpp, slow_hot
     - 515.8 mVpp, slow_hot
   * - vce_peak, vcb_peak, veb_peak
     - 1.4 V, 2.5 V, 0.5 V
     - 1.158 V, 0.936 V, -0.151 V, fast_cold
     - 1.180 V, 1.163 V, -0.010 V, fast_cold
   * - lv_stress
     - at most 1.32 V
     - 1.277 V, fast_cold
     - 1.278 V, fast_cold
   * - startup
     - at most 20 ns
     - 12.94 ns, slow_hot
     - 8.93 ns, slow_hot
   * - startup_mismatch
     - at most 20 ns
     - 5.08 ns, 5 samples at tt
     - not run
   * - pushing
     - at most 50 MHz/V
     - 20.2 MHz/V, fast_cold
     - 31.0 MHz/V, fast_cold
   * - band_search
     - code_error at most 1
     - 0 at 4.9, 5.2 and 5.5 GHz, tt
     - not run
   * - area
     - at most 250000 um2
     - 194704 um2
     - no layout
   * - Start peaks (vce, vcb, veb, lv)
     - 1.4 V, 2.5 V, 0.5 V, 1.32 V
     - 1.169 V, 0.943 V, -0.149 V, 1.276 V, fast_cold
     - 1.198 V, 1.198 V, 0.006 V, 1.311 V, fast_cold
   * - bias_rise, bias_error
     - 3 ns, 5 %
     - 2.33 ns, 4.47 %, slow_hot
     - 1.32 ns slow_hot, 3.90 % fast_cold
   * - tune_settled, push_settled
     - 0.5 MHz each
     - 0.064 MHz, 0.047 MHz, fast_cold
     - 0.096 MHz, 0.338 MHz, fast_cold
   * - swing_step, settle, settle_start
     - 400 mVpp, 20 ns, 20 ns
     - 444.6 mVpp, 6.81 ns, 12.70 ns, slow_hot
     - 512.1 mVpp, 5.79 ns, 8.71 ns, slow_hot

The stretch rows gap_max (197.9 MHz at slow_hot, against 150) and vbc_forward (0.842 V at
fast_cold, against 0.4) still miss. bias_rise and bias_error come out slower on the joined
netlist, because the tail gates' node ng carries about 290 fF of wiring, and bias_error keeps
only 0.5 % of margin at slow_hot.

The first joined extraction, of the layout with three rows of bank capacitors, a row of
switches and a row of pulls, missed f_high (5.316 GHz), swing (179 mVpp), startup and
band_search. The bank's inner nodes carried 65 to 284 fF each, because bd and bs ran on spines
from row to row and every strip of a switch had its own column, and each buffer output carried
about 450 fF beside the 100 fF load. With a row for each bit and the combs, bd3 and bs3 carry
131 fF and 133 fF, half of it the switch's own strips side by side, bd0 28 fF and each output
42 to 50 fF. The sizing then takes the bank's wiring (section Sizing). The tune bench of that
layout before the sizing knew the bank's wiring gave f_high 5.641 GHz and swing 392 mVpp at
slow_hot, the second at code 3, which set the tail sizing's worst codes. Its tune_settled read
2.8 MHz because outp and outn no longer cross evenly, so the frequency measures now count
whole periods only (elltank.waveform.whole_periods).

CI budget
~~~~~~~~~

The run above took 18.4 minutes of wall time on a shared 8-core machine, with four schematic
benches running beside it, and 50.6 minutes of CPU: spec 784 s and faults 318 s of wall time,
drc, lvs and pex 36 s. The benches simulate 4492 ns in all, about 0.6 s of one thread per
simulated ns with each run's start and its post script.

.. list-table:: Benches of ``signoff run signoff/vco.toml`` on the joined netlist
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated ns
   * - tune
     - 16 codes x 20 ns x 3 corners
     - 960
   * - push
     - 3 codes x 2 supplies x 20 ns x 3 corners
     - 360
   * - startup and startup_mismatch
     - 2 codes x (41 ns from en and 20 ns settled) x (3 corners and 5 samples at tt)
     - 976
   * - step
     - 4 steps x 80 ns x 3 corners
     - 960
   * - bandsel
     - 3 targets x 290 ns at tt
     - 870
   * - halve_tail_hbt
     - the startup bench again at 3 corners
     - 366
   * - Total
     -
     - 4492

``taskset -c 0,1 bash .ci/run`` on a clean clone, two cores of the same machine, took 48.4
minutes in all: 11.5 minutes of ``make``, 7.8 minutes of ``make test`` and 28.6 minutes of
``signoff run signoff/vco.toml``. That leaves 11.6 minutes of CI's 60, so the bench lengths stay
as they are, and the phase-noise bench must fit in what is left.

Not built yet
-------------

The phase-noise bench, with the tail current's noise at 1 MHz (signoff/pending,
vco:spec:phase_noise, leeson and fom).
