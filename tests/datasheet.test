package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl datasheet.tcl]
set cases tests/cases/datasheet
set runs [file join $root build tests datasheet]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# runs the generator from the project root with the case files, any of which the options replace,
# and returns its status, its message and the datasheet, or {} where none was written
proc sheet {name cell args} {
    global root runs cases
    set options [dict create -typ $cases/typ.lib -slow $cases/slow.lib -lef $cases/$cell.lef \
        -cells $cases/cells.tcl -config $cases/signoff.toml]
    set spec {}
    foreach {option value} $args {
        if {$option eq "-spec"} {
            lappend spec -spec $cases/$value
        } else {
            dict set options $option $value
        }
    }
    set out [file join $runs $name.rst]
    file delete -force $out
    file mkdir $runs
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] tcl/datasheet.tcl {*}$options {*}$spec $cell $out 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output "" output
    set text [expr {[file exists $out] ? [read_text $out] : ""}]
    list $status $output $text
}

# the cells of the table row whose first cell is given
proc row {text first} {
    foreach line [split $text \n] {
        set cells [regexp -all -inline {\S+(?: \S+)*} $line]
        if {[lindex $cells 0] eq $first} {
            return [lrange $cells 1 end]
        }
    }
    return "no row $first"
}

proc worst {text} {
    regexp -inline -line {^The worst pair over both corners is .*$} $text
}

proc thick_worst {text} {
    regexp -inline -line {^The worst thick-oxide pair over both corners is .*$} $text
}

# the text from the paragraph of the thick-oxide table on, where its rows come first
proc thick {text} {
    set start [string first "of the thick-oxide devices to" $text]
    expr {$start < 0 ? "no thick-oxide table" : [string range $text $start end]}
}

# the text from the paragraph of VDDH below VDD to the next section
proc lag {text} {
    set start [string first "VDDH must never be" $text]
    set end [string first "\nArea\n" $text]
    expr {$start < 0 ? "no VDDH below VDD" : [string range $text $start $end]}
}

# the rows of the table of the maximum supply, each as its cells
proc at_table {text} {
    set start [string first "The specification also judges" $text]
    if {$start < 0} {
        return "no maximum supply"
    }
    set rows {}
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^(typ|slow)_} $line]} {
            lappend rows [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    return $rows
}

proc at_verdict {text} {
    regexp -inline -line {^The limit is .*$} $text
}

proc order {text} {
    set start [string first "Supply order\n" $text]
    expr {$start < 0 ? "no supply order" : [string range $text $start end]}
}

# whole datasheets

test sheet-stressed {a cell with pins, arcs, leakage and stress figures} -body {
    lassign [sheet stressed LS_STK_1 -spec spec_typ_worse] status output text
    list $status $output [expr {$text eq [read_text [file join $root $cases expected LS_STK_1.rst]]}]
} -result {0 {} 1}

test sheet-empty {a cell without signal pins, leakage or devices says so in each section} -body {
    lassign [sheet empty TEMPLATE_DH] status output text
    list $status $output [expr {$text eq [read_text [file join $root $cases expected TEMPLATE_DH.rst]]}]
} -result {0 {} 1}

test sheet-thick {a cell with thick-oxide stress and supply-order figures} -body {
    lassign [sheet thick LS_UP_HV_1 -spec spec_hv_typ_worse] status output text
    list $status $output [expr {$text eq [read_text [file join $root $cases expected LS_UP_HV_1.rst]]}]
} -result {0 {} 1}

# the folder also holds the thick-oxide and order rows of LS_UP_HV_1
test sheet-thin-only {a cell without thick-oxide or order rows comes out as before} -body {
    lassign [sheet thin_only LS_STK_1 -spec spec_both_cells] status output text
    set expected [string map {spec_typ_worse spec_both_cells} [read_text [file join $root $cases expected LS_STK_1.rst]]]
    list $status $output [expr {$text eq $expected}]
} -result {0 {} 1}

test sheet-prose {the committed prose has an entry for each drawn cell} -body {
    lmap cell {TEMPLATE_DH LS_STK_1 LS_UP_HV_1} {
        dict get [datasheet::prose [file join $root doc datasheets cells.tcl] $cell] stress
    }
} -result {none stress_LS_STK_1 stress_LS_UP_HV_1}

# figures at the stated point

test figures-delay {delays and transitions are the tables' entries at 0.0966 ns and 0.0234 pF} -body {
    set text [lindex [sheet figures LS_STK_1 -spec spec_typ_worse] 2]
    lmap name {{delay A to Y, rising (ns)} {delay A to Y, falling (ns)} {transition A to Y, falling (ns)}} {
        row $text $name
    }
} -result {{0.8123 1.234} {1.023 1.543} {0.09870 0.1503}}

# rise 0.0512 pJ plus fall 0.0121 pJ from VDDH at typ
test figures-energy {internal energy is rise plus fall in fJ, one row a supply} -body {
    set text [lindex [sheet energy LS_STK_1 -spec spec_typ_worse] 2]
    list [row $text {energy A to Y from VDDH (fJ)}] [row $text {energy A to Y from VDD (fJ)}]
} -result {{63.30 54.80} {20.00 17.30}}

# 10460 pW / 2.4 V and 151200 pW / 2.16 V
test figures-leakage {leakage power over the supply's own voltage, in nA} -body {
    set text [lindex [sheet leakage LS_STK_1 -spec spec_typ_worse] 2]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^``(!?A)``\s+(VDDH?)\s+(\S+)\s+(\S+)$} $line -> state supply typ slow]} {
            lappend rows $state $supply $typ $slow
        }
    }
    return $rows
} -result {!A VDD 0.1667 5.000 !A VDDH 4.358 70.00 A VDD 0.2000 6.000 A VDDH 3.800 65.00}

test figures-area {area in sites and um2 and against sg13g2_buf_1} -body {
    set text [lindex [sheet area LS_STK_1 -spec spec_typ_worse] 2]
    list [row $text width] [row $text area] [row $text {area relative to sg13g2_buf_1 (7.2576 um2)}]
} -result {{{36 sites (17.28 um)}} {{130.6368 um2}} 18.00}

test figures-supplies {supply voltages at both corners} -body {
    set text [lindex [sheet supplies LS_STK_1 -spec spec_typ_worse] 2]
    list [row $text VDD] [row $text VDDH] [row $text VSS]
} -result {{primary_power {1.2 V} {1.08 V}} {primary_power {2.4 V} {2.16 V}} {primary_ground {0 V} {0 V}}}

# worst stress pair

test stress-typ-worse {typ worse than slow, its worst device last in maxima.txt and slow's first} -body {
    set text [lindex [sheet typ_worse LS_STK_1 -spec spec_typ_worse] 2]
    list [row $text typ_1p20V_25C] [row $text slow_1p08V_125C] [worst $text]
} -result {{{MN2A vgd} {1.3050 V} layout} {{MCKA vgs} {1.2071 V} layout} {{The worst pair over both corners is MN2A vgd at typ_1p20V_25C (1.3050 V).}}}

test stress-slow-worse {slow worse than typ, its tied worst pairs last in maxima.txt and typ's first} -body {
    set text [lindex [sheet slow_worse LS_STK_1 -spec spec_slow_worse] 2]
    list [row $text typ_1p20V_25C] [row $text slow_1p08V_125C] [worst $text]
} -result {{{MCKB vds} {1.2500 V} layout} {{MP3A vgs, MP3A vgd} {1.2900 V} layout} {{The worst pair over both corners is MP3A vgs, MP3A vgd at slow_1p08V_125C (1.2900 V).}}}

test stress-at-folder {the larger figures of an at folder and at rows are not taken for the corner} -body {
    set text [lindex [sheet at_folder LS_STK_1 -spec spec_typ_worse] 2]
    list [string first 1.459 $text] [string first 1.4590 $text] [lindex [row $text typ_1p20V_25C] 1]
} -result {-1 -1 {1.3050 V}}

test stress-split {the two corners may come from two spec folders} -body {
    lassign [sheet split LS_STK_1 -spec spec_split_typ -spec spec_split_slow] status output text
    list $status [row $text typ_1p20V_25C] [row $text slow_1p08V_125C]
} -result {0 {{MN2A vgd} {1.3050 V} layout} {{MCKA vgs} {1.2071 V} layout}}

# thick-oxide stress, from the same maxima.txt as the thin-oxide pairs

test thick-typ-worse {typ worse than slow, its worst device last in maxima.txt and slow's first} -body {
    set text [lindex [sheet thick_typ_worse LS_UP_HV_1 -spec spec_hv_typ_worse] 2]
    list [row [thick $text] typ_1p20V_25C] [row [thick $text] slow_1p08V_125C] [thick_worst $text]
} -result {{{MP3 hv_vgs} {3.3699 V} layout} {{MP2 hv_vgs} {3.0612 V} layout} {{The worst thick-oxide pair over both corners is MP3 hv_vgs at typ_1p20V_25C (3.3699 V).}}}

test thick-slow-worse {slow worse than typ, its tied worst pairs last in maxima.txt and typ's first} -body {
    set text [lindex [sheet thick_slow_worse LS_UP_HV_1 -spec spec_hv_slow_worse] 2]
    list [row [thick $text] typ_1p20V_25C] [row [thick $text] slow_1p08V_125C] [thick_worst $text]
} -result {{{MN3 hv_vgd} {3.3012 V} layout} {{MP2 hv_vgs, MP3 hv_vgs, MP1 hv_vds} {3.3699 V} layout} {{The worst thick-oxide pair over both corners is MP2 hv_vgs, MP3 hv_vgs, MP1 hv_vds at slow_1p08V_125C (3.3699 V).}}}

test thick-corner-tie {the same worst value at both corners names both} -body {
    thick_worst [lindex [sheet thick_corner_tie LS_UP_HV_1 -spec spec_hv_corner_tie] 2]
} -result {{The worst thick-oxide pair over both corners is MP3 hv_vgs at typ_1p20V_25C and MP2 hv_vgs at slow_1p08V_125C (3.3699 V).}}

# values.csv 3.03084 V against maxima.txt 3.0307 V, 1.4e-4 V apart; 3.03086 V fails below
test thick-within {values.csv and maxima.txt may differ by the rounding of maxima.txt} -body {
    lassign [sheet thick_within LS_UP_HV_1 -spec spec_hv_within] status output text
    list $status [row [thick $text] slow_1p08V_125C]
} -result {0 {{MP2 hv_vgs} {3.0612 V} layout}}

# hv_vgb at typ is 3.41 V, above every limited pair, and has no row
test thick-vgb {hv_vgb lines are not taken for the worst pair} -body {
    set text [lindex [sheet thick_vgb LS_UP_HV_1 -spec spec_hv_typ_worse] 2]
    list [string first 3.41 $text] [string first hv_vgb $text]
} -result {-1 -1}

test thick-limit {the thick-oxide limit of the specification is stated once} -body {
    set text [lindex [sheet thick_limit LS_UP_HV_1 -spec spec_hv_typ_worse] 2]
    list [regexp -all {3\.63} $text] [regexp -inline {The specification limits .*? on\.} $text]
} -result {1 {{The specification limits hv_vgs, hv_vgd and hv_vds of the thick-oxide devices to 3.63 V in stretch rows, which signoff prints but does not gate on.}}}

test thick-thin-table {the thin-oxide table of a thick-oxide cell keeps to vgs, vgd and vds} -body {
    set text [lindex [sheet thick_thin LS_UP_HV_1 -spec spec_hv_slow_worse] 2]
    list [row $text typ_1p20V_25C] [row $text slow_1p08V_125C] [worst $text]
} -result {{{MP0 vds} {1.2583 V} layout} {{MP0 vds} {1.3334 V} layout} {{The worst pair over both corners is MP0 vds at slow_1p08V_125C (1.3334 V).}}}

# supply order

test order-both {wrong outputs at both corners, with the row's own description} -body {
    set text [order [lindex [sheet order_both LS_UP_HV_1 -spec spec_hv_typ_worse] 2]]
    list [row $text typ_1p20V_25C] [row $text slow_1p08V_125C] \
        [regexp -inline {The bench of [^.]*\.} $text] [regexp -inline {allows at most \S+} $text]
} -result {{0 layout} {2 layout} {{The bench of the specification's row order_LS_UP_HV_1 counts the outputs not low while VDDIO is up and VDD is absent, over both supply orders.}} {{allows at most 0.}}}

test order-none {no supply-order section without an order row} -body {
    lassign [sheet order_none LS_UP_HV_1 -spec spec_hv_slow_worse] status output text
    list $status [order $text] [string match "*of the thick-oxide devices to*" $text]
} -result {0 {no supply order} 1}

# VDDH below VDD, from run.log of the leakage bench

# the log lists the least level first, and 1000 uA, 999.9 uA, 1000 nA and 999.9 nA sit at and
# under the steps of the unit
test lag-table {levels from 0 V up and then the least, each state and supply at both corners} -body {
    lassign [sheet lag_table LS_STK_1 -spec spec_stress_only -spec spec_lag_order] status output text
    set rows {}
    foreach line [split [lag $text] \n] {
        if {[regexp {^(0 V|0\.3 V|VDD - 0\.3 V)\s+(0|VDD)\s+(VDDH?)\s+(\S+ \S+)\s+(\S+ \S+)$} $line -> level state supply typ slow]} {
            lappend rows [list $level $state $supply $typ $slow]
        }
    }
    list $status $rows
} -result [list 0 [list \
    {{0 V} 0 VDD {35.22 mA} {15.46 mA}} {{0 V} 0 VDDH {-35.22 mA} {-15.46 mA}} \
    {{0 V} VDD VDD {35.10 mA} {15.40 mA}} {{0 V} VDD VDDH {-35.10 mA} {-15.40 mA}} \
    {{0.3 V} 0 VDD {25.11 uA} {30.57 uA}} {{0.3 V} 0 VDDH {-25.11 uA} {-30.57 uA}} \
    {{0.3 V} VDD VDD {1.000 mA} {30.57 uA}} {{0.3 V} VDD VDDH {-999.9 uA} {-30.56 uA}} \
    {{VDD - 0.3 V} 0 VDD {5.288 nA} {10.65 nA}} {{VDD - 0.3 V} 0 VDDH {-12.69 pA} {-3.996 nA}} \
    {{VDD - 0.3 V} VDD VDD {1.000 uA} {10.56 nA}} {{VDD - 0.3 V} VDD VDDH {999.9 nA} {-3.971 nA}}]]

test lag-rule {the rule takes its margin from the least level, and names its run and folder} -body {
    set text [lag [lindex [sheet lag_rule LS_STK_1 -spec spec_stress_only -spec spec_lag_order -run "a run"] 2]]
    list [regexp -inline {^VDDH must never be more than \S+ V below VDD\.} $text] \
        [regexp -inline {from ``a run``, read from \S+} $text]
} -result {{{VDDH must never be more than 0.3 V below VDD.}} {{from ``a run``, read from tests/cases/datasheet/spec_lag_order}}}

test lag-none {a cell without VDDH and a cell without devices have no such paragraph} -body {
    list [lag [lindex [sheet lag_hv LS_UP_HV_1 -spec spec_hv_typ_worse] 2]] \
        [lag [lindex [sheet lag_empty TEMPLATE_DH] 2]]
} -result {{no VDDH below VDD} {no VDDH below VDD}}

# the range of supply and temperature of the stress proof

test at-none {without at rows the stress proof is stated for the corners alone} -body {
    set text [lindex [sheet at_none LS_STK_1 -spec spec_typ_worse] 2]
    list [at_table $text] [regexp -inline {The specification judges these [^.]*\.} $text]
} -result {{no maximum supply} {{The specification judges these figures only at each corner's own supply and temperature, so the stress proof covers no other supply or temperature.}}}

# 1.32 V at typ and -40 C is at the limit, and the largest pair is vgs, vgd, vds or vgs by point
test at-met {every point within the limit, one at it} -body {
    set text [lindex [sheet at_met LS_STK_1 -spec spec_slow_worse -spec spec_vmax_met \
        -config $cases/config_vmax.toml] 2]
    list [at_table $text] [at_verdict $text]
} -result {{{typ_1p20V_25C {-40 C} {1.3200 V} layout met} {typ_1p20V_25C {125 C} {1.2594 V} layout met} {slow_1p08V_125C {-40 C} {1.2900 V} layout met} {slow_1p08V_125C {125 C} {1.2671 V} layout met}} {{The limit is met at every point, so the stress proof holds for VDD up to 1.22 V from -40 to 125 C, as judged at each corner's own supply and temperature and at the points above, for edges of A at least 20 ns apart.}}}

# 1.3201 V at slow and -40 C is just past the limit
test at-cold {the cold end past the limit at both corners} -body {
    set text [lindex [sheet at_cold LS_STK_1 -spec spec_slow_worse -spec spec_vmax_cold \
        -config $cases/config_vmax.toml] 2]
    list [lmap row [at_table $text] {lindex $row end}] [at_verdict $text]
} -result {{{not met} met {not met} met} {{The limit is not met at -40 C (typ_1p20V_25C 1.4591 V, slow_1p08V_125C 1.3201 V), so the stress proof does not hold for VDD up to 1.22 V from -40 to 125 C. At VDD 1.22 V it holds at 125 C only, for edges of A at least 20 ns apart.}}}

test at-both-ends {both ends past the limit somewhere} -body {
    at_verdict [lindex [sheet at_both_ends LS_STK_1 -spec spec_slow_worse -spec spec_vmax_none \
        -config $cases/config_vmax.toml] 2]
} -result {{The limit is not met at -40 C (typ_1p20V_25C 1.4591 V, slow_1p08V_125C 1.6792 V) and 125 C (slow_1p08V_125C 1.3300 V), so the stress proof does not hold for VDD up to 1.22 V from -40 to 125 C. At VDD 1.22 V it holds at none of the judged temperatures.}}

test at-one-temperature {rows at one temperature state that temperature alone} -body {
    set text [lindex [sheet at_hot LS_STK_1 -spec spec_slow_worse -spec spec_vmax_hot \
        -config $cases/config_vmax_hot.toml] 2]
    list [llength [at_table $text]] [regexp -inline {judges vgs, vgd and vds at [^(]*} $text] [at_verdict $text]
} -result {2 {{judges vgs, vgd and vds at VDD 1.22 V and VDDH 2.44 V, at 125 C with the models of each corner, against 1.32 V }} {{The limit is met at every point, so the stress proof holds for VDD up to 1.22 V at 125 C, as judged at each corner's own supply and temperature and at the points above, for edges of A at least 20 ns apart.}}}

# inputs that must fail, each leaving no datasheet

foreach {name cell options pattern} {
    no-maxima LS_STK_1 {-spec spec_no_maxima}
        {datasheet: */spec_no_maxima/stress_LS_STK_1/slow_1p08V_125C/maxima.txt: no such file}
    garbled-csv LS_STK_1 {-spec spec_garbled_csv}
        {datasheet: */spec_garbled_csv/values.csv:3: not five fields: stress_vgd_LS_STK_1,typ_1p20V_25C,1.305}
    disagree LS_STK_1 {-spec spec_disagree}
        {datasheet: */typ_1p20V_25C/maxima.txt: largest vgd is 1.3050, but values.csv gives 1.295}
    no-spec LS_STK_1 {-spec no_such}
        {datasheet: */no_such/values.csv: no such file}
    two-folders LS_STK_1 {-spec spec_typ_worse -spec spec_slow_worse}
        {datasheet: stress rows of LS_STK_1 at typ_1p20V_25C in both *}
    cell-missing LS_STK_1 {-spec spec_typ_worse -slow tests/cases/datasheet/slow_no_cell.lib}
        {datasheet: */slow_no_cell.lib: no cell LS_STK_1}
    liberty-missing LS_STK_1 {-spec spec_typ_worse -typ tests/cases/datasheet/no_such.lib}
        {datasheet: */no_such.lib: no such file}
    liberty-garbled LS_STK_1 {-spec spec_typ_worse -typ tests/cases/liberty/garbled_values.lib}
        {datasheet: */garbled_values.lib:61: '20 21' is not a number}
    corners-swapped LS_STK_1 {-spec spec_typ_worse -typ tests/cases/datasheet/slow.lib -slow tests/cases/datasheet/typ.lib}
        {datasheet: */slow.lib: corner slow_1p08V_125C given as -typ}
    lef-missing LS_STK_1 {-spec spec_typ_worse -lef tests/cases/datasheet/no_such.lef}
        {datasheet: */no_such.lef: no such file}
    lef-width LS_STK_1 {-spec spec_typ_worse -lef tests/cases/datasheet/odd_width.lef}
        {datasheet: */odd_width.lef: width 17.100 um is no whole number of 0.48 um sites}
    lef-other LS_STK_1 {-spec spec_typ_worse -lef tests/cases/datasheet/TEMPLATE_DH.lef}
        {datasheet: */TEMPLATE_DH.lef: no SIZE of MACRO LS_STK_1}
    lef-area LS_STK_1 {-spec spec_typ_worse -lef tests/cases/datasheet/wrong_area.lef}
        {datasheet: */typ.lib:*: area 130.6368 um2, but */wrong_area.lef gives 134.2656 um2}
    prose-missing LS_STK_1 {-spec spec_typ_worse -cells tests/cases/datasheet/cells_template_only.tcl}
        {datasheet: */cells_template_only.tcl: no entry for LS_STK_1}
    off-grid LS_STK_1 {-spec spec_typ_worse -typ tests/cases/datasheet/coarse_grid.lib}
        {datasheet: */coarse_grid.lib:*: 0.0966 is not on index_1 of cell_rise (delay_LS_STK_1) (0.05, 1.0)}
    hv-missing-row LS_UP_HV_1 {-spec spec_hv_missing_row}
        {datasheet: */spec_hv_missing_row/values.csv: no row stress_hv_vgd_LS_UP_HV_1 at slow_1p08V_125C}
    hv-no-rows-slow LS_UP_HV_1 {-spec spec_hv_no_rows_slow}
        {datasheet: no thick-oxide stress rows of LS_UP_HV_1 at slow_1p08V_125C in */spec_hv_no_rows_slow}
    hv-no-line LS_UP_HV_1 {-spec spec_hv_no_line}
        {datasheet: */spec_hv_no_line/stress_LS_UP_HV_1/typ_1p20V_25C/maxima.txt: no hv_vgd line}
    hv-disagree LS_UP_HV_1 {-spec spec_hv_disagree}
        {datasheet: */slow_1p08V_125C/maxima.txt: largest hv_vds is 3.0307, but values.csv gives 3.0406}
    hv-past LS_UP_HV_1 {-spec spec_hv_past}
        {datasheet: */slow_1p08V_125C/maxima.txt: largest hv_vds is 3.0307, but values.csv gives 3.03086}
    hv-garbled LS_UP_HV_1 {-spec spec_hv_garbled}
        {datasheet: */typ_1p20V_25C/maxima.txt:3: unreadable line: MN3          hv_vgd edge_18p6_1f}
    hv-unit LS_UP_HV_1 {-spec spec_hv_unit}
        {datasheet: */spec_hv_unit/values.csv:8: unit 'mV', not V}
    order-one-corner LS_UP_HV_1 {-spec spec_order_one_corner}
        {datasheet: no row order_LS_UP_HV_1 at slow_1p08V_125C in */spec_order_one_corner}
    order-not-count LS_UP_HV_1 {-spec spec_order_not_count}
        {datasheet: */spec_order_not_count/values.csv:19: 0.5 is no count of outputs}
    order-unit LS_UP_HV_1 {-spec spec_order_unit}
        {datasheet: */spec_order_unit/values.csv:10: unit 'V', but order_LS_UP_HV_1 is a count}
    config-missing LS_UP_HV_1 {-spec spec_hv_typ_worse -config tests/cases/datasheet/no_such.toml}
        {datasheet: */no_such.toml: no such file}
    config-garbled LS_UP_HV_1 {-spec spec_hv_typ_worse -config tests/cases/datasheet/config_garbled.toml}
        {datasheet: */config_garbled.toml:15: unreadable about: about = outputs not low *}
    config-no-order LS_UP_HV_1 {-spec spec_hv_typ_worse -config tests/cases/datasheet/config_no_order.toml}
        {datasheet: */config_no_order.toml: no spec row order_LS_UP_HV_1}
    config-limits-differ LS_UP_HV_1 {-spec spec_hv_typ_worse -config tests/cases/datasheet/config_limits_differ.toml}
        {datasheet: */config_limits_differ.toml: the rows stress_hv_vgs_LS_UP_HV_1, stress_hv_vgd_LS_UP_HV_1, stress_hv_vds_LS_UP_HV_1 differ in max or stretch}
    lag-no-log LS_STK_1 {-spec spec_stress_only -spec spec_lag_no_slow}
        {datasheet: 0 run.log of leak_LS_STK_1 at slow_1p08V_125C in */spec_stress_only, */spec_lag_no_slow}
    lag-two-logs LS_STK_1 {-spec spec_typ_worse -spec spec_lag_order}
        {datasheet: 2 run.log of leak_LS_STK_1 at typ_1p20V_25C in *}
    lag-garbled LS_STK_1 {-spec spec_stress_only -spec spec_lag_garbled}
        {datasheet: */typ_1p20V_25C/run.log:7: unreadable figure: vddh_0v3_a1_vdd_ua = 25.12.3}
    lag-missing-figure LS_STK_1 {-spec spec_stress_only -spec spec_lag_missing_figure}
        {datasheet: */typ_1p20V_25C/run.log: no figure of vddh at VDDH 0v3 with A 1}
    lag-second-figure LS_STK_1 {-spec spec_stress_only -spec spec_lag_second}
        {datasheet: */typ_1p20V_25C/run.log:13: a second figure for VDDH 0v, A 0, vdd}
    lag-no-least LS_STK_1 {-spec spec_stress_only -spec spec_lag_no_least}
        {datasheet: leak_LS_STK_1: 0 levels of VDDH below VDD by a margin, not one}
    lag-two-least LS_STK_1 {-spec spec_stress_only -spec spec_lag_two_least}
        {datasheet: leak_LS_STK_1: 2 levels of VDDH below VDD by a margin, not one}
    lag-differ LS_STK_1 {-spec spec_stress_only -spec spec_lag_differ}
        {datasheet: leak_LS_STK_1: the figures with VDDH below VDD differ between typ_1p20V_25C and slow_1p08V_125C}
    lag-old-run LS_STK_1 {-spec spec_stress_only -spec spec_lag_none}
        {datasheet: */spec_lag_none/leak_LS_STK_1/typ_1p20V_25C/run.log: no figures with VDDH below VDD}
    at-missing LS_STK_1 {-spec spec_slow_worse -spec spec_vmax_missing -config tests/cases/datasheet/config_vmax.toml}
        {datasheet: no row stress_vgs_vmax_LS_STK_1 at slow_1p08V_125C, temp 125 in *}
    at-unit LS_STK_1 {-spec spec_slow_worse -spec spec_vmax_unit -config tests/cases/datasheet/config_vmax.toml}
        {datasheet: */spec_vmax_unit/values.csv:5: unit 'mV', not V}
    at-differ LS_STK_1 {-spec spec_slow_worse -spec spec_vmax_met -config tests/cases/datasheet/config_vmax_differ.toml}
        {datasheet: */config_vmax_differ.toml: the rows at other settings of stress_LS_STK_1 differ in their pairs, at or max (stress_vgs_vmax_LS_STK_1, stress_vgd_vmax_LS_STK_1, stress_vds_vmax_LS_STK_1)}
    at-garbled LS_STK_1 {-spec spec_slow_worse -spec spec_vmax_met -config tests/cases/datasheet/config_vmax_garbled.toml}
        {datasheet: */config_vmax_garbled.toml:*: unreadable at: at = {vdd = 1.22, vddh = 2.44, temp = \[-40, cold\]}}
    config-missing-stacked LS_STK_1 {-spec spec_typ_worse -config tests/cases/datasheet/no_such.toml}
        {datasheet: */no_such.toml: no such file}
    at-no-edges LS_STK_1 {-spec spec_slow_worse -spec spec_vmax_met -config tests/cases/datasheet/config_vmax.toml -cells tests/cases/datasheet/cells_no_edges.tcl}
        {datasheet: */cells_no_edges.tcl: LS_STK_1 has no stress_edges}
} {
    test fail-$name "the datasheet fails and is not written: $name" -body {
        lassign [sheet fail_$name $cell {*}$options] status output text
        list $status $output $text
    } -match glob -result [list 1 $pattern {}]
}

cleanupTests
