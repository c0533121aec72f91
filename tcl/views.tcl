# run from the project root: magic -dnull -noconsole -rcfile $MAGICRC tcl/views.tcl CELL ...
set cells [lrange $argv [lsearch -exact $argv [info script]]+1 end]
if {[llength $cells] == 0} {
    puts stderr "views.tcl: no cell given"
    quit -noprompt
}

set root [pwd]
foreach dir {gds pex lef} {
    file mkdir build/$dir
}
addpath $root/mag

foreach cell $cells {
    load $cell -silent
    select top cell

    # gds
    gds write $root/build/gds/$cell.gds

    # extraction with parasitic resistance and capacitance
    file mkdir $root/build/ext/$cell
    cd $root/build/ext/$cell
    extract do local
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $root/build/pex/$cell.spice
    cd $root

    # abstract
    lef write $root/build/lef/$cell.lef -toplayer
}
quit -noprompt
