# per-cell prose of the datasheets, read by tcl/datasheet.tcl
# stress names the cell's stress bench, or none for a cell without devices
# stress_edges bounds the input edges of the stress proof, needed where the proof is judged at the maximum supply

dict set cells TEMPLATE_DH {
    function {TEMPLATE_DH is the empty double-height cell on which the library is drawn, with the VSS and VDD rails, the VDDH well island and their ties but no transistors.}
    supplies {Because it contains no transistors, TEMPLATE_DH places no condition on the order in which VDD and VDDH rise and fall.}
    stress none
}

dict set cells LS_STK_1 {
    function {LS_STK_1 shifts A, which swings from VSS to VDD, to Y, which swings from VDD to VDDH at twice VDD, with thin-oxide devices only. After each edge the latch node that goes high settles to VDDH over about 30 ns, and the energy figures include that time (doc/characterisation.rst).}
    supplies {VDD may lie between 1.08 and 1.22 V with VDDH at twice VDD (doc/supplies.rst). VDD must be present whenever VDDH is, and VDDH must follow twice VDD while both rise and fall, because with VDDH up and VDD absent the thin-oxide devices see VDDH across a single gate oxide. A must switch within 2.5074 ns and hold each level for at least 20 ns. Short pulses, fast toggling, slower edges and an input held between the rails put thin-oxide devices above 1.32 V.}
    stress stress_LS_STK_1
    stress_edges {edges of A at least 20 ns apart with transitions up to 2.5074 ns}
}

dict set cells LS_UP_HV_1 {
    function {LS_UP_HV_1 shifts A, which swings from VSS to VDD, to Y, which swings from VSS to VDDIO, with a cross-coupled latch of thick-oxide devices on VDDIO behind a thin-oxide input inverter on VDD. A sense on VDD holds the latch with Y low while VDD is absent.}
    supplies {VDD may lie between 1.08 and 1.22 V and VDDIO between 3.00 and 3.60 V (doc/supplies.rst). The supplies may rise and fall in either order. While VDDIO is present and VDD is absent, Y is held low and A must be low. While VDD is present, the sense draws current from VDDIO, which the VDDIO leakage figures include. It rises steeply with temperature and with fast PMOS devices, to 120 nA at 125 C with the ff models on the schematic. On fast edges the gates of the thick-oxide devices see more than 3.63 V, the rating of 3.3 V plus 10 %, already at the typical VDDIO (table of thick-oxide stress).}
    stress stress_LS_UP_HV_1
}
