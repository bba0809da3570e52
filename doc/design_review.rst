.. ============================================================================
.. design_review.rst  Findings of the design review and their coverage
.. ============================================================================

=====================================
dsm Library: Design Review Findings
=====================================

1. Scope
========

This table carries every finding of the Design Review of the dsm Architecture,
sections 2, 4 and 5, and every hazard of its section 3, in the library's own terms. Each row
gives the failing case, the severity, the fix in the design, and the test or run
that covers it now. Where the covering part is not built yet, the row names the
step of the plan (the architecture, section 13) that adds it, and the part stands
in ``signoff/pending``.

2. Findings
===========

The review's findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tap pitch from mid-span alone, passed as ``tapcell -distance``, leaves the
       first taps of a row 27.6 um in (55.7 um in flipped rows), past the 14.915 um
       that Magic's LU.2 and LU.3 rules reach.
     - high
     - The tap datasheet derives the distance from both the mid-span and the row
       start, as a whole number of sites. It chooses 14.26 um (31 sites), with
       ``dsm_tap_1`` also as end cap at every row end.
     - ``tests/tap_reach.test`` on tap positions from OpenROAD runs of
       ``cells/dsm_tap_1/tap_rows.tcl`` and on a Magic probe of the 14.915 um
       reach. ``make block`` places the taps of the Booth selection with
       ``tapcell -distance 14.26`` and ``dsm_tap_1`` as end cap
       (``block/flow/taps.tcl``), and the signoff check ``routed`` runs Magic's
       full rules and the kit's KLayout deck on the routed block's GDS, with no
       violation, in every CI run.
   * - R2
     - Cells with no role in the MAC logic, spares and port diodes are missing from
       the routed block, and ``routed`` fails.
     - high
     - Every row cell has a stated role in the block, and spares and port diodes
       carry ``keep``.
     - The signoff check ``routed`` on the Booth multiplier, in every CI run.
       It finds each of the nine row cells of this release in the block as now
       drawn: ``dsm_inv_2`` for B, ``dsm_buf_4`` on the A, B and C lines,
       ``dsm_xnor2_2``, ``dsm_xor2_2`` and ``dsm_and2_2`` in the encoder and
       selection, ``dsm_fa_2`` in the tree and the final adder, ``dsm_tie_1``
       for MR[-1] and the constants, ``dsm_tap_1`` from tap insertion and
       ``dsm_fill_1`` from filler placement.
   * - R3
     - The CI run fits 60 minutes on 8 cores only.
     - high
     - The budget is kept in core-minutes for 2 cores, and every stage prints its
       wall time and core count.
     - ``.ci/run`` prints the wall time and core count of each stage, among them
       ``stage lib`` for the characterisation. The whole run measured on 2 cores
       is given in the dsm Library Datasheet, section 9.
   * - R4
     - A fixed settle window measures the window and not the cell.
     - high
     - Levels come from DC operating points, and study time bases from delays
       measured at that supply and corner.
     - ``bench/tie_dc.sp``, the levels benches ``bench/inv2_levels.sp``,
       ``bench/xnor2_levels.sp`` and ``bench/and2_levels.sp`` (rows ``inv2_045``,
       ``xnor2_swing``, ``and2_swing``, ``xnor2_045`` and ``and2_045``) and the
       levels decks of ``bench/sizing.tcl`` read DC operating points and DC
       sweeps only. The sizing driver's drive benches run transients whose half
       period is ten times the slowest delay that a first run at the least width
       measures, and whose ramp is the slew of the extracted dsm_inv_2 under a
       fan-out of four, measured in the same process. Every transient window of the characteriser is a multiple of the
       delay that its reference chain measures at that corner, and an edge that
       has not settled doubles the window, at most three times, before the run
       fails (``tests/char.test``, window growth). ``bench/buf4_levels.sp`` and
       ``bench/xor2_levels.sp`` (rows ``buf4_045`` and ``xor2_045``) read
       operating points too. The full adder's levels bench comes with it in
       step 6, and the study in step 8.
   * - R5
     - A full adder whose inner nodes are S and CO gives S = CO = 1 for all-zero
       inputs.
     - medium
     - The inner nodes are !S and !CO.
     - The signoff check ``logic`` passes on ``dsm_fa_2`` at tt and ss in
       ``make signoff``, S and CO against the Verilog model and the Liberty
       function, and the fault ``fa_carry_cut``, which cuts CON, is caught by
       ``logic`` on CO (26 of 29 steps differ). ``make mult`` and ``make block``
       run all 65,536 products of the multiplier's 40 chained adders in
       Icarus, and ``make corners`` gives ``fa2_full`` at least 99.95 % at the
       five corners.
   * - R6
     - A fault build that extracts stops at its own LVS mismatch, and a fault with
       no build leaves the clean GDS in place.
     - medium
     - Every fault's build is ``make cells``, which redraws the layouts and nothing
       else.
     - The signoff check ``faults`` with ``tie_lo_contact_removed``.
   * - R7
     - The default gmin adds 0.5 pA at 0.5 V, more than the leakage of the diode and
       the decap.
     - medium
     - Leakage runs set gmin to 1e-15, and the decap and diode figures are held to
       hand calculations.
     - ``bench/tie_dc.sp``, the levels benches, the sizing decks and every deck
       of the characteriser set gmin to 1e-15. ``tests/liberty.test`` holds the inverter's Liberty
       leakage to the device off currents of the architecture, section 3.2, and
       the signoff check ``arcs`` simulates each leakage state again at 1e-15. The
       decap and diode benches with their hand checks come in step 7.
   * - R8
     - Under the template's lvtn, Magic reads an n-diode as the lvt diode, and LVS
       fails against a CDL that names the plain diode.
     - medium
     - The CDL of ``dsm_diode_2`` names ``sky130_fd_pr__diode_pw2nd_05v5_lvt``.
     - The signoff check ``lvs`` on ``dsm_diode_2``, in step 7. The lvtn band over
       the lower half is drawn by the template (``tests/template.test``, hints-1).
   * - R9
     - Select lines drive 9 to 12 inputs, and no check holds the routed nets to the
       Liberty limits.
     - medium
     - The block flow fails on an OpenSTA slew or capacitance violation at either
       corner and on a ``check_antennas`` violation.
     - ``make block`` runs ``block/flow/gates.tcl`` (OpenSTA with OpenRCX
       parasitics at tt and ss, and ``check_antennas``) and fails through
       ``block/flow/judge.tcl`` on any slew or capacitance past the Liberty
       limits or any antenna violation. ``tests/block.test`` holds the judge to
       cases just past and under each limit, an antenna count of one, a missing
       corner and missing, cut or garbled reports, and runs OpenSTA on a planted
       netlist whose one net carries twenty XNOR inputs, which fails the gate.
       The routed block passes it.
   * - R10
     - A sign line A feeds ten inputs and MD[7] twelve AND inputs, past a largest
       load index of nine inputs and wire, so the flow's capacitance gate fails.
     - medium
     - The largest load covers the heaviest net of ten sinks with its wire at a
       margin of 1.5, the largest input slew covers the slowest output slew at
       that load, and bits 7 and 8 share one AND for B and MD[7].
     - The characteriser sets the top load at or above the heaviest net and
       raises the top slew until it covers the slowest output slew at the top
       load. The heaviest net counts the sinks of a sign line of the
       multiplier, pin B of seven XNORs and two XORs and the largest
       ``dsm_fa_2`` input, and the wire at 1.5 times the routed wire of A[2] in
       the multiplier (119.83 fF). ``tests/liberty.test`` (limits at the table
       edges) holds both in the committed Liberty. The index and its reasons
       are in the dsm Library Datasheet, section 4. The first routed
       multiplier, on the Booth selection's wire, failed the flow's capacitance
       gate on A[2] at 104.857 fF against 100.85 fF, and the index took the
       multiplier's wire. ``make block`` now prints a worst ratio of 0.875, on
       A[2] (g2_sign/Y) at tt. The Booth netlist shares one AND for B and MD[7]
       in bits 7 and 8, so that no MD line feeds more than eight ANDs.
   * - R11
     - Row cells added after the first routed block are missing from it, and
       ``routed`` fails for each.
     - medium
     - Each landing puts its new row cell into the block in its role, and a role
       that comes later stands in ``signoff/pending`` as ``dsm:routed:uses/CELL``.
     - The signoff check ``routed``, from step 4 on. Step 5 put ``dsm_buf_4`` and
       ``dsm_xor2_2`` into the Booth selection in their roles, and step 6 puts
       ``dsm_fa_2`` into the multiplier's tree and final adder, which
       ``routed`` passes with every row cell used.
   * - R12
     - Gaps of one or two sites break the n-well spacing of 1.27 um, so no placed
       row of central cells passes DRC without a filler.
     - low
     - ``dsm_fill_1`` is drawn before the central cells route, as the one cell
       that comes ahead of its step.
     - ``dsm_fill_1`` is drawn, and the signoff checks ``drc`` and ``abutment``
       (every pair of the nine cells in every flip) pass on it in every CI run.
       The check ``routed`` on the routed block comes with the second part of
       step 4.

   * - D1
     - A first slew top of 6 reference slews (795 ns at tt) lies below the
       slowest output slew of a cell at the limit of the drive rule, so every
       arc runs twice.
     - medium
     - The first top is derived from dsm_inv_2 at the top load: its slower
       output slew there, times the drive limit 1.25, times a margin of 1.2
       for the input slew (dsm Library Datasheet, section 4.2). A raise is
       expected only for a cell that misses the drive rule.
     - ``make lib`` prints the first top with its factors, each corner's
       round with its largest input slew and the slowest output slew there,
       and the number of rounds it ran. The CI run of commit 451368d ran one
       round at both corners (dsm Library Datasheet, section 9).
       ``tests/char.test`` case ``char-6.15`` holds the committed Liberty to
       its first top, and ``char-6.20`` and ``char-6.21`` run a second round
       for a slowest output slew just above the top and none just inside it.
   * - D2
     - An output inverter on ``dsm_and2_2`` would hold Y within 15 mV of VGND
       with p3 and p4 removed, so ``and2_swing`` passes and the fault is missed.
     - medium
     - ``dsm_xnor2_2`` and ``dsm_and2_2`` meet the drive rule by device widths
       alone, and their outputs stay the pass nodes.
     - The row ``and2_swing`` on the resized ``dsm_and2_2``, with the fault
       ``and2_pullup_removed`` rewritten for its two-finger p3 and p4, which the
       signoff check ``faults`` catches in ``and2_swing`` at 61.86 % of VDD at
       ss in ``signoff run signoff/dsm.toml``.
   * - D3
     - A side state whose drive misses the rule hides behind a slower state
       whose table slope passes.
     - low
     - The drive ratio is taken for each side state before the slowest is
       chosen, and the largest is compared.
     - ``tests/drive.test``, drive-3.3, where the table of the slowest state
       gives 1.12 and one state 1.4, which fails; drive-3.1 and drive-3.2 give
       unequal states in both orders.


3. Hazards
==========

The hazards found by simulation before the review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Case
     - Design answer
     - Covered by
   * - H1
     - An input passed to the output fights the restoring pull-down and latches B
       low at sf.
     - Inputs drive gates only, and passed data comes from an inner inverter.
     - Two runs with driven inputs, both in every CI run. ``make sizing`` runs the
       sizing decks of dsm_xnor2_2 and dsm_and2_2 with both inputs driven by
       least-width inverters at all five process corners, and fails if a corner
       lacks full levels. ``make corners`` runs ``bench/xnor2_levels.sp`` and
       ``bench/and2_levels.sp``, with inputs driven by dsm_inv_2, at all five
       corners through ``bench/corners.tcl``, and fails on a swing under 90 %.
       The sf and fs runs of both are the ones that signoff's corners do not
       include. The figures are in the datasheets of the two cells, section 3.
   * - H2
     - An nfet_01v8_lvt under 0.42 um has no model bin, and Magic flags
       diff/tap.2.
     - The least width is 0.42 um.
     - ``tests/template.test`` (mos-2 and mos-3 refuse 0.415 um and 0.36 um) and the
       signoff check ``drc``.
   * - H3
     - MD = 127 with 2MD gives 254, which does not fit 8 signed bits.
     - Partial products are 9 bits wide.
     - ``tests/booth.test`` (booth-2.1 to booth-2.4) holds the model's partial
       products of MD = 127 and MD = -128 under +2 and -2 (254, -254, -256 and
       256), and ``make booth`` runs all 65,536 operand pairs of the gate-level
       Booth selection in Icarus against the model, the directed records of both
       extremes among them. The MAC's own extremes come with its vectors in
       step 9.
   * - H4
     - At ss and 0.5 V the cold corner is the slow one.
     - The library datasheet states that the 25 C slow Liberty is not the worst
       timing corner.
     - The library datasheet, in step 11.
   * - H5
     - A tie output with no load reads 0 V at DC, so a removed LO contact would
       pass.
     - The 1 nA load toward the other rail is part of the specification.
     - The rows ``tie_hi_dc`` and ``tie_lo_dc`` and the fault
       ``tie_lo_contact_removed``, which the signoff check ``faults`` catches in
       ``tie_lo_dc``.
   * - H6
     - With a transmission gate passing B, a removed AND pull-up leaves the DC level
       full.
     - The high output of ``dsm_and2_2`` comes from the restoring pull-up.
     - The row ``and2_swing``, which ``bench/and2_levels.sp`` measures on the
       extracted cell, and the fault ``and2_pullup_removed``
       (``tests/faults/and2_pullup_removed.patch``), which takes p3 and p4 out of
       the layout and which the signoff check ``faults`` catches in ``and2_swing``.
