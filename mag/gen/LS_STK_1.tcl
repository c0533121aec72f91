source [file join [file dirname [info script]] common.tcl]

set ports {A Y VDD VDDH VSS}
set sites 28
set width [expr {$sites * $::template::site_width}]

load LS_STK_1 -silent
snap internal

# vdd pmos: one column at the left side, its nwell joined to the neighbour's, the middle source
# under the rail
chain p v 2.01 1.28 -1 {{c AN} {g A 0.22 0.13} {c VDD} {g A 1.0 0.13} {c MA} {g MB 0.54 0.13} {c VDD} {g MA 0.54 0.13} {c MB} {g AN 1.0 0.13} {c VDD}}
rect nwell -0.05 1.70 1.59 1.90
rect nwell -0.30 1.90 1.59 5.29
rect nsd 0 3.63 0.41 3.93
rect nsc 0.125 3.70 0.285 3.86
rect metal1 1.00 1.96 1.26 2.31

# the two sources off the rail reach it on Metal2, which carries VDD only
rect metal2 0.40 2.62 0.60 4.94
foreach y {2.73 3.78 4.83} {
    via 0.50 $y horizontal vertical
}

# vdd nmos: the nands and the inverter in one column, gates joined to the pmos across the gap
chain n v 1.63 2.10 1 {{c AN} {g A 0.15 0.13} {c VSS} {g A 0.3 0.13} {s} {g MB 0.3 0.13} {c MA}}
chain n v 4.37 2.10 1 {{c MB} {g MA 0.3 0.13} {s 0.66} {g AN 0.3 0.13} {c VSS}}
rect metal1 1.46 2.27 2.38 2.43
rect metal1 1.46 0 1.62 2.43
rect metal1 2.12 5.74 2.38 7.56

# A: both gate rows joined beside the pmos, contacted for the pin
rect poly 1.42 2.00 1.72 3.05
rect poly 1.42 2.00 1.92 2.13
rect poly 1.42 2.54 1.92 2.67
poly_contact 1.57 2.85
rect metal1 1.43 2.77 2.40 2.93

# MB: gate row down to the nmos, then a lane past the rail to the MB drains above
rect poly 1.46 3.46 2.03 3.59
rect poly 1.90 2.92 2.03 3.59
rect poly 1.90 2.92 2.89 3.05
rect poly 2.76 2.05 2.89 4.47
poly_contact 2.825 2.20 vertical
poly_contact 2.825 4.32 vertical
rect metal1 0.29 4.24 1.60 4.40
rect metal1 1.44 4.24 1.60 4.60
rect metal1 1.44 4.44 2.905 4.60

# MA: gate row up to the nmos, then a lane down past the rail to the MA drains below
rect poly 1.46 3.97 1.90 4.10
rect poly 1.77 3.97 1.90 4.84
rect poly 1.77 4.71 3.285 4.84
rect poly 3.155 3.09 3.285 5.32
poly_contact 3.22 3.24
poly_contact 3.22 5.17
rect metal1 0.29 3.16 3.35 3.32

# AN: gate row up to the nmos, then a lane down to the inverter output on Metal2
rect poly 1.46 4.51 1.59 5.63
rect poly 1.46 5.50 3.68 5.63
rect poly 3.55 1.19 3.68 5.63
poly_contact 3.615 1.34 vertical
via 1.13 2.16 horizontal vertical
rect metal2 1.02 1.23 1.24 2.31
rect metal1 2.12 1.23 2.38 1.93
via 2.25 1.34 vertical horizontal
via 3.615 1.34 vertical horizontal
rect metal2 1.02 1.23 3.765 1.45
rect metal1 3.505 1.12 3.725 1.56

# MA and MB down to the stacked nmos under the island on Metal2
rect metal1 3.14 1.66 3.30 3.32
via 3.22 1.77 vertical horizontal
rect metal2 3.07 1.66 6.17 1.88
rect metal2 5.95 0.80 6.17 1.88
rect metal1 2.745 0.76 2.905 2.33
via 2.825 0.91 vertical horizontal
rect metal2 2.675 0.80 5.07 1.02

# MB up to MCKB on Metal2
rect metal1 2.745 4.19 2.905 5.35
via 2.78 5.20 vertical horizontal

# vddh island: P3B, the keepers, P3A, then the two P2 and the output stage
rect nwell 3.44 1.29 10.68 3.71
rect nwell 7.51 1.09 10.68 1.29
rect nwell 7.51 0.90 8.40 1.09
chain p h 3.75 3.40 -1 {{c XB} {g VDD 1.75 0.13} {c JB} {g VDD 1.75 0.13} {c XB} {g JB 0.15 0.13} {c VDD} {g JA 0.15 0.13} {c XA} {g VDD 1.75 0.13} {c JA} {g VDD 1.75 0.13} {c XA}}
chain p v 1.66 7.50 1 {{c VDDH} {g XA 0.15 1.0} {c XB}}
chain p v 1.66 8.19 1 {{c VDDH} {g XB 0.15 1.0} {c XA}}
set cut_window {1.58 3.33}
chain p h 9.02 3.40 -1 {{c XBN} {g XB 0.3 0.13} {c VDDH} {g XBN 2.0 0.13} {c Y}}
unset cut_window

# P3 gates to the vdd rail, the keeper source up to it
foreach {x1 x2 xc} {4.09 4.73 4.41 6.25 6.89 6.57} {
    rect poly $x1 3.54 $x2 3.84
    rect pc [expr {$xc - 0.08}] 3.61 [expr {$xc + 0.08}] 3.77
}
rect metal1 5.41 3.12 5.57 3.78

# keeper gates: JA and JB picked up under the row
rect poly 5.14 1.21 5.27 3.07
rect poly 5.71 1.21 5.84 3.07
poly_contact 5.205 1.36
poly_contact 5.775 1.36
rect metal1 4.33 1.28 5.335 1.44
rect metal1 5.645 1.28 6.65 1.44

# stacked nmos N2B and N2A: the P3B and P3A gates carried down to them
chain n h 4.26 0.48 1 {{c JB} {g VDD 0.5 0.13} {c MB}}
chain n h 5.91 0.48 1 {{c MA} {g VDD 0.5 0.13} {c JA}}
rect poly 4.60 1.06 4.73 1.47
rect poly 6.25 1.06 6.38 1.47
rect metal1 4.33 0.55 4.49 1.72
rect metal1 6.49 0.55 6.65 1.72
via 4.92 0.91 vertical horizontal
via 6.06 0.91 vertical horizontal

# XA: the MP2B gate, carried up to MCKA and down to its contact
rect poly 7.30 1.21 7.43 4.10
poly_contact 7.365 1.36 vertical
via 7.365 1.36 vertical vertical
rect metal1 7.255 1.05 7.475 1.51
rect metal2 7.255 1.25 7.475 2.31
rect metal2 5.95 2.09 8.45 2.31
foreach x {6.06 7.08 8.34} {
    via $x 2.20 horizontal horizontal
}
rect metal1 8.26 2.09 8.42 3.38

# XB: the MP2A gate, carried up to MCKB and over to MPBUF, with its contact beside MPBUF
rect poly 8.34 2.03 8.69 3.03
rect poly 8.56 2.03 8.69 4.10
rect poly 8.56 2.62 9.49 3.03
poly_contact 8.80 2.80 vertical
rect metal2 3.79 2.74 8.95 2.96
foreach x {3.90 4.92 7.65} {
    via $x 2.85 horizontal horizontal
}
via 8.80 2.85 vertical horizontal
rect metal1 8.69 2.55 8.91 3.00
rect metal1 7.57 2.74 7.73 3.38

# vddh: the P2 sources and the tie, over to the pin on the output stage source
rect nsd 7.75 1.14 8.16 1.44
rect nsc 7.875 1.21 8.035 1.37
rect metal1 7.57 1.73 8.42 1.89
rect metal1 7.875 1.16 8.035 1.89
via 8.00 1.73 horizontal horizontal
rect metal2 7.85 1.62 9.81 1.84
rect metal2 9.51 0.80 9.81 2.98
via 9.66 1.81 horizontal horizontal
via 9.66 2.60 horizontal horizontal

# XBN: the MPBUF drain down and under the output stage to a lane off the MPOUT and MNOUT gates
rect metal1 9.09 1.18 9.25 3.38
rect metal1 9.09 1.18 10.875 1.34
rect metal1 10.715 1.18 10.875 2.58
rect metal1 10.715 2.42 11.78 2.58
rect poly 9.90 3.48 13.01 3.61
rect poly 10.73 1.85 10.86 3.61
poly_contact 10.795 2.00 vertical

# XA and XB under the output stage on Metal1, out to the side nmos
rect metal1 7.285 0.44 7.445 1.51
rect metal1 7.285 0.44 12.82 0.60
rect metal1 8.72 0.84 8.88 2.88
rect metal1 8.72 0.84 11.32 1.00

# side nmos: MNOUT on the rail, MNKA and MNBUF on one gate pair, MNKB below
chain n v 2.86 11.83 1 {{c Y 0.62} {g XBN 1.0 0.13} {c VDD}}
chain n v 1.21 11.50 1 {{c XA} {g XB 0.15 0.13} {c VDD} {g XB 0.15 0.13} {c XBN}}
chain n v 0.85 12.15 1 {{c XB} {g XA 0.15 0.13} {c VDD}}
rect poly 11.30 1.10 11.43 2.28
poly_contact 11.21 1.10 vertical
rect metal1 11.10 0.84 11.32 1.25
via 11.21 1.10 vertical horizontal
via 12.30 1.00 vertical horizontal
rect metal1 12.17 0.85 12.43 1.20
rect metal2 11.06 0.89 12.45 1.21
rect metal1 11.57 0.44 11.73 1.44
rect poly 12.45 1.22 12.74 1.35
poly_contact 12.74 1.285 vertical
rect metal1 12.66 0.44 12.82 1.415

# vdd of the side nmos on Metal2 from the rail
via 11.65 1.93 vertical vertical
via 12.30 1.57 vertical vertical
rect metal1 11.52 1.76 11.78 2.12
rect metal1 12.17 1.40 12.43 1.76
via 11.65 3.78 vertical vertical
rect metal2 11.54 1.82 11.76 3.89
rect metal2 11.54 1.82 12.41 2.04
rect metal2 12.19 1.46 12.41 2.08

# Y: the MPOUT drain over to MNOUT
rect metal1 10.14 3.07 11.90 3.23

# kick capacitors MCKA (MA to XA) and MCKB (MB to XB), fingers across the upper row
chain n h 3.75 4.20 1 {{c MA} {g XA 2.88 1.60} {c MA} {g XA 2.88 1.60} {c MA}}
chain n h 8.22 4.20 1 {{c MB} {g XB 2.88 1.68} {c MB} {g XB 2.88 1.68} {c MB}}
rect metal1 3.09 5.09 4.00 5.25
rect metal1 3.82 6.80 7.94 6.96
rect poly 4.09 7.15 7.67 7.28
rect metal1 8.29 6.80 12.57 6.96
rect poly 8.56 7.15 12.30 7.28
rect metal2 2.67 5.09 8.52 5.31
via 8.37 5.20 vertical horizontal

# schematic net names where the devices sit
foreach {name x y} {AN 2.25 1.60 MA 2.00 3.24 MB 1.00 4.32 XA 7.08 2.60 XB 3.90 2.60 JA 6.57 1.60 JB 4.41 1.60 XBN 9.17 2.00} {
    tag $name metal1 $x $y
}

cell_frame $width
set right [expr {$width - 0.30}]
set past [expr {$width + 0.07}]
property MASKHINTS_PSD -0.07 1.76 1.00 3.60 -0.07 3.96 0.58 5.80 $right 1.76 $past 3.60 $right 3.96 $past 5.80

# pins
pin A metal1 signal 1.41 2.77 2.40 2.93 input
pin Y metal1 signal 10.35 3.07 11.45 3.23 output
pin VDDH metal2 power 9.51 0.80 9.81 2.98

select clear
save mag/LS_STK_1
quit -noprompt
