.. =============================================================================
.. dsm_library.rst  Datasheet of the dsm cell library
.. =============================================================================

dsm Library Datasheet
=====================

1. Library
----------

The dsm library holds SKY130 standard cells for a 0.5 V supply, drawn for the
critical path of a near-threshold multiply-accumulate block. This release holds
six cells: the inverter dsm_inv_2, the pass-transistor cells dsm_xnor2_2 and
dsm_and2_2, the tap dsm_tap_1, the tie dsm_tie_1 and the filler dsm_fill_1. Each
cell has the views listed below.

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
dsm_inv_2 inputs in the middle and a ratio of at least 2, so that the lowest point
is one dsm_inv_2 input. The top must cover the heaviest net of the MAC, a sign line
A, which feeds nine XNOR inputs and one adder input (the architecture, section 7).
Each XNOR sink counts as the larger of the two dsm_xnor2_2 inputs, because the Booth
netlist that picks the pin is not written yet. Until the adder is drawn, its sink
counts as the largest input of the library, the dsm_inv_2 input. The wire is the
5 fF of finding R10 of the Design Review of the dsm Architecture, at a margin of
1.5, until a routed block gives its own.

The figures of the load index are listed below. They come from ``make lib`` and are
printed in the header of each Liberty file.

=================================  ===========================================
Item                               Value (fF)
=================================  ===========================================
One dsm_inv_2 input at tt          4.4486
Larger dsm_xnor2_2 input (A)       4.1478
Heaviest net                       49.279 = 9 x 4.1478 + 4.4486 + 1.5 x 5.0
Load index                         4.4486, 8.8973, 17.795, 35.589, 71.178
``max_capacitance``                71.178, the top of the index
=================================  ===========================================

With a ratio of 2 the top is 16 dsm_inv_2 inputs, 44 % above the heaviest net.
Once the heaviest net passes 16 inputs, the ratio grows so that the top meets it.
Counting the XNOR sinks at their measured capacitance took the heaviest net down
from the 51.986 fF of the previous release, and the load index did not move.

4.2 Input Slews
~~~~~~~~~~~~~~~

Each corner has its own slew index, because the slews at ss are three times those
at tt. The middle point is the reference slew, the mean of the rising and falling
slews at a stage input of the chain of section 3, which is the slew that a
dsm_inv_2 sees in a fan-out-of-four path. The top must be at least the slowest
output slew of the table at the largest load, so that a cell at its table edge can
drive another inside its table. The characteriser starts the top at 1.5 times the
reference slew times the ratio of the top load to the middle load, and raises it to
1.25 times the slowest output slew if that is larger, at most three times.

The slew figures are listed below, from ``make lib``. At both corners the first
top was short of the slowest output slew, which is that of dsm_xnor2_2, whose output
is driven through a transmission gate from a single-finger inverter. One raise
covered it at each corner, and the second round of arcs confirmed the new top.

==========================  ================================  ================================
Item                        tt_025C_0v50 (ns)                 ss_025C_0v50 (ns)
==========================  ================================  ================================
Reference slew              132.53                            403.80
Reference delay             171.91                            567.12
First top                   795.21                            2422.8
Slowest output slew there   2440                              7977
Slew index after the raise  5.7590, 27.627, 132.53,           16.353, 81.261, 403.80,
                            635.80, 3050.1                    2006.6, 9971.0
Slowest output slew there   2593                              8190
``max_transition``          3050.1                            9971.0
==========================  ================================  ================================

The raise moved the slew index of both Liberty files, so both were written again.
The middle point is the reference slew, so the entries at the specify point of the
inverter did not change.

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
dsm_xnor2_2      4.1478      660.37      393.52      659.79      4.8005
dsm_and2_2       4.4005      381.04      359.45      390.09      7.4035
===============  ==========  ==========  ==========  ==========  ==========

The pass-transistor cells are 1.6 to 3.6 times slower than the inverter, because
their output is driven through a transmission gate, a pass nfet or a series pair
from single-finger inverters, and the XNOR's slowest arc, from B, crosses two
inverters first.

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

The sizing and levels figures are checked in ``tests/sizing.test`` and
``tests/levels.test``, as listed below.

================================  ==================================================
Figure                            Compared with
================================  ==================================================
VM of the dsm_inv_2 table at tt   a bisection of operating points, within 2 mV
Stack current of the dsm_and2_2   an operating point of the stack alone, set by its
table at tt                       own parameter line, within 0.5 %
``swing_pct`` of the levels       ideal stand-in cells with known levels, a weak
benches                           vector first and last, 1 mV either side of 90 %
================================  ==================================================

One of these cases fails and stands in ``tests/misses``. At ss the 0.42 um pfets
leak 0.53 times what the width scaling of the 1 um figure gives, so the hand
calculation misses the Liberty figure of the state with A high, which the signoff
check ``arcs`` confirms.

9. Run Time
-----------

The library and its first block must be rebuilt and checked within 60 minutes on a
machine of 2 cores. The run below is ``taskset -c 0,1 bash .ci/run`` on a clean
clone of commit 661395d with an empty HOME, on 20 December 2026, with ``nproc``
giving 2. Each figure is the wall time that the stage printed.

==================================  ==========
Stage                               Wall (s)
==================================  ==========
Packages and tools                  4
``make all``                        311
of which characterisation (lib)     264
of which the routed block           37
``make test``, tcltest suites       52
``make corners``                    50
``make sizing``                     75
``make booth``                      12
``make signoff``                    30
Whole run                           534
==================================  ==========

The characteriser made 38 ngspice runs: a reference chain and four pin decks at
each corner, and two rounds of arc decks for the raise of section 4.2. Every arc
deck of dsm_xnor2_2 ran twice in each round, because its output had not settled
within the first window, which is set by the inverter's reference delay. The
sizing driver made 15 runs, one for each cell and corner, where the inverter-only
bench before it made 19 runs for one cell in 126 s. The routed block's stage
includes its 65,536 operand pairs in Icarus on the routed netlist, and ``make
booth`` runs them on the gate-level netlist.
