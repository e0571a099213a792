VCO
===

The VCO is a cross-coupled npn13G2 pair on the tank's 1 nH spiral, tuned by a 4-bit bank of
cap_cmim capacitors with sg13_lv_nmos switches, and buffered by a pair of npn13G2 emitter
followers. The pair's tail is an sg13_lv_nmos mirror of iref in three segments, two of which
the bank bits b2 and b3 switch in, so that the current follows the tank's loss across the
band. The tail's reference sees the tail's own drain voltage through a replica of the pair's
base-emitter drop, so that the tail current does not follow vdd, and a follower with a diode
load drives the tail gates, so that the bias is up within about 2.3 ns of en without overshoot.
Both cells, vco_core and the vco top cell with the spiral, are drawn (section Layout), and vco
is signed off on a joined netlist that keeps the wiring resistance of the nets that carry the
oscillation's current (sections Joined extraction and Rows after extraction). A bench figure
below is from that netlist unless it names the schematic.

Unless a figure names another run, the predictions come from ``make`` (``elltank vco-size
--out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml``) and the
simulated figures from ``signoff run signoff/vco.toml -j 5`` after that ``make``, whose tune,
startup, push and step benches run on the joined netlist at tt, slow_hot and fast_cold with
cload = 100 fF.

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
     - 50 uA into the reference loop, from a source on a rail above vdd, such as an
       sg13_hv_pmos mirror on the LDO's 3.3 V input. The pin sits near vdd, and above it at low
       supply and low temperature, so a pmos mirror on vdd cannot deliver the current, and
       with one the VCO fails to start at slow_hot.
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
     - 31, 5 and 10 units; XMT2 and XMT3 switched by b2 and b3 at their sources
   * - Off bias
     - XMN1 (5/4 um) and the pmos mirror XMP1, XMP2 (64/1 um) into the replica XMOR
       (20/0.13 um) over the diode XMOFF (3/2 um), the follower XMOF (80/0.13 um) sunk by two
       tail units (XMOS), and XCOFF
     - voff of 0.445 to 0.479 V over the corners while oscillating
   * - Bank
     - unit cap_cmim on each side of an sg13_lv_nmos switch, 1, 2, 4 and 8 units for b0 to b3
     - 9.13 x 9.13 um units, 78.145 um of switch for each unit
   * - Bank bias
     - XRBD, XRBS rppd from each side to bb, XMBV (nmos to voff, gate the inverted bit from
       XMBI, XMBJ) and XMBN (nmos to vss), both scaled with the cell
     - 0.5 um rppd, 42.2 um long for b0 and half as long for every next bit
   * - Fixed capacitance
     - XCF cap_cmim across the tank
     - 13.5 x 13.5 um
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
tank's extracted spiral (with its shunt branches), one thread and one run folder a run. The
runs of the pushing budget go on as many at once as there are cores, each case in a folder of
its own, which leaves the results as they were and cuts each sizing from about 6 to about 2
minutes on 8 cores (the second sizing of ``make`` run alone, 2 minutes 11 s).

1. The bank. The fixed and unit capacitor areas are solved together so that the small-signal
   resonance of code 0 is 6.05 GHz and that of code 15 is 4.40 GHz at tt. The switches scale
   with the unit area, which keeps R C of each unit. The span is wider than the first-cut 4.45
   to 6.0 GHz. On the schematic the spiral has no shunt branches, which puts the band 1 to
   2 % higher than the sizing sees. The span keeps f_low 1.9 % inside its row on the
   schematic and leaves room at f_high for the feeds and the wiring of la and lb.
2. The tail. The units of codes 3, 7, 11 and 15, the lowest frequency of each tail group
   (b3 b2 of 00, 01, 10 and 11), are scaled until the predicted swing at slow_hot is the swing
   row with 18 % margin (section Tank wiring). The base units serve code 3, b2 and b3 add what
   codes 7 and 11 lack, and b3 also what code 15 still lacks with both. Sized at codes 0 and
   15, code 3 swung 392 mVpp at slow_hot after extraction, since b0 and b1 lower the frequency
   and Rp with it while the tail stays the same. The prediction is (2/pi) I Rp at the tank, with
   Rp from a run with the pair off, the buffer's small-signal gain, and the tail current that
   the swing itself raises through the tail's output conductance.
3. The pair. Nx goes up from 2 until the pair's negative conductance is 1.4 times the tank's
   loss at slow_hot code 15 (Nx 2 gives 1.60).

``--feed-ph`` puts the feed lines' loop inductance in series with the spiral, half in each
lead, ``--wiring-ff`` puts the extracted wiring of la and lb across the tank, and ``--bank-ff``
puts each bank unit's wiring between bd and bs and from each to ground, scaled by 2^k for bit
k, so that the band is centred with all three and the bank absorbs the wiring.
``--series-mohm`` puts each side's weighted series resistance between la or lb and all of that
side's capacitors, so that the loss of the tank's wiring is in every run of the sizing, the
tail's among them. The sizing prints the small-signal loop gain at codes 0 and 15 at each
corner with it. ``make`` sizes twice.
The first sizing has none of these options and gives a layout. ``elltank vco-parasitics`` then
reads the feeds that the layout draws and the core that ``signoff extract signoff/vco.toml
vco_core`` writes, and the second sizing takes its options, which the first line of
design/vco/params.toml names (``--feed-ph 13.1 --wiring-ff 43.6 --bank-ff 10.09 5.23
--series-mohm 49.1 58.6``, the last one described in section Tank wiring). The count of passes
is fixed, so ``make`` writes the same files on every run. With them XCF shrinks from 17.21 um to
13.5 um and the unit grows from 8.585 um to 9.13 um, since the wiring of the inner nodes narrows
the bank's ratio of on to off capacitance, and the window still closes. The layout of the second
design holds 43.8 fF across the tank, and for a bank unit 11.38 fF between bd and bs and
5.56 fF from each to ground (``elltank vco-parasitics`` on the extraction after ``make``), so
the extraction after the second sizing sits 0.5 to 13 % above what it was sized with.
``elltank vco-parasitics`` counts the bank's couplings to la and lb as ground, which errs
high. On the joined netlist at tt (the tune bench of ``signoff run signoff/vco.toml -j 5``)
code 0 comes out 2.1 % above the predicted 6.052 GHz and code 15 0.2 % below the predicted
4.400 GHz.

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
     - 499
     - 1.62
     - 894
     - 1.122
     - 0.522
     - -0.353
     - 1.200
     - 2.20
     - 1.59
   * - tt, 8
     - 4.978
     - 353
     - 2.11
     - 848
     - 1.102
     - 0.484
     - -0.405
     - 1.200
     - 2.69
     - 1.59
   * - tt, 15
     - 4.400
     - 291
     - 2.35
     - 787
     - 1.082
     - 0.446
     - -0.448
     - 1.200
     - 2.92
     - 1.59
   * - slow_hot, 0
     - 5.826
     - 355
     - 1.57
     - 571
     - 0.966
     - 0.381
     - -0.440
     - 1.140
     - 2.14
     - 1.31
   * - slow_hot, 8
     - 4.739
     - 238
     - 2.04
     - 522
     - 0.943
     - 0.343
     - -0.504
     - 1.140
     - 2.61
     - 1.31
   * - slow_hot, 15
     - 4.166
     - 191
     - 2.26
     - 475
     - 0.926
     - 0.314
     - -0.545
     - 1.140
     - 2.84
     - 1.31
   * - fast_cold, 0
     - 6.295
     - 668
     - 1.69
     - 1312
     - 1.273
     - 0.715
     - -0.206
     - 1.260
     - 2.26
     - 2.04
   * - fast_cold, 8
     - 5.245
     - 496
     - 2.21
     - 1295
     - 1.263
     - 0.695
     - -0.235
     - 1.260
     - 2.78
     - 2.04
   * - fast_cold, 15
     - 4.665
     - 420
     - 2.45
     - 1229
     - 1.243
     - 0.655
     - -0.278
     - 1.260
     - 3.02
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

.. list-table:: Frequency (GHz), swing (mVpp) and tail current (mA) of every code on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - fast_cold
   * - 0
     - 6.181, 612, 1.70
     - 5.945, 482, 1.59
     - 6.399, 762, 1.79
   * - 1
     - 5.995, 619, 1.69
     - 5.753, 477, 1.58
     - 6.224, 772, 1.79
   * - 2
     - 5.813, 626, 1.68
     - 5.569, 468, 1.57
     - 6.053, 782, 1.78
   * - 3
     - 5.657, 631, 1.67
     - 5.412, 457, 1.56
     - 5.905, 791, 1.78
   * - 4
     - 5.501, 660, 1.92
     - 5.256, 489, 1.79
     - 5.742, 824, 2.03
   * - 5
     - 5.368, 666, 1.91
     - 5.122, 478, 1.79
     - 5.615, 833, 2.03
   * - 6
     - 5.236, 672, 1.90
     - 4.990, 465, 1.78
     - 5.487, 842, 2.02
   * - 7
     - 5.122, 676, 1.89
     - 4.876, 451, 1.78
     - 5.377, 850, 2.02
   * - 8
     - 5.002, 705, 2.13
     - 4.758, 486, 1.99
     - 5.250, 882, 2.25
   * - 9
     - 4.901, 709, 2.12
     - 4.657, 472, 1.99
     - 5.151, 890, 2.25
   * - 10
     - 4.800, 713, 2.11
     - 4.557, 457, 1.98
     - 5.052, 898, 2.25
   * - 11
     - 4.711, 715, 2.11
     - 4.469, 441, 1.98
     - 4.965, 905, 2.24
   * - 12
     - 4.622, 743, 2.34
     - 4.381, 476, 2.19
     - 4.868, 933, 2.48
   * - 13
     - 4.542, 746, 2.34
     - 4.302, 461, 2.19
     - 4.790, 941, 2.48
   * - 14
     - 4.461, 748, 2.33
     - 4.222, 444, 2.18
     - 4.709, 948, 2.47
   * - 15
     - 4.390, 748, 2.32
     - 4.151, 428, 2.18
     - 4.638, 955, 2.47

.. list-table:: Tune rows, worst over the 16 codes on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - f_low
     - at most 4.8 GHz
     - 4.390
     - 4.151
     - 4.638
   * - f_high
     - at least 5.6 GHz
     - 6.181
     - 5.945
     - 6.399
   * - reversals
     - none
     - 0
     - 0
     - 0
   * - gap_max (stretch)
     - at most 150 MHz
     - 186.7
     - 191.7
     - 174.9
   * - core_current
     - at most 4.0 mA
     - 2.928
     - 2.764
     - 3.063
   * - buffer_current (stretch)
     - at most 4.0 mA
     - 1.463
     - 1.186
     - 1.833
   * - swing
     - at least 400 mVpp
     - 612
     - 428
     - 762
   * - vce_peak
     - at most 1.4 V
     - 1.031 (XQ2, code 12)
     - 0.965 (XQ2, code 12)
     - 1.144 (XQ2, code 0)
   * - vcb_peak
     - at most 2.5 V
     - 0.751 (XQ2, code 0)
     - 0.502 (XQ2, code 0)
     - 0.987 (XQ2, code 0)
   * - veb_peak
     - at most 0.5 V
     - -0.274 (XQ1, code 0)
     - -0.442 (XQ1, code 0)
     - -0.154 (XQ1, code 0)
   * - lv_stress
     - at most 1.32 V
     - 1.210 (XMSW0, code 1)
     - 1.148 (XMSW0, code 1)
     - 1.275 (XMSW2, code 4)
   * - vbc_forward (stretch)
     - at most 0.4 V
     - 0.672 (XQ2, code 0)
     - 0.376 (XQ2, code 0)
     - 0.850 (XQ2, code 0)
   * - tune_settled
     - at most 0.5 MHz
     - 0.018
     - 0.018
     - 0.105

Every binding tune row is met on the joined netlist at the three corners. The closest are
f_low at fast_cold (3.4 % inside), lv_stress at fast_cold (3.4 %), where an on switch's gate
sits at vdd while its drain and source swing a little about vss, f_high at slow_hot (6.2 %) and
swing at slow_hot (7.0 %). The stretch row gap_max is missed at every corner, because the wide
span puts 175 to 192 MHz between neighbouring codes at the top of the band.

The swing window closes because the tail follows the code. At slow_hot the spiral's Q of 9.5
holds Rp at code 15 to 191 ohm in the sizing, which gives the tail 2.26 mA there for the swing
row with its margin. On the bench the tail current at code 15 is 2.18 mA at slow_hot, 2.32 mA
at tt and 2.47 mA at fast_cold, where the larger swing lifts the tail node and the 0.5 um tail
devices pass a little more. With the reference loop and the tail gate drive, the core current
is at most 3.06 mA, at fast_cold.

The off switches stay within their oxide. Switches pulled to vdd would see 1.68 to 1.77 V at
fast_cold code 0. With the pull to voff the tune bench prints off_oxide_v, the largest voltage
from the drain or source of an off switch to its gate, and off_low_v, the lowest that drain or
source reaches, over every code. Their figures for the present bank bias are in section Bank
bias and code steps.

The pair is not kept out of saturation at fast_cold and tt, where the collector swings below
the base for part of each cycle. vbc_forward is 0.85 V at fast_cold code 0 and 0.67 V at tt
code 0 against the stretch row's 0.4 V, and 0.38 V at slow_hot. The base sits only the 20 to
63 mV drop below vdd, and at fast_cold code 15 the swing is 2.2 times that of slow_hot for a
similar tail current, because Rp is 2.2 times as high there (420 against 191 ohm in the
sizing). Where the junction is forward biased the pair's collector current falls and its base
current rises for part of the cycle, which loads the tank, adds shot noise to the phase noise of
the bench that follows, and ties the frequency to the swing: the swing term of the pushing
budget is largest at fast_cold code 0 (12.1 MHz/V). A larger base drop would cut it, but it
takes the tail's drain voltage at slow_hot (about 0.3 V at code 15), so the next step is an
amplitude loop that holds the swing at fast_cold, as the plan foresees.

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

.. list-table:: Start-up at codes 0 and 15 on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Corner
     - Bias to 90 % (ns)
     - Bias error from 3 ns (%)
     - t_osc (ns)
     - Supply peak (mA)
     - Supply, first 10 ns (mA)
   * - tt
     - 2.15, 2.17
     - 1.6, 2.0
     - 4.19, 5.78
     - 4.51
     - 3.07
   * - slow_hot
     - 2.31, 2.34
     - 3.4, 2.6
     - 6.15, 13.47
     - 3.97
     - 2.69
   * - fast_cold
     - 2.02, 2.04
     - 2.3, 2.0
     - 3.45, 4.23
     - 5.06
     - 3.59

The sizing's estimate of the bias start (0.10, 0.17 and 0.06 ns to 90 % at tt, slow_hot and
fast_cold) counts only the follower's slew of the 1.1 pF of tail gates, and not iref charging
the followers' gates from vss nor the last approach through the diode's conductance, so it is
14 to 34 times faster than the bench. The comparison in tests/test_vco.py stays a listed
miss.

The bias rows are met at every corner on the joined netlist: 90 % within 2.34 ns of en, and
within 3.4 % of the final value from 3 ns on, both at slow_hot. The tail gates' node ng carries
about 320 fF of wiring capacitance in the layout (the capacitors on ng's pieces in
build/extracted/vco_core.spice), which slows the bias against the schematic, where that of the
design before this one reached 90 % within 1.32 ns. When the oscillation grows, the tail node
rises by about 0.2 V to the top of the base swing and kicks the tail gates up through the tail
devices' gate-drain overlap. The 0.5 ns mean of that kick depends only on the charge and on
the conductance that pulls it back, not on the gates' own capacitance, so the design has 8 diode
units on the gates (400 uA).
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
most 5.06 mA (0.5 ns mean) after en, against 21.6 mA at tt with the first form's overshoot.

.. list-table:: Peaks from en to 40 ns after it, codes 0 and 15, on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Corner
     - vce_peak (V)
     - vcb_peak (V)
     - veb_peak (V)
     - lv_stress (V)
     - vbc_forward (V)
   * - tt
     - 1.025 (XQ2)
     - 0.750 (XQ2)
     - -0.275 (XQ1)
     - 1.216 (XMIN)
     - 0.677 (XQ2)
   * - slow_hot
     - 0.953 (XQ2)
     - 0.501 (XQ2)
     - -0.404 (XQB1)
     - 1.157 (XMIN)
     - 0.538 (XQR)
   * - fast_cold
     - 1.152 (XQ2)
     - 1.000 (XQ2)
     - -0.149 (XQ1)
     - 1.276 (XMSW3)
     - 0.849 (XQ2)

The lv peak of the start is 1.276 V at fast_cold, 44 mV inside the row, on bit 3's switch
XMSW3 at code 15, which is on with its gate at vdd while the tank swings. At code 0 the peak is
1.275 V on XMIN, the nmos of the enable inverter, in the first 3 ns. On the schematic of the
design before this one it was 1.311 V on XMH1, whose source nr is pulled below vss by the
falling enb through XMENR while its drain is at vdd.
The forward base-collector peaks of the start are the replica's in the first nanosecond, when
XMSC joins its collector to iref still near vss, and the pair's once it oscillates.

The start at fast_cold code 15 against time, from the same run (the lines that
benches/vco_startup.py prints for each stretch after en; the tail current is its 0.5 ns
trailing mean):

.. list-table:: fast_cold, code 15, after the 50 % point of en, on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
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
     - 0.000 to 2.313
     - 0.437
     - 9
     - 0.903
     - 0.008
     - -0.562
     - 0.680
     - 1.275
   * - 3 to 5
     - 2.151 to 2.419
     - 0.432
     - 915
     - 1.098
     - 0.611
     - -0.429
     - 0.595
     - 1.274
   * - 5 to 10
     - 2.415 to 2.461
     - 0.432
     - 965
     - 1.104
     - 0.817
     - -0.287
     - 0.745
     - 1.276
   * - 10 to 20
     - 2.451 to 2.482
     - 0.432
     - 958
     - 1.112
     - 0.829
     - -0.282
     - 0.745
     - 1.274
   * - 20 to 30
     - 2.466 to 2.477
     - 0.432
     - 954
     - 1.113
     - 0.830
     - -0.282
     - 0.744
     - 1.273
   * - 30 to 40
     - 2.466 to 2.477
     - 0.432
     - 954
     - 1.113
     - 0.830
     - -0.282
     - 0.744
     - 1.273

The startup row is met at every corner on the joined netlist with the largest t_osc 13.47 ns
at slow_hot, and startup_mismatch is met over its 5 samples at tt (4.47 to 5.26 ns).

With the pair cut from Nx 2 to Nx 1 in a copy (tests/faults/halve_tail_hbt.patch, run by the
faults check of ``signoff run signoff/vco.toml -j 5``), code 15 at slow_hot never reaches
400 mVpp in the 40 ns after en on the joined netlist and swings 3 mVpp in the last nanosecond,
so the startup row gives no value there and the fault is caught.

Pushing
-------

benches/vco_push.sp runs codes 0, 8 and 15 at vdd - 50 mV and vdd + 50 mV, with en and the bank
bits at the same supply. Each run starts from the operating point with a 10 mV kick, runs
20 ns, and benches/vco_push.py takes the frequency of each of the last two 5 ns windows from
its own zero crossings. The later window's frequency counts, and the difference between the
two is printed as drift_mhz, which the own row push_settled holds to 0.5 MHz. A run whose
windows differ by more gives no pushing for its code, so pushing_mhz_per_v, the largest
magnitude of df/dVDD, is not printed and the row fails. At 50 MHz/V the two supplies are 5 MHz
apart, and on the joined netlist the windows agree within 0.074 MHz at every corner.

The sizing budgets each part in small signal, moving only that part's supply: the pair (its
base drop, the reference loop, the tail gate drive and the centre tap), the bank (the off bias
and the bits) and the buffer. It adds the swing's share, the tank swing's change with vdd from
the closed-form prediction times the frequency's change with the tank swing, which it takes
from two 20 ns transients with iref 10 % below and above its value.

.. list-table:: Pushing (MHz/V): budget by ``make`` (its second sizing), bench on the joined netlist with the kept nets' resistance by ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Corner, code
     - Pair
     - Bank
     - Buffer
     - Swing
     - Budget
     - Bench
   * - tt, 0
     - -3.5
     - 10.4
     - 1.7
     - 2.3
     - 10.9
     - 10.2
   * - tt, 8
     - -0.6
     - 1.6
     - 0.7
     - -0.1
     - 1.6
     - 2.1
   * - tt, 15
     - 0.5
     - -1.1
     - 0.4
     - -0.1
     - -0.3
     - 0.3
   * - slow_hot, 0
     - -5.5
     - 12.1
     - 2.7
     - -0.2
     - 9.1
     - 10.5
   * - slow_hot, 8
     - -1.5
     - 0.7
     - 1.2
     - -0.1
     - 0.4
     - 4.5
   * - slow_hot, 15
     - 0.3
     - -2.4
     - 0.7
     - 0.4
     - -1.0
     - 4.8
   * - fast_cold, 0
     - -3.4
     - 9.6
     - 0.9
     - 12.1
     - 19.2
     - 14.0
   * - fast_cold, 8
     - -0.6
     - 2.0
     - 0.4
     - 2.3
     - 4.2
     - -0.2
   * - fast_cold, 15
     - 0.5
     - -0.6
     - 0.2
     - 0.1
     - 0.2
     - -3.1

The pushing row is met at every corner and code on the joined netlist, with 14.0 MHz/V at
fast_cold code 0 the largest. tests/test_vco.py compares the budget with the bench on the
schematic at fast_cold code 0, where the swing's share is largest, within 40 %, so that a
factor of 2 or a swapped sign fails, and that comparison is a listed miss. On the joined netlist
the bench gives 14.0 MHz/V there against the budget's 19.2, 27 % under it. At slow_hot code 15
the bench gives 4.8 MHz/V where the budget gives -1.0. A split of that code by part on the
schematic of an earlier tank model, each part's supply moved alone in 20 ns transients, put
most of it on the pair's supply, where the tail node sits close to the edge of saturation of
the 0.5 um tail devices while the VCO runs. The budget takes the tail current from the
operating point without the swing, so it cannot see that.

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

.. list-table:: Off bank cells, ``make`` (``elltank vco-size``, its second sizing)
   :header-rows: 1

   * - Corner
     - R (Ci + Cn), bits 0 to 3
     - Q at 5 GHz, bits 0 to 3
   * - tt
     - 4.29, 4.22, 4.24, 4.32 ns
     - 46.8, 43.2, 42.1, 42.5
   * - slow_hot
     - 5.60, 5.51, 5.51, 5.59 ns
     - 51.7, 47.8, 46.5, 46.7
   * - fast_cold
     - 3.41, 3.36, 3.37, 3.46 ns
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
While the VCO runs, voff is 0.445 to 0.479 V over the corners (the step bench's mean voff
before each step). It is held that low so that the pmos mirror keeps its headroom over the two
stacked gates at slow_hot. The bank's share of the sizing's pushing budget is 9.6 to
12.1 MHz/V at code 0.

When a switch turns off, its channel charge drives bd and bs to about -0.3 V, where the drain
junctions clamp. The nodes recover through the bias resistors, and the frequency and the
swing follow. A switch that turns on starts from voff and discharges through its resistors
and its own channel. In steady state the off switches keep their oxide and junctions, as the
tune bench's off_oxide_v and off_low_v show on the joined netlist with the kept nets'
resistance (``signoff run signoff/vco.toml -j 5``):

.. list-table::
   :header-rows: 1

   * - Corner
     - off_oxide_v
     - off_low_v
   * - tt
     - 0.717 V (code 0, XMSW3)
     - 0.203 V (code 0, XMSW3)
   * - slow_hot
     - 0.637 V (code 0, XMSW3)
     - 0.313 V (code 0, XMSW3)
   * - fast_cold
     - 0.776 V (code 0, XMSW3)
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

.. list-table:: settle_ns and least swing from 20 ns after each step on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Step
     - tt
     - slow_hot
     - fast_cold
   * - 15 to 0
     - 1.69 ns, 612 mVpp
     - 1.89 ns, 481 mVpp
     - 1.33 ns, 761 mVpp
   * - 0 to 15
     - 1.03 ns, 747 mVpp
     - 8.24 ns, 426 mVpp
     - 0.90 ns, 954 mVpp
   * - 7 to 8
     - 0.77 ns, 704 mVpp
     - 3.73 ns, 484 mVpp
     - 0.34 ns, 881 mVpp
   * - 8 to 7
     - 0.55 ns, 676 mVpp
     - 4.56 ns, 449 mVpp
     - 0.92 ns, 850 mVpp

The step bench also prints, for each step, the mean frequency, the least cycle and the mean
voff over stretches around the step. The step 15 to 0 at tt, where all four cells turn off
at once:

.. list-table:: 15 to 0 at tt on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - ns from the step
     - Frequency (GHz)
     - Least cycle (mVpp)
     - Mean voff (V)
   * - -2 to 0
     - 4.3901
     - 748
     - 0.466
   * - 0 to 1
     - 5.8612
     - 492
     - 0.363
   * - 1 to 2
     - 6.0846
     - 596
     - 0.366
   * - 2 to 3
     - 6.1113
     - 629
     - 0.384
   * - 3 to 5
     - 6.1336
     - 617
     - 0.402
   * - 5 to 10
     - 6.1576
     - 613
     - 0.428
   * - 10 to 20
     - 6.1748
     - 613
     - 0.453
   * - 20 to 40
     - 6.1806
     - 612
     - 0.464
   * - 40 to 59
     - 6.1813
     - 612
     - 0.466

The least cycle stays above 400 mVpp (492 mVpp in the first nanosecond), and the frequency is
within half a code step of its settled 6.1813 GHz from 1.69 ns on. voff droops by 0.10 V while
the bank draws its charge and comes back over about 20 ns, by which time the frequency has long
been within half a code step, since Cn changes little with the bias.

The slowest step is 0 to 15 at slow_hot, which settles in 8.24 ns. There the least cycle falls
to 76 mVpp in the second nanosecond after the step, and the oscillation grows back from it: the
least cycle is 412 mVpp from 10 to 20 ns after the step and 428 mVpp at the end of the run.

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

.. list-table:: settle_ns from en on the joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 15
   * - tt
     - 4.43 ns
     - 5.67 ns
   * - slow_hot
     - 5.98 ns
     - 13.23 ns
   * - fast_cold
     - 3.53 ns
     - 4.34 ns

The slower code, code 15, settles within a quarter of a nanosecond of the end of its first
400 mVpp cycle, whose t_osc is 5.78, 13.47 and 4.23 ns at tt, slow_hot and fast_cold, so the
drift that the first landing showed after en (5.995 to 6.032 GHz over 40 ns at tt code 0) is
gone.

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

.. list-table:: Codes 0 and 15 at tt, ``make`` and the joined netlist with the kept nets' resistance in ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Figure
     - Predicted
     - Tune bench
     - Difference
   * - f, code 0
     - 6.052 GHz
     - 6.181 GHz
     - +2.1 %
   * - f, code 15
     - 4.400 GHz
     - 4.390 GHz
     - -0.2 %
   * - Tail current, code 0
     - 1.62 mA
     - 1.70 mA
     - +4.8 %
   * - Tail current, code 15
     - 2.35 mA
     - 2.32 mA
     - -0.9 %

Code 0 comes out high because ``elltank vco-parasitics`` counts the bank's couplings to la
and lb as ground, which overstates the off cells' capacitance. The tail current at code 0 lies
4.8 % above the prediction, close to the 5 % that the test allows on the schematic. The swing
formula is only a guide, and on the joined netlist it errs high: the bench swings 612 mVpp at
tt code 0 against 894 mVpp predicted, and 428 mVpp at slow_hot code 15 against 475 mVpp. The
bench is what the rows judge.

Layout
------

vco_core is drawn by design/vco/layout.py, which ``make`` runs as ``klayout -zz -rd
netlist=design/vco/vco_core.spice -rd out=build/vco/vco_core.gds -rd
png=doc/figures/vco_core.png -r design/vco/layout.py`` with KLAYOUT_PATH at the kit's klayout
folder. The script reads the core's subcircuit from the schematic and places one of the kit's
SG13_dev PCells for every instance (npn13G2, nmos and pmos with the sg13_lv models, cmim for
cap_cmim, rppd, ptap1 and ntap1), so a device that the sizing adds or drops is drawn or left
out on the next ``make``. The tank's devices (the pair, its coupling capacitors and base
resistors, the buffer's followers, the fixed capacitor and the bank) are drawn as one RF block,
and the rest stand in rows with routing channels between them. A MOS instance with m greater
than one is drawn as one PCell with m times the fingers, and no finger is wider than 20 um. The
other kinds are drawn with m of one only, and the script stops on any other m. Given the
spiral's GDS (``-rd spiral=build/tank/spiral.gds``), the script also draws the vco top cell into
build/vco/vco.gds and writes the drawn feeds into build/vco/feeds.toml (section Top cell).

.. figure:: figures/vco_core.png
   :alt: Floorplan of vco_core, the tank block at the top and rows of devices below it

   vco_core as drawn by ``make`` from design/vco/vco_core.spice, in the kit's layer colours.
   The tank block is at the top, with la's and lb's planes in orange, and the Metal4 spines run
   at both sides.

Tank block
~~~~~~~~~~

The oscillation's current circulates between the spiral and the tank's capacitors, about 20 mA
at 4.2 GHz with the bank on, so every ohm of wiring in its path costs swing. In the first
layout every MIM terminal was reached through a 0.6 um via stack with one cut a level (9 ohm a
cut of Via2 to Via4 and 2.2 ohm a TopVia1 in the kit's typical ITF), and la and lb ran on Metal4
spines down the core, which put each capacitor 16 to 21 ohm from its port and stopped the
oscillation at slow_hot (fourth review, R1). The tank block is drawn instead so that the
capacitors' current never leaves thick metal and via arrays.

.. list-table:: The tank block, from its foot to its top
   :header-rows: 1

   * - Part
     - Drawn
   * - la and lb
     - Two TopMetal1 planes under TopMetal2 planes, joined by TopVia2 arrays, either side of the
       block's axis. They run the block's full height, as wide as the bank, and the feeds land on
       their upper ends, where la and lb are labelled. Each MIM's own TopMetal1 is part of its
       side's plane, so a capacitor's top plate needs no via at all.
   * - Pair row
     - XQ1 and XQ2 in one ptap ring on the axis, XQ2 the mirror image of XQ1, their emitters
       joined on Metal2 and Metal3 across the ring. Then each side the coupling capacitor, the
       follower with a ptap of its own and the base resistor. The collectors and the followers'
       bases rise to the planes through via stacks, and the bases meet on two Metal3 lines. The
       row stands upside down, so that its columns leave the block downwards.
   * - Bank
     - One row for each bit, bits 1, 0, 2 and 3 from the foot, so that bit 3, half of the bank's
       capacitance, lies nearest the feeds. Each bit's capacitors stand in an array each side of
       the axis, at most two wide, their Metal5 bottom plates merged into one plate a side
       (bd on la's side, bs on lb's), and the bit's switch lies under them.
   * - Fixed capacitor
     - XCF at the top, its MIM under la's plane and its bottom plate reaching under lb's plane,
       where a TopVia1 array joins it to lb
   * - Edge lines
     - Metal3 lines beside the bank and the pair row for vss, b0 to b3 and bb0 to bb3, each side,
       which the switches' gates and ties reach on Metal2
   * - Pulls
     - The bias resistors XRBD and XRBS in columns outside the lines, each reaching its bit's
       plate on a Metal5 tongue. A bit's pull must join its plate within its own row and runs up
       or down from there, so bit 0's 42 um pulls stand beside bits 0, 2 and 3.

The switches are drawn by the script, not as combs. Each switch has fingers of about 10 um
(``SWITCH_FINGER``), turned so that they run across the axis. Every drain and source strip is
Metal1 along the whole finger and rises to Metal3 through a column of vias at each level only
over the half of the finger where its net leaves: the drains on la's side, where a Metal4 plate
and a Via4 array join them to bd's Metal5 plate, and the sources on lb's side. Drain and source
then run side by side on Metal1 alone, which keeps the bank's off-state capacitance down: with
the strips on Metal1 to Metal3 over the whole finger a bank unit carried 35.1 fF between bd and
bs, and with the halves 11.3 fF (``--bank-ff`` of ``elltank vco-parasitics`` on two drawings
of the block that differ only there). The strips carry the switch's current along the finger
to the half plane, so their resistance grows as the square of the finger. With fingers as wide
as the bank (39 um for bit 3) the weighted series resistance of the switch side was 0.153 ohm
on la's side, and with 10 um fingers 0.037 ohm (the parts of rcmesh.series_resistance on two
drawings that differ only in the finger). The gates are contacted at both ends of the fingers,
and a ptap runs along each side of the switch.

MIM capacitors elsewhere in the core (the tail, base-drop and off-bias capacitors) reach
Metal2 through via arrays a fifth of their side wide, 2.4 to 6 um, for the same reason. The
tail capacitor XCT holds the tail node at twice the oscillation frequency, which needs it close
to the pair: it stands in the tail row directly under the pair, and one Metal2 column 6 um wide
from its top plate and one 9.95 um wide from the pair's emitter strap meet on the axis. With a
single-cut stack and the tail track between them XCT's terminal was 14.5 ohm from the
emitters' node in Magic's extraction, and it is 2.3 ohm in that of ``make`` (the driving-point
resistance of the tail net's resistors in build/extracted/vco_core.spice).

Placement
~~~~~~~~~

Below the tank block the devices stand in rows, each between two ptap strips of the kit's ptap1,
which keep every N+ area within reach of a tie (LU.b). From the top:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - Tank
     - The tank block (section Tank block), on the core's axis
   * - Tail
     - XMT0, XMT2, XMT3, the segment switches XMS2, XMS3 and the tail capacitor XCT, whose top
       plate's column lies on the axis under the pair's emitters
   * - Buffer
     - The followers' sinks and their reference branch
   * - Bank bias
     - The bit inverters XMBI and XMBJ, the pull-up XMBV to voff and the pull-down XMBN
   * - Bias
     - Base drop, reference and follower, enable, off-bias mirror, diode, replica, follower
       and sink, with their capacitors

An instance that no row names goes to a last row of its own. A pmos carries an ntap1 in its
own well, tied to its body net, and keeps 0.8 um more room to its neighbours than other
devices, so that wells and the ntap's buried layer of different nets stay apart (NW.b1,
NBL.c). An nmos whose fingers are 10 um or longer, such as the tail's segment switches, carries
a ptap1 of its own height beside it. The ring around the pair is Activ under pSD, 1 um wide and
1 um outside both devices, with a row of contacts along its middle under a Metal1 ring. The
texts XQ1 and XQ2 on TEXT.drawing mark the pair for rules/guard_ring.py.

Routing
~~~~~~~

Every pin of a row leaves its device upwards on a Metal2 column. A MOS has a Via1 at the top of
every source and drain strip and one gate contact bar below its active, whose Metal1 ends in a
Via1 left of the device. The buffer's sinks are drawn as combs: their drain strips meet a Metal2
bar and their source strips a Metal3 bar just above the device, and each bar leaves by one
column. An npn13G2 gives its collector and emitter each half of the width of its collector bar
and takes its base out to the left. Above each row lies a channel with one horizontal Metal3
track per net, where each column ends on its own net's track with Via2. Nets that leave a
channel and every port run on vertical Metal4 spines beside the rows, each on the side where
most of its columns lie. The ports are labelled on their spines, and la and lb on their planes.

The tank block's columns leave it downwards into the channel below it, the tail row's. In that
channel the tracks that columns rise to lie below those that columns fall to, so a rising and a
falling column never run side by side. A net that both rises and falls there, such as vss or
tail, has a track of each kind, joined by one of its rising columns carried up to its falling
track where no other column is in the way, or else by its spine. For tail that column is the
tail capacitor's, which is why it stands under the pair.

The wiring is correct by construction, since a track, a column and a spine each carry one net
and vias are placed only where a net meets itself. The script stops when two columns of
different nets come closer than the Metal2 space where they run side by side, on a model that it
cannot draw, on a size that it cannot read, on a port that reaches no device, on a tank without
one of its parts or a bank bit without its capacitors, switch and pulls, and on a bank too wide
for a TopMetal2 plane without slits (Slt.c, 30 um). tail, vdd and vss carry milliamps, so their
tracks and spines are 3 um wide and tail's track 6 um.

tests/test_vco_layout.py draws the core from the schematic, where every port must be labelled
once, and from copies with a device added and a device removed, which must be drawn and left
out. It checks that every bank switch lies under its own bit's capacitors and across the axis,
that la's capacitors mirror lb's and XQ1 mirrors XQ2, and counts the columns that leave a sink
and a tail device. Copies with a model that has no layout, a garbled size or finger count, a
capacitor with m of two, a comb with an odd number of fingers, a tank without XCF, a bank bit
short of a capacitor or of its switch, no core subcircuit, and a missing file, must fail.

Results
~~~~~~~

.. list-table:: vco_core and vco, from ``make`` and ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Figure
     - Value
   * - Size of vco_core
     - 214.11 x 401.09 um
   * - vco_core.area_um2
     - 85877 um2
   * - Size of vco
     - 214.825 x 624.66 um
   * - vco.area_um2
     - 134193 um2, against 250000 um2
   * - drc, the kit's deck without density
     - no violation in vco_core, vco and spiral
   * - lvs
     - vco_core: 103 devices and 12 ports match, parallel fingers merged. vco: 104 devices
       and 10 ports match with the kit's KLayout deck, for the inductor3
   * - pex
     - vco on the joined netlist (section Joined extraction), 3040 fF and 664 resistors of
       wiring, against 2938 fF and 3005 resistors in Magic's vco_core
   * - rules/guard_ring.py on vco_core, in the faults check's run without a fault
     - clean
   * - Fault short_bank_switch
     - caught by lvs of vco and vco_core
   * - Fault drop_guard_ring
     - caught, rules/guard_ring.py reports guard.closed
   * - Fault halve_tail_hbt
     - caught by the startup row on the joined netlist, where slow_hot gives no start

The core's bounding box is 85877 um2, against 80157 um2 on the first layout and 132605 um2 on
the layout before the tank block, whose bank rows were as wide as bit 3's sixteen capacitors and
as tall as each bit's pull resistors.

``signoff extract signoff/vco.toml vco_core`` writes the core's extracted netlist. Magic
extracts every finger as a device of its own, so the netlist holds 555 device instances against
103 in the schematic, with 1755 capacitors and 3005 resistors of wiring. Each rppd also leaves
a floating node in the netlist, tied to ground through 1e15 ohm. ``.venv/bin/python
benches/vco_core_speed.py NETLIST`` times a 5 ns transient of a core netlist, or of vco with its own spiral, with the
tank's spiral at tt, code 15, on one ngspice thread (section Joined extraction).

Top cell
~~~~~~~~

The vco top cell places the tank's spiral cell (build/tank/spiral.gds) on the axis of vco_core,
with its lowest shape, the spiral's substrate tie, 2 um above the core. The spiral's ports LA
and LB then sit on the lower edge of its keep-out, 14.03 um above the core and right above la's
and lb's planes, whose upper ends lie at the top of the tank block, 7 um below the core's upper
edge. The feeds run straight down onto them, crossing only the tank row's upper ptap strip and
the vss track of the core's highest channel.

.. list-table:: vco as drawn by ``make``
   :header-rows: 1

   * - Net
     - Drawn
   * - la, lb
     - TopMetal1 feeds as wide as the spiral's own leads, mirror images about the axis, from the
       ports down onto the upper ends of la's and lb's TopMetal1 planes at the top of the tank
       block. Each overlaps its plane by 2 um on the same layer, so it lands without a via.
   * - lc to vdd
     - TopMetal2 from the centre tap down to a 4 um bar across the cell just above the core,
       which crosses both feeds alike, and a stack down to vdd's Metal4 spine, drawn up to it
   * - vss
     - The spiral's ptap on Metal1, through a via stack and a Metal4 strip between the feeds, to
       the core's vss track in its highest channel, along the core's upper edge
   * - Ports
     - vdd, vss, en, iref, b0 to b3, outp and outn labelled on their Metal4 spines in the top
       cell, each on a short Metal4 box of its own

Both feeds land at the same height on their planes, so each is 21.03 um long from its port to
the plane's upper end, and the loop takes that length.

.. list-table:: Feeds, from build/vco/feeds.toml, ``elltank vco-parasitics`` and elltank.spiral.feed_lines after ``make``
   :header-rows: 1

   * - Figure
     - Value
   * - Length, la and lb
     - 21.03 um each
   * - Width
     - 8 um, TopMetal1
   * - Centre distance
     - 20.2 um (12.2 um apart)
   * - Loop inductance
     - 13.1 pH, against 38 pH assumed before the feeds were drawn
   * - Resistance of each lead at tt
     - 0.047 ohm (2.63 squares of TopMetal1)
   * - Capacitance of each lead to the substrate
     - 2.74 fF
   * - Differential wiring of la and lb in vco_core
     - 43.8 fF, sized with 43.6 fF
   * - vco.area_um2
     - 134193 um2, against 250000 um2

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
which ``make`` runs after ``signoff extract signoff/vco.toml vco_core``. vco_core is extracted
with its wiring's resistance (``parasitics = "rc"`` in signoff/vco.toml), and the join writes
build/vco/vco.extracted.spice, which signoff/vco.toml names as vco's extracted netlist.

1. The core from Magic, reduced. The nets that carry the oscillation's current keep their
   wiring resistance, and every other net's pieces become one node (table below). On a kept
   net the pieces under the fingers of one device are joined terminal by terminal, so that
   the fingers still merge into one instance. A MOS's bulk, an npn13G2's substrate and a
   resistor's body go to their net's main node, since they carry only junction current, and
   every piece that then holds no device terminal and no capacitor is removed by the
   star-mesh transform, which leaves the resistance between the pieces that remain exact.
2. The fingers merged. MOS fingers with the same model, nets and length become one instance,
   with the widths, areas and perimeters summed and ng the count of fingers. A finger drawn
   with drain and source exchanged is turned round with its areas. The merged instance takes
   the schematic's name, and every device and inner net of the core is named as signoff names
   the schematic's, xcore.xmt0 and xcore_ng, so that the benches' probes reach them.
3. The feeds. A series resistor for each lead, with half of its capacitance to the substrate at
   each end. The loop inductance is the inductor3 model's lfeed, half in each lead, so it models
   the drawn wire as the rest of the spiral's model does.
4. The spiral. The inductor3 instance and its shunt branches from
   build/tank/spiral.extracted.spice, on the feeds' ends and vdd.

.. list-table:: Nets that keep their resistance (``KEPT_NETS`` in src/elltank/join.py)
   :header-rows: 1

   * - Nets
     - Why
   * - la, lb, bd0 to bd3, bs0 to bs3
     - the tank's current, through the planes, the bank's plates and its switches
   * - b0 to b3
     - the current of the off switches' gate capacitance. As one node each they put code 0
       2.3 MHz high at slow_hot against the netlist with every net's resistance (section
       Cross-check against the full RC netlist)
   * - base1, base2
     - the feedback current through the coupling capacitors
   * - tail, st2, st3, ng
     - the tail's current and the drive of its gates
   * - vss
     - the tail's return. As one node it overstated slow_hot's swing by about 18 % in the
       fifth review's run (T3)
   * - outp, outn
     - the buffer's current

The full RC netlist, every net's resistance and every finger its own instance, is written by
``elltank vco-join --full-rc --out FILE`` and serves only as the cross-check below, since
unmerged fingers simulate many times slower and the benches probe devices by name.

The join takes the core from 3005 resistors on 1163 nodes to 648 on 200, and from 555 devices
to 103 instances, all 50 MOS of the schematic under their own names. vss holds most of what is
left, since every device's source on it keeps its own piece and the star-mesh joins them all
to each other.

.. list-table:: 5 ns at tt, code 15, ``.venv/bin/python benches/vco_core_speed.py NETLIST`` after ``make``, one run at a time on the otherwise idle 8-core machine
   :header-rows: 1

   * - Netlist
     - Resistors
     - s per simulated ns
   * - design/vco/vco_core.spice, the schematic
     - none
     - 0.65
   * - Joined, every net one node (``elltank.join.join`` with no kept net)
     - 16, the spiral's and the feeds'
     - 0.70 and 0.83
   * - Joined, the kept nets (build/vco/vco.extracted.spice)
     - 664
     - 1.66 and 2.06
   * - Joined, every net's resistance (``--every-net``)
     - 848
     - 3.83
   * - Joined, every finger its own instance (``--full-rc``)
     - 3021
     - 14.0

Keeping the resistance of the kept nets makes every bench about 2.4 times slower than a
netlist without it. Most of the cost is in factoring the matrix, whose fill-in grows from
about 900 to about 3900 entries with the meshes of vss and the tank (ngspice's ``rusage all``
after 8 ns of the tune deck at slow_hot code 15 on both). The bench lengths stay as they are,
and section CI budget gives what the cost does to CI.

Tank wiring
~~~~~~~~~~~

The tank's wiring is judged by the series resistance of each side weighted by the capacitance
that it feeds. Each capacitor of a side (the bank's units on la and bd, or on lb and bs, the
fixed capacitor at twice its value, which is its capacitance to the virtual ground, and the
coupling capacitor to the opposite base) draws its share of the side's current, and the wiring's
resistors dissipate the sum of their currents squared. R_side is that power over the current of
the whole side squared, which for a tree is the sum of each resistor times the square of the
share of the capacitance behind it: a strap that feeds the whole bank counts in full, one that
feeds a single unit of fifteen counts a 225th. On la's side the currents enter at the port
node la, where the feed lands, and on bd's at the bit's switch, all of its fingers together.
rcmesh.series_resistance solves it on the extracted netlist, at code 15, where every bit is on.
tests/test_rcmesh.py holds it to a single strap, to a uniform ladder, whose sum tends to a third
of the strap, to a shared path, to unequal paths in both orders, to just inside and just past
0.1 ohm on each side, and to a hand calculation of a TopMetal2 strap of squares and a TopVia1
array within 1 %.

.. list-table:: Weighted series resistance at code 15 in mohm, ``elltank vco-parasitics`` after ``make`` (its parts from rcmesh.series_resistance)
   :header-rows: 1

   * - Side
     - Plane
     - Bit 0
     - Bit 1
     - Bit 2
     - Bit 3
     - Total
     - Capacitance
   * - la and bd
     - 23.8
     - 1.8
     - 4.1
     - 8.8
     - 18.5
     - 57.0
     - 2716 fF
   * - lb and bs
     - 27.7
     - 2.1
     - 4.5
     - 9.2
     - 18.4
     - 62.0
     - 2716 fF

Both sides hold the target of 0.1 ohm. The first layout, with its one-cut stacks and Metal4
spines, gave 6.6 and 7.1 ohm on the same measure. About 40 % of what is left lies in the
planes and a third in bit 3's switch, whose share of the side's capacitance is 0.37.

The second sizing of ``make`` takes ``--series-mohm 49.1 58.6``, the first sizing's layout, and
puts those resistances between la or lb and their capacitors. The layout drawn from that
design gives 57.0 and 62.0 mohm, since its fixed capacitor and tail differ from the first
sizing's, and the count of sizing passes is fixed so that ``make`` writes the same files. With
them the small-signal loop gain is 1.60 at slow_hot code 15 and 2.35 at code 0, 3.16 and 4.32
at tt, and 5.88 and 7.45 at fast_cold.
Its swing margin is 18 % over the row, where 10 % sufficed on the capacitance-only netlist,
because the wiring of the bases, the tail and vss, which the sizing does not model, cost the
joined netlist 8 % of the predicted swing at slow_hot code 15. The tail grew from 28, 5 and 9
units to 31, 5 and 10 for it, inside the core_current row.

The tank bench (benches/vco_tank.py, a command of signoff/vco.toml) drives the joined netlist
with en low, so that the pair and the buffer are off, from la to lb with a 1 A current in .ac at
tt, and takes the tank's differential Q at its resonance as (omega0 / 2G) dB/domega, with
Y = G + jB between la and lb. It runs each code twice, with the core's wiring as extracted and
with every one of its resistors shorted, and prints the spiral's own Q at the same frequency.

.. list-table:: The tank at tt with en low, tank bench of ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Code
     - f (GHz)
     - Q with the wiring
     - Q with it shorted
     - Spiral's Q
   * - 0
     - 6.163
     - 12.64
     - 12.92
     - 15.29
   * - 15
     - 4.386
     - 9.74
     - 10.20
     - 12.29

The wiring is 4.46 % of the tank's loss at code 15, against the own stretch row's 10 %. By hand
from the weighted series resistance, both sides in series, the wiring adds 1/Q = omega0 C_side
R_side = 2 pi 4.386 GHz x 2716 fF x 59.5 mohm = 0.00445, and the bench gives
1/9.74 - 1/10.20 = 0.00458, 3 % more. tests/test_vco_tank.py holds the two within 20 %, and
within 10 % once C_side is scaled to the tank's capacitance as simulated, since with the pair
off the coupling capacitors add less than their value. The same tests hold the bench's Q
extraction to parallel RLC tanks of known Q within 1 %, and check that the switches'
on-resistance, weighted the same way from an operating point of the bench, fits inside what the
tank loses beyond the spiral.

Cross-check against the full RC netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reduced netlist is held once, outside CI, against two netlists that keep more of the
extraction: ``elltank vco-join --every-net``, every net's resistance with the fingers lumped
and merged as in the reduced netlist, and ``elltank vco-join --full-rc``, every net's
resistance with every finger its own instance. ``.venv/bin/python benches/vco_fullrc.py
REDUCED FULL --corner slow_hot --codes 0 15`` runs the tune deck's transient on both at
slow_hot, one code a run, and compares the frequency over whole periods and the swing of
outp - outn over the last 6 ns. The tolerances are 2 MHz and 3 % of swing, and the swing's
difference must also stay within half the swing row's margin on the reduced netlist.
tests/test_vco_fullrc.py holds the comparison to differences just inside and just past each
tolerance in both directions, the worse code in either order, and runs that fail.

.. list-table:: slow_hot, ``benches/vco_fullrc.py`` after ``make``, reduced netlist against each
   :header-rows: 1

   * - Netlist
     - Code
     - f reduced (GHz)
     - f (GHz)
     - df (MHz)
     - Swing reduced (mVpp)
     - Swing (mVpp)
     - dswing
     - Verdict
   * - Every net's resistance
     - 0
     - 5.94471
     - 5.94445
     - +0.26
     - 481.7
     - 472.3
     - +2.00 %
     - within
   * - Every net's resistance
     - 15
     - 4.15110
     - 4.15107
     - +0.03
     - 428.2
     - 424.8
     - +0.79 %
     - within
   * - Every finger its own instance
     - 0
     - 5.94471
     - 5.74253
     - +202.18
     - 481.7
     - 428.8
     - +12.36 %
     - missed
   * - Every finger its own instance
     - 15
     - 4.15110
     - 4.15077
     - +0.33
     - 428.2
     - 400.4
     - +6.94 %
     - missed

Against every net's resistance the reduction holds both codes within the tolerances, so the
nets that it merges, the bulks that it moves to the main node and the pieces that it lumps
under each device's fingers cost nothing that the rows can see. It did not at first: with the
bank's gates b0 to b3 merged, code 0 came out 2.27 MHz high, since the off switches' gate
capacitance returns the tank's current through them, and the gates joined the kept nets.

Against every finger on its own the reduced netlist misses, and the cause is the kit's
transistor model, not the wiring. The kit's sg13_lv_nmos passes ad, as, pd and ps to PSP as
the totals of all ng fingers, and its source says that the extractor must give them so. A
device drawn as N fingers of shared diffusion is one instance of ng = N with those totals,
which is what the merge writes, and the totals of Magic's fingers equal the kit's own
geometry for ng fingers (tests/test_vco_fingers.py). N instances of one finger each, with the
same areas and perimeters between them, carry more capacitance in PSP.
``.venv/bin/python benches/vco_fingers.py`` shows it on bit 3's switch, held off at tt with its
drain and source at 0.6 V: 468.0 fF at the drain as 63 instances against 345.1 fF as one
instance of ng = 63, and for bit 0's switch 61.2 fF against 47.5 fF. The whole bank off is
code 0, which moves by 202 MHz. At code 15 the switches conduct and the frequency agrees, and
the swing still differs by 7 %, where every device of many fingers carries the same extra
capacitance (the bank's switches, the tail's units and the buffer's sinks of 80 fingers a
side, on outp and outn); the share of each was not separated. signoff judges the merged
netlist, which models the drawn fingers as the kit intends. The miss against the unmerged
netlist is recorded here and is not a tolerance met.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/vco.toml -j 5`` after ``make`` runs every bench on the joined netlist with
the kept nets' resistance and ends SIGNOFF PASS for vco. drc, lvs and pex pass for vco, vco_core
and spiral, all 26 rows that have a bench pass, and the three faults are caught. The
phase-noise rows have no bench yet and stay on signoff/pending. Only the joined netlist is
judged, since the schematic has neither the feeds nor the wiring that the design is sized with.

.. list-table:: Binding rows at their worst corner, joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Row
     - Limit
     - Joined netlist
   * - f_low
     - at most 4.8 GHz
     - 4.638 GHz, fast_cold
   * - f_high
     - at least 5.6 GHz
     - 5.945 GHz, slow_hot
   * - reversals
     - none
     - none
   * - core_current
     - at most 4 mA
     - 3.063 mA, fast_cold
   * - swing
     - at least 400 mVpp
     - 428.2 mVpp, slow_hot
   * - vce_peak, vcb_peak, veb_peak
     - 1.4 V, 2.5 V, 0.5 V
     - 1.144 V, 0.987 V, -0.154 V, fast_cold
   * - lv_stress
     - at most 1.32 V
     - 1.275 V, fast_cold
   * - startup
     - at most 20 ns
     - 13.47 ns, slow_hot
   * - startup_mismatch
     - at most 20 ns
     - 5.26 ns, 5 samples at tt
   * - pushing
     - at most 50 MHz/V
     - 14.0 MHz/V, fast_cold
   * - band_search
     - code_error at most 1
     - 0 at 4.9, 5.2 and 5.5 GHz, tt
   * - area
     - at most 250000 um2
     - 134193 um2
   * - Start peaks (vce, vcb, veb, lv)
     - 1.4 V, 2.5 V, 0.5 V, 1.32 V
     - 1.152 V, 1.000 V, -0.149 V, 1.276 V, fast_cold
   * - bias_rise, bias_error
     - 3 ns, 5 %
     - 2.34 ns, 3.39 %, slow_hot
   * - tune_settled, push_settled
     - 0.5 MHz each
     - 0.105 MHz, 0.074 MHz, fast_cold
   * - swing_step, settle, settle_start
     - 400 mVpp, 20 ns, 20 ns
     - 425.8 mVpp, 8.24 ns, 13.23 ns, slow_hot

The closest rows are lv_stress and lv_stress_start at fast_cold, 45 mV and 44 mV inside 1.32 V,
f_low at fast_cold, 3.4 % inside, and swing and swing_step at slow_hot, 7.0 % and 6.5 % above
400 mVpp. The bias rows keep 0.66 ns and 1.6 % of margin at slow_hot, and the tail gates' node
ng, with about 320 fF of wiring, is what slows them (section Start-up). The stretch rows
gap_max (191.7 MHz at slow_hot, against 150), vbc_forward (0.850 V at fast_cold, against 0.4)
and vbc_forward_start (0.849 V at fast_cold) miss. buffer_current, supply_peak, supply_start
and wiring_loss (4.46 %, section Tank wiring) are met.

The first joined extraction, of the layout with three rows of bank capacitors, a row of
switches and a row of pulls, missed f_high (5.316 GHz), swing (179 mVpp), startup and
band_search. The bank's inner nodes carried 65 to 284 fF each, because bd and bs ran on spines
from row to row and every strip of a switch had its own column, and each buffer output carried
about 450 fF beside the 100 fF load. The next layout gave each bit a row and drew the switches
as combs, which brought bd3 and bs3 to 131 fF and 133 fF, bd0 to 28 fF and each output to 42
to 50 fF, and the sizing began to take the bank's wiring (section Sizing). Its tune bench,
before the sizing knew the bank's wiring, gave f_high 5.641 GHz and swing 392 mVpp at
slow_hot, the second at code 3, which set the tail sizing's worst codes. Its tune_settled read
2.8 MHz because outp and outn no longer crossed evenly, so the frequency measures now count
whole periods only (elltank.waveform.whole_periods). That layout passed every row on a joined
netlist that kept only the wiring's capacitance, and the tank block replaced it once the
wiring's resistance was kept (section Tank block).

CI budget
~~~~~~~~~

The benches simulate 4492 ns in all, as before, now at 1.7 to 2.1 s of one thread per
simulated ns on the joined netlist with the kept nets' resistance (section Joined extraction),
about 2.4 times the netlist without it.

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
   * - tank
     - one .ac sweep of each code, wired and shorted, at tt
     - none
   * - Total
     -
     - 4492

A clean clone's ``bash .ci/run`` with an empty HOME on the 8-core machine, at the commit that
set the time-outs below, passed in 5404 s: 585 s for ``make``, 558 s for ``make test``, 78 s for
the tank's sign-off and 4178 s for the vco's, of which LVS took 686 s, the benches 2899 s and
the planted faults 1278 s. In the benches signoff ran eight runs at once, with the tune and
startup runs first and the step runs last (from 1358 s), although signoff/vco.toml lists tune,
step and band-select first. The tune runs took 1158 to 1499 s, step 1144 to 1444 s,
band-select 1053 to 1070 s, startup 651 to 826 s and push 414 to 572 s: 17827 s of thread time
for 4126 simulated ns, 4.3 s a ns, about twice the figure above for one run alone. An earlier
run, with the time-outs before, ran step at fast_cold past 25 minutes and failed. Each time-out
leaves a third or more over the longest run seen (tune 35 minutes, step 40, band-select 30,
startup and push 25). On this machine CI does not fit its 60 minutes. The benches take about
4492 x 1.9 s, 140 minutes of one thread, so on two cores the vco sign-off alone would take
about 70 minutes.

Not built yet
-------------

The phase-noise bench, with the tail current's noise at 1 MHz (signoff/pending,
vco:spec:phase_noise, leeson and fom).
