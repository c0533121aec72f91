dict set cells TEMPLATE_DH {
    function {TEMPLATE_DH is the test entry of a cell without devices.}
    supplies {TEMPLATE_DH sets no supply order.}
    stress none
}
