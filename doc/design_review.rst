Design review
=============

Two design reviews searched the plan of the library for faults before any cell was drawn. The
first (R1 to R10) worked concrete cases of ordinary operation, of limits, errors and mode changes,
and of the budgets. The second (S1 to S4) came from reading the plan and the specification, and
its cases were then simulated here where a part exists. Each row names the test or run that
covers it. A row whose part is not built yet says so, and its item stays on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - LS_STK_1 with the N2A and N2B gates at VDD and a plain cross-coupled pair. The off stack's
       N1/N2 node sits near VDD minus a threshold, so N2A sees 1.50 V across drain and source
       statically and 1.87 to 1.93 V on a 50 ps edge at typ, against the 1.32 V limit.
     - The stack's inner nodes are held near VDD while off, and the topology is chosen on a
       schematic stress study at both corners before layout. The limit stays.
     - The schematic study chose a 24-device topology (``cdl/LS_STK_1.cdl``, report "LS_STK_1
       topology study"). The signoff bench ``stress_LS_STK_1`` runs every edge, load, slew and
       supply ramp on the extraction of the drawn cell, and the rows ``stress_vgs``, ``_vgd``,
       ``_vds`` and ``_devices_LS_STK_1`` pass at both corners on the second cut: 1.261 V at typ
       (MN2A vds) and 1.146 V at slow (MCKA vgs), 26 devices (``signoff run
       signoff/ifstack.toml``, 2026-12-21).
   * - R2
     - high
     - A clean sketch reached 1.3195 V of Vgd at typ through the Cgd coupling of a 50 ps edge, so
       the clean stress row could already fail and the planted N2A fault would prove nothing.
     - Every thin device keeps 50 mV of margin at typ on the clean design, and the row runs clean
       before the fault is planted.
     - On the extraction of the second cut every deck of the stress bench keeps the margin at
       typ: the largest pair is 1.261 V (MN2A vds on the 1 ns edges and MCKA vgs on the 2.5 ns
       edges), and the wake and start decks stay at VDD, because the keepers flip the latch
       (``signoff run signoff/ifstack.toml``, 2026-12-21). The first cut missed it by 35 mV in
       the flips from a wrong state (report "LS_STK_1 topology study", section "Re-sized
       layout"). The wiring between XA and XB set the last 10 mV, and the second cut keeps their
       Metal2 tracks 0.43 um apart and the lane of MCKA beside an XA contact (section "Second
       cut"). The row ``stress_vgd_LS_STK_1`` passes clean, and the fault ``n2a_gate_vss``
       fails it.
   * - R3
     - high
     - Signing off on the project's own extraction makes signoff refuse a patched layout as not an
       extraction of the cell, so both LS_STK_1 faults end as errors.
     - ``signoff/ifstack.toml`` has no ``extracted`` key. Benches read ``$SIGNOFF_NETLIST`` and
       characterisation uses ``signoff extract``.
     - The configuration has no ``extracted`` key. The project's fault ``p2_latch_strong``, a
       patch of ``mag/LS_STK_1.mag``, is caught by ``spec:powerup_LS_STK_1`` on signoff's own
       extraction of the patched layout, and ``n2a_gate_vss`` by ``spec:stress_vgd_LS_STK_1``
       (``signoff run signoff/ifstack.toml --only spec,faults``, 2026-12-20). The fault
       ``p2a_n2a_cut_powerup`` is caught by ``spec:powerup_LS_STK_1`` the same way (R12), and
       characterisation runs on the netlists of ``signoff extract`` (``make lib``).
   * - R4
     - high
     - ThickGateOx carried to the side of LS_UP_HV_1 or LS_DN_HV_1 crosses the kit's tie Activ
       and comes within 0.225 um of the device Activ of sg13g2_and2_1 (TGO.b, TGO.d).
     - ThickGateOx stays at least 0.43 um (half of TGO.e) inside each side and 0.27 um (TGO.b)
       from tie Activ. Because ThickGateOx must extend 0.27 um past its Activ (TGO.a), every
       thick-oxide Activ sits at least 0.70 um from a side. Thick N+ Activ must also keep NW.d1
       from the neighbour's NWell, which puts it at least 0.92 um from a side where it overlaps
       y = 0.975 to 6.585 um (R21).
     - ``spec/template.tcl`` holds the bounds. ``tests/template.test`` holds the insets to TGO.a,
       TGO.b and TGO.e of the kit's rule values (``template-thick-oxide``) and the thick N+
       bound to NW.d1 and the kit's NWell reach (``template-hv-nactiv-side``,
       ``template-hv-nactiv-y``). ``tests/island.test`` holds every ``mag/*.mag`` to both
       bounds (``island-drawn-cells``), with cases at and just past each (``island-hv-side-*``,
       ``island-hvn-*``). LS_UP_HV_1, the first thick-oxide cell, keeps its thick Activ 2.82 um
       from the left side and its thick N+ Activ 1.17 um from the right, and passes drc and the
       abutment with the nine locked neighbours, sg13g2_and2_1 and sg13g2_fill_1 among them, on
       129 side-by-side junctions in 15 rows (``signoff run signoff/ifstack.toml``,
       2026-12-20).
   * - R5
     - high
     - LS_STK_1 on rows 0 and 1 with its VDDH island up to y = 7.17 um, and LS_UP_HV_1 flipped on
       rows 2 and 3 with its VDDIO island from y = 7.95 um, leave 0.78 um of PWell between
       islands of different supplies, under NW.b1 (1.80 um).
     - Every island lies inside y = 0.90 to 6.66 um, half of NW.b1 from each outer edge.
     - ``tests/island.test`` reads the upper NWell of every ``mag/*.mag`` (test
       ``island-drawn-cells``, which now holds TEMPLATE_DH and LS_STK_1) and has a case just
       past each bound. The routed block that places a VDDH cell over a VDDIO cell is not built
       yet (``brief:review:R5``).
   * - R6
     - high
     - ``make`` and ``make test`` of the first plan took 65 minutes on 8 cores before
       installation, over the 60-minute CI limit.
     - CI ends within 60 minutes on this machine, installation included, and each stage prints
       its time. Liberty runs one ngspice session a cell and corner.
     - ``.ci/run`` prints each stage's time, and ``tcl/char.tcl`` the time of each session with
       its split and each cell and corner's total against its budget (R22). ``make lib`` took
       103 s for TEMPLATE_DH, LS_STK_1 and LS_UP_HV_1 at both corners in the ``.ci/run`` of
       2026-12-20 on a clean clone, and the whole run 673 s. The ten cells are projected at about 35
       minutes of characterisation on two cores of the slowest machine seen
       (``doc/characterisation.rst``, section "Run time"). The routed block is not built yet, so
       the budget is not yet measured with it (``brief:review:R6``).
   * - R7
     - medium
     - Each fault with ``build = "make views"`` rebuilt Liberty, and under the N2A fault the
       Liberty measures fail, so the build crashes and the fault counts as not caught.
     - Faults have no build. ``make views`` makes GDS, ext2spice and LEF only, and Liberty is
       ``make lib``.
     - ``make views`` builds GDS, ext2spice and LEF only, Liberty is ``make lib``, and none of
       the planted faults has a build.
   * - R8
     - medium
     - ORFS run from the project root writes results, objects, logs and reports beside the
       sources, so routed results can be committed and fault copies carry them.
     - ``WORK_HOME=build/block``, and ``.gitignore`` holds ``*.odb``.
     - ``.gitignore`` holds ``build/`` and ``*.odb``. The block is not built yet
       (``brief:review:R8``).
   * - R9
     - medium
     - An issue of about three hours cannot hold several whole runs of ``make`` and
       ``make test``.
     - Per-cell targets (``CELLS=``), ``signoff extract``, ``signoff sim`` and
       ``signoff run --only`` while working. The whole run is left to CI.
     - ``make views CELLS=...`` and every other Makefile target take ``CELLS``.
   * - R10
     - medium
     - With VDDIO off, A of LS_DN_HV_1 floats, and its thick-oxide input inverter on VDD draws
       about 134 nA at typ with A at 0.6 V, which the first plan measured nowhere.
     - LS_DN_HV_1 prints ``float_vdd_na`` as a stretch row, its datasheet states it, and the
       block keeps its A driven.
     - ``leak_LS_DN_HV_1``, not built yet (``brief:review:R10``).

Second review
-------------

Every case below held for the plan as it stood. S1 to S3 were simulated on the schematic of
LS_STK_1, and S4 on a schematic sketch of the thick-oxide shifter, drawn since as LS_UP_HV_1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - id
     - failing case
     - fix
     - covered by
   * - S1
     - Stress was judged only at the nominal supplies, and the plan stated no maximum. A design
       with the planned margin passes 1.32 V a few percent above nominal, and fast models were
       not run.
     - The stacked cells are rated up to VDD = 1.22 V with VDDH = 2 x VDD (see "Supplies and
       power-up"), the highest supply at which every edge holds with every model at -40 C and
       125 C (R14).
     - The study's model corners (``make study-models`` and ``make study-models-extracted``) and
       the rows ``stress_*_vmax_LS_STK_1``, which run the bench at 1.22 V, -40 C and 125 C at
       both corners of the specification. On the second cut they pass at both temperatures
       (R14).
   * - S2
     - Stress was run only at 20 fF, so the overshoot of a lightly loaded output could pass
       unseen within the Liberty range of 1 fF to 0.3 pF and 18.6 ps to 2.5 ns.
     - The stress bench drives every edge at 1 fF and 0.3 pF and at 18.6 ps and 2.5 ns besides
       the specification's 50 ps and 1 ns at 20 fF, and prints the largest value over all. On
       LS_STK_1 the range does not set the worst case (1.258 V at typ, 1.144 V at slow), and the
       output devices reach 1.234 V at 1 fF. Note that an ideal 18.6 ps ramp into the kit's own
       sg13g2_inv_1 with 1 fF lifts its output to 1.386 V at typ, and the 31 ps ramp that an
       18.6 ps transition from 20 to 80 % implies still gives 1.330 V
       (``bench/kit_inv_overshoot.sp``, ``PDK=ihp-sg13g2 ngspice -b``, 2026-12-20). The input
       stage of every cell must therefore be small against its own load.
     - The study's edge cases ``edge_18p6_1f`` to ``edge_2n5_300f``. The stress bench on the
       extraction is not written yet (``ifstack:spec:*LS_STK_1*``).
   * - S3
     - A latch that is kicked through a capacitor can power up in the wrong state with A held,
       and no check read Y after the supply ramp.
     - The on stack alone flips the latch (weak MP2A and MP2B against wide MP3A and MP3B). From
       the wrong state at t = 0, at half supply and at full supply, Y ends equal to A at both
       corners.
     - The row ``powerup_LS_STK_1`` (``bench/powerup_LS_STK_1.sp``) gives 0 wrong outputs at
       both corners on the extraction of the drawn cell in ``signoff run``. The fault
       ``p2_latch_strong`` draws MP2A and MP2B 0.45/0.13 um in place of 0.15/1.00 um, which
       makes the latch too strong to flip, and fails that row. On the second cut the keepers
       take part in the flip, and a 0.45 um latch drawn only across the 0.15 um drains of the
       first draft of the fault (0.24 um wide as extracted) was still flipped. The keepers
       also keep the flip within the limit at -40 C (R14).
   * - S4
     - With VDDIO up and VDD absent, a plain thick-oxide level-up shifter keeps whatever state
       it started in. The sketch kept Y at 3.293 V and drew 4.47 uA from VDDIO at typ.
     - LS_UP_HV_1 and LS_UP_HV_2 hold Y low while VDD is absent, by a VDD sense that pulls one
       latch node low (see "Supplies and power-up"). In the sketch Y is 0 V in every
       VDD-absent case, and the sense draws 6.41 nA from VDDIO at typ while VDD is up, within
       the 10 nA leakage row. The slow corner is not part of the sketch's run.
     - The bench ``order_LS_UP_HV_1`` (``doc/benches.rst``) ramps VDDIO with VDD absent, brings
       the supplies up in both orders, removes VDD again and starts the latch in both states,
       and finds 0 wrong outputs at both corners on the extraction of the drawn cell
       (``signoff run signoff/ifstack.toml``, 2026-12-20). On the first layout it found 3 at
       slow, because the wiring tipped the latch towards Y high while VDDIO rose, and a longer
       MP2 repaired it (report "LS_UP_HV_1"). The sense draws 2.74 nA at typ and 5.74 nA at slow
       from VDDIO (``leak_LS_UP_HV_1``). The row ``order_LS_UP_HV_2`` waits for its cell
       (``ifstack:spec:*LS_UP_HV_2*``).

Later findings
--------------

R12 came from simulating the schematic of LS_STK_1 with the net between N2A and its clamp cut,
R13 from abutting TEMPLATE_DH with kit cells beyond the first list of neighbours, R14 from running
the stated maximum supply over every model corner, R15 from characterising LS_STK_1, and R22 from
the run time of that characterisation in CI. R20 and R21 came from a review of the plan before
LS_UP_HV_1 was drawn, as faults of the template that it would be the first to meet. R16 and R17
came from a review of the drawn, extracted and characterised LS_STK_1, R18 from a review of the
plan with the keepers, and R23 from the schematic study with the keepers.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R12
     - high
     - With the net between N2A and its clamp cut (the planted ``p2a_n2a_cut``), the kick
       capacitor still flips the latch on every 50 ps and 1 ns edge at both corners, with
       near-normal delays. Only the start from the wrong latch state with A high ends wrong, so a
       logic check that drives edges can pass the fault.
     - The fault is run against logic, as its specification asks, and a second entry against
       ``powerup_LS_STK_1`` shows where it is caught. The kick is never weakened to catch it.
     - ``tests/faults/p2a_n2a_cut.patch`` opens the Metal2 of JA between x = 5.85 and 6.25 um.
       Logic passes it at both corners (Y at 1.2, 2.4 and 1.2 V for A at 0, 1 and 0 at typ), and
       ``spec:powerup_LS_STK_1`` fails with 1 wrong output at both corners (Y stays at VDD with A
       high). The row ``stress_vgd_LS_STK_1`` fails as well, at 2.385 V at typ and 2.151 V at
       slow (MCKA, ``signoff run --only logic`` and ``--only spec`` on a patched copy,
       2026-12-20). The entry ``p2a_n2a_cut`` with ``fails = "logic"`` stays and runs with
       ``--release`` only, because the locked pending list takes no row for a faults item, and
       ``p2a_n2a_cut_powerup`` is caught in every run (``brief:fault:p2a_n2a_cut``).
   * - R13
     - high
     - TEMPLATE_DH beside sg13g2_dlhq_1 or sg13g2_slgcp_1 fails NW.b1 at 8 places, because only
       1.74 um of PWell is left between their NWell and the VDDH island. The template took the
       neighbour's NWell overhang from sg13g2_inv_1 alone (0.24 um), and both cells reach
       0.30 um past a side.
     - The kit geometry is measured over every cell of sg13g2_stdcell, and the island side margin
       is the widest NWell overhang plus NW.b1 (2.10 um). TEMPLATE_DH is widened from 11 to 12
       sites, because an island of 1.08 um leaves its ntap contacts under Cnt.c.
     - ``tests/template.test`` holds the margin to the whole-library fixture
       ``tests/fixtures/kit_geometry.tcl``, with a case 1 nm under. The abutment check with the
       nine locked neighbours passes on 39 side-by-side junctions in 9 rows (``signoff run
       signoff/ifstack.toml --only drc,abutment,lvs,lef,pex``, 2026-12-20), and on 82 junctions
       in 13 rows once LS_STK_1 is drawn on the same margin (``--only drc,abutment``,
       2026-12-20).
   * - R14
     - high
     - The maximum supply of 1.24 V was stated for the fast and typical models at -40 C and
       125 C, but the study ran the typical models at 25 C only and, at 1.24 V, only two ff
       decks at -40 C. Run through the study at 1.24 V, the schematic of that time (MCKA and
       MCKB at 7.00/1.00 um) reaches 1.321 V with mos_tt, 1.327 V with mos_sf and 1.341 V with
       mos_ss at -40 C, and the rows at the maximum supply ran at typ only.
     - The study's corners hold the five model corners at -40 C and 125 C (``-corners models``),
       the maximum is the highest VDD at which every edge holds at all of them on the schematic
       and on the extraction, and the rows at the maximum run at both corners of the
       specification with temp -40 C and 125 C. The limit stays at 1.32 V.
     - Edges hold up to 1.22 V on the schematic and 1.23 V on the extraction (report "LS_STK_1
       topology study", section "Maximum supply and temperature"), so ``doc/supplies.rst``
       states 1.22 V. The supply ramps and the flips from a wrong latch state do not hold at
       -40 C with mos_tt, mos_ss, mos_sf and mos_fs, at 1.08 V as at 1.22 V: the extraction
       reaches 1.459 V at typ and 1.679 V at slow at 1.22 V and -40 C
       (``signoff run --only spec,faults``, 2026-12-20). A PMOS keeper on each latch node, gated
       by the stack node of its side, keeps every ramp and flip within 1 mV of VDD, and the
       second cut draws it. On its extraction the rows ``stress_*_vmax_LS_STK_1`` pass at both
       temperatures: 1.290 V at -40 C and 1.266 V at 125 C at typ, 1.310 V at -40 C and 1.282 V
       at 125 C at slow, each an edge deck (``signoff run signoff/ifstack.toml``, 2026-12-21).
       The ten model corners on the extraction are in ``doc/supplies.rst``.
   * - R15
     - medium
     - After an edge the high latch node of LS_STK_1 is kicked only part of the way and rises to
       VDDH through the weak MP2 of its side. At typ it is at 2.08 V 2 ns after Y rises and at
       2.38 V after 30 ns, while VDDH supplies 3.67 uA and then 0.26 uA (the plain deck of
       ``tests/lib.test``). Energy taken until Y settles misses
       about half of an edge's energy at small loads, and an edge that follows 4.5 ns later is
       faster than one from rest (808 against 1127 ps for Y falling at 50 ps and 20 fF at typ, in
       two decks of signoff's arcs check).
     - Characterisation integrates the supplies until 80 ns after the input ramp and starts every
       edge from rest, so the tables hold the whole energy and the slower delay. MP2A and MP2B
       stay weak, because the on stack must flip the latch (S3).
     - ``tests/lib.test`` against the plain deck ``bench/char_check_LS_STK_1.sp``, which runs
       60 ns after each edge and 150 ns after the rise (``doc/characterisation.rst``). The keepers
       do not end the tail. On the schematic with them, XB comes within 10 mV of VDDH 33.0 ns
       after Y rises at typ and 51.5 ns at slow, and a 4 ns window holds 36 % and 27 % of the
       internal VDDH energy of 150 ns, the 40 ns window 98.5 % and 92.6 % (``ngspice -b`` on the
       converted schematic, 2026-12-20). On the extraction before the keepers XB takes 34.6 ns at
       typ and the Liberty's VDDH energy of the rise is 2.2 % under that of 150 ns (``tclsh
       tests/lib.test``, 2026-12-20). On the extraction of the second cut XB takes 36.4 ns, so
       the window was lengthened to 80 ns, and the Liberty's VDDH energy of the rise is 2.3 %
       under that of 150 ns (``tclsh tests/lib.test``, 2026-12-21). Signoff's arcs check
       integrates until Y settles and finds 104 fJ against the Liberty's 231.8 fJ for rise and
       fall at 18.6 ps and 1 fF at typ, and 88.97 against 187.1 fJ at slow, which stay on
       ``signoff/pending`` as 'tool:' rows.
   * - R16
     - high
     - A random draw of 24 edge cases on signoff's extraction of LS_STK_1 as drawn at 36 sites
       (seed 70311) held 1.32 V in 23 runs, and one stopped: mos_ff at 97 C, VDD 1.217 V, a
       92.5 ps input transition (0 to 100 %) and 23.2 fF ended in "timestep too small" on the
       input source, with gear and with trap, with reltol 1e-4 and at 96 C, and the same case
       stopped on the schematic. A run that stops judges nothing, and the stress bench writes its
       decks with the study's writer.
     - The fault is in the timing of the deck, not in the circuit. The edge decks ran with a
       largest time step of 5 ps. Between two input corners ngspice takes full steps on a grid
       half a step off the last corner, so a transition of an odd multiple of 2.5 ps puts the next
       corner exactly on that grid, about 4000 steps later. The sum of the steps ended 9.2e-22 s
       before the corner at 25 ns, more than ngspice's smallest step of 5e-23 s, and the step left
       to reach the corner did not converge. The deck writer now cuts the step to a whole fraction
       of the transition (19 steps of 4.868 ps at 92.5 ps) and moves the corners to whole steps,
       so that each corner is reached with half a step. Transitions of whole 5 ps steps keep their
       decks, and the 18.6 ps edges now run with 4.65 ps steps. The case is the study's
       ``edge_92p5_23p2f``, which runs at its own corner, and a case of the stress bench.
     - Before the change the case stopped at 25 ns, the first falling corner and not the 45 ns
       reported, with a step of 6.25e-24 s: on the schematic with and without the keepers, with
       trap and at 96 C, and on signoff's extraction of the 36-site layout (built from the netlist
       before the keepers) in the study's deck and in the stress bench's. On the schematic without
       the keepers at the same corner, the transitions 17.5, 22.5, 47.5, 92.5, 97.5, 152.5, 502.5
       and 1002.5 ps all stopped at 25 ns, and 18.6, 50, 92.4 and 95 ps ran. After the change all
       twelve run to the end. The case reaches 1.250 V (MNSEQB vgs) on the schematic with and
       without the keepers, 1.254 V (MN2A vgd) on the old extraction in the study, and 1.2541 V
       (MP3A vgs, MN2A vgd and MNKA vds) in the stress bench on the same extraction (2026-12-20).
       ``tclsh tcl/study.tcl -corners "typ slow" -cases all cdl/LS_STK_1.cdl`` (2026-12-20) runs
       it with delays of 462 ps rising and 650 ps falling. The finer step raises the 18.6 ps edges
       from 1.253 to 1.255 V at typ and from 1.144 to 1.146 V at slow (MNINV vds), with equal
       delays. ``tests/study.test`` holds the timing (``timing-*``) and the case, its deck and a
       run of it (``r16-*``), and ``tests/stress.test`` the bench's deck and a run
       (``cases-r16*``). On the extraction of the second cut the study's case reaches 1.260 V
       (MN2A vgd) with delays of 596 ps rising and 792 ps falling (``tclsh tcl/study.tcl -netlist
       build/extracted/LS_STK_1.spice -corners models -vdd 1.22 -cases all``, 2026-12-21). The
       stress bench runs the case's transition and load with the models and temperature of each
       of its corners, and those runs ended normally on the second cut (``signoff run``,
       2026-12-21). It has no run with mos_ff at 97 C.
   * - R17
     - high
     - The datasheet of LS_STK_1 gives VDD 1.08 to 1.22 V and leaves out that a power-up from the
       wrong latch state at -40 C reaches 1.459 V with the typical models and 1.679 V with the slow
       ones, the rows ``stress_*_vmax_LS_STK_1``. A user reads the range as safe at every
       temperature.
     - The datasheet states the range of supply and temperature over which the stress proof
       holds, from the rows at the maximum supply and their values in the run, and the keepers
       gated by the stack, which remove the case, are drawn.
     - ``tcl/datasheet.tcl`` takes the rows of the configuration whose ``at`` sets vdd and temp for
       the cell's stress bench and their values from ``values.csv``, prints the largest pair at
       each corner and temperature against the limit, and states the range that holds
       (``tests/datasheet.test``, cases ``at-*``, with a point at the limit and one 0.1 mV past).
       On a copy of the spec folder of the signoff run of 2026-12-20 (layout before the keepers)
       it states that at 1.22 V the proof holds at 125 C only, with 1.4591 V at typ and 1.6792 V
       at slow at -40 C. On the second cut the rows pass at both temperatures (R14), and the
       committed datasheet, written from the signoff run of 2026-12-21, states that the proof
       holds up to 1.22 V from -40 to 125 C.
   * - R18
     - high
     - The keepers MPQA and MPQB of LS_STK_1 put P+ Activ on VDD inside the VDDH island. With VDD
       at 1.2 V and VDDH at 0 V the schematic with the keepers carries 35.2 mA from VDD into
       VDDH, and 25.1 uA with VDDH at 0.3 V (tt, 25 C), against 0.19 uA and 1.2 nA without them.
       The island's vertical PNP then injects into the substrate, a trigger of latch-up, and the
       plan let VDD stand without VDDH.
     - No arrangement without the path is used, because a well of their own for the keepers would
       take back the area that the denser layout saves. VDDH must never be more than 0.3 V below
       VDD, besides VDD being present whenever VDDH is (see "Supplies and power-up"), and the
       datasheet states the rule with the currents of the leakage bench.
     - ``bench/leak_LS_STK_1.sp`` holds instances at VDDH 0 V, 0.3 V and VDD less 0.3 V with A at
       0 and at VDD, printed under names of their own apart from the leakage rows. On the
       schematic VDD delivers 35.22 mA and 25.11 uA at typ and 15.45 mA and 30.57 uA at slow, and
       at VDD less 0.3 V at most 10.65 nA, of which at most 4.0 nA flows into VDDH (``signoff sim
       signoff/ifstack.toml leak_LS_STK_1 --schematic``, both corners, 2026-12-20).
       ``tcl/datasheet.tcl`` prints the rule and these currents for every cell with VDDH and
       devices, and fails without them (``tests/datasheet.test``, cases ``lag-*``). On the
       extraction of the second cut the figures are in ``doc/supplies.rst`` and the datasheet
       (``signoff run signoff/ifstack.toml``, 2026-12-21). No specification row judges them.
   * - R20
     - medium
     - TEMPLATE_DH had its VDDH pin in the upper row pair (y = 4.58 to 6.76 um) and LS_STK_1 in
       the lower (0.80 to 2.98 um). The block's VDDH and VDDIO straps are Metal3 across the rows,
       so no strap at one height reaches both pins, and one island is left unconnected.
     - The pin band is y = 0.80 to 2.98 um, the lower row pair less the 0.80 um rail clearance,
       and every piece of a VDDH or VDDIO pin must span all of it. TEMPLATE_DH's pin has moved to
       the band on its own Metal2 track, and the island's ntap and Via1 to the foot of the
       island (y = 1.26 to 1.56 um), where the Via1 lands on the pin.
     - ``tests/template.test`` holds the band to the rails and the clearance
       (``template-pin-band``, with a case 1 nm past at each end). ``tests/island.test`` holds
       every ``mag/*.mag`` to it (``island-drawn-cells``, with TEMPLATE_DH and LS_STK_1), with a
       pin exactly over the band, pins in the upper row pair and pieces 0.01 um short at either
       end (``island-pin-band-at``, ``island-pin-upper``, ``island-pin-vddio-upper``,
       ``island-pin-band-bottom-short``, ``island-pin-band-top-short``). TEMPLATE_DH with the
       moved pin passes drc, lvs, pex, lef and abutment, and its LEF and both Liberty files equal
       the rebuilt ones (``signoff run signoff/ifstack.toml --only
       drc,lvs,pex,lef,abutment,original,rebuilt``, 2026-12-20). LS_UP_HV_1 has its VDDIO pin on
       the band (x = 3.63 to 3.93 um) and passes ``island-drawn-cells``. The block's
       check_power_grid waits for the block.
   * - R21
     - medium
     - The template kept thick-oxide Activ 0.70 um from a side. NW.d1 asks 0.62 um from NWell to
       N+ Activ inside ThickGateOx, the kit neighbours' NWell reaches 0.30 um past a side between
       y = 1.595 and 5.965 um, and the kit cells carry no DigiBnd, so the relaxed NW.d1.dig does
       not apply. A thick NMOS at 0.70 um fails abutment.
     - Thick N+ Activ (the Magic types hvndiff, hvndiffc, hvnmos, hvnmosesd and hvndiffres)
       stays at least 0.92 um from a side where it overlaps y = 0.975 to 6.585 um, the kit's
       NWell reach widened by NW.d1. Thick P+ Activ is enclosed by at least 0.62 um of NWell
       (NW.c1). The area aim of LS_DN_HV_1 must allow for the bound.
     - ``tests/template.test`` derives the bound from NW.d1 of the kit's rule values and the
       whole-library fixture, with a case 1 nm past (``template-hv-nactiv-side``,
       ``template-hv-nactiv-y``, ``template-thick-nwell-rules``). ``tests/island.test`` holds
       every ``mag/*.mag`` to it, with cases at 0.92 and 0.91 um from each side, just inside and
       at the edge of the y range, two rects in both orders, every type and a mirrored subcell
       (``island-hvn-*``), and to NW.c1 with cases at 0.62 and 0.61 um, an island of two rects,
       the worse side on either hand and thick P+ outside NWell (``island-hvp-*``). The type
       lists and the 0.62 um of both rules are held to the kit's Magic tech file and DRC deck
       (``island-kit-*``). LS_UP_HV_1 passes the kit's DRC beside the nine neighbours, but its
       thick N+ Activ comes no nearer a side than 1.17 um, so the DRC has not yet seen a thick
       NMOS at the bound itself.
   * - R22
     - medium
     - ``make lib`` took 261 s in a CI run of 2026-12-20 for the two drawn cells, with 254 s of
       ngspice for LS_STK_1 at typ over both sessions. At that rate the ten cells take about 58
       minutes on two cores, before ``make test``, the faults and the block.
     - The characteriser's cost is cut with the Liberty unchanged: the timing run stops once the
       output has passed its last threshold, the midpoints run no energy window, and each
       analysis saves only what it measures. The target is at most 80 s of ngspice for each
       corner of LS_STK_1 on this machine, both sessions together, and CI prints every session
       against it.
     - ``tests/libcompare.test`` holds the new Liberty within 1 %, or 1 ps and 0.1 fJ, of the
       files before the change at both corners. A run of the characteriser before and after side
       by side and the ``.ci/run`` of 2026-12-20 on a clean clone measure the time
       (``doc/characterisation.rst``, section "Run time"). LS_STK_1 takes about half of its time
       before, and meets the 80 s at neither corner in either run.
   * - R23
     - high
     - With the keepers MPQA and MPQB in the schematic, the operating point at the start of some
       edge and leak decks did not converge from ngspice's all-zero start, and the stepping that
       followed printed notes that the study counts as a stopped run. At ss_cold and 1.22 V gmin
       stepping, true gmin stepping and source stepping all failed before ngspice's transient
       operating point found the state, and at ff_cold dynamic gmin stepping failed. The leak deck
       at tt_cold failed gmin stepping at A high, where its sweep from A low had to find the
       flipped latch. The study's measuring sources also hold each voltage difference to 1 uV
       while Newton converges, and without them the ss_cold start completes in gmin stepping. With
       the study as committed before the change, ``edge_50p_20f`` at ss_cold and ff_cold and the
       leak deck at ss_hot and tt_cold stopped this way (1.22 V, 2026-12-20).
     - The operating point is unique, and only its start was at fault. Every deck that begins
       with the supplies up (edge and leak, at every corner, on the schematic and on the
       extraction) gives ngspice a ``.nodeset`` of XA, XB, XBN and Y at the levels that A holds
       them. The leak deck takes A high in a second copy of the cell with its own supplies and its
       own guess, in place of a sweep from A low. Ramps start from zero supplies, and the forced
       starts keep their ``.ic``.
     - At typ, slow and the ten model corners at 1.22 V, the start of the edge deck ends in the
       same XA, XB and Y to 10 uV with no guess, with the guess and with the guess of A high.
       Without a guess 5 of the 12 needed stepping and 2 of those printed a failure, and with the
       guess none needed it. The leak deck with two copies converges without stepping at all 12 and gives the
       currents of the sweep within 0.4 % (2026-12-20). With the keepers, ``tclsh tcl/study.tcl
       -corners "typ slow" -cases all cdl/LS_STK_1.cdl`` judges all 43 decks, worst 1.255 V at
       typ and 1.146 V at slow (MNINV vds), and ``-corners models -vdd 1.22 -cases all`` judges
       all 211, worst 1.314 V (MN2A vds at ss_cold, in the edges that had stopped), with every
       ramp and flip within 1.221 V (2026-12-20). Six hold decks at -40 C still complete a gmin
       stepping. ``tests/study.test`` holds the guesses and runs the guess and the opposite guess
       at ss_cold and the leak deck at tt_cold (``start-*``). ngspice only warns of a
       ``.nodeset`` or ``.ic`` on a net that the netlist lacks and then starts from its own guess,
       so the log scan now fails a run on that warning (``parse-missing-node``).
   * - R24
     - high
     - Short pulses, fast toggling and slow inputs on A take thin-oxide devices of the extracted
       LS_STK_1 past 1.32 V.
     - The documents require edges of A at least 20 ns apart, within 2.5074 ns.
     - No bench runs these inputs.
