# ------------------------------------------------------------------------------
# liberty.tcl       tables from measures, Liberty writer and reader
# ------------------------------------------------------------------------------

namespace eval eg::char {

    # point whose input charge gives the pin capacitance
    variable capacitance_point {3 3}
}

# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

# index of the greatest value; the first of equal values wins
proc eg::char::slowest {delays} {
    if {![llength $delays]} {
        error "no delays to pick the slowest from"
    }
    set best 0
    for {set index 1} {$index < [llength $delays]} {incr index} {
        if {[lindex $delays $index] > [lindex $delays $best]} {
            set best $index
        }
    }
    return $best
}

proc eg::char::leakage_of {results cell state inputs} {
    set tag [join [lmap pin $inputs {dict get $state $pin}] ""]
    return [dict get $results $cell/leakage/$tag/power]
}

# Liberty units: ns, pF, pJ and nW
proc eg::char::cell_tables {description values indices key thresholds} {
    variable capacitance_point
    set cell [dict get $description cell]
    set drive [dict get $description drive]
    set vdd [dict get [corner $key] vdd]
    set inputs [dict get $description inputs]
    set slews [dict get $indices $drive slews]
    set loads [dict get $indices $drive loads]
    lassign $capacitance_point ci cj

    set leakage {}
    foreach state [input_states $inputs] {
        lappend leakage [state_expression $state] \
            [expr {[leakage_of $values $cell $state $inputs] * 1e9}]
    }

    set pins {}
    set arcs {}
    set candidates {}
    foreach arc [dict get $description arcs] {
        set related [dict get $arc related]
        set states [dict get $arc states]
        set tag [dict get $arc tag]
        set tables {}
        foreach output {rise fall} {
            set input [expr {[dict get $arc sense] eq "negative_unate" ? [opposite $output] : $output}]
            foreach name [list cell_$output ${output}_transition ${output}_power] {
                dict set tables $name {}
            }
            for {set i 0} {$i < 7} {incr i} {
                foreach name [list cell_$output ${output}_transition ${output}_power] {
                    set row($name) {}
                }
                for {set j 0} {$j < 7} {incr j} {
                    set delays {}
                    for {set s 0} {$s < [llength $states]} {incr s} {
                        lappend delays [dict get $values $cell/$related/${tag}s$s/cell_$output/$i/$j]
                    }
                    set s [slowest $delays]
                    set prefix $cell/$related/${tag}s$s
                    set end [dict get $values $prefix/${output}_end_voltage/$i/$j]
                    set rail [expr {$output eq "rise" ? $vdd : 0.0}]
                    if {abs($end - $rail) > 0.01 * $vdd} {
                        error "$cell $related ${tag}s$s point $i $j: the output ends at $end V, short of its rail"
                    }

                    set times [point_times [lindex $slews $i] [dict create $drive [lindex $loads $j]] \
                        $drive $thresholds [settle_floor $description]]
                    set window [expr {1e-9 * ($input eq "rise" ? [dict get $times t2] - [dict get $times t1] \
                        : [dict get $times stop] - [dict get $times t2])}]
                    set after [dict merge [lindex $states $s] [dict create $related [expr {$input eq "rise"}]]]
                    set energy [expr {-$vdd * [dict get $values $prefix/${output}_supply_charge/$i/$j] \
                        - [leakage_of $values $cell $after $inputs] * $window}]
                    if {$output eq "rise"} {
                        set energy [expr {$energy - [lindex $loads $j] * 1e-12 * $vdd * $vdd}]
                    }
                    lappend row(cell_$output) [expr {[lindex $delays $s] * 1e9}]
                    lappend row(${output}_transition) [expr {[dict get $values $prefix/${output}_transition/$i/$j] * 1e9}]
                    lappend row(${output}_power) [expr {$energy * 1e12}]
                }
                foreach name [list cell_$output ${output}_transition ${output}_power] {
                    dict lappend tables $name $row($name)
                }
            }
        }

        # capacitance of each side state at the chosen point
        set rise_delays {}
        for {set s 0} {$s < [llength $states]} {incr s} {
            set prefix $cell/$related/${tag}s$s
            set delay [dict get $values $prefix/cell_rise/$ci/$cj]
            lappend rise_delays $delay
            dict lappend candidates $related [list $delay $prefix]
        }
        set capacitance [pin_capacitance $values $cell/$related/${tag}s[slowest $rise_delays] $vdd $ci $cj]
        lappend arcs [dict create related $related sense [dict get $arc sense] \
            when [dict get $arc when] tables $tables capacitance $capacitance]
    }

    # A pin with several arcs takes the capacitance of its slowest side
    # state over all of them, as a pin with one arc takes its slowest state.
    dict for {related found} $candidates {
        set best [slowest [lmap item $found {lindex $item 0}]]
        dict set pins $related [pin_capacitance $values [lindex $found $best 1] $vdd $ci $cj]
    }
    foreach pin $inputs {
        if {![dict exists $pins $pin]} {
            dict set pins $pin [pin_capacitance $values $cell/$pin/pin $vdd $ci $cj]
        }
    }

    return [dict create cell $cell inputs $inputs output [dict get $description output] \
        function [dict get $description function] slews $slews loads $loads \
        pins $pins arcs $arcs leakage $leakage]
}

# charge over swing, in pF
proc eg::char::pin_capacitance {values prefix vdd i j} {
    set rise [expr {-[dict get $values $prefix/input_rise_charge/$i/$j] / $vdd * 1e12}]
    set fall [expr {[dict get $values $prefix/input_fall_charge/$i/$j] / $vdd * 1e12}]
    return [dict create rise $rise fall $fall]
}

# ------------------------------------------------------------------------------
# writer
# ------------------------------------------------------------------------------

proc eg::char::number {value} {
    return [format %.7f $value]
}

proc eg::char::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc eg::char::table_lines {name template slews loads rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1([quoted_list $slews]);" "$pad    index_2([quoted_list $loads]);"
    set rows_text [lmap row $rows {quoted_list $row}]
    lappend lines "$pad    values([join $rows_text ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

proc eg::char::liberty_header {key thresholds generator {library ""}} {
    set corner [corner $key]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    if {$library eq ""} { set library [library_name $key] }
    set lines [list \
        "/* ------------------------------------------------------------------------------" \
        "   $library.lib" \
        "   generated by $generator from the extracted cells, do not edit" \
        "   ------------------------------------------------------------------------------ */" \
        "library (\"$library\") \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0, pf);" \
        "    default_max_transition : 1.5;" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    nom_process : 1.0;" \
        "    nom_temperature : [number [dict get $corner temp]];" \
        "    nom_voltage : [number $vdd];" \
        "    default_operating_conditions : \"$name\";" \
        "    operating_conditions (\"$name\") \{" \
        "        process : 1.0;" \
        "        temperature : [number [dict get $corner temp]];" \
        "        voltage : [number $vdd];" \
        "        tree_type : balanced_tree;" \
        "    \}"]
    dict for {attribute value} $thresholds {
        lappend lines "    $attribute : [number $value];"
    }
    lappend lines \
        "    voltage_map (VPWR, [number $vdd]);" \
        "    voltage_map (VPB, [number $vdd]);" \
        "    voltage_map (VGND, 0.0);" \
        "    voltage_map (VNB, 0.0);" \
        "    lu_table_template (del_1_7_7) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    power_lut_template (power_outputs_1) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}"
    return $lines
}

proc eg::char::liberty_cell {tables area} {
    set cell [dict get $tables cell]
    set lines [list "" "    cell (\"$cell\") \{" \
        "        area : [number $area];" \
        "        dont_use : true;"]

    # Standard-mode leakage is the cell's own figure, and every state is
    # listed. A state is standard where each pin has an arc whose when allows it.
    set sum 0.0
    set count 0
    set whens {}
    foreach arc [dict get $tables arcs] {
        dict lappend whens [dict get $arc related] [dict get $arc when]
    }
    set standard {}
    dict for {related list} $whens {
        if {"" ni $list} {
            lappend standard ([join [lmap when $list {string cat ( $when )}] |])
        }
    }
    foreach {when value} [dict get $tables leakage] {
        set values {}
        foreach term [split $when &] {
            dict set values [string trimleft $term !] [expr {[string index $term 0] ne "!"}]
        }
        if {![llength $standard] || [evaluate [join $standard &] $values]} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    lappend lines "        cell_leakage_power : [format %.6g [expr {$count ? $sum / $count : 0.0}]];"
    foreach {when value} [dict get $tables leakage] {
        lappend lines "        leakage_power () \{" \
            "            value : [format %.6g $value];" \
            "            when : \"$when\";" \
            "        \}"
    }

    lappend lines \
        "        pg_pin (VGND) \{ pg_type : primary_ground; voltage_name : VGND; related_bias_pin : VNB; \}" \
        "        pg_pin (VNB) \{ pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; \}" \
        "        pg_pin (VPB) \{ pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; \}" \
        "        pg_pin (VPWR) \{ pg_type : primary_power; voltage_name : VPWR; related_bias_pin : VPB; \}"

    set slews [dict get $tables slews]
    set loads [dict get $tables loads]
    foreach pin [dict get $tables inputs] {
        set capacitance [dict get $tables pins $pin]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : input;" \
            "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [number [lindex $slews end]];" \
            "            related_power_pin : VPWR;" \
            "            related_ground_pin : VGND;" \
            "        \}"
    }

    lappend lines "        pin (\"[dict get $tables output]\") \{" \
        "            direction : output;" \
        "            function : \"([dict get $tables function])\";" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            related_power_pin : VPWR;" \
        "            related_ground_pin : VGND;"
    foreach arc [dict get $tables arcs] {
        set arc_tables [dict get $arc tables]
        lappend lines "            timing () \{" \
            "                related_pin : \"[dict get $arc related]\";" \
            "                timing_sense : [dict get $arc sense];" \
            "                timing_type : combinational;"
        if {[dict get $arc when] ne ""} {
            lappend lines "                when : \"[dict get $arc when]\";"
        }
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[table_lines $name del_1_7_7 $slews $loads [dict get $arc_tables $name] 16]
        }
        lappend lines "            \}" \
            "            internal_power () \{" \
            "                related_pin : \"[dict get $arc related]\";"
        if {[dict get $arc when] ne ""} {
            lappend lines "                when : \"[dict get $arc when]\";"
        }
        foreach name {rise_power fall_power} {
            lappend lines {*}[table_lines $name power_outputs_1 $slews $loads [dict get $arc_tables $name] 16]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}" "    \}"
    return $lines
}

# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------

proc eg::char::liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices {\A\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))} \
                $text match string punct word]} {
            if {[string trim [string range $text $position end]] eq ""} { break }
            error "cannot read Liberty text at \"[string range $text $position [expr {$position + 30}]]\""
        }
        lassign $match from to
        if {$to < $from} { break }
        if {[lindex $string 0] >= 0} {
            lappend tokens [list string [string range $text [expr {[lindex $string 0] + 1}] [expr {[lindex $string 1] - 1}]]]
        } elseif {[lindex $punct 0] >= 0} {
            lappend tokens [list punct [string range $text {*}$punct]]
        } elseif {[lindex $word 0] >= 0} {
            lappend tokens [list word [string range $text {*}$word]]
        } else {
            break
        }
        set position [expr {$to + 1}]
    }
    return $tokens
}

# A statement is {attribute NAME VALUE}, {complex NAME ARGUMENTS} or
# {group NAME ARGUMENTS STATEMENTS}.
proc eg::char::parse_liberty {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set statements [liberty_statements $tokens position 0]
    if {$position != [llength $tokens]} {
        error "Liberty text goes on after its last group"
    }
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group" || [lindex $statements 0 1] ne "library"} {
        error "Liberty text does not hold one library group"
    }
    return [lindex $statements 0]
}

proc eg::char::liberty_statements {tokens position_name depth} {
    upvar 1 $position_name position
    set statements {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq "\}"} {
            if {!$depth} { error "Liberty text closes a group that it never opened" }
            return $statements
        }
        if {$kind ne "word"} {
            error "Liberty text has \"$value\" where a name belongs"
        }
        set name $value
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq ":"} {
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind ni {word string}} { error "attribute $name has no value" }
            incr position
            lassign [lindex $tokens $position] kind end
            if {$kind ne "punct" || $end ne ";"} { error "attribute $name does not end with ;" }
            incr position
            lappend statements [list attribute $name $value]
        } elseif {$kind eq "punct" && $value eq "("} {
            incr position
            set arguments {}
            while 1 {
                lassign [lindex $tokens $position] kind value
                if {$kind eq "punct" && $value eq ")"} { incr position; break }
                if {$kind eq "punct" && $value eq ","} { incr position; continue }
                if {$kind ni {word string}} { error "$name has \"$value\" in its arguments" }
                lappend arguments $value
                incr position
            }
            lassign [lindex $tokens $position] kind value
            if {$kind eq "punct" && $value eq "\{"} {
                incr position
                set body [liberty_statements $tokens position [expr {$depth + 1}]]
                lassign [lindex $tokens $position] kind value
                if {$kind ne "punct" || $value ne "\}"} { error "group $name is not closed" }
                incr position
                lappend statements [list group $name $arguments $body]
            } elseif {$kind eq "punct" && $value eq ";"} {
                incr position
                lappend statements [list complex $name $arguments]
            } else {
                error "$name (...) is followed by neither a group nor ;"
            }
        } else {
            error "Liberty name $name is followed by \"$value\""
        }
    }
    if {$depth} { error "Liberty text ends inside a group" }
    return $statements
}

# groups of one type in a group's body, optionally of one name
proc eg::char::groups {group type {name ""}} {
    set found {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type
                && ($name eq "" || [lindex $statement 2 0] eq $name)} {
            lappend found $statement
        }
    }
    return $found
}

proc eg::char::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "expected one $type group [string trim "$name"] and found [llength $found]"
    }
    return [lindex $found 0]
}

proc eg::char::attribute {group name} {
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "no attribute $name in [lindex $group 1] [lindex $group 2]"
}

proc eg::char::complex {group name} {
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "no $name in [lindex $group 1] [lindex $group 2]"
}

# a table group as {index_1 index_2 rows}
proc eg::char::table {group} {
    set first [liberty_numbers [join [complex $group index_1] ,]]
    set second [liberty_numbers [join [complex $group index_2] ,]]
    set rows [lmap row [complex $group values] {liberty_numbers $row}]
    if {[llength $rows] != [llength $first]} {
        error "table [lindex $group 1] has [llength $rows] rows for [llength $first] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "a row of table [lindex $group 1] has [llength $row] values for [llength $second] loads"
        }
    }
    return [dict create index_1 $first index_2 $second rows $rows]
}

# ------------------------------------------------------------------------------
# lookup
# ------------------------------------------------------------------------------

proc eg::char::bracket {index value what} {
    set last [expr {[llength $index] - 1}]
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$what $value lies outside the table, [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $last - 1 && $value > [lindex $index [expr {$k + 1}]]} {incr k} {}
    set low [lindex $index $k]
    set high [lindex $index [expr {$k + 1}]]
    return [list $k [expr {($value - $low) / ($high - $low)}]]
}

# bilinear within the table; a point outside it is refused
proc eg::char::table_value {table slew load} {
    lassign [bracket [dict get $table index_1] $slew "input slew"] i u
    lassign [bracket [dict get $table index_2] $load "load"] j v
    set rows [dict get $table rows]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# true where two whens allow the same states of the cell's input pins
proc eg::char::same_condition {first second pins} {
    set states [input_states $pins]
    set one [lmap state $states {evaluate $first $state}]
    if {1 ni $one} {
        error "no input state meets the when \"$first\""
    }
    return [expr {$one eq [lmap state $states {evaluate $second $state}]}]
}

# Groups of one type on the output pin from the related pin. With a when,
# only the group whose when allows the same states is kept, and without
# one a pin with several groups is refused.
proc eg::char::arc_groups {cell_group type related when} {
    set cell [lindex $cell_group 2 0]
    set output {}
    set inputs {}
    foreach pin [groups $cell_group pin] {
        switch -- [attribute $pin direction] {
            output  { lappend output $pin }
            input   { lappend inputs [lindex $pin 2 0] }
        }
    }
    if {[llength $output] != 1} {
        error "$cell has [llength $output] output pins"
    }
    set found {}
    foreach group [groups [lindex $output 0] $type] {
        if {[attribute $group related_pin] eq $related} { lappend found $group }
    }
    if {![llength $found]} {
        error "$cell has no $type arc from $related"
    }
    if {$when eq ""} {
        if {[llength $found] > 1} {
            error "$cell has [llength $found] $type arcs from $related, so one must be named by its when"
        }
        return [lindex $found 0]
    }
    set matched {}
    foreach group $found {
        if {[catch {attribute $group when} other]} { continue }
        if {[same_condition $when $other $inputs]} { lappend matched $group }
    }
    if {[llength $matched] != 1} {
        error "$cell has [llength $matched] $type arcs from $related with the when \"$when\", not one"
    }
    return [lindex $matched 0]
}

proc eg::char::arc_tables {library cell related {when ""}} {
    set timing [arc_groups [group $library cell $cell] timing $related $when]
    set tables {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $name [table [group $timing $name]]
    }
    return $tables
}

# Delays of a chain of the cell driving itself: the slews are iterated to
# where each edge's input slew is the other edge's output transition.
proc eg::char::chain_point {tables load} {
    set rise 0.05
    set fall 0.05
    for {set pass 0} {$pass < 50} {incr pass} {
        set next_rise [table_value [dict get $tables rise_transition] $fall $load]
        set next_fall [table_value [dict get $tables fall_transition] $rise $load]
        set moved [expr {abs($next_rise - $rise) + abs($next_fall - $fall)}]
        set rise $next_rise
        set fall $next_fall
        if {$moved < 1e-7} { break }
    }
    if {$moved >= 1e-7} {
        error "the chain slews did not settle"
    }
    return [dict create rise_slew $rise fall_slew $fall \
        tplh [table_value [dict get $tables cell_rise] $fall $load] \
        tphl [table_value [dict get $tables cell_fall] $rise $load]]
}
