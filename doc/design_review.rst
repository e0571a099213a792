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
     - Not built yet. The tail segments switched by b3 and b2 come with the VCO sizing.
     - Open on signoff/pending (vco:spec:*, elltank:vco_sizing).
   * - 3
     - Pushing at code 0 reaches 57 to 87 MHz/V with the off switches pulled to vdd
     - blocks pushing
     - Not built yet.
     - Open on signoff/pending (vco:spec:*).
   * - 4
     - The tuning span leaves no margin at the band edges
     - blocks f_low, f_high
     - Not built yet. The span of 4.45 to 6.0 GHz is the sizing's target.
     - Open on signoff/pending (vco:spec:*).
   * - 5
     - The tail-HBT fault is not caught as planned
     - blocks a planted fault
     - Not built yet. The fault halves the pair's Nx and comes with the VCO layout.
     - Open on signoff/pending (vco:faults:*).
   * - 6
     - The off bank switch sees 1.68 to 1.77 V across its thin oxide at fast_cold code 0
     - reliability
     - Not built yet. The lv_stress row is in the VCO specification.
     - Open on signoff/pending (vco:spec:*).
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
     - The tank benches run one .ac sweep per corner. The VCO counts come with its benches.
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
