source [file join [file dirname [info script]] common.tcl]

set ports {VDD VDDH VSS}
# 11 sites would leave an island of 1.08 um, too narrow for the two ntap contacts (Cnt.c)
set sites 12
set width [expr {$sites * $::template::site_width}]
set margin $::template::island_side_margin

load TEMPLATE_DH -silent
snap internal
cell_frame $width
island VDDH $margin [expr {$width - $margin}]
select clear
save mag/TEMPLATE_DH
quit -noprompt
