Band-select logic
=================

The band-select logic finds the VCO's bank code for a target frequency. For each trial code of
a binary search from the MSB it counts the VCO's cycles over a window of reference-clock
cycles, and a bit stays set when the count is above the target, because more capacitance
lowers the frequency. The counts of the two codes around the target are both measured on the
way, and the logic ends on the nearer of them. design/bandsel/bandsel.v is synchronous to the
reference clock, apart from the counter, which runs on the VCO clock. The logic is not laid out
in this scope.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - clk
     - input
     - 1
     - reference clock, 250 MHz in both benches
   * - rst
     - input
     - 1
     - synchronous reset, active high
   * - start
     - input
     - 1
     - high on a clk edge while idle starts a search
   * - vco
     - input
     - 1
     - the counted VCO clock, from a comparator on outp and outn and, where one is needed, a
       prescaler
   * - target
     - input
     - 9
     - target count, the target frequency times the window, rounded
   * - code
     - output
     - 4
     - bank code with b3 as the MSB, the trial code during a search and the result after it
   * - done
     - output
     - 1
     - high from the end of a search until the next start or reset
   * - above
     - output
     - 1
     - with done, the target lies above the band and the code is 0
   * - below
     - output
     - 1
     - with done, the target lies below the band and the code is 15
   * - count
     - output
     - 9
     - the count of the last trial

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Use
   * - SETTLE
     - 6
     - reference cycles between a new trial code and its window
   * - WINDOW
     - 8
     - reference cycles of the counting window
   * - COUNT_BITS
     - 9
     - width of the counter, the target and the count

Operation
---------

A start loads code 8 (b3 set). Each trial holds its code for SETTLE cycles, opens the window for
WINDOW cycles, and waits until the counter has stopped. A trial keeps its bit when its count is
above the target and clears it otherwise, and sets the next lower bit for the next trial. After
the trial of b0, the code c that the search has reached counts above the target and c + 1
counts at or below it. Both were trial codes, c the last trial whose bit was kept and c + 1
the last whose bit was cleared. The logic moves to c + 1 when count(c) + count(c + 1) is more
than twice the target, that is when the target is nearer c + 1, and raises done. A tie keeps c.

Two searches end at the edge of the band. When every bit was cleared, one more trial counts
code 0. If that count is above the target the nearer of codes 0 and 1 is taken as before,
otherwise the search ends at 0 with above set. When code 15 counts above the target, the
search ends at 15 with below set. A reset ends any search at once, closes the window, and
clears the code, done and both flags.

The window crosses into the VCO clock domain through two flip-flops. The counter restarts on
the first VCO edge of the synchronized window and counts while it is high, so the count is the
number of VCO edges in exactly WINDOW reference cycles, the floor or the ceiling of f times
the window. The synchronized window comes back through two flip-flops on clk, and the logic
reads the count only when the returned window has fallen, after which the counter no longer
moves. The 9-bit count therefore crosses as a static value, without a Gray code. A window that
never came back during the count means that the VCO clock is missing, and the count then reads
as zero, so such a search ends at code 0 with above set.

.. list-table:: One search, reference cycles of 4 ns, from the clk edge that samples start
   :header-rows: 1

   * - Step
     - Cycles
     - Time (ns)
   * - Settle after the trial code
     - 6
     - 24
   * - Window
     - 8
     - 32
   * - Window returned, count read, next code
     - 3
     - 12
   * - One trial
     - 17
     - 68
   * - Four trials, done
     - 68
     - 272
   * - Trial of code 0, only when every bit was cleared
     - 17
     - 68

Window and resolution
---------------------

Code steps shrink as f cubed, so the smallest is at the bottom of the band, 66.2 MHz between
codes 14 and 15 at tt in design/bandsel/codes_tt.txt. One count of a 32 ns window is 31.25 MHz,
under half of that step (33.1 MHz), and the step is 2.12 counts. A count is off by at most one
and the rounded target by half a count, so the code that the logic ends on is at most one away
from the nearest. The settle wait of 24 ns is the 20 ns that the step bench's settle_ns row
allows, with 4 ns of margin. Nine bits hold 511 counts, 16 GHz over the window.

Both benches count the VCO directly. A divide-by-N prescaler in front keeps the same resolution
with WINDOW set to 8N, which makes a search 4 (6 + 8N + 3) cycles long. Whether the first
counter stage can toggle at 6.1 GHz in the kit's standard cells is not checked here, since the
logic is not laid out.

Icarus bench
------------

design/bandsel/tb_bandsel.v runs the logic on a behavioural VCO whose frequency for each code
comes from design/bandsel/codes_tt.txt, the f_code00_ghz to f_code15_ghz figures of the tune
bench at tt on vco's joined netlist, which ``make codes`` writes. For every case the bench works out, from f times the window, every
outcome that the logic may give. Each count is the floor or the ceiling of f times the window,
depending on the VCO's phase when the window opens, so the bench follows both along the search
and accepts any code and flags that one of those choices gives. It also checks every counted
trial against f times the window. A table that is missing, lacks a code, holds a garbled line
or does not fall from code to code stops the bench with a failure. tests/test_bandsel.py runs it
in ``make test`` with ``iverilog -g2012`` and ``vvp``. It also runs the bench with the logic's
window one cycle short and one cycle long, and with the VCO 1.4 % faster and slower than the
table, about two counts, and each of those must fail.

.. list-table:: ``make test`` (tests/test_bandsel.py), design/bandsel/codes_tt.txt
   :header-rows: 1

   * - Cases
     - Targets
     - Result
   * - Between neighbouring codes
     - the mean of the two frequencies, codes 0 to 15
     - 15 passed
   * - On a code
     - each of the 16 frequencies
     - 16 passed, each on that code
   * - The band_search row
     - 4.9, 5.2 and 5.5 GHz
     - codes 9, 7 and 4, against nearest codes 9, 6 and 4
   * - Outside the band
     - 200 MHz above code 0 and below code 15
     - code 0 with above, code 15 with below
   * - Reset in mid-search
     - reset in the second trial's window, then a new search
     - code 0, done low, window closed, and the new search right
   * - No VCO clock
     - the frequency of code 8
     - code 0 with above
   * - Counted trials
     - every trial of the cases above
     - 153 counts, each the floor or the ceiling of f times 32 ns

A target on a code counts the same as that code to within one, so the search may end on either
side of it. The bench's own hand check at one point is code 15 of the table, 4.38818 GHz over
32 ns, which is 140.42 counts, so every trial at code 15 counts 140 or 141, and 200 MHz below
it the target is 134.

d_cosim bench
-------------

benches/vco_bandsel.sp runs the VCO, in signoff on its joined netlist, with the logic at tt,
cload = 100 fF. ``make``
builds the Verilator model build/bandsel/bandsel.so with ngspice's vlnggen, and d_cosim loads
it. An adc_bridge with both thresholds at 0 V is the comparator on outp - outn, and dac_bridges
drive b0 to b3 from the code with 50 ps edges. The VCO starts from its operating point with the
tune bench's kick at code 0. Reset covers the first clock edge, and start is sampled at 10 ns.
The target count is ftarget times 32 ns, rounded, with ftarget set by the band_search row.
benches/vco_bandsel.py reads the code once done has risen and prints code_error, the distance
to the code whose frequency in design/bandsel/codes_tt.txt is nearest ftarget, with the code,
that nearest code and search_ns. A search that has not finished by the end of the 290 ns run
gives no figure and fails the bench.

.. list-table:: Results on vco's joined netlist with the kept nets' resistance, ``signoff run signoff/vco.toml -j 5``
   :header-rows: 1

   * - Target (GHz)
     - Target count
     - Code
     - Nearest code
     - code_error
   * - 4.9
     - 157
     - 9
     - 9
     - 0
   * - 5.2
     - 166
     - 6
     - 6
     - 0
   * - 5.5
     - 176
     - 4
     - 4
     - 0

.. list-table:: Trials of the same runs, with f times the window from design/bandsel/codes_tt.txt
   :header-rows: 1

   * - Target (GHz)
     - Trial
     - Code
     - Count
     - f times 32 ns
   * - 4.9
     - 1
     - 8
     - 160
     - 159.90
   * - 4.9
     - 2
     - 12
     - 148
     - 147.60
   * - 4.9
     - 3
     - 10
     - 153
     - 153.51
   * - 4.9
     - 4
     - 9
     - 157
     - 156.92
   * - 5.2
     - 1
     - 8
     - 160
     - 159.90
   * - 5.2
     - 2
     - 4
     - 176
     - 176.23
   * - 5.2
     - 3
     - 6
     - 167
     - 167.79
   * - 5.2
     - 4
     - 7
     - 164
     - 164.36
   * - 5.5
     - 1
     - 8
     - 160
     - 159.90
   * - 5.5
     - 2
     - 4
     - 176
     - 176.23
   * - 5.5
     - 3
     - 2
     - 186
     - 186.59
   * - 5.5
     - 4
     - 3
     - 181
     - 181.91

Done rises at 282.06 ns in every run, the 272 ns of four trials after start, and every search
ends on the nearest code. Every count is the floor or the ceiling of f times the window from
the tune table, and the largest departure is 0.91 of a count (code 3 at 5.5 GHz), where the
first table, of the layout whose bank nodes ran from row to row and before the bank bias,
counted up to 3.1 below it after a trial had turned a bit off. The tune bench of the same
sign-off run puts the codes at tt from 0.51 % below to 0.21 % above the frequencies of
design/bandsel/codes_tt.txt. Against the tune bench's frequencies too, every count is the floor
or the ceiling of f times the window, and each target's nearest code is the same. The bank
cells now recover with their own time constant of about 4.3 ns at tt, well inside the 24 ns
settle wait.

One target runs 290 ns of transient in 98 s of wall time on one ngspice thread, 0.34 s per
simulated ns, on a shared machine (``signoff sim signoff/vco.toml bandsel --corner tt
--schematic --at ftarget=5.2e9 -j 1``). The three targets took 3 minutes 39 s of wall time on
two cores.
