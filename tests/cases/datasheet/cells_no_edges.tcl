dict set cells LS_STK_1 {
    function {LS_STK_1 is the test entry of a cell whose stress proof has no bound on its input edges.}
    supplies {LS_STK_1 takes VDD before VDDH.}
    stress stress_LS_STK_1
}
