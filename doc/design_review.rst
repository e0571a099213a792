Design review
=============

This table follows every finding of the design review of the plan, and every case of the
second review of the plan, to the place where the project answers it. A row names the failing
case, how much it matters, what was done, and the test or run that shows it. Rows for blocks
that are not built yet say so, and the case stays on signoff/pending under that block's row.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Start-up at slow_hot code 15 takes 21 to 32 ns, because only iref charges the
       mirror gates
     - blocks startup
     - Not built yet. The VCO schematic and its startup bench come later.
     - Open on signoff/pending (vco:spec:*).
   * - 2
     - No fixed tail current fits the swing window from slow_hot code 15 to fast_cold code 0
     - blocks swing, vce_peak
     - The tail is three sg13_lv_nmos segments of 34, 10 and 19 units of 50 uA, the last two
       switched in by b2 and b3, and the bases sit a fixed drop below vdd. The sizing
       predicts swing and the junction peaks at three corners and codes 0, 8 and 15 before
       any transient. On the schematic the window closes: least swing 425 mVpp at slow_hot
       code 15, Vce peak 1.193 V at fast_cold. The pair is not kept out of saturation at
       fast_cold, where its base-collector junction is forward biased by up to 0.88 V at
       code 0. No row measures that.
     - The tune bench of `signoff run signoff/vco.toml` on the schematic (doc/vco.rst). The
       rows stay open on signoff/pending (vco:spec:swing, vco:spec:vce_peak) until they are
       judged after extraction.
   * - 3
     - Pushing at code 0 reaches 57 to 87 MHz/V with the off switches pulled to vdd
     - blocks pushing
     - The off switches' drain and source are pulled through 20 kohm to voff, a node of 0.58
       to 0.66 V made from iref by a pmos copy into an rppd, so it does not follow vdd.
       Pushing itself is not measured yet, because the push bench is not built.
     - Open on signoff/pending (vco:spec:pushing).
   * - 4
     - The tuning span leaves no margin at the band edges
     - blocks f_low, f_high
     - The sizing puts codes 0 and 15 at 6.05 and 4.40 GHz at tt in small signal with the
       spiral's shunt branches, wider than the plan's 4.45 to 6.0 GHz, because the schematic
       lacks those branches and runs 1.3 to 2.0 % higher, and the feed lines are still to
       come. On the schematic f_low is 4.721 GHz at fast_cold (1.6 % inside) and f_high
       5.869 GHz at slow_hot (4.8 % inside).
     - The tune bench of `signoff run signoff/vco.toml` on the schematic. Open on
       signoff/pending (vco:spec:f_low, vco:spec:f_high) until extraction, and f_high also
       waits on the feed lines.
   * - 5
     - The tail-HBT fault is not caught as planned
     - blocks a planted fault
     - tests/faults/halve_tail_hbt.patch halves the pair's Nx (4 to 2) in
       design/vco/params.toml, and `elltank vco-views` writes the schematics from it. It is
       planted as a [[fault]] on spec:startup, which cannot catch it until the startup bench
       exists.
     - Open on signoff/pending (vco:faults:*).
   * - 6
     - The off bank switch sees 1.68 to 1.77 V across its thin oxide at fast_cold code 0
     - reliability
     - With the off bias at voff, the largest voltage from any terminal of an off switch to
       its gate is 0.97 V at fast_cold code 0, and the drain stays above 0.18 V. The
       largest on any lv device is 1.295 V, on an on switch whose gate sits at vdd.
     - The tune bench of `signoff run signoff/vco.toml` on the schematic, lv_stress row.
       Open on signoff/pending (vco:spec:lv_stress) until extraction.
   * - 7
     - The tool accepted a spiral spacing of 2.0 um, at which inductor3 draws 1.998 um gaps
       that fail TM2.b
     - minor
     - elltank refuses a spacing under 2.1 um and a width under 2.0 um, the PCell's declared
       minimum, and an inner diameter under the PCell's own smallest. The case just inside
       (w 2.0 um, s 2.1 um, d 25.84 um) is drawn and passes the PDK's KLayout deck.
     - tests/test_spiral.py (test_just_past_each_limit_is_refused,
       test_just_inside_is_drawn_and_passes_kit_drc), run by `make test`, and the fault
       cut_tm2_space (s = 1.9u in the spiral's own PCell call), which drc of
       `signoff run signoff/tank.toml` catches with 30 TM2.b violations.
   * - 8
     - The spiral's extracted netlist held too little capacitance for pex
     - blocks tank pex
     - The shunt branches (Cox, Rsi and Csi of each port) are top-level elements of
       build/tank/spiral.extracted.spice, and the series branch is the inductor3 subcircuit
       in spice.include. The netlist holds 2 x 51.2 fF of Cox against Magic's 123.1 fF of
       wiring capacitance.
     - pex and lvs of `signoff run signoff/tank.toml`, both passing.
   * - 9
     - The CI budget rested on no count
     - risks the 60-minute limit
     - The tank benches run one .ac sweep per corner. The tune bench runs 16 codes of 20 ns at
       each of three corners (960 simulated ns), which took 122 s of wall time on two cores in
       `signoff run signoff/vco.toml`. The other VCO benches are not built yet.
     - The CI time in each closing note.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With en low and vin up, the LDO's start-up path turns the pass device on and vout
       rises towards vin
     - overstress of every 1.2 V device
     - Not built yet. The rule for the LDO: en is a vin-level input, and when it is low the
       start-up path is disabled and the pass gate is tied to vin. The start bench holds en
       low with vin up before raising en, and lv_stress_v covers that phase.
     - Open on signoff/pending (ldo:spec:*, whose reason names the case).
   * - 2
     - When the VCO turns off, the 8 mA that the pass device still delivers lifts vout past
       1.32 V within about 1.5 ns
     - overstress of the amplifier and the VCO
     - Not built yet. The rule for the LDO: an output clamp or a fast pull-down, and a start
       bench that releases the load from 8 mA to none in 1 ns inside lv_stress_v at every
       corner.
     - Open on signoff/pending (ldo:spec:*, whose reason names the case).
   * - 3
     - Feed-line inductance is missing from the netlist, and 38 pH uses up the f_high margin
       at slow_hot
     - blocks f_high
     - For the spiral, the loop inductance of the PCell's own TopMetal1 leads (two 45.1 um
       leads, 33.4 pH) is part of L in the model's series branch. The feed lines of the VCO
       are not drawn yet, and their loop inductance must join the model before the band is
       centred.
     - elltank.spiral.feed_loop, with tests/test_spiral.py (test_feed_loop_against_parallel_wire_estimate).
       The VCO part is open on signoff/pending (vco:spec:*).
   * - 4
     - The phase-noise bench misses the bias mirror's low-frequency noise at 1 MHz
     - pn_1mhz may pass while the oscillator misses it
     - Not built yet. The rule for the pnoise bench: take the tail current's total noise at
       1 MHz from .noise, with the mirror reference and flicker, and add its phase noise
       through df/dI to the jitter result.
     - Open on signoff/pending (vco:spec:*, whose reason names the case).
