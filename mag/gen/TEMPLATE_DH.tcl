source [file join [file dirname [info script]] common.tcl]

set ports {VDD VDDH VSS}
set sites 11
set width [expr {$sites * $::template::site_width}]
set margin $::template::island_side_margin

load TEMPLATE_DH -silent
snap internal
cell_frame $width
island VDDH $margin [expr {$width - $margin}]
select clear
save mag/TEMPLATE_DH
quit -noprompt
