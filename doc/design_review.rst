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
     - A follower with a diode load (XMH2, XMG2), a scaled copy of the reference loop's own,
       drives the 1.1 pF of tail gates, so that the tail's bias reaches 90 % within 2.0 to
       2.3 ns of en on the joined netlist. The start stimulus is a trrandom current across the
       tank at 4kT/Rp for 600 ohm and 233 K. Start-up takes 13.47 ns at slow_hot, and 4.47 to
       5.26 ns over 5 mismatch samples at tt, on the joined netlist.
     - The startup bench of ``signoff run signoff/vco.toml -j 5`` on the joined netlist with
       the kept nets' resistance (doc/vco.rst, Rows after extraction), rows startup and
       startup_mismatch, passing.
   * - 2
     - No fixed tail current fits the swing window from slow_hot code 15 to fast_cold code 0
     - blocks swing, vce_peak
     - The tail is three sg13_lv_nmos segments of 31, 5 and 10 units of 5/0.5 um, the last
       two switched in by b2 and b3, and the bases sit a fixed drop below vdd. The sizing
       scales the units at the lowest frequency of each tail group (codes 3, 7, 11 and 15)
       and predicts swing and the junction peaks at three corners and codes 0, 8 and 15
       before any transient. On the joined netlist the window closes: least swing 428 mVpp
       at slow_hot, Vce peak 1.144 V at fast_cold, core current 3.06 mA at most. The pair is
       not kept out of saturation at fast_cold, where its base-collector junction is forward
       biased by up to 0.85 V (the stretch row vbc_forward, at 0.4 V).
     - The tune bench of ``signoff run signoff/vco.toml -j 5`` on the joined netlist with the
       kept nets' resistance (doc/vco.rst, Rows after extraction), rows swing, vce_peak and
       core_current, passing.
   * - 3
     - Pushing at code 0 reaches 57 to 87 MHz/V with the off switches pulled to vdd
     - blocks pushing
     - The off switches' drain and source are pulled through 20 kohm to voff, a diode voltage
       of 0.59 to 0.80 V made from iref, so it hardly follows vdd. At code 0 pushing is 46.0
       MHz/V at slow_hot, where the off bias from a resistor gave 81. With the tail's
       reference tracking the tail's drain through a replica and a capacitor on the tail node
       (second review, V4), pushing is at most 14.0 MHz/V on the joined netlist, at
       fast_cold.
     - The push bench of ``signoff run signoff/vco.toml -j 5`` on the joined netlist with the
       kept nets' resistance, with the sizing's budget beside it (doc/vco.rst), row pushing,
       passing.
   * - 4
     - The tuning span leaves no margin at the band edges
     - blocks f_low, f_high
     - The sizing puts codes 0 and 15 at 6.05 and 4.40 GHz at tt in small signal with the
       spiral's shunt branches, the drawn feeds and the extracted wiring, wider than the
       plan's 4.45 to 6.0 GHz. On the joined netlist f_low is 4.638 GHz at fast_cold (3.4 %
       inside) and f_high 5.945 GHz at slow_hot (6.2 % inside).
     - The tune bench of ``signoff run signoff/vco.toml -j 5`` on the joined netlist with the
       kept nets' resistance, rows f_low and f_high, passing.
   * - 5
     - The tail-HBT fault is not caught as planned
     - blocks a planted fault
     - tests/faults/halve_tail_hbt.patch cuts the pair from Nx 2 to Nx 1 in
       design/vco/params.toml, and `elltank vco-views` writes the schematics from it. At
       slow_hot code 15 that pair settles under 400 mVpp, so the startup row gives no value
       and the fault is caught, on the joined netlist as well. On the design before the
       replica bias, with the tank model from the cross-section solve, the same cut still
       started in 12.2 ns and was missed.
     - The faults check of ``signoff run signoff/vco.toml -j 5`` ([[fault]] halve_tail_hbt on
       spec:startup), passing.
   * - 6
     - The off bank switch sees 1.68 to 1.77 V across its thin oxide at fast_cold code 0
     - reliability
     - With the off bias at voff, the largest voltage from the drain or source of an off switch
       to its gate is 0.776 V on the joined netlist (off_oxide_v, fast_cold code 0), and they
       stay above 0.113 V (off_low_v, fast_cold code 0). The largest on any lv device is
       1.275 V on the joined netlist, on an on switch whose gate sits at vdd.
     - The tune bench of ``signoff run signoff/vco.toml -j 5`` on the joined netlist with the
       kept nets' resistance, row lv_stress, passing.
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
       in spice.include. With the fringe shared between the turns (finding T1) the netlist
       holds 2 x 37.8 fF of Cox and 2 x 10.4 fF of Csi, 96.3 fF in all, against the 123.1 fF
       of wiring capacitance that Magic found on the first landing's cell.
     - pex and lvs of `signoff run signoff/tank.toml`, both passing.
   * - 9
     - The CI budget rested on no count
     - risks the 60-minute limit
     - The tank benches run one .ac sweep per corner. Counted from the VCO decks, each of
       the three corners runs 16 codes of 20 ns (tune, 960 ns in all), 2 codes of 41 ns from
       en and the same 2 codes of 20 ns from the settled operating point (startup, 366 ns),
       6 runs of 20 ns (push, 360 ns) and 4 code steps of 80 ns (step, 960 ns), and the
       startup bench runs 5 more times for mismatch at tt (610 ns). The band-select bench
       runs 3 targets of 290 ns at tt (870 ns). That is 4,126 simulated ns, and the halved
       tail-HBT fault adds the startup row again at the three corners (366 ns). On the joined
       netlist with the kept nets' resistance the benches run at 1.7 to 2.1 s of one thread
       per simulated ns, about 140 minutes of CPU, and ``signoff run signoff/vco.toml -j 5``
       took 62 minutes on the shared 8-core machine. On two cores CI would not fit its 60
       minutes (doc/vco.rst, CI budget). The phase-noise bench is not built yet.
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
     - Open on signoff/pending (``ldo:spec:*``, whose reason names the case).
   * - 2
     - When the VCO turns off, the 8 mA that the pass device still delivers lifts vout past
       1.32 V within about 1.5 ns
     - overstress of the amplifier and the VCO
     - Not built yet. The rule for the LDO: an output clamp or a fast pull-down, and a start
       bench that releases the load from 8 mA to none in 1 ns inside lv_stress_v at every
       corner.
     - Open on signoff/pending (``ldo:spec:*``, whose reason names the case).
   * - 3
     - Feed-line inductance is missing from the netlist, and 38 pH uses up the f_high margin
       at slow_hot
     - blocks f_high
     - For the spiral, the loop inductance of the PCell's own TopMetal1 leads (two 45.1 um
       leads, 33.4 pH) is part of L in the model's series branch. The feed lines of the VCO
       are not drawn yet, and their loop inductance must join the model before the band is
       centred.
     - elltank.spiral.feed_loop, with tests/test_spiral.py (test_feed_loop_against_parallel_wire_estimate).
       The VCO feeds are drawn, with a loop of 13.1 pH, and `make` sizes the VCO with it
       (row P4 of the findings on the first landing). f_high passes on the joined netlist
       with the kept nets' resistance, 5.945 GHz at slow_hot in ``signoff run
       signoff/vco.toml -j 5``.
   * - 4
     - The phase-noise bench misses the bias mirror's low-frequency noise at 1 MHz
     - pn_1mhz may pass while the oscillator misses it
     - Not built yet. The rule for the pnoise bench: take the tail current's total noise at
       1 MHz from .noise, with the mirror reference and flicker, and add its phase noise
       through df/dI to the jitter result.
     - Open on signoff/pending (vco:spec:phase_noise, whose reason names the rule for the
       pnoise bench).

Findings on the first landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - W1
     - Two parallel Metal2 lines, both wider than 0.39 um, a little under 0.24 um apart over
       several um, pass rules/wide_space.py and the kit's deck
     - a rule that neither check measured
     - rules/wide_space.py takes every pair of facing edges of the metal closer than the
       space, between polygons and across notches, and keeps a pair when a wide part of
       either edge faces the other over more than the run (doc/rules.rst). The kit's deck
       still passes such pairs, and its verdict stays a listed miss of the deck.
     - tests/test_rules.py in `make test`: for each of M1.e, M1.f, M2.e to M5.e, M2.f to M5.f
       and TM2.bR, two wide lines with run and space each just inside and just past, and a
       notch just past. The 33 cases that the deck passes are in MISSES with both verdicts.
   * - C1
     - ``elltank tank --turns 3 --width 15`` printed the 2-turn, 8 um cell, ``--turns 0`` ran
       as 2, a Touchstone file with one row out of order gave a table from 2 of 401 points,
       and a binary stack file, a missing output folder and a closed pipe each ended in a
       traceback
     - user trust
     - Every numeric option refuses zero, negative and non-finite values. Geometry options
       without ``--inner`` or ``--outer`` size the inner diameter for the target, and a target
       out of reach is refused with the smallest and largest inductance that inductor3 draws.
       ``elltank tank-size`` takes the target, the geometry and the frequency. A Touchstone
       file is checked line by line before scikit-rf reads it. Frequencies past the series
       resonance are refused. Any conductor of the stack file can carry the winding or the
       underpass, with its own RPSQ at tt. Generated files carry a first line that names no
       path, so ``elltank vco-views`` writes the committed schematics. Every refusal is one
       ``elltank: error:`` line with status 2, and a closed pipe ends quietly.
     - tests/test_cli.py in ``make test``, one test per case of the finding (geometry
       options, numeric options with values just past each limit, the frequency list,
       Touchstone rows out of order, repeated, short, non-finite or at zero, binary inputs,
       garbled parameter and limit files, the sweep, a missing folder, a closed pipe, the
       first lines of the generated files, ``tank-size`` options, renamed layers, the
       substrate thickness, the help text and the README's commands), and
       ``git diff --exit-code -- design`` after ``make``.
   * - P2
     - Code steps shrink as f cubed, so the smallest is 68 MHz between codes 14 and 15 at tt,
       and a window of 20 ns makes one count more than half of it
     - code_error
     - The window is 8 reference cycles of 4 ns, 32 ns of VCO cycles, so one count is
       31.25 MHz against a half step of 35.6 MHz on the joined netlist with the kept nets'
       resistance (codes 14 and 15 at tt, 71.2 MHz apart in the tune bench of ``signoff run
       signoff/vco.toml -j 5``). A divide-by-N prescaler in front needs WINDOW = 8N. The two
       codes around the target are both counted during the search, and the logic ends on the
       nearer (Band-select logic, sections Operation and Window and resolution).
     - The Icarus bench in `make test` (tests/test_bandsel.py), with every target between two
       codes and on a code of the tune table, and the window one cycle short and long, which
       fail. The bandsel bench of `signoff sim signoff/vco.toml bandsel --corner tt
       --schematic`: code_error 0, 0 and 1 at 4.9, 5.2 and 5.5 GHz. On the joined netlist
       with the kept nets' resistance, with the table from ``make codes``, code_error is 0 at
       all three (``signoff run signoff/vco.toml -j 5``, row band_search, passing).
   * - T1
     - Run on a published five-turn spiral, the tank model put r at 0.5 GHz 37 % above the
       measured value and both peak Q values 35 to 40 % below, with L within a few percent
     - trust in every VCO figure
     - r(f) and the internal L(f) come from a quasi-static solve of the winding's
       cross-section, with skin and proximity together at each corner's sheet resistance and
       temperature. A closed form held to the solve serves the sizing's search. Cox lets
       neighbouring turns share their fringe field, and each metal's r(f) and L(f) is an R-L
       ladder in both the netlist and the Python model (doc/tank.rst). At tt the cell's r at
       5.2 GHz is now 1.36 times r at DC instead of 2.23, Qd at 5.2 GHz is 13.59 instead of
       8.44, and the sizing moved d to 112.3 um. The closed form misses by more than 5 % on
       15 um and 5 um turns and on the TopMetal1 leads at 10 GHz, and those stay listed
       misses. The published spiral stays with the review as a held-out comparison.
     - tests/test_section.py in `make test`: the solve against an isolated bar and a thin
       strip and its mesh convergence, the closed form within 5 % of the solve at 1, 5.2 and
       10 GHz for the cell and five turns with the one-face expression past it, Cox within
       15 % of a 2-D capacitance solve with the sum over lone turns past it, the ladder within
       3 % of the solve from 0.1 to 20 GHz at every corner, and refused stacks and meshes.
       tests/test_twoport.py and tests/test_spice.py hold ngspice .ac to the model to 1e-4 and
       Qd >= Qse with the ladder. pex and spec of `signoff run signoff/tank.toml`.
   * - V1
     - At en the tail-gate follower overshoots by about 17 % and only a resistor pulls it
       back; Vce reaches 1.548 V at fast_cold code 15 and the supply 21.6 mA at tt
     - blocks vce_peak, lv_stress
     - The tail gates are driven by a scaled copy of the reference loop's follower with a
       diode load, which pulls them down as hard as it pulls them up. The startup bench runs
       40 ns from en and prints the junction and lv peaks from en on, the supply current and
       the bias's settling. On the joined netlist Vce is at most 1.152 V and lv stress
       1.276 V over the start, and the supply draws at most 5.06 mA. The bias reaches 90 %
       within 2.34 ns of en and stays within 3.4 % of its final value from 3 ns on, with 8
       tail units of diode on the gates to pull back the kick of the tail node's rise at the
       onset of oscillation.
     - The startup bench of ``signoff run signoff/vco.toml -j 5`` (own rows vce_peak_start,
       vcb_peak_start, veb_peak_start, lv_stress_start, bias_rise, bias_error), passing on
       the joined netlist with the kept nets' resistance.
   * - V2
     - A code change while running left the bank unbiased for over 200 ns: after 15 to 0 at
       tt the swing stayed under 400 mVpp for about 25 ns, and after 7 to 8 the frequency
       passed through 5.79 GHz, because the switch that turns off drives bd and bs to about
       -0.4 V and they recovered through 20 kohm from a drooping voff
     - blocks swing, band search
     - Every cell's bias resistors scale as 1/Ci, so R (Ci + Cn) is 4.2 to 4.3 ns at tt for
       every bit. An nmos from voff, driven by the cell's own inverted bit, replaces the pmos,
       whose only gate drive was voff, and a follower drives voff. The step bench runs 15 to 0,
       0 to 15, 7 to 8 and 8 to 7 at every corner. On the joined netlist the slowest, 0 to 15
       at slow_hot, settles in 8.24 ns, and the least swing from 20 ns after a step is
       425.8 mVpp at slow_hot.
     - The step bench of ``signoff run signoff/vco.toml -j 5``, own rows swing_step and settle
       (doc/vco.rst, Bank bias and code steps), and tests/test_step.py in ``make test``: steps
       just inside and past 20 ns by frequency and by swing, steps that never settle, and
       missing and garbled records. Passing on the joined netlist with the kept nets'
       resistance.
   * - V3
     - The frequency rose from 5.995 to 6.032 GHz over 40 ns after en at tt code 0, because
       voff started near 0.12 V and about 9 uA charged it
     - blocks band search
     - The follower XMOF drives voff from en on, its reference comes up with the tail gates,
       and each off cell follows with its own time constant. The startup bench prints
       settle_ns from en against the same code run with en high from the settled operating
       point. On the joined netlist the slowest start settles in 13.23 ns at slow_hot,
       within a quarter of a nanosecond of its first 400 mVpp cycle.
     - The startup bench of ``signoff run signoff/vco.toml -j 5``, own row settle_start, and
       tests/test_step.py in ``make test`` (the settled frequencies by hand, a start just
       inside and past 20 ns, a start still drifting, missing and garbled runs). Passing on
       the joined netlist with the kept nets' resistance.
   * - V4
     - Pushing 63.1 MHz/V at slow_hot code 15, because the base drop follows vdd and moves
       the tail's drain
     - blocks pushing
     - The reference's drain sits one Vbe of an npn13G2 replica under vbias, so it moves with
       vdd as the tail's drain does, and XCT holds the tail node still through the cycle. The
       loop has no state without current with en high. Pushing is at most 14.0 MHz/V, at
       fast_cold, on the joined netlist with the kept nets' resistance. The sizing's budget
       adds the swing's share, and its comparison with the push bench at fast_cold code 0
       stays a listed miss (doc/vco.rst, Pushing).
     - The push bench of ``signoff run signoff/vco.toml -j 5``; tests/test_vco.py
       (test_pushing_budget_against_the_push_bench, test_bias_leaves_a_forced_start,
       test_bias_recovers_from_a_forced_state_in_time).
   * - V5
     - With iref from a pmos mirror on vdd the VCO does not start at slow_hot
     - blocks startup
     - The VCO's pin table asks for a source on a rail above vdd.
     - None, since the benches drive iref from an ideal source.
   * - P1
     - Push and tune benches can measure before the frequency settles
     - false pass or miss of pushing, f_high
     - The push bench takes the frequency of each of two 5 ns windows after 10 ns, and the
       tune bench of each half of its last 6 ns; each prints the largest difference as
       drift_mhz, at most 0.5 MHz by the own rows push_settled and tune_settled. A push run
       that has not settled gives no pushing. Each window counts whole periods only, so that
       the uneven crossings of outp and outn on the joined netlist read no drift. The windows
       agree within 0.074 MHz (push) and 0.105 MHz (tune) on the joined netlist with the kept
       nets' resistance.
     - ``signoff run signoff/vco.toml -j 5``; tests/test_startup.py (drift against its closed
       form, an unsettled push run just past 0.5 MHz, an offset sine that reads no drift) and
       tests/test_waveform.py (an uneven duty cycle over an odd count of half periods).
   * - P3
     - A static low-impedance bias of the off bank nodes would turn an off cell into Ci/2,
       the same as on, and the bank would stop tuning
     - f_low, f_high
     - The inner nodes see only the cell's rppd pair, about 24 kohm for one unit and an
       eighth of it for b3, far above 1/(omega Cn). The sizing sets b0's length for 4.3 ns at
       tt and prints each bit's time constant and off-state Q at 5 GHz, which must be at
       least 35 at every corner (38.8 at least, b2 at fast_cold). No switch to voff acts on
       the inner nodes. f_low is 4.638 GHz at fast_cold and f_high 5.945 GHz at slow_hot on
       the joined netlist with the kept nets' resistance.
     - ``make`` (the sizing's bank table), tests/test_bank.py in ``make test`` (the same
       time constant for every bit, Q just past 35 on both sides, a schematic without the
       cell), and the tune bench of ``signoff run signoff/vco.toml -j 5``.
   * - P5
     - A base bias referred to vss raises vce_peak with vdd
     - vce_peak at fast_cold
     - Not taken: the replica keeps the pair's voltages referred to vdd (doc/vco.rst, Circuit).
     - The tune and startup peaks of `signoff run signoff/vco.toml`.
   * - P4
     - At slow_hot the margin of f_high is about 2 % once the spiral's shunt branches and 38 pH
       of feed are counted, which leaves about 33 fF of differential wiring capacitance for the
       whole layout
     - f_high after extraction
     - The vco top cell is drawn, with TopMetal1 feeds of 21.03 um, 8 um wide and 20.2 um
       apart, which land on la's and lb's planes and whose loop is 13.1 pH
       (elltank.spiral.feed_lines). The tank is one RF block (doc/vco.rst, Tank block), with
       each bank bit in a row of its own and its switch under its capacitors, so a bank unit
       carries 11.4 fF of wiring between its inner nodes and 5.6 fF from each to ground, and
       each buffer output about 52 fF in the extraction after ``make``, where the first layout
       had 65 to 284 fF on each inner node and 450 fF on each output. ``make`` sizes twice,
       the second time with ``--feed-ph 13.1 --wiring-ff 43.6 --bank-ff 10.09 5.23
       --series-mohm 49.1 58.6`` from ``elltank vco-parasitics``. XCF shrinks from 17.21 um
       to 13.5 um to absorb the wiring, so the spiral keeps its inner diameter. On the joined
       netlist with the kept nets' resistance f_high is 5.945 GHz at slow_hot, 6.2 % inside
       its row, and every binding row passes (doc/vco.rst, Rows after extraction).
     - tests/test_join.py in ``make test``: the feed loop of long lines within 3 % of two
       strips, the lead's resistance by squares and its capacitance within 15 % of a round
       wire over a plane, feeds just past and at the width apart, the wiring of la and lb by
       hand in both orders, the merge of fingers drawn either way round, the merged tail's
       width against the schematic and the merged core's operating point within 1 % of the
       schematic's, and garbled cores, spirals and feeds, which fail. tests/test_vco.py holds
       the sizing's predictions against the tune bench with the same feeds and wiring.
       drc, lvs, pex and spec of ``signoff run signoff/vco.toml -j 5``, SIGNOFF PASS.

Findings of the fourth and fifth reviews on the tank path
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 32 32

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With the wire and via resistance of la and lb kept in Magic's extraction, slow_hot did
       not oscillate at any code and tt code 15 swung 103 mVpp, because every MIM on the tank
       sat 16 to 21 ohm from its port behind one-cut stacks and Metal4 spines
     - blocks swing, startup and every row that needs oscillation
     - The tank is drawn as one RF block (doc/vco.rst, Tank block): la and lb are TopMetal1
       planes under TopMetal2 that hold every capacitor's top plate, each bank bit's switch
       lies under its own capacitors on Metal4 and Metal5 half plates, the pair and the
       fixed capacitor sit on the planes, and the feeds land on them. vco_core is extracted
       with resistance, and the joined netlist keeps it on the nets that carry the
       oscillation's current.
     - Every bench of ``signoff run signoff/vco.toml -j 5`` on the joined netlist with the kept
       nets' resistance, SIGNOFF PASS: swing 428.2 mVpp at slow_hot code 15 against 400,
       start-up 13.47 ns at slow_hot, the least swing after a code step 425.8 mVpp, and the
       three faults caught (doc/vco.rst, Rows after extraction).
   * - T2
     - A target of 1 ohm from the port to each capacitor does not bound the tank's loss: one
       1 ohm path shared by the whole bank dropped slow_hot's swing to 94 mVpp, and the
       switch side added 22 to 55 ohm
     - R1 stays unfixed
     - The target is the series resistance weighted by the capacitance that it feeds, switch
       side included, at most 0.1 ohm a side at code 15: the power that the wiring's
       resistors dissipate, over the square of each side's capacitance
       (rcmesh.series_resistance). ``elltank vco-parasitics`` prints it as ``--series-mohm``,
       and the sizing puts it between la or lb and their capacitors, prints the loop gain
       with it at each corner and sizes the tail with it. The tank bench prints the tank's Q
       with the wiring and with it shorted.
     - 57.0 and 62.0 mohm a side at code 15 in the extraction after ``make`` (doc/vco.rst, Tank
       wiring). tests/test_rcmesh.py in ``make test``: a strap, a ladder, a shared path, unequal
       paths in both orders, each side just inside and just past 0.1 ohm, and a TopMetal2
       strap with a TopVia1 array by hand. The tank bench of the same sign-off run: the wiring
       is 4.46 % of the tank's loss at code 15 (own stretch row, at most 10 %), and
       tests/test_vco_tank.py holds it within 20 % of omega0 C_side R_side (3 % apart).
   * - T3
     - Kept as one node, vss overstated slow_hot's swing by about 18 % in the review's run,
       since the tail's current returns through it
     - wrong figure on the judged netlist
     - vss, tail, st2, st3, ng, outp, outn and the pair's bases keep their resistance beside
       la, lb and the bank's inner nodes (``KEPT_NETS`` in src/elltank/join.py, with the
       reason for each). The tail capacitor stands under the pair, joined to its emitters
       by two wide Metal2 columns on the axis (2.3 ohm, 14.5 before), and the tail's,
       the buffer's and the reference's sources return on 3 um vss tracks and spines. A
       drawing with the reference in the tail row was tried, and 400 uA of the follower's
       current then ran along ng's wiring with 27 mV of drop, which put the tail at slow_hot
       code 15 4.9 % under the schematic's in an operating point of the tune deck. The
       reference stays in the bias row with its followers.
     - ``benches/vco_fullrc.py`` at slow_hot against every net's resistance: 0.26 and
       0.03 MHz and 2.00 and 0.79 % of swing at codes 0 and 15, within 2 MHz, 3 % and half the
       swing row's margin (doc/vco.rst, Cross-check against the full RC netlist). Against every
       finger on its own the netlist misses by 202 MHz at code 0, from the kit's model of
       separate fingers, which stays recorded there as a miss.
   * - T4
     - With resistance kept on the tail and switch nets, the fingers of one device stay on
       separate pieces, so the join left 145 MOS instances instead of 50, ran 2.6 times
       slower, and the benches' probes of xmt0, xmt2, xmt3 and xmsw0 to 3 stopped ngspice
     - benches fail at every corner, CI time
     - The join lumps the pieces under each device's fingers, terminal by terminal, into one
       node of the kept net, merges the fingers into one instance under the schematic's
       name, puts bulks, substrates and resistor bodies on their net's main node, and
       removes every piece without a device or capacitor by the star-mesh transform. The
       core's 555 fingers and devices merge to 103 instances, all 50 MOS under their
       schematic names.
     - tests/test_rcmesh.py in ``make test`` (fingers on separate pieces lumped under the
       schematic's name, the reduced mesh against the unreduced one, a net kept and merged,
       garbled and missing netlists), tests/test_join.py (the merged core's operating point
       within 1 % of the schematic's), and every bench of ``signoff run signoff/vco.toml``,
       whose probes reach the merged devices. The joined netlist runs at 1.7 to 2.1 s per
       simulated ns, against 0.7 to 0.8 with every net one node (doc/vco.rst, Joined
       extraction).
