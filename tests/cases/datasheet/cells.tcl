dict set cells TEMPLATE_DH {
    function {TEMPLATE_DH is the test entry of a cell without devices.}
    supplies {TEMPLATE_DH sets no supply order.}
    stress none
}

dict set cells LS_STK_1 {
    function {LS_STK_1 is the test entry of a cell with a stress bench.}
    supplies {LS_STK_1 takes VDD before VDDH.}
    stress stress_LS_STK_1
    stress_edges {edges of A at least 20 ns apart}
}

dict set cells LS_UP_HV_1 {
    function {LS_UP_HV_1 is the test entry of a cell with thick-oxide devices.}
    supplies {LS_UP_HV_1 takes VDD and VDDIO in either order.}
    stress stress_LS_UP_HV_1
}
