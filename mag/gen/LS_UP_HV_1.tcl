source [file join [file dirname [info script]] common.tcl]

set ports {A Y VDD VDDIO VSS}
set sites 20
set width [expr {$sites * $::template::site_width}]

load LS_UP_HV_1 -silent
snap internal

# vddio island over the lower row pair: the sense chain and the tie below, the latch and output pmos above
rect nwell 2.20 0.90 7.36 3.92
chain hvp h 2.84 1.52 1 {{c VDDIO} {g UP1 0.3 0.45} {c UP1} {g UP2 0.3 0.45} {c UP2} {g VDD 0.3 1.0} {c VDDOFF}}
chain hvp h 2.82 3.30 -1 {{c Y} {g QB 0.9 0.45} {c VDDIO} {g QB 0.3 0.6} {c Q}}
chain hvp h 5.17 3.30 -1 {{c QB} {g Q 0.3 0.45} {c VDDIO}}
rect hvnsd 6.39 1.52 6.74 1.87
rect hvnsc 6.485 1.615 6.645 1.775

# sense diodes, and the VDD gate of MP6 over to the rail
foreach x {3.405 4.235 5.34} {
    poly_contact $x 1.20
}
rect metal1 3.275 1.12 3.90 1.28
rect metal1 3.74 1.12 3.90 1.60
rect metal1 4.105 1.12 4.73 1.28
rect metal1 4.57 1.12 4.73 1.60
rect metal1 5.21 1.12 7.06 1.28
rect metal1 6.90 1.12 7.06 3.60

# vddio: sources and tie joined between the rows, and the pin
rect metal1 2.91 1.54 3.07 2.21
rect metal1 2.91 2.05 6.645 2.21
rect metal1 3.72 2.05 3.88 2.60
rect metal1 6.07 2.05 6.23 3.10
rect metal1 6.485 1.565 6.645 2.21
via 3.78 2.13 horizontal vertical
rect metal2 3.63 0.80 3.93 2.98

# thin inverter: nmos by the lower vss rail, pmos in a vdd nwell of its own up top, which keeps
# NW.b from the kit neighbour's nwell and NW.d from its nmos
chain n h 0.63 0.48 1 {{c AN} {g A 0.3 0.13} {c VSS}}
rect nwell 0.92 5.72 2.79 6.66
chain p h 1.23 6.35 -1 {{c AN} {g A 0.3 0.13} {c VDD}}
rect nsd 2.25 6.00 2.55 6.41
rect nsc 2.32 6.125 2.48 6.285
rect metal1 1.21 0 1.37 0.70
rect metal1 1.81 6.12 2.48 6.28
rect metal1 2.32 3.78 2.48 6.34

# AN capacitor to VDD, which holds AN inside the rails against the coupling of a fast edge on A
chain n v 1.45 0.95 1 {{c AN} {g VDD 0.3 0.5} {c AN}}
rect metal1 0.97 1.52 1.23 2.52
rect metal1 0.39 1.92 0.97 2.08
via 0.50 2.00 vertical
rect poly 1.32 2.00 1.45 3.63
poly_contact 1.385 3.78

# A pin on the nmos gate, up to the pmos gate and over to MN1 on Metal2, clear of AN
poly_contact 1.035 1.10
rect metal1 0.905 1.00 2.05 1.20
via 1.90 1.10 horizontal vertical
rect poly 1.57 5.45 1.70 5.90
poly_contact 1.635 5.45
rect metal1 1.505 5.37 2.05 5.53
via 1.90 5.45 horizontal vertical

# AN, from the inverter drains to MN2
via 0.50 0.63 vertical
via 1.10 6.20 vertical
rect metal1 0.39 0.50 0.86 0.76
rect metal1 0.99 6.07 1.46 6.33
wire metal2 0.22 0.50 0.63 0.50 6.99 4.835 6.99
wire metal2 0.22 1.10 6.20 1.10 6.99

# thick nmos over the upper row pair
chain hvn h 3.41 4.77 1 {{c Y} {g QB 0.45 0.45} {c VSS} {g AN 2.0 0.45} {c Q} {g VDDOFF 0.3 0.45} {c VSS} {g VDD 0.3 0.45} {c VDDOFF}}
chain hvn h 7.30 4.77 1 {{c VSS} {g A 2.0 0.45} {c QB}}
foreach x {4.34 6.03 7.37} {
    rect metal1 $x 4.80 [expr {$x + 0.16}] 7.56
}

# Y: MP3 and MN3 drains, with the pin between
via 2.99 2.85 horizontal vertical
via 2.99 4.94 horizontal vertical
wire metal2 0.22 2.99 2.85 2.99 4.94
rect metal1 2.70 4.84 3.64 5.04

# QB: MP3, MP2 and MN3 gates on one poly, MP1 and MN1 drains
rect poly 3.16 3.30 3.61 3.75
rect poly 4.02 3.30 4.62 3.75
rect poly 3.16 3.55 4.62 3.75
rect poly 3.75 3.55 4.20 4.77
poly_contact 3.975 5.44
via 3.975 5.60 horizontal
via 5.32 3.15 horizontal vertical
via 8.28 5.60 horizontal
rect metal1 5.17 2.94 5.47 3.28
wire metal2 0.22 5.32 3.15 5.32 5.60
wire metal2 0.22 3.975 5.60 8.28 5.60

# Q: MP2, MN2 and MN5 drains, and the MP1 gate below MN2
rect poly 5.51 3.30 5.96 3.75
rect poly 4.90 3.55 5.96 3.75
rect poly 4.90 3.55 5.20 4.41
poly_contact 5.05 4.26
via 4.81 3.15 horizontal vertical
via 4.81 4.30 horizontal vertical
rect metal1 4.66 2.94 4.96 3.28
wire metal2 0.22 4.81 3.15 4.81 4.30
rect metal1 4.51 4.18 5.33 4.34
rect metal1 5.17 4.18 5.33 4.80

# VDDOFF: MP6 and MN4 drains, the MN5 gate below its channel
rect poly 5.545 4.17 5.845 4.77
poly_contact 5.695 4.32
via 6.03 1.67 horizontal vertical
via 6.03 4.34 horizontal vertical
rect metal1 5.88 1.48 6.18 1.80
wire metal2 0.22 6.03 1.67 6.03 4.34
rect metal1 5.565 4.24 7.02 4.40
rect metal1 6.86 4.24 7.02 4.85

# MN4 gate to the vdd rail
rect poly 6.30 3.63 6.75 4.77
rect pc 6.445 3.70 6.605 3.86

# MN2 and MN1 gates above their channels
foreach x {4.835 7.865} {
    poly_contact $x 6.99
    via $x 6.99 horizontal vertical
    rect metal1 [expr {$x - 0.15}] 6.84 [expr {$x + 0.15}] 7.14
}
wire metal2 0.22 1.90 1.10 1.90 6.30 7.865 6.30 7.865 6.99

cell_frame $width
set right [expr {$width - 0.30}]
set past [expr {$width + 0.07}]
property MASKHINTS_PSD -0.07 1.76 0.30 3.60 -0.07 3.96 0.30 5.80 $right 1.76 $past 3.60 $right 3.96 $past 5.80

# pins
pin A metal1 signal 0.905 1.00 2.05 1.20 input
pin Y metal1 signal 2.70 4.84 3.64 5.04 output
pin VDDIO metal2 power 3.63 0.80 3.93 2.98

# schematic net names where the devices sit
foreach {name x y} {AN 0.50 0.63 Q 5.25 4.26 QB 3.975 5.44 VDDOFF 6.94 4.50 UP1 3.82 1.40 UP2 4.65 1.40} {
    tag $name metal1 $x $y
}

select clear
save mag/LS_UP_HV_1
quit -noprompt
