Supplies and power-up
=====================

Every cell of the library is supplied from VDD and VSS. The stacked cells (LS_STK_1, LS_STK_EN_1
and LS_STK_PREDRV_1) also take VDDH at twice VDD, and the thick-oxide level-up shifters
(LS_UP_HV_1 and LS_UP_HV_2) take VDDIO.

=========================  =======  =======  =======
supply                     typ      slow     maximum
=========================  =======  =======  =======
VDD                        1.20 V   1.08 V   1.22 V
VDDH, stacked cells        2.40 V   2.16 V   2.44 V
VDDIO, thick-oxide cells   3.30 V   3.00 V   3.60 V
=========================  =======  =======  =======

The maximum of VDDIO is that of the kit's I/O library. The thick-oxide devices are rated at
3.3 V, and their gates see more than 3.63 V on fast edges at 3.3 V already (see "Thick-oxide
level-up shifters").

Stacked cells
-------------

VDD must be present whenever VDDH is, and VDDH follows twice VDD while both rise and fall. A
cell whose VDDH is up without VDD is outside its rating, because its thin-oxide devices then see
VDDH across a single gate oxide. This case is stated in each datasheet and is not claimed.

VDDH must also never be more than 0.3 V below VDD, so VDD may not stand without VDDH either.
The keepers MPQA and MPQB of LS_STK_1 have their drains on VDD in P+ Activ inside the VDDH well,
and tie the latch nodes XA and XB, which are P+ drains in the same well, to VDD. With VDDH lower
than VDD these junctions are forward biased, VDD drives current into the well, and the well's
vertical PNP injects it into the substrate, which can trigger latch-up. A well of their own for
the keepers would remove the path but would take back the area that the denser layout saves, so
the keepers stay in the island and the rule is stated instead.

The bench ``leak_LS_STK_1`` holds instances with VDD at the corner's own voltage and VDDH at 0 V,
at 0.3 V and at VDD less 0.3 V, each with A at 0 and at VDD. It prints the current of each
supply under names such as ``vddh_0v3_a1_vdd_ua`` (VDDH at 0.3 V, A at VDD, current from VDD in
uA), apart from the leakage figures that the rows judge. On the extraction of the second cut the
figures are as follows (``signoff run signoff/ifstack.toml``, 2026-12-21). A positive current is
drawn from the supply, and a negative one flows back into it:

=============  =======  ==================  ==================  ==================  ==================
VDDH           supply   typ, A = 0          typ, A = VDD        slow, A = 0         slow, A = VDD
=============  =======  ==================  ==================  ==================  ==================
0 V            VDD      31.29 mA            31.29 mA            15.67 mA            15.67 mA
0 V            VDDH     -31.29 mA           -31.29 mA           -15.67 mA           -15.67 mA
0.3 V          VDD      24.47 uA            24.47 uA            32.19 uA            32.19 uA
0.3 V          VDDH     -24.47 uA           -24.47 uA           -32.19 uA           -32.19 uA
VDD - 0.3 V    VDD      5.208 nA            5.013 nA            10.75 nA            10.71 nA
VDD - 0.3 V    VDDH     -0.013 nA           -0.013 nA           -3.966 nA           -3.941 nA
=============  =======  ==================  ==================  ==================  ==================

At the least VDDH that the rule allows, VDDH takes back no more than 4 nA, against 15 to 32 mA
with VDDH at 0 V. On the schematic (``signoff sim signoff/ifstack.toml leak_LS_STK_1 --schematic
--corner typ_1p20V_25C -j 1`` and ``--corner slow_1p08V_125C``, 2026-12-20) the currents with
VDDH at 0 V are 35.22 mA at typ and 15.45 mA at slow, and the others lie within 6 % of the
extraction. The same instances on a copy of ``cdl/LS_STK_1.cdl`` without MPQA and MPQB,
converted for ngspice as ``tcl/study.tcl`` converts it, draw 0.188 uA from VDD with VDDH at 0 V
and 1.23 nA with VDDH at 0.3 V at typ, and 0.741 uA and 19.9 nA at slow (``ngspice -b`` on a
scratch deck, 2026-12-20), so nearly all of the current flows through the keepers. The datasheet
of LS_STK_1 prints the rule and the figures of the extraction.

The maximum of 1.22 V is the highest VDD at which every thin-oxide device of LS_STK_1 stays
within 1.32 V on every edge of A that comes at least 20 ns after the one before, with transitions
up to 2.5074 ns and every load of the Liberty range, with the tt, ss, ff, sf and fs models at
-40 C and at 125 C. On the extraction of the drawn cell at 1.22 V the edges reach at most
1.310 V (MN2A vds, ss models at -40 C), and the supply ramps, the wakes and the starts from a
wrong latch state stay within 1.221 V at all ten corners (``tclsh
tcl/study.tcl -netlist build/extracted/LS_STK_1.spice -corners models -vdd 1.22 -cases all
cdl/LS_STK_1.cdl``, 2026-12-21, 171 decks judged, none stopped). The schematic reaches 1.314 V
with the same models (design review R23). 1.23 V was not run on the drawn cell. The kit's own
1.2 V cells are characterised up to 1.32 V, so a block that runs its core above 1.22 V must not
use the stacked cells. Short pulses on A, fast toggling, slower transitions and an input held
between the rails put thin-oxide devices above 1.32 V, so A must hold each level for at least
20 ns and switch within 2.5074 ns.

With A held at either level, Y equals A once both supplies have settled, whatever state the latch
held before. The on stack flips the latch, and the keepers MPQA and MPQB, gated by the stack
node of each side, pull the low latch node to VDD while it does, so a supply ramp without an
input edge gives the right output and keeps the stress limit from -40 C to 125 C at every corner
above. The first drawn cell had no keepers, and its flips went past 1.32 V at -40 C with all
models but mos_ff (report "LS_STK_1 topology study", section "Maximum supply and temperature").

Thick-oxide level-up shifters
-----------------------------

VDDIO and VDD may come up in either order. While VDDIO is present and VDD is absent, Y is low and
the cell draws no more than its leakage from VDDIO: a VDD sense holds one latch node low until VDD
arrives, and Y then follows A. A must be low while VDD is absent, as a gate on VDD leaves it. The
report "LS_UP_HV_1 supply order" describes the case and the sense on the schematic sketch made
before the cell was drawn, and the report "LS_UP_HV_1" the drawn cell.

While VDDIO rises with VDD absent, the latch of LS_UP_HV_1 settles with Y low before the sense can
act, because its Q side is the weaker. The bench ``order_LS_UP_HV_1`` ramps VDDIO in 10 us with VDD
absent, brings the supplies up in both orders, removes VDD again with A high and with A low, and
starts the latch in both states with VDD absent, and Y stays under a tenth of VDDIO in every case.
On the extraction, a ramp of VDDIO in 10 us left Y below 0.05 V with the tt, ss, ff, sf and fs
models at -40 C and 125 C and VDDIO of 3.0, 3.3 and 3.6 V, and ramps in 0.1 and 1000 us to 3.3 V
left it below 0.06 V with tt at 25 C, ss and fs at 125 C, and ff and sf at -40 C (plain decks,
2026-12-20).

While VDD is present, the sense draws a few nanoamperes from VDDIO at the specification's corners,
which the VDDIO leakage of the Liberty includes. The current rises steeply with temperature and
with fast PMOS devices, to 120 nA at 125 C with the ff models on the schematic.
