Layout checks
=============

``make rules`` runs the project's own checks, rules/lu_b.py and rules/wide_space.py, on every
built cell (today build/tank/spiral.gds, cell spiral), and rules/guard_ring.py on the cells
that hold the VCO's cross-coupled pair (none yet, and vco_core once the VCO layout is drawn).
Each is run as ``python rules/CHECK.py GDS TOPCELL``, reads the layer numbers from the kit's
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

guard_ring
----------

The two npn13G2 of the VCO's cross-coupled pair must sit in one closed ptap ring that is
contacted to Metal1 all round. A ptap is Activ under pSD inside PWell, as the kit's LVS deck
derives it, and PWell is everything outside NWell and PWell:block unless PWell:drawing says
otherwise. The check merges the ptap and looks for one polygon whose holes hold both devices
whole. A ring with a gap or a missing side has no hole, so it holds nothing, and a ring drawn
in Metal1 alone has no ptap at all. Both cases are reported as guard.closed, with the box of the
pair.

The ring is contacted when every part of its ptap lies within 1 um in x and in y of a Cont that
lies wholly on the ring and under Metal1. So no stretch of a side may go more than 2 um between
contacts, and one row of contacts along the middle serves a ring up to 2.16 um wide. Each part
of the ring beyond that reach is reported as guard.contact with its box. When several rings
hold the pair, one contacted ring is enough. The check does not ask that the Metal1 over the
contacts be one piece, since a ring's Metal1 may be cut to let a Metal1 line cross it.

The pair is found by two texts on TEXT.drawing in the top cell, XQ1 and XQ2, each placed inside
the TRANS marker of one npn13G2. An npn13G2 is recognised as the kit's LVS deck does: a TRANS
polygon covering an emitter window, which is EmWind over Activ:mask and nSD:block, not over
Activ or EmWiHV, and exactly 0.07 by 0.9 um. The drawn Activ under the emitter tells an
npn13G2L apart, and EmWiHV an npn13G2V. The other npn13G2 of the core, the buffer's followers
among them, carry no such text and need no ring. A text that is missing or repeated, that lies
on no npn13G2, or both texts on one device stop the check with exit code 2.

The kit's npn13G2 PCell draws, besides the device itself (EmWind, Activ:mask, nSD:block,
HeatTrans, Cont, Metal1, Via1, Metal2 and its pins), an Activ ring under a pSD ring around its
TRANS marker, with no contacts on it. That ring is a closed ptap around one device, so it never
holds the pair. A guard ring drawn touching it merges with it, and then that ring must carry
contacts too.

tests/cases/guard_cases.py draws the cases in KLayout with the kit's npn13G2 PCell (Nx 2), two
devices 12 um apart, and a ring 0.6 um wide 1 um outside them with contacts at a 0.36 um pitch
under a Metal1 ring:

===============================  ==============================================  =============
Case                             Drawing                                         Result
===============================  ==============================================  =============
guard_closed                     closed contacted ring around both               clean
guard_third_npn_outside          the same with a third, unlabelled npn13G2       clean
                                 outside the ring
guard_nested_contacted_outer     a bare ring inside a contacted one              clean
guard_nested_contacted_inner     a contacted ring inside a bare one              clean
guard_contact_gap_inside         contact edges 2.0 um apart on one side          clean
guard_contact_gap_past           contact edges 2.005 um apart on one side        guard.contact
guard_gap                        a 1 um gap in the right side's Activ            guard.closed
guard_side_missing               no right side                                   guard.closed
guard_around_xq1_only            the ring around XQ1, XQ2 outside                guard.closed
guard_around_xq2_only            the ring around XQ2, XQ1 outside                guard.closed
guard_metal1_only                the ring in Metal1 alone                        guard.closed
guard_in_nwell                   the ring under an NWell ring                    guard.closed
guard_no_contacts                Activ, pSD and Metal1, no Cont                  guard.contact
guard_no_metal1                  Activ, pSD and Cont, no Metal1                  guard.contact
guard_no_npn                     the ring and the texts, no device               exit 2
guard_label_on_npn13g2l          XQ2 on an npn13G2L                              exit 2
guard_label_missing              no XQ2                                          exit 2
guard_label_twice                XQ1 twice                                       exit 2
guard_labels_on_one_device       XQ1 and XQ2 on one device                       exit 2
===============================  ==============================================  =============

tests/test_guard_ring.py also runs the check on a missing and a garbled GDS, a missing cell and
a missing layer map (exit 2 each), and runs the kit's deck (all rules but density) on
guard_closed, which it passes with no marker, so the drawn ring meets every rule of the deck.

Cases
-----

tests/cases/rules_cases.py draws the cases of lu_b and wide_space, one GDS cell each, with every limit just inside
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
