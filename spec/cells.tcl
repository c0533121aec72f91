# supplies, pin domains and functions of the characterised cells, read by tcl/char.tcl
namespace eval cells {
    # supply pin, corner parameter that sets it, Liberty pg_type
    variable supplies {
        VDD   {voltage vdd   type primary_power}
        VDDH  {voltage vddh  type primary_power}
        VDDIO {voltage vddio type primary_power}
        VSS   {voltage 0     type primary_ground}
    }

    # signal pins: related power and ground pins, and the function of each output. The input and
    # output ranges of a shifter are the supply ranges of doc/supplies.rst.
    variable cells {
        TEMPLATE_DH {
            pins {}
        }
        LS_STK_1 {
            pins {
                A {power VDD ground VSS}
                Y {power VDDH ground VDD function A}
            }
            shifter {type LH data A input {1.08 1.22} output {2.16 2.44}}
        }
        LS_UP_HV_1 {
            pins {
                A {power VDD ground VSS}
                Y {power VDDIO ground VSS function A}
            }
            shifter {type LH data A input {1.08 1.22} output {3.00 3.60}}
        }
    }
}
