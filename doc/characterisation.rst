Characterisation
================

``tcl/char.tcl`` writes the Liberty of the library, ``build/lib/ifstack_CORNER.lib``, for the
specification's corners (``typ_1p20V_25C`` and ``slow_1p08V_125C``, read from
``signoff/ifstack.limits.toml``). It simulates the netlists that ``signoff extract`` writes
(``build/extracted/CELL.spice``), which are the netlists that signoff's logic and arcs checks
simulate again. Each cell and corner is one ngspice session, with every run of that cell inside
one ``.control`` block, and ``-jobs`` sessions run at a time, one thread each (4 by default).
``make lib`` runs it, ``make install`` copies both files to ``lib/``, and signoff's rebuilt check
holds the copies equal to the build. ``make views`` never builds Liberty, so a planted fault
does not rebuild it (design review R7).

The supplies, pin domains and functions of each cell are in ``spec/cells.tcl``, and pin
directions come from the cell's ``*.PININFO`` line in ``cdl/``. The area is the LEF's.

Runs
----

=================  ============================================================================
run                what is measured
=================  ============================================================================
leakage            the operating point in every static input state, and the current of each
                   supply
edge, timing       a rail-to-rail input ramp from the operating point with the other inputs at
                   each state that lets the output follow, 10 ps steps, until the output is
                   within 10 % of its swing from the final rail, or 40 ns after the ramp
edge, energy       the same ramp with coarse steps until 80 ns after the ramp: the energy of each
                   supply, the charge into the input and the output's final level
=================  ============================================================================

The timing run is stopped by ngspice's ``stop when`` once the output has passed its last
threshold. Its window was 8 ns until LS_UP_HV_1, whose small thick-oxide output stage takes longer
than that to swing 3.0 V into 0.3 pF at slow. Stopping leaves every time step before it as it was in a run to the end of the window,
so the delay and transition are the same as those of the full run. Each analysis saves only the
vectors that its measures read, and the deck uses ngspice's own sparse solver, which is faster
than KLU on a netlist of this size.

An edge run whose output does not end within 10 % of the expected rail, or whose measure fails,
stops the characterisation with the run's log, and so does a log in which ngspice reports an
error, a failure or a time step too small. A delay or transition table takes the slowest of the
side states that sensitise the arc, and the same holds for energy.

The index grid is the kit's: 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns and
0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF. The first session also runs the midpoint of
each pair of neighbouring indices, along the first and the last value of the other index, with
the timing run only. A midpoint at which a delay or transition misses the linear interpolation of
its neighbours by more than 2 % and 1 ps joins the grid, and a second session fills its row or
column and runs the midpoints that joined it again with their energy runs. On LS_STK_1 both
corners gain the transition 1.8852 ns and the load 0.0122 pF, so its tables are 8 by 8.

Thresholds
----------

Delays are taken at half of each pin's own swing and transitions from 20 to 80 % of it. The
swing of a pin runs from the voltage of its ``related_ground_pin`` to that of its
``related_power_pin``, as the ``voltage_map`` of the library gives them. Y of LS_STK_1 swings
from VDD to VDDH, not from VSS:

=====  =================  ==============  ===================
pin    swing at typ (V)   delay at (V)    transition (V)
=====  =================  ==============  ===================
A      0 to 1.2           0.6             0.24 to 0.96
Y      1.2 to 2.4         1.8             1.44 to 2.16
=====  =================  ==============  ===================

Signoff's arcs check reads the same thresholds. Its decks drive A between VSS and VDD, hold Y
between 1.2 and 2.4 V at typ through its pull sources, and take its delays at 1.8 V, and they give
the table values within 1 % at the points that it chooses. OpenSTA reads both files with no
warning (signoff's liberty check, item ``opensta``). It takes the thresholds as shares of the
swing and computes no voltage from the pg pins with table delays, so a ground pin at VDD changes
none of its timing. ``tests/lib.test`` times a one-cell design (``tests/cases/lib/top.v``) at
0.0966 ns and 0.0234 pF with OpenSTA 3.1.0, which gives the table's delays and transitions to
their five printed digits (table in "Check against a plain deck").

Start state and energy
----------------------

Each edge starts from rest, as signoff's arcs decks do. After an edge, the latch node that goes
high (XB on a rising Y) is kicked only part of the way and rises to VDDH through the weak MP2 of
its side. The keepers MPQA and MPQB do not shorten this, because the keeper of the rising node is
off while its stack is off. An edge that follows within a few ns is faster than one from rest
(808 against 1127 ps for Y falling at 50 ps and 20 fF at typ, in two decks of signoff's arcs
check), so the tables give the slower delay from rest.

The plain deck ``bench/char_check_LS_STK_1.sp`` measures the tail of XB after Y rises at
0.0966 ns and 0.0234 pF, and the energy that VDDH delivers from the start of the input ramp over
4 ns (signoff's window), until 40 ns after the ramp and over 150 ns. Run on the schematic of
``cdl/LS_STK_1.cdl`` with the keepers, converted for ngspice as ``tcl/study.tcl`` converts it, at
both corners (``ngspice -b`` in a scratch folder, 2026-12-20), and by ``tclsh tests/lib.test`` on
the extraction of the second cut (2026-12-21):

======================================  ===============  ================  ===============
figure                                  schematic, typ   schematic, slow   extraction, typ
======================================  ===============  ================  ===============
XB within 10 mV of VDDH after Y rises   33.0 ns          51.5 ns           36.4 ns
XB within 1 mV of VDDH after Y rises    57.4 ns          87.6 ns           60.5 ns
VDDH energy over 4 ns                   106.9 fJ         76.9 fJ           112.3 fJ
VDDH energy until 40 ns after the ramp  175.4 fJ         132.5 fJ          209.0 fJ
VDDH energy over 150 ns                 178.2 fJ         139.4 fJ          212.5 fJ
======================================  ===============  ================  ===============

The energies include the charge put on the load, 67.4 fJ at typ and 54.6 fJ at slow, and the
leakage. Less both, a 4 ns window holds 36 % of the internal energy of VDDH over 150 ns at typ
and 27 % at slow on the schematic, and a 40 ns window 98.5 % and 92.6 %. A scratch copy of the
deck, run to 321 ns on a copy of the schematic without MPQA and MPQB, puts XB within 10 mV of VDDH
31.1 ns after Y rises at typ (2026-12-20), so the keepers lengthen the tail slightly and do not
end it. On the extraction of the second cut the tail is longer again (36.4 ns).

With a 40 ns window the slow Liberty of the layout before the keepers was 9.4 % (Y rising) and
6.1 % (Y falling) under the VDDH energy of the 150 ns windows of ``tcl/compare.tcl`` at 0.1 ns and
0.02 pF (run of 2026-12-20), and on the second cut the typical Liberty missed the 3 % of
``lib-tail-energy``. The energy run therefore integrates until 80 ns after the ramp, which holds
the tail at typ to within 1 mV of VDDH. The delay and transition tables are unchanged by this, and
the energy tables of LS_UP_HV_1 moved by up to 3.6 %.

The internal energy of a supply is its energy over the energy run, less its leakage (the mean of
the states before and after the edge) over the run, and less the load's share. On a rising
output the related power pin puts C times the swing on the load at its own voltage, which is
taken off its energy. On a falling output whose related ground pin is not VSS, that pin takes the
same charge back at its voltage, which is added to its energy. VDD therefore shows a small
negative internal energy on LS_STK_1, because it takes back current from VDDH. At the smallest
load the tail of the latch node is about half of the energy of an edge.

Signoff's arcs check integrates the supplies only until Y settles, about 4 ns after the edge, and
finds 104 fJ where the Liberty holds 231.8 fJ for rise and fall together (18.6 ps and 1 fF at
typ), and 88.97 fJ against 187.1 fJ at slow (``signoff run signoff/ifstack.toml``,
2026-12-21). Both items stay on ``signoff/pending`` as 'tool:' rows, and ``tests/lib.test`` holds
the typical Liberty to a plain deck.

Leakage is given for each input state and each supply (``related_pg_pin``), and
``cell_leakage_power`` is the mean of the states. The leakage of VDD on LS_STK_1 is negative with
A high, for the same reason. The input capacitance is the charge into the pin over the energy run
divided by the pin's swing, averaged over the runs of each input edge, and ``capacitance`` is the
larger of the rising and the falling value.

Check against a plain deck
--------------------------

``tests/lib.test`` runs ``bench/char_check_LS_STK_1.sp``, a plain deck with ``.meas``
statements, on the extraction at typ, with A rising at 1 ns and falling at 161 ns, and reads the
Liberty at 0.0966 ns and 0.0234 pF. The delays must agree within 1 %, the transitions within 2 %,
the input capacitance within 3 %, and the energy of each supply within 3 % of the edge's whole
energy. XB must also come within 10 mV of VDDH within 80 ns of the input's midpoint, the length of
the energy run, and the VDDH energy of the rise must agree within 3 % with that of the deck over
150 ns, less leakage and the load's share. Run on 2026-12-21 on the second cut with the Liberty of that day's ``make lib``:

=====================  ===========  =================
figure                 Liberty      plain deck
=====================  ===========  =================
delay, Y rising        1.0904 ns    1.0913 ns
delay, Y falling       1.2095 ns    1.2103 ns
transition, rising     0.2104 ns    0.2104 ns
transition, falling    0.1119 ns    0.1120 ns
energy, rising         112.5 fJ     114.9 fJ
energy, falling        117.7 fJ     118.2 fJ
capacitance of A       2.981 fF     2.973 to 3.002 fF
=====================  ===========  =================

Over 150 ns the VDDH energy of the rise, less leakage and the load's share, is 143.6 fJ, 2.3 %
above the Liberty's 140.2 fJ. The rising and falling energies lie within 5 % of each other, so a
swap of the two tables would pass this check. A swap of the supplies would not.

Run time
--------

LS_STK_1 takes 178 runs a corner: 2 leakage states, 98 grid edges and 48 midpoint timing runs in
the first session, and in the second 22 edges of the added row and column and the energy runs of
the 8 midpoint edges that joined the grid. TEMPLATE_DH takes one leakage run. ``tcl/char.tcl``
ends every run with ngspice's ``rusage time`` and prints, for each session, ngspice's elapsed
time and its analysis time split by kind of run. It then prints each cell and corner's total
against a budget of 80 s for each arc and side state, the share of the CI budget that a one-arc
cell of LS_STK_1's size may take (design review R22). The budget is printed and does not gate.

The table compares the characteriser of commit 0c68a4f, with ``rusage time`` added after each
run to take the split (``tclsh tcl/char.tcl -cells LS_STK_1``), with this one (``tclsh
tcl/char.tcl -cells "LS_STK_1 TEMPLATE_DH"``). Both ran at the same time on this 8-core machine
on 2026-12-20, four sessions of LS_STK_1 in all, so that both met the same load:

=========================  ==============  ==============  ==============  ==============
seconds of ngspice         typ, before     typ, after      slow, before    slow, after
=========================  ==============  ==============  ==============  ==============
timing runs                132.4           46.1            131.4           65.0
energy runs                71.7            50.9            65.8            51.0
leakage and the rest       1.3             1.5             1.6             1.3
both sessions              205.4           98.5            198.8           117.3
=========================  ==============  ==============  ==============  ==============

The stop of the timing run saves most of its time, because the output has settled long before
the end of the window. It saves less at slow, where the output is later. The energy runs keep their
steps, and the midpoints no longer have one. In the ``.ci/run`` of 2026-12-20 on a clean clone,
with two sessions of LS_STK_1 at a time, LS_STK_1 took 84.2 s at typ and 98.6 s at slow, so the
target of 80 s is not met on this machine. The same machine runs the same sessions at rates that
differ by up to 1.4 times within a day, so a figure from another run compares only with the
share above, 0.48 at typ and 0.59 at slow.

What holds the rest is the accuracy of the Liberty. Run with 15 ps steps, the 146 timing runs of
the first typical session miss the old transitions by up to 1.24 ps, and with 20 ps steps by up
to 2.95 ps, against the 1 ps allowed. The energy of VDD is a small difference of larger charges.
Lowering the largest step of the energy run at 1.263 ns and 0.108 pF (typ, A rising) from 106 to
100 ps moved it by 0.7 fJ, against the 0.1 fJ allowed, so the energy run keeps its steps.
Of the time that is left, about 80 % is spent in the evaluation of the PSP model (``perf record``
of a session's first 20 runs).

``tests/libcompare.test`` holds every table value of the Liberty from ``make lib`` within 1 %, or
1 ps and 0.1 fJ where that is larger, of the files in ``tests/cases/char/before/``, at both
corners, with ``tcl/libcompare.tcl``. Capacitance and leakage are held within 1 % and the area
exactly. The files were first the committed Liberty of commit 0c68a4f, made before the
characteriser was made faster. The delay and transition tables of the faster characteriser are
equal to those, and the energy and leakage of VDD move in the sixth digit from the change of
solver. The fixture follows a cell only while its netlist stays the same, so a change to a layout
or a new cell writes it again from a Liberty of the current characteriser. It was written again
when LS_UP_HV_1 joined the library, after the tables of LS_STK_1 and TEMPLATE_DH had been held to
the files of 0c68a4f once more (525 values, none out of tolerance, at both corners), with the
timing window lengthened to 40 ns (section "Runs"). It was written again from the second cut of
LS_STK_1, whose netlist changed, with the energy run lengthened to 80 ns.

The library will hold ten cells. TEMPLATE_DH and FILL_DH_1 have no inputs, and LS_STK_1,
LS_UP_HV_1, LS_DN_HV_1 and LS_UP_HV_2 have one input and one output. ISO_LO_1, ISO_HI_1 and
LS_STK_EN_1 have two inputs, which doubles their edge runs, and LS_STK_PREDRV_1 has two inputs
and two outputs, which gives four times as many. That makes 14 units of LS_STK_1's one arc a
corner, 28 in all. The slowest session of LS_STK_1 seen before the change was 254 s at typ, in a
CI run of 2026-12-20 on another machine of this kind. At 0.59 of that, a unit takes about 150 s
there, and 28 units two at a time on two cores take about 35 minutes. The thick-oxide shifters
and isolation cells have far fewer devices than LS_STK_1, and the time goes mostly into the
device models, so the figure is expected to be high. LS_UP_HV_1, with 14 devices against
LS_STK_1's 28 in its extraction, took 49.7 s at typ and 61.6 s at slow beside 82.7 and 93.9 s for
LS_STK_1 in the ``.ci/run`` of 2026-12-20 on a clean clone of 306f5da. The routed block is not built yet, and its
share of the budget is not measured.
