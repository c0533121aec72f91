source [file join [file dirname [info script]] common.tcl]

set ports {A Y VDD VDDH VSS}
set sites 36
set width [expr {$sites * $::template::site_width}]

# two fingers of 1.00 um length in the upper row pair, the rows joined by a spine at x spine.
# The bottom row keeps cuts near the spine only, so that its metal runs under 1 um beside the rail.
proc kick_capacitor {source gate x width spine poly_from poly_to rows_to} {
    chain n v 4.11 $x 1 [list [list c $source] [list g $gate $width 1.0] [list c $source] [list g $gate $width 1.0] [list c $source]]
    foreach y {4.45 5.83} {
        rect poly $poly_from $y $poly_to [expr {$y + 1.0}]
    }
    rect metal1 $spine 4.18 [expr {$spine + 0.16}] 7.06
    foreach y {4.18 5.56 6.90} {
        rect metal1 $spine $y $rows_to [expr {$y + 0.16}]
    }
    box [expr {$x + 0.74}] 4.11 [expr {$x + $width}] 4.45
    erase ndc
    erase metal1
    paint ndiff
}

load LS_STK_1 -silent
snap internal

# vdd logic: inverter and the cross-coupled nands
chain n h 0.31 0.48 1 {{c AN} {g A 0.15 0.13} {c VSS} {g A 0.30 0.13} {s 0.41} {g MB 0.30 0.13} {c MA}}
chain n h 2.44 0.48 1 {{c MB} {g MA 0.30 0.13} {s 0.60} {g AN 0.30 0.13} {c VSS}}
chain p h 0.31 3.38 -1 {{c AN} {g A 0.22 0.13} {c VDD} {g A 1.0 0.13} {c MA} {g MB 0.6 0.13} {c VDD 0.89} {g MA 0.6 0.13} {c MB 0.60} {g AN 1.0 0.13} {c VDD}}

# gates through the gap between the rows
rect poly 0.68 0.80 0.81 2.98
rect poly 1.22 0.80 1.35 2.20
rect poly 1.76 0.80 1.89 2.60
rect poly 2.78 0.80 2.91 2.60
rect poly 3.51 0.80 3.64 2.20
rect poly 0.68 0.96 1.35 1.35

# supplies
foreach x {1.03 3.83} {
    rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 0.76
}
foreach x {1.03 2.335 3.83} {
    rect metal1 [expr {$x - 0.08}] 2.41 [expr {$x + 0.08}] 3.78
}

# A
poly_contact 1.015 1.20
rect metal1 0.75 1.10 1.30 1.30

# AN, from the inverter across to the nand B gate
rect metal1 0.38 0.50 0.54 3.36
via 0.46 1.60 vertical horizontal
wire metal2 0.20 0.46 1.60 3.70 1.60
via 3.70 1.60 vertical horizontal
poly_contact 3.575 1.85 vertical
rect metal1 3.495 1.60 3.81 1.80

# MA
rect metal1 2.00 0.50 2.16 2.08
rect metal1 1.46 1.92 2.925 2.08
rect metal1 1.46 1.92 1.62 3.35
poly_contact 2.845 2.00 vertical
via 1.54 2.09 vertical horizontal

# MB, with its gate contact beside the gate to keep clear of MA
rect metal1 2.51 0.50 2.67 1.38
rect metal1 2.51 1.22 3.305 1.38
rect metal1 3.145 1.22 3.305 3.35
rect poly 1.53 1.30 1.89 1.60
poly_contact 1.68 1.45 vertical
rect metal1 1.60 1.00 1.76 1.58
via 1.68 1.15 vertical horizontal
via 2.59 1.15 vertical horizontal
wire metal2 0.20 1.68 1.15 2.59 1.15

# drawn from x = 0.31, then moved clear of the tie at the side
box -1 -1 5 3.78
select area
move e 0.10
select clear
cell_frame $width
property MASKHINTS_PSD -0.07 1.76 4.20 3.60 -0.07 3.96 0.30 5.80 16.42 1.76 17.35 3.60 16.54 3.96 17.35 5.80

# vdd nwell, with a tie under the rail at the left side as the kit cells have it
rect nwell -0.24 1.75 4.39 3.73
rect nwell -0.24 3.39 0.65 4.17
rect nsd 0 3.63 0.41 3.93
rect nsc 0.125 3.70 0.285 3.86

# stacked nmos N2A and N2B, gates at VDD
chain n v 0.49 4.70 1 {{c JB} {g VDD 0.5 0.13} {c MB}}
chain n v 1.94 4.70 1 {{c MA} {g VDD 0.5 0.13} {c JA}}
rect poly 4.38 0.83 4.70 0.96
rect poly 4.38 2.28 4.70 2.41
rect poly 4.38 0.83 4.52 3.00
poly_contact 4.45 2.85 vertical
rect metal1 4.37 2.72 4.53 3.78
foreach y {1.15 2.09 2.60} {
    via 4.95 $y horizontal
    rect metal1 4.72 [expr {$y - 0.11}] 5.18 [expr {$y + 0.11}]
}
wire metal2 0.20 1.68 1.15 4.95 1.15
wire metal2 0.20 1.64 2.09 4.95 2.09

# vddh island: P3A, the P2 latch, P3B, then the output stage
chain p h 6.50 3.38 -1 {{c XA} {g VDD 1.75 0.13} {c JA} {g VDD 1.75 0.13} {c XA} {g XB 0.15 1.0} {c VDDH} {g XA 0.15 1.0} {c XB} {g VDD 1.75 0.13} {c JB} {g VDD 1.75 0.13} {c XB}}
chain p h 11.93 3.38 -1 {{c XBN} {g XB 0.30 0.13} {c VDDH} {g XBN 2.0 0.13} {c Y}}
rect nwell 6.19 0.90 13.59 3.73

# P3 gates to the vdd rail
rect poly 6.84 3.53 7.48 3.83
rect poly 10.74 3.53 11.38 3.83
rect pc 7.08 3.60 7.24 3.76
rect pc 10.98 3.60 11.14 3.76

# JA and JB to the stacked nmos
via 7.16 2.60 vertical horizontal
wire metal2 0.20 4.95 2.60 7.16 2.60
rect metal1 10.98 0.56 11.14 1.80
rect metal1 4.87 0.56 11.14 0.72

# XA: both P3A sources, and the gate of P2B
rect metal1 6.57 1.27 6.73 1.80
rect metal1 7.59 1.27 7.75 1.80
rect metal1 6.57 1.27 7.75 1.43
rect metal1 7.59 2.27 9.78 2.43
rect poly 9.33 2.20 10.33 3.10
poly_contact 9.70 2.35 horizontal

# XB: both P3B sources, the gate of P2A, and on to the output stage
rect poly 7.89 1.70 8.89 3.10
poly_contact 8.25 1.85 horizontal
rect metal1 8.12 1.77 10.63 1.93
via 10.55 2.00 vertical horizontal
via 11.57 2.00 vertical horizontal
wire metal2 0.20 10.55 2.00 14.755 2.00

# vddh: the P2 sources, the output stage and the island tie, to the pin
rect metal1 9.03 2.74 9.39 3.36
via 9.24 2.85 horizontal
rect nsd 9.02 1.14 9.47 1.44
rect nsc 9.16 1.21 9.32 1.37
via 9.24 1.29 horizontal
rect metal1 9.02 1.18 9.47 1.40
wire metal2 0.20 9.24 2.85 12.62 2.85
via 12.62 2.85 vertical horizontal
rect metal2 9.09 0.80 9.39 2.98

# PBUF gate from the P3B source beside it
rect poly 12.27 0.95 12.40 3.10
rect poly 11.42 0.95 12.40 1.25
poly_contact 11.57 1.10 vertical
rect metal1 11.49 0.97 11.65 1.80

# XBN: PBUF drain to the POUT, MNOUT and MNBUF gates and the MNBUF drain
rect metal1 12.00 0.90 12.16 3.36
rect metal1 12.00 0.90 15.21 1.06
rect poly 12.81 0.83 12.94 1.20
poly_contact 12.875 0.98 horizontal

# output nmos MNOUT and MNBUF
chain n h 13.90 3.38 -1 {{c Y} {g XBN 1.0 0.13} {c VDD} {g XB 0.15 0.13} {c XBN}}
rect poly 14.24 1.20 14.37 2.20
rect poly 14.24 1.20 14.70 1.50
poly_contact 14.55 1.35 vertical
rect metal1 14.47 0.90 14.63 1.40
rect poly 14.78 1.70 14.91 3.05
rect poly 14.60 1.70 14.91 2.00
poly_contact 14.755 1.85 vertical
via 14.755 1.85 vertical
rect metal1 14.62 1.66 14.87 2.03
rect metal1 14.48 2.41 14.64 3.78
rect metal1 15.05 0.90 15.21 3.35

# Y
rect metal1 13.05 1.52 14.13 1.68
rect metal1 13.05 1.45 13.21 1.68
rect metal1 13.97 1.52 14.13 3.35

# gate lanes under the vdd rail: MB and MA from the nands, XB and XA from the P2 gates
rect poly 1.86 3.56 1.99 4.45
poly_contact 1.925 4.30 horizontal
rect poly 2.88 3.56 3.01 5.05
poly_contact 2.945 4.90 vertical
rect poly 8.59 3.05 8.89 6.83
rect poly 10.03 3.05 10.33 6.83

# kick capacitor MCKB: MB to XB
kick_capacitor MB XB 3.56 4.83 3.31 8.39 8.89 3.80
rect metal1 1.795 4.22 3.47 4.38

# kick capacitor MCKA: MA to XA
kick_capacitor MA XA 10.53 4.43 10.35 10.20 10.53 10.83
rect metal1 2.865 4.77 3.025 5.35
via 2.945 5.20 vertical horizontal
wire metal2 0.20 2.945 5.20 10.43 5.20
via 10.43 5.20 vertical horizontal

# keepers MNKB and MNKA beside MCKA
chain n v 4.11 15.36 1 {{c VDD} {g XA 0.15 0.13} {c XB}}
chain n v 4.11 16.06 1 {{c VDD} {g XB 0.15 0.13} {c XA}}
rect poly 14.96 4.48 15.36 4.61
rect poly 16.21 4.48 16.75 4.61
poly_contact 16.60 4.545 vertical
foreach x {15.51 16.21} {
    rect metal1 [expr {$x - 0.08}] 3.78 [expr {$x + 0.08}] 4.34
}

# XB over to the keepers
rect poly 8.89 6.15 9.35 6.45
poly_contact 9.20 6.30 vertical
via 9.20 6.55 vertical horizontal
wire metal2 0.20 9.20 6.55 16.60 6.55
via 15.51 6.55 vertical horizontal
via 16.60 6.55 vertical horizontal
rect metal1 15.43 4.75 15.59 6.70
rect metal1 16.52 4.42 16.68 6.70

# XA over to the MNKA drain
rect poly 14.96 5.83 16.36 6.00
poly_contact 16.21 5.915 vertical
rect metal1 16.13 4.75 16.29 6.04

# pins
pin A metal1 signal 0.85 1.10 1.40 1.30 input
pin Y metal1 signal 13.05 1.52 14.13 1.68 output
pin VDDH metal2 power 9.09 0.80 9.39 2.98

# schematic net names where the devices sit
foreach {name x y} {AN 0.56 2.0 MA 2.2 2.0 MB 3.0 1.30 XA 6.65 2.2 JA 7.16 2.2 XB 10.55 2.5 JB 11.06 2.2 XBN 12.08 2.0} {
    tag $name metal1 $x $y
}

select clear
save mag/LS_STK_1
quit -noprompt
