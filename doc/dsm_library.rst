.. =============================================================================
.. dsm_library.rst  Datasheet of the dsm cell library
.. =============================================================================

dsm Library Datasheet
=====================

1. Library
----------

The dsm library holds SKY130 standard cells for a 0.5 V supply, drawn for the
critical path of a near-threshold multiply-accumulate block. This release holds
three cells. Each cell has the views listed below.

============  =====================================  ==============================
View          Files                                  Made by
============  =====================================  ==============================
Layout        ``cells/NAME/NAME.tcl``                Magic, from the template
Schematic     ``cells/NAME/NAME.cdl``                written by hand
LEF           ``cells/NAME/NAME.lef``                Magic, from the layout
Liberty       ``lib/dsm_CORNER.lib``                 ``make lib``
Verilog       ``cells/NAME/NAME.v``                  ``make lib``
============  =====================================  ==============================

``make lib`` runs ``tclsh char/characterise.tcl``, which writes both Liberty files
and every Verilog model under ``build/``. The committed copies must equal them,
which the signoff check ``rebuilt`` holds in every CI run.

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
Until the XNOR and the adder are drawn, each of those sinks is counted as the
largest input of the library so far, the dsm_inv_2 input. Its wire is the 5 fF of
finding R10 of the Design Review of the dsm Architecture, at a margin of 1.5, until
a routed block gives its own.

The figures of the load index are listed below. They come from ``make lib`` and are
printed in the header of each Liberty file.

=================================  ===========================================
Item                               Value (fF)
=================================  ===========================================
One dsm_inv_2 input at tt          4.4486
Heaviest net                       51.986 = 10 x 4.4486 + 1.5 x 5.0
Load index                         4.4486, 8.8973, 17.795, 35.589, 71.178
``max_capacitance``                71.178, the top of the index
=================================  ===========================================

With a ratio of 2 the top is 16 dsm_inv_2 inputs, 37 % above the heaviest net.
Once the heaviest net passes 16 inputs, the ratio grows so that the top meets it.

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

The slew figures are listed below, from ``make lib``. No corner needed a raise.

==========================  ================================  ================================
Item                        tt_025C_0v50 (ns)                 ss_025C_0v50 (ns)
==========================  ================================  ================================
Reference slew              132.53                            403.80
Reference delay             171.91                            567.12
Slew index                  22.089, 54.107, 132.53,           67.300, 164.85, 403.80,
                            324.64, 795.21                    989.11, 2422.8
Slowest output slew at top  705.93                            2336.0
``max_transition``          795.21                            2422.8
==========================  ================================  ================================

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

7. dsm_inv_2 Figures
--------------------

The inverter's figures at both corners are given below, at the specify point of
section 6. They are read from the Liberty that ``make lib`` writes, and the table
is that of the dsm_inv_2 datasheet, section 4.

.. include:: ../cells/dsm_inv_2/dsm_inv_2.rst
   :start-after: .. table-start
   :end-before: .. table-end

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
================================  ==================================================

One of these cases fails and stands in ``tests/misses``. At ss the 0.42 um pfets
leak 0.53 times what the width scaling of the 1 um figure gives, so the hand
calculation misses the Liberty figure of the state with A high, which the signoff
check ``arcs`` confirms.

9. Run Time
-----------

The library must be rebuilt and checked within 60 minutes on a machine of 2 cores.
The run below is ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty
HOME, on 20 December 2026, with ``nproc`` giving 2. Each figure is the wall time
that the stage printed.

==================================  ==========
Stage                               Wall (s)
==================================  ==========
Packages and tools                  5
``make all``                        51
of which characterisation (lib)     43
``make test``, tcltest suites       49
``make corners``                    25
``make sizing``                     126
``make signoff``                    17
Whole run                           273
==================================  ==========

The characteriser made 8 ngspice runs: a reference chain, two pin decks and one
arc deck at each corner.
