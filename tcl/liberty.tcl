namespace eval liberty {
    # the point at which the Verilog delays and the datasheet figures are read (ns, pF)
    variable transition 0.0966
    variable load 0.0234

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    proc read_library {path} {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        parse $text $path
    }

    # tokens

    proc tokens {text source} {
        set tokens {}
        set line 1
        set index 0
        set length [string length $text]
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\n"} {
                incr line
                incr index
            } elseif {[string is space $char]} {
                incr index
            } elseif {[string range $text $index $index+1] eq "/*"} {
                set end [string first "*/" $text $index+2]
                if {$end < 0} {
                    error "$source:$line: comment is never closed"
                }
                incr line [regexp -all {\n} [string range $text $index $end]]
                set index [expr {$end + 2}]
            } elseif {$char eq "\\"} {
                if {![regexp -start $index {\A\\[ \t\r]*\n} $text]} {
                    error "$source:$line: backslash not at the end of a line"
                }
                set index [expr {[string first "\n" $text $index] + 1}]
                incr line
            } elseif {$char eq "\""} {
                set end [string first "\"" $text $index+1]
                if {$end < 0} {
                    error "$source:$line: string is never closed"
                }
                set body [string range $text $index+1 $end-1]
                set joined [regsub -all {\\[ \t\r]*\n} $body ""]
                if {[string first "\n" $joined] >= 0} {
                    error "$source:$line: string runs past the end of its line"
                }
                lappend tokens [list string $joined $line]
                incr line [regexp -all {\n} $body]
                set index [expr {$end + 1}]
            } elseif {[string first $char "(){}:;,"] >= 0} {
                lappend tokens [list $char $char $line]
                incr index
            } elseif {[regexp -start $index {\A[^\s(){}:;,"\\]+} $text word]} {
                if {[string first "/*" $word] >= 0} {
                    set word [string range $word 0 [string first "/*" $word]-1]
                }
                lappend tokens [list word $word $line]
                incr index [string length $word]
            }
        }
        return $tokens
    }

    # parser

    # every statement is a dict of kind (attribute, complex or group), name, where (file:line),
    # and value: the text of an attribute, the arguments of a complex attribute or group. A complex
    # attribute also keeps the line of each argument, and a group its body.
    proc parse {text source} {
        variable stream [tokens $text $source]
        variable position 0
        variable file $source

        set statements [statements {}]
        if {[llength $statements] != 1 || [dict get [lindex $statements 0] name] ne "library"
            || [dict get [lindex $statements 0] kind] ne "group"} {
            error "$source: not one library group"
        }
        set library [dict replace [lindex $statements 0] file $source]
        check_tables $library $library
        return $library
    }

    # every table is read once here, so that a garbled one fails the whole file
    proc check_tables {library parent} {
        foreach statement [dict get $parent body] {
            if {[dict get $statement kind] ne "group"} continue
            if {[llength [complex $statement values]]} {
                table $library $statement
            }
            check_tables $library $statement
        }
    }

    proc peek {} {
        variable stream
        variable position
        lindex $stream $position
    }

    proc take {expected context} {
        variable stream
        variable position
        variable file
        set token [lindex $stream $position]
        if {$token eq ""} {
            error "$file:[last_line]: file ends inside $context"
        }
        lassign $token kind value line
        if {$expected ne "" && $kind ni $expected} {
            set shown [expr {$kind in {word string} ? "'$value'" : "'$kind'"}]
            error "$file:$line: expected [join $expected { or }] in $context, found $shown"
        }
        incr position
        return $token
    }

    proc last_line {} {
        variable stream
        if {[llength $stream] == 0} {
            return 1
        }
        lindex $stream end 2
    }

    proc statements {parent} {
        variable file
        set result {}
        while 1 {
            set token [peek]
            if {$token eq ""} {
                if {$parent ne ""} {
                    error "$file:[last_line]: file ends inside $parent"
                }
                return $result
            }
            if {[lindex $token 0] eq "\}"} {
                if {$parent eq ""} {
                    error "$file:[lindex $token 2]: '\}' closes no group"
                }
                return $result
            }
            lappend result [statement [expr {$parent eq "" ? "the file" : $parent}]]
        }
    }

    proc statement {context} {
        variable file
        lassign [take word $context] -> name line
        set where $file:$line
        lassign [take [list : (] "$name on line $line"] separator
        if {$separator eq ":"} {
            lassign [take {word string} "$name on line $line"] -> value
            take [list ";"] "$name on line $line"
            return [dict create kind attribute name $name where $where value $value]
        }

        set arguments {}
        set lines {}
        if {[lindex [peek] 0] ne ")"} {
            while 1 {
                lassign [take {word string} "$name on line $line"] -> value argument_line
                lappend arguments $value
                lappend lines $argument_line
                lassign [take [list , )] "$name on line $line"] separator
                if {$separator eq ")"} break
            }
        } else {
            take [list ")"] "$name on line $line"
        }

        lassign [take [list "\{" ";"] "$name on line $line"] opening
        if {$opening eq ";"} {
            return [dict create kind complex name $name where $where value $arguments lines $lines]
        }
        set label "$name ([join $arguments {, }]) opened on line $line"
        set body [statements $label]
        take [list "\}"] $label
        return [dict create kind group name $name where $where value $arguments body $body]
    }

    # access

    proc label {group} {
        return "[dict get $group name] ([join [dict get $group value] {, }])"
    }

    proc groups {parent type {name ""}} {
        set found {}
        foreach statement [dict get $parent body] {
            if {[dict get $statement kind] eq "group" && [dict get $statement name] eq $type
                && ($name eq "" || [lindex [dict get $statement value] 0] eq $name)} {
                lappend found $statement
            }
        }
        return $found
    }

    proc group {parent type name} {
        set found [groups $parent $type $name]
        if {[llength $found] == 0} {
            error "[dict get $parent where]: [label $parent] has no $type ($name)"
        }
        if {[llength $found] > 1} {
            error "[dict get [lindex $found 1] where]: $type ($name) appears twice in [label $parent]"
        }
        return [lindex $found 0]
    }

    proc has {parent name} {
        foreach statement [dict get $parent body] {
            if {[dict get $statement kind] eq "attribute" && [dict get $statement name] eq $name} {
                return 1
            }
        }
        return 0
    }

    proc attribute {parent name args} {
        set found {}
        foreach statement [dict get $parent body] {
            if {[dict get $statement kind] eq "attribute" && [dict get $statement name] eq $name} {
                lappend found $statement
            }
        }
        if {[llength $found] > 1} {
            error "[dict get [lindex $found 1] where]: $name appears twice in [label $parent]"
        }
        if {[llength $found] == 0} {
            if {[llength $args]} {
                return [lindex $args 0]
            }
            error "[dict get $parent where]: [label $parent] has no $name"
        }
        return [dict get [lindex $found 0] value]
    }

    proc number {parent name args} {
        variable number_pattern
        set value [attribute $parent $name {*}$args]
        if {![regexp $number_pattern $value]} {
            error "[dict get $parent where]: $name of [label $parent] is '$value', not a number"
        }
        return $value
    }

    proc complex {parent name} {
        set found {}
        foreach statement [dict get $parent body] {
            if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
                lappend found $statement
            }
        }
        return $found
    }

    proc cells {library} {
        groups $library cell
    }

    proc cell {library name} {
        set found [groups $library cell $name]
        if {[llength $found] == 0} {
            error "[dict get $library file]: no cell $name"
        }
        if {[llength $found] > 1} {
            error "[dict get [lindex $found 1] where]: cell $name appears twice"
        }
        return [lindex $found 0]
    }

    proc corner {library} {
        attribute $library default_operating_conditions
    }

    proc voltages {library} {
        variable number_pattern
        set voltages {}
        foreach statement [complex $library voltage_map] {
            lassign [dict get $statement value] name value
            if {[llength [dict get $statement value]] != 2 || ![regexp $number_pattern $value]} {
                error "[dict get $statement where]: voltage_map needs a name and a voltage"
            }
            dict set voltages $name $value
        }
        return $voltages
    }

    # a pg_pin's voltage, through its voltage_name
    proc supply_voltage {library cell supply} {
        set pin [group $cell pg_pin $supply]
        set name [attribute $pin voltage_name]
        set voltages [voltages $library]
        if {![dict exists $voltages $name]} {
            error "[dict get $pin where]: no voltage_map for $name"
        }
        dict get $voltages $name
    }

    # units

    # the library's units in ns, pF, V and pW
    proc units {library} {
        set exponents {f -15 p -12 n -9 u -6 m -3 {} 0}
        set units {}
        foreach {key name base unit} {time time_unit -9 s voltage voltage_unit 0 V leakage leakage_power_unit -12 W} {
            set text [attribute $library $name]
            if {![regexp -nocase "^(1|10|100)(\[fpnum\]?)$unit\$" $text -> count prefix]} {
                error "[dict get $library where]: $name '$text' is not understood"
            }
            dict set units $key [expr {$count * 10.0 ** ([dict get $exponents [string tolower $prefix]] - $base)}]
        }
        set found [complex $library capacitive_load_unit]
        if {[llength $found] != 1} {
            error "[dict get $library where]: [llength $found] capacitive_load_unit attributes"
        }
        lassign [dict get [lindex $found 0] value] count prefix
        if {$count ni {1 10 100} || ![regexp -nocase {^([fp])f$} $prefix -> prefix]} {
            error "[dict get [lindex $found 0] where]: capacitive_load_unit ($count, $prefix) is not understood"
        }
        dict set units capacitance [expr {$count * 10.0 ** ([dict get $exponents [string tolower $prefix]] + 12)}]

        # internal power tables hold energy in the unit of capacitance times voltage squared
        dict set units energy [expr {[dict get $units capacitance] * [dict get $units voltage] ** 2}]
        return $units
    }

    # tables

    proc numbers {text where} {
        variable number_pattern
        set values {}
        foreach item [split $text ,] {
            set item [string trim $item]
            if {![regexp $number_pattern $item]} {
                error "$where: '$item' is not a number"
            }
            lappend values $item
        }
        return $values
    }

    proc template {library name} {
        foreach statement [dict get $library body] {
            if {[dict get $statement kind] eq "group" && [string match *_template [dict get $statement name]]
                && [lindex [dict get $statement value] 0] eq $name} {
                return $statement
            }
        }
        error "[dict get $library where]: no table template $name"
    }

    # the variables, indices and values of a table group, with indices from its template where
    # the group gives none
    proc table {library group} {
        set where [dict get $group where]
        set name [lindex [dict get $group value] 0]
        if {$name eq "scalar"} {
            set template [dict create kind group name scalar value scalar where $where body {}]
        } else {
            set template [template $library $name]
        }

        set variables {}
        set indices {}
        foreach number {1 2 3} {
            set variable [attribute $template variable_$number ""]
            set own [complex $group index_$number]
            if {[llength $own] == 0} {
                set own [complex $template index_$number]
            }
            if {$variable eq "" && [llength $own] == 0} break
            if {$variable eq "" || [llength $own] != 1 || [llength [dict get [lindex $own 0] value]] != 1} {
                error "$where: index_$number of [label $group] is not one list with a variable"
            }
            lappend variables $variable
            lappend indices [numbers [lindex [dict get [lindex $own 0] value] 0] [dict get [lindex $own 0] where]]
        }
        if {[llength $variables] > 2} {
            error "$where: [label $group] has more than two variables"
        }

        set found [complex $group values]
        if {[llength $found] != 1} {
            error "$where: [label $group] has [llength $found] values attributes"
        }
        set statement [lindex $found 0]
        set file [string range $where 0 [string last : $where]-1]
        set rows {}
        foreach text [dict get $statement value] line [dict get $statement lines] {
            lappend rows [numbers $text $file:$line]
        }

        set expected [expr {[llength $indices] == 2 ? [llength [lindex $indices 0]] : 1}]
        set width [expr {[llength $indices] == 0 ? 1 : [llength [lindex $indices end]]}]
        if {[llength $rows] != $expected} {
            error "[dict get $statement where]: [label $group] has [llength $rows] rows of values, expected $expected"
        }
        foreach row $rows line [dict get $statement lines] {
            if {[llength $row] != $width} {
                error "$file:$line: [label $group] has a row of [llength $row] values, expected $width"
            }
        }
        return [dict create where $where label [label $group] variables $variables indices $indices values $rows]
    }

    proc position {grid value} {
        set index 0
        foreach point $grid {
            if {abs($point - $value) <= 1e-6 * max(abs($point), abs($value), 1e-12)} {
                return $index
            }
            incr index
        }
        return -1
    }

    # the value at a point of the grid, which is never interpolated between grid points
    proc lookup {table args} {
        set indices [dict get $table indices]
        if {[llength $args] != [llength $indices]} {
            error "[dict get $table where]: [dict get $table label] has [llength $indices] indices, not [llength $args]"
        }
        set places {}
        set number 0
        foreach value $args grid $indices {
            incr number
            set place [position $grid $value]
            if {$place < 0} {
                error "[dict get $table where]: $value is not on index_$number of [dict get $table label]\
                    ([join $grid {, }])"
            }
            lappend places $place
        }
        set values [dict get $table values]
        switch [llength $places] {
            0 {return [lindex $values 0 0]}
            1 {return [lindex $values 0 [lindex $places 0]]}
            2 {return [lindex $values [lindex $places 0] [lindex $places 1]]}
        }
    }

    # a table's value at an input transition (ns) and a load (pF)
    proc at {library group transition load} {
        set units [units $library]
        set table [table $library $group]
        set point {}
        foreach variable [dict get $table variables] {
            switch $variable {
                input_net_transition - input_transition_time {
                    lappend point [expr {$transition / [dict get $units time]}]
                }
                total_output_net_capacitance {
                    lappend point [expr {$load / [dict get $units capacitance]}]
                }
                default {
                    error "[dict get $table where]: variable $variable of [dict get $table label] is not supported"
                }
            }
        }
        lookup $table {*}$point
    }

    # functions

    # a Liberty function as a tree of {pin NAME}, {constant 0|1}, {not X} and {and|or|xor X Y},
    # where inversion binds first, then xor, then and, then or
    proc function {text {where ""}} {
        set tokens {}
        set index 0
        set length [string length $text]
        while {$index < $length} {
            set char [string index $text $index]
            if {[string is space $char]} {
                incr index
            } elseif {[string first $char "!'*&+|^()"] >= 0} {
                lappend tokens $char
                incr index
            } elseif {[regexp -start $index {\A[A-Za-z_][A-Za-z0-9_]*} $text name]} {
                lappend tokens [list pin $name]
                incr index [string length $name]
            } elseif {[regexp -start $index {\A[01](?![A-Za-z0-9_])} $text]} {
                lappend tokens [list constant $char]
                incr index
            } else {
                error "${where}function \"$text\": unexpected '$char'"
            }
        }
        variable function_tokens $tokens
        variable function_position 0
        variable function_context "${where}function \"$text\""
        set tree [function_or]
        if {$function_position < [llength $tokens]} {
            error "$function_context: unexpected '[lindex $tokens $function_position]'"
        }
        return $tree
    }

    proc function_peek {} {
        variable function_tokens
        variable function_position
        lindex $function_tokens $function_position
    }

    proc function_or {} {
        variable function_position
        set tree [function_and]
        while {[function_peek] in {+ |}} {
            incr function_position
            set tree [list or $tree [function_and]]
        }
        return $tree
    }

    # juxtaposed operands are and-ed
    proc function_and {} {
        variable function_position
        set tree [function_xor]
        while 1 {
            set next [function_peek]
            if {$next in {* &}} {
                incr function_position
            } elseif {!($next in {! (} || [lindex $next 0] in {pin constant})} {
                break
            }
            set tree [list and $tree [function_xor]]
        }
        return $tree
    }

    proc function_xor {} {
        variable function_position
        set tree [function_not]
        while {[function_peek] eq "^"} {
            incr function_position
            set tree [list xor $tree [function_not]]
        }
        return $tree
    }

    proc function_not {} {
        variable function_position
        variable function_tokens
        variable function_context
        set next [function_peek]
        if {$next eq "!"} {
            incr function_position
            return [list not [function_not]]
        }
        if {$next eq "("} {
            incr function_position
            set tree [function_or]
            if {[function_peek] ne ")"} {
                error "$function_context: '(' is never closed"
            }
            incr function_position
        } elseif {[lindex $next 0] in {pin constant}} {
            incr function_position
            set tree $next
        } elseif {$next eq ""} {
            error "$function_context: ends where an operand is expected"
        } else {
            error "$function_context: unexpected '$next'"
        }
        while {[function_peek] eq "'"} {
            incr function_position
            set tree [list not $tree]
        }
        return $tree
    }

    proc function_pins {tree} {
        switch [lindex $tree 0] {
            pin {return [list [lindex $tree 1]]}
            constant {return {}}
            not {return [function_pins [lindex $tree 1]]}
            default {
                lsort -unique [concat [function_pins [lindex $tree 1]] [function_pins [lindex $tree 2]]]
            }
        }
    }
}
