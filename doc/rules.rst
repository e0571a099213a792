Layout checks
=============

``make rules`` runs the project's own checks, rules/lu_b.py and rules/wide_space.py, on every
built cell (today build/tank/spiral.gds, cell spiral). Each is run as ``python
rules/CHECK.py GDS TOPCELL``, reads the layer numbers from the kit's
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp, prints one line per violation with its
rule and its box in um, and exits 0 when the cell is clean, 1 on any violation and 2 when it
cannot run (a missing or garbled GDS, no such cell, no layer map).

They measure rules as SG13G2 Layout Rules state them where the kit's KLayout deck measures
them otherwise. The rule text is in $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf
and is quoted in the deck's docs/main_rules.md.

lu_b
----

LU.b (section 7.2): every part of N+Activ inside PWell lies within 20 um of a pSD-PWell
substrate tie. The derived layers follow section 4.2 (N+Activ is Activ and nSD, a tie is
Activ and pSD inside PWell). The check grows the ties by a 512-sided polygon of 20 um radius,
so the reach is Euclidean to within one 1 nm grid step, and reports each piece of N+Activ left
outside it, so every part of N+Activ counts, not only its edge nearest to a tie.

wide_space
----------

Sections 5.16, 5.17 and 5.25 set a larger least space between two lines of which at least one
is wider than a width, where they face each other over a parallel run longer than a limit:

======  =========  ==================  ================  ===========
Rule    Layer      Wider than (um)     Run over (um)     Space (um)
======  =========  ==================  ================  ===========
M1.e    Metal1     0.30                1.0               0.22
M1.f    Metal1     10.0                10.0              0.60
Mn.e    Metal2-5   0.39                1.0               0.24
Mn.f    Metal2-5   10.0                10.0              0.60
TM2.bR  TopMetal2  5.0                 50.0              5.00
======  =========  ==================  ================  ===========

TM2.bR is not checked within IND, so the spiral's turns, which lie inside IND, are held by
TM2.b (2.0 um) only.

The check takes every pair of facing edges of the metal closer than the space, with the
projection metric, between two polygons and across a notch of one, shielded by any metal
between them. The wide parts of the metal are the metal opened by half the width (outside IND
for TM2.bR), which keeps exactly the parts wider than the width. A pair is a violation when a
part of either edge that runs along the outline of the wide parts faces the other edge over
more than the run. So two wide lines, a wide and a narrow line, and a wide line facing another
arm of its own polygon across a notch all count, and two narrow lines never do. The run is
measured along the wide part only: a line that is wide for 0.5 um and narrow further on faces
its neighbour over 0.5 um for M1.e. Each pair is reported once, with the box of the gap that
faces the wide part, the space, and the run.

Cases
-----

tests/cases/rules_cases.py draws the cases, one GDS cell each, with every limit just inside
(at the limit, clean) and just past (5 nm past, a violation):

- a wide line beside a narrow one, for M1.e, M2.e, M1.f, M4.f and TM2.bR: width, run and space
  each just inside and just past with the other two clearly past;
- two wide lines, for every rule of the check (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and
  TM2.bR): run and space each just inside and just past;
- a U of one polygon whose wide arm faces a narrow arm across a notch just past the space, for
  every rule;
- TM2.bR with every limit just past, once bare and once under IND (clean);
- a Metal1 line between a 10.005 um and a 0.305 um line, both 0.595 um away, in both orders
  (M1.f beside the wide one only);
- LU.b: a tie 19.0 um and 19.005 um from the near edge of a 1 um N+Activ square, and the
  nearest of two ties in both orders.

tests/test_rules.py checks that each case just past gives exactly one violation, of its rule,
inside its gap, and that each case just inside is clean. It also draws all the cases side by
side in one cell and runs the kit's deck on it once (all rules but density), checks that the
cases meet every other rule of the deck, and compares the deck's markers with ours case by
case. A case where the two disagree is listed in MISSES in tests/test_rules.py with what each
said, and is an expected failure there, so CI stays green and a change of either verdict shows.

The kit's deck
--------------

The deck measures M1.e, M1.f, Mn.e, Mn.f and TM2.bR as the separation between the metal and
its own opened copy. That separation finds no pair when the facing edge is itself in the copy
or on the same polygon as the wide part, so the kit's deck does not catch pairs of two wide
lines, nor a wide line facing a notch of its own polygon. It does catch a wide line beside a
separate narrow one, and agrees with us on all those cases.

The cases where the deck and our checks disagree, from ``make test``
(test_kit_deck_agrees_case_by_case in tests/test_rules.py):

==========================  ========  ======
Case                        Kit deck  Ours
==========================  ========  ======
m1e_both_wide_run_past      clean     M1.e
m1e_both_wide_space_past    clean     M1.e
m1e_notch_space_past        clean     M1.e
m1f_both_wide_run_past      clean     M1.f
m1f_both_wide_space_past    clean     M1.f
m1f_notch_space_past        clean     M1.f
m2e_both_wide_run_past      clean     M2.e
m2e_both_wide_space_past    clean     M2.e
m2e_notch_space_past        clean     M2.e
m2f_both_wide_run_past      clean     M2.f
m2f_both_wide_space_past    clean     M2.f
m2f_notch_space_past        clean     M2.f
m3e_both_wide_run_past      clean     M3.e
m3e_both_wide_space_past    clean     M3.e
m3e_notch_space_past        clean     M3.e
m3f_both_wide_run_past      clean     M3.f
m3f_both_wide_space_past    clean     M3.f
m3f_notch_space_past        clean     M3.f
m4e_both_wide_run_past      clean     M4.e
m4e_both_wide_space_past    clean     M4.e
m4e_notch_space_past        clean     M4.e
m4f_both_wide_run_past      clean     M4.f
m4f_both_wide_space_past    clean     M4.f
m4f_notch_space_past        clean     M4.f
m5e_both_wide_run_past      clean     M5.e
m5e_both_wide_space_past    clean     M5.e
m5e_notch_space_past        clean     M5.e
m5f_both_wide_run_past      clean     M5.f
m5f_both_wide_space_past    clean     M5.f
m5f_notch_space_past        clean     M5.f
tm2br_both_wide_run_past    clean     TM2.bR
tm2br_both_wide_space_past  clean     TM2.bR
tm2br_notch_space_past      clean     TM2.bR
lub_tie_past                clean     LU.b
==========================  ========  ======

In the notch cases and in the pairs of two wide lines the deck passes what the rule forbids. In
lub_tie_past our lu_b flags the last 5 nm of the 1 um N+Activ square, 20.005 um from the tie,
while the deck passes every N+Activ polygon that touches the tie grown by 20 um, so in effect it
measures from the square's near edge (19.005 um).
