.. =============================================================================
.. dsm_library.rst  Datasheet of the dsm cell library
.. =============================================================================

dsm Library Datasheet
=====================

1. Library
----------

The dsm library holds SKY130 standard cells for a 0.5 V supply, drawn for the
critical path of a near-threshold multiply-accumulate block. This release holds
nine cells: the inverter dsm_inv_2, the buffer dsm_buf_4, the pass-transistor cells
dsm_xnor2_2 and dsm_and2_2, the XOR dsm_xor2_2, the full adder dsm_fa_2, the tap
dsm_tap_1, the tie dsm_tie_1 and the filler dsm_fill_1. The number at the end of a logic cell's name is its drive
under the rule of section 10. Each cell has the views listed below.

============  =====================================  ==============================
View          Files                                  Made by
============  =====================================  ==============================
Layout        ``cells/NAME/NAME.tcl``                Magic, from the template
Schematic     ``cells/NAME/NAME.cdl``                written by hand
LEF           ``cells/NAME/NAME.lef``                Magic, from the layout
Liberty       ``lib/dsm_CORNER.lib``                 ``make lib``
Verilog       ``cells/NAME/NAME.v``                  ``make lib``
Figures       ``cells/NAME/NAME_figures.rst``        ``make lib``
Sizing        ``cells/NAME/sizing.rst``              ``make sizing``
============  =====================================  ==============================

``make lib`` runs ``tclsh char/characterise.tcl``, which writes both Liberty files,
every Verilog model and the figures table of each timed cell under ``build/``. The
committed copies must equal them, which the signoff check ``rebuilt`` holds in every
CI run. ``make sizing`` runs ``tclsh bench/sizing.tcl``, which writes the sizing
table of each logic cell, and fails when a committed table moves.

2. Corners
----------

The Liberty files are made at the two corners of the specification, listed below.

================  =======  =======  ================  ============================
Corner            Process  VDD (V)  Temperature (C)   Liberty
================  =======  =======  ================  ============================
``tt_025C_0v50``  tt       0.50     25                ``lib/dsm_tt_025C_0v50.lib``
``ss_025C_0v50``  ss       0.50     25                ``lib/dsm_ss_025C_0v50.lib``
================  =======  =======  ================  ============================

The slow Liberty is at 25 C, as the study's was, and it is not the worst timing
corner. At 0.5 V the devices slow down as they cool: from 25 C to -40 C at ss the
nfet current falls 12 times and the pfet current 42 times (the architecture,
section 3.2). A block timed at ``ss_025C_0v50`` therefore holds no margin for a
cold die. A cold corner is a candidate for the next release.

3. Characterisation
-------------------

The characteriser runs ngspice on the netlist of each cell that ``signoff extract``
writes, the very netlist that signoff simulates again, with the combined models of
the kit at the corner's process section. Every run has one thread and a folder of
its own, and as many runs go at once as the machine has cores. The decks use the
settings below, which the header of each Liberty file repeats.

==================  ==========================================================
Item                Setting
==================  ==========================================================
Supply              VPWR and VPB at VDD, VGND and VNB at 0 V
Input               straight ramp from rail to rail, full swing in slew / 0.6
Delay threshold     50 % of VDD on input and output
Slew thresholds     20 % and 80 % of VDD, ``slew_derate_from_library`` 1.0
Output load         capacitor to ground; other outputs at the middle load
Side states         every state of the other inputs; each entry the slowest
Transient step      1/400 of the window
gmin                1e-15 in every run
==================  ==========================================================

Every transient window is a multiple of a delay measured at its corner. A chain of
dsm_inv_2 stages, each loaded by the next stage and three more dsm_inv_2 inputs,
gives the reference slew and delay of the corner (section 4.2). The window of a
grid point is the ramp plus 4 x (1 + load / middle load) reference delays. An
output that has not come within 1 % of VDD of its final level by the end of the
window is run again with the window twice as long, at most three times, and then
the run fails with the cell, arc, corner and grid point named.

The chain itself has no measured delay to scale from. Its first run takes free
time steps and finds two stage delays roughly, its second run steps at a 200th of
that, and both stop once the last stage has settled.

4. Index
--------

4.1 Loads
~~~~~~~~~

The load index is shared by both corners. Its five points are geometric, with four
dsm_inv_2 inputs in the middle and a ratio of at least 2. The top must cover the
heaviest net of the MAC, a sign line A, which feeds pin B of seven XNORs and two
XORs and one adder input in the Booth multiplier (the architecture, section 7, and
finding R10). The two XORs form the complemented top bit of the group. The adder
sink counts as the largest input of dsm_fa_2, and the wire is that of the sign line
A[2] in the routed multiplier, at a margin of 1.5.

The figures of the load index are listed below. They come from ``make lib`` and are
printed in the header of each Liberty file, except the wire, which is OpenSTA's
``report_net`` on the block that ``make block`` routed.

=================================  ===========================================
Item                               Value (fF)
=================================  ===========================================
One dsm_inv_2 input at tt          4.4486
dsm_xnor2_2 input B at tt          9.4387
dsm_xor2_2 input B at tt           2.4608
Largest adder input, dsm_fa_2 A    3.8668
Routed wire of A[2]                29.983
Heaviest net                       119.83 = 7 x 9.4387 + 2 x 2.4608 + 3.8668
                                   + 1.5 x 29.983
Load index                         2.6424, 6.8571, 17.795, 46.178, 119.83
``max_capacitance``                119.83, the top of the index
=================================  ===========================================

The first routed multiplier, on the index of the Booth selection (100.85 fF with
the adder's sink and the selection's 17.324 fF of wire), loaded A[2] with
104.857 fF, past ``max_capacitance``, and the flow's capacitance gate failed, as
finding R10 foresaw. The index now takes the multiplier's wire. The routed A[2]
carries 104.857 fF at tt, 0.875 of ``max_capacitance``, the worst ratio that ``make
block`` prints.

4.2 Input Slews
~~~~~~~~~~~~~~~

Each corner has its own slew index, because the slews at ss are three times those
at tt. The middle point is the reference slew, the mean of the rising and falling
slews at a stage input of the chain of section 3, which is the slew that a
dsm_inv_2 sees in a fan-out-of-four path. The top must be at least the slowest
output slew of the table at the largest load, so that a cell at its table edge can
drive another inside its table (finding D1 of the Design Review of the dsm
Architecture).

The characteriser derives the first top so that a cell that meets the drive rule of
section 10 is covered in the first round of arcs. After the load index is known, it
runs dsm_inv_2 at the reference slew and the top load at each corner, and
multiplies the slower of its two output slews by the factors below.

=====================  ========  ==============================================================
Factor                 Value     Reason
=====================  ========  ==============================================================
Slower dsm_inv_2 edge  measured  the slew that the drive rule compares with, at the load where
                                 the table's slowest slew lies
Drive limit            1.25      the greatest limit of the library, that of drive 2, so that a
                                 cell at its limit has at most 1.25 times the inverter's slope
Input slew margin      1.2       the slowest edge at the top load grows with the input slew.
                                 In the Liberty of commit a363e84 it grew by at most 4.8 %
                                 from the reference slew to the top (dsm_xnor2_2 B rising at
                                 tt), and a pass-gate output's slew need not scale with its
                                 delay slope as an inverter's does
=====================  ========  ==============================================================

If the slowest output slew at the largest load is still above the top, the
characteriser raises the top to 1.25 times that slew and runs the arcs of that
corner again, at most three times. A cell that misses the drive rule may need such
a round. ``make lib`` prints the first top with its factors, each corner's round
with its largest input slew and the slowest output slew there, and the number of
rounds that it ran.

The slew figures are listed below, from ``make lib`` on this release. One round of
arcs ran at each corner.

==========================  ================================  ================================
Item                        tt_025C_0v50 (ns)                 ss_025C_0v50 (ns)
==========================  ================================  ================================
Reference slew              132.53                            403.80
Reference delay             171.91                            567.12
Slower dsm_inv_2 edge at    1173.2                            3880.0
the top load
First top                   1759.8 = 1.25 x 1.2 x 1173.2      5820.1 = 1.25 x 1.2 x 3880.0
Slowest output slew there   1248                              3910
Slew index                  9.9815, 36.372, 132.53,           28.016, 106.36, 403.80,
                            482.94, 1759.8                    1533.0, 5820.1
``max_transition``          1759.8                            5820.1
==========================  ================================  ================================

The middle point is the reference slew, so the entries at the specify point do not
move with the top. ``tests/char.test`` holds the committed Liberty to its first top
(``char-6.15``), and cases just past and just inside the top check that a second
round runs only when the slowest output slew is above it.

5. Definitions
--------------

The Liberty figures are defined below. The units are ns, fF, fJ and pW.

=====================  =============================================================
Figure                 Definition
=====================  =============================================================
Delay                  input at 50 % to output at 50 % of VDD
Slew                   output from 20 % to 80 % of VDD, rising or falling
Energy                 supply energy of one output edge, less the leakage of the
                       states before and after the output crossing and less the
                       CV2 of every load that the supply charges
Leakage                VDD times the supply current at the operating point of each
                       input state, with ``when``; the cell figure is their mean
Pin capacitance        input charge over VDD for a ramp at the reference slew, with
                       every output loaded by four dsm_inv_2 inputs; rise and fall
                       apart, the greatest over side states, and their mean as
                       ``capacitance``
=====================  =============================================================

An arc without ``when`` takes, at each grid point, the side state with the
greatest delay, and its slew and energy come from the same state.

6. Verilog Models
-----------------

Each cell's Verilog model states its function with ``assign`` and has no power
pins. A cell with arcs has a ``specify`` block whose delays are the entries of the
typical tables at the third input slew and the third load, that is the reference
slew of tt and four dsm_inv_2 inputs. The writer takes them from the measured data
in the text that the Liberty prints, so that each delay is its table entry exactly.

7. Cell Figures
---------------

Each timed cell's figures at both corners, at the specify point of section 6, are
in section 4 of its datasheet. The characteriser writes them into
``cells/NAME/NAME_figures.rst`` from the data of the Liberty. The main figures at
tt are compared below, from those tables: the larger input capacitance, the larger
delay and rise slew of the two arcs, and the greatest leakage over the states.

===============  ==========  ==========  ==========  ==========  ==========
Cell             Input (fF)  Rise delay  Fall delay  Rise slew   Leakage
                             (ns)        (ns)        (ns)        (pW)
===============  ==========  ==========  ==========  ==========  ==========
dsm_inv_2        4.4486      232.14      109.02      193.25      2.8737
dsm_buf_4        3.0036      216.61      248.56      109.53      6.1227
dsm_xnor2_2      13.579      357.70      255.90      315.09      17.926
dsm_xor2_2       4.0906      496.12      491.47      198.38      7.6747
dsm_and2_2       3.5638      292.13      360.85      231.18      11.611
dsm_fa_2         3.8668      788.74      823.06      198.86      14.778
===============  ==========  ==========  ==========  ==========  ==========

Sized to the drive rule, the XNOR's slowest arc, from B, is 1.5 times the inverter's
rise delay, against 2.8 times before, at the price of 2.7 times its area and 3.3
times its largest input capacitance. The XOR is the slowest two-input cell at the
specify point, because its core keeps the least widths and its output inverter waits
for the core's pass node. The full adder's arcs to S pass two such cores and its
arcs to CO the carry multiplexer, so they take 1.5 to 1.7 times the XOR's delays.
For dsm_fa_2 the table gives, over its six arcs, the larger delay and rise slew and
the greatest leakage.

8. Checks of the Figures
------------------------

The signoff check ``arcs`` simulates the delay and slew tables, the pin
capacitance, three leakage states and the energy again. The figures that it does
not simulate are compared in ``tests/liberty.test`` with a hand calculation or a
second simulation, as listed below.

================================  ==================================================
Figure                            Compared with
================================  ==================================================
Verilog specify delays            the tt table entries at the stated point, as text
Stated point                      the reference slew and four dsm_inv_2 inputs
``max_capacitance``               the top of the load index, both corners
``max_transition``                the top of the slew index, both corners
Slew index top                    every output slew at the largest load
Leakage of dsm_inv_2              off currents of the architecture, section 3.2,
                                  times the off widths, within 30 %, both states
                                  at tt and ss
Capacitance of A at tt            gate area times the oxide capacitance of the
                                  models, within 30 %
Energy of dsm_inv_2 at tt         one transient of a whole cycle, within 10 %
Figures tables of the datasheets  every entry read again from the committed
                                  Liberty by the readers of the suite
================================  ==================================================

The sizing, drive and levels figures are checked in ``tests/sizing.test``,
``tests/drive.test`` and ``tests/levels.test``, as listed below.

================================  ==================================================
Figure                            Compared with
================================  ==================================================
VM of the dsm_inv_2 table at tt   a bisection of operating points, within 2 mV
Drive slope of dsm_inv_2 at tt    two transients of the extracted inverter at the
                                  two largest loads and the middle slew, rise and
                                  fall within 10 % of the committed table
                                  (``tests/drive.test``, drive-5.1)
``swing_pct`` of the levels       ideal stand-in cells with known levels, a weak
benches                           vector first and last, 1 mV either side of 90 %
================================  ==================================================

One case of the suites fails and stands in ``tests/misses``. The 0.42 um pfets
leak at ss 0.53 times what the width scaling of the 1 um figure gives, so the hand
calculation misses the Liberty figure of the state with A high, which the signoff
check ``arcs`` confirms.

9. Run Time
-----------

The library and its first block must be rebuilt and checked within 60 minutes on a
machine of 2 cores. The run below is ``taskset -c 0,1 bash .ci/run`` on a clean
clone of commit 24bd578 with an empty HOME, on 21 December 2026, with ``nproc``
giving 2. Other jobs ran on the machine's remaining six cores during part of the
run, so the figures are upper bounds for a quiet machine. Each figure is the wall
time that the stage printed. The previous column is the run of commit 451368d, with
eight cells and the Booth selection as the routed block.

==================================  ==========  ==========  =====================
Stage                               Wall (s)    451368d     Plan, release (min)
==================================  ==========  ==========  =====================
Packages and tools                  4           8
``make all``                        1000        480
of which characterisation (lib)     922         391         18
of which the routed block           61          71          3
``make test``, tcltest suites       75          91          3
``make corners``                    140         148         3
``make sizing``                     419         366         5
``make booth``                      13          20
``make mult``                       7
``make signoff``                    103         68          6
Whole run                           1761        1181        53
==================================  ==========  ==========  =====================

The characteriser made 55 ngspice runs: a reference chain, seven pin decks and a
top-load run of dsm_inv_2 at each corner, one round of fourteen arc decks at each
corner (section 4.2), and a second window for the nine arc decks of dsm_fa_2 whose
slowest points had not settled in the first. The stage took 15.4 minutes, inside its
plan of 18. dsm_fa_2 alone adds six arcs, three of them over four side states, and
more than doubles the stage. The sizing driver made 42 runs: a levels run of each
logic cell at five corners, a first drive scan of the five sized cells at tt and
ss, and a second scan at ss for dsm_xnor2_2 and dsm_buf_4. The levels runs take
about half of the stage, and each run first reads the models, which took 14 s for a
deck of one device run alone on this machine, so the stage is past its plan of 5
minutes. The routed block's stage includes its 65,536 operand pairs in Icarus on
the routed netlist, and ``make booth`` and ``make mult`` run theirs on the
gate-level netlists.

10. Drive
---------

The number at the end of a logic cell's name is the strength of its output stage.
The drive resistance of an arc is the slope of its delay table between the two
largest loads, at the middle input slew. A cell of drive N must have, for every arc
and both output edges at tt and ss, a drive resistance of at most 1.25 x (2 / N)
times that of dsm_inv_2 on the same edge (the architecture, section 3.4). The
characteriser takes the slope of each side state from its own measured delays,
before it chooses the slowest state for the Liberty table, and compares the
greatest, so that a state that misses cannot hide behind a slower state whose
table passes (finding D3 of the Design Review of the dsm Architecture).

``make lib`` writes the ratios below into ``doc/dsm_drive.rst``, and the signoff
check ``rebuilt`` holds the committed table to a fresh build. Each row is the worst
side state of one arc, edge and corner.

.. include:: dsm_drive.rst
   :start-after: .. table-start
   :end-before: .. table-end

Every logic cell but dsm_fa_2 meets the rule in the run of this release. The worst
ratio of each cell is listed below, from the same table.

===============  =====  ======  =======================
Cell             Drive  Limit   Worst ratio
===============  =====  ======  =======================
dsm_inv_2        2      1.250   1.000, the reference
dsm_buf_4        4      0.625   0.584, A to Y fall, tt
dsm_xnor2_2      2      1.250   1.137, A to Y fall, tt
dsm_xor2_2       2      1.250   1.171, B to Y fall, tt
dsm_and2_2       2      1.250   1.196, A to Y fall, ss
dsm_fa_2         2      1.250   1.412, A to CO fall, tt, missed
===============  =====  ======  =======================

dsm_fa_2 stands in ``signoff/pending`` as ``plan:drive:dsm_fa_2``. Its sizing
bench gave 1.182, because the bench's schematic has no junction areas, so the
carry multiplexer is still to be sized against the extracted cell (dsm_fa_2
datasheet, section 4). The ratios of the other cells moved by up to 0.007 from the
previous release's, because the top two loads of the index, between which the
slope is taken, moved with the heaviest net.

The falling edge is the harder one for every cell, because dsm_inv_2 has 2.40 um of
nfet against 0.84 um of pfet. Read from the tables of the previous release's
Liberty (commit c7edcf9), the first dsm_xnor2_2 had a falling drive resistance of
10.1 times that of dsm_inv_2 at tt and 13.8 times at ss, and the first dsm_and2_2
6.9 and 10.8 times, against rising ratios of 3.3 and 1.7 at tt. Those tables hold
the slowest side state only, so these are not the rule's ratios of each state. dsm_xnor2_2 and dsm_and2_2 meet the rule by their
widths alone, with no output inverter, because their outputs are the pass nodes
that the swing rows and the AND's planted fault read (finding D2). The sizing
driver sizes every logic cell to a bound of 1.2 (0.6 for the buffer), four percent
inside the rule, with a drive bench beside each levels bench, and each cell's
sizing table shows the sweep and the drive scans. A cell that misses the rule stands in
``signoff/pending`` as ``plan:drive:CELL`` with its worst ratio, and
``tests/drive.test`` (drive-6.7) holds the pending list to the committed table.

