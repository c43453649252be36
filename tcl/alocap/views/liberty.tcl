# Liberty of the trim ROM from its characterised figures

namespace eval alo::views {}

# Keys of a characterisation that the Liberty writer needs, with what each holds
variable alo::views::liberty_keys {
    library "library name"
    cell "cell name"
    header "lines that say how the figures were made"
    corner "dict of name, process, vdd and temp"
    area "cell area in um2"
    values "the content, one integer a word"
    bits "bits a word"
    slews "clk transitions of the tables' first index, ns"
    loads "output loads of the tables' second index, pF"
    delay "bit to dict of rise and fall, each a table of slew rows by load columns, ns"
    transition "bit to dict of rise and fall tables, ns"
    clk_cap "clk capacitance, pF"
    a_cap "address bit to its capacitance, pF"
    setup "address bit to dict of rise and fall, ns"
    hold "address bit to dict of rise and fall, ns"
    pulse "dict of the least high and low times of clk, ns"
    period "least period of clk, ns"
    leakage "cell leakage, nW"
    energy "pin (clk, a, q) to dict of rise and fall energy, pJ"
}

# Number in the Liberty's fixed format
proc alo::views::lib_number {value} {
    if {![string is double -strict $value]} {
        error "liberty: '$value' is not a number"
    }
    set text [format %.6g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

# A quoted, comma-separated list of numbers
proc alo::views::lib_list {values} {
    return "\"[join [lmap value $values {lib_number $value}] {, }]\""
}

# Check a table against its index lengths and return its values lines
proc alo::views::lib_values {table rows columns what} {
    if {[llength $table] != $rows} {
        error "liberty: $what has [llength $table] rows, not $rows"
    }
    set lines {}
    foreach row $table {
        if {[llength $row] != $columns} {
            error "liberty: a row of $what has [llength $row] values, not $columns"
        }
        lappend lines [lib_list $row]
    }
    return $lines
}

# Boolean function of one output bit: the words whose bit is 1, as minterms of the address
proc alo::views::bit_function {values bit address} {
    set terms {}
    set word 0
    foreach value $values {
        if {($value >> $bit) & 1} {
            set literals {}
            for {set line [expr {$address - 1}]} {$line >= 0} {incr line -1} {
                lappend literals [expr {($word >> $line) & 1 ? "" : "!"}]a\[$line\]
            }
            lappend terms "([join $literals &])"
        }
        incr word
    }
    if {![llength $terms]} {
        return 0
    }
    return [join $terms |]
}

# Text of the Liberty file of one corner
proc alo::views::liberty {data} {
    variable liberty_keys
    foreach {key meaning} $liberty_keys {
        if {![dict exists $data $key]} {
            error "liberty: the characterisation gives no $key ($meaning)"
        }
    }
    dict with data {}
    set address [address_bits [llength $values]]
    set slew_count [llength $slews]
    set load_count [llength $loads]
    if {$slew_count < 2 || $load_count < 2} {
        error "liberty: the tables need two slews and two loads at least, not $slew_count and $load_count"
    }
    foreach name {process vdd temp name} {
        if {![dict exists $corner $name]} {
            error "liberty: the corner gives no $name"
        }
    }
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set conditions [dict get $corner name]

    set out {}
    foreach line $header {
        lappend out "/* $line */"
    }
    lappend out "library ($library) \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" \
        "  nom_voltage : [lib_number $vdd];" \
        "  nom_temperature : [lib_number $temp];" \
        "  operating_conditions ($conditions) \{" \
        "    process : 1;" \
        "    voltage : [lib_number $vdd];" \
        "    temperature : [lib_number $temp];" \
        "  \}" \
        "  default_operating_conditions : $conditions;" \
        "  voltage_map (vdd, [lib_number $vdd]);" \
        "  voltage_map (vss, 0);" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  lu_table_template (clk_by_load) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([lib_list $slews]);" \
        "    index_2 ([lib_list $loads]);" \
        "  \}" \
        "  type (a_bus) \{" \
        "    base_type : array;" \
        "    data_type : bit;" \
        "    bit_width : $address;" \
        "    bit_from : [expr {$address - 1}];" \
        "    bit_to : 0;" \
        "    downto : true;" \
        "  \}" \
        "  type (q_bus) \{" \
        "    base_type : array;" \
        "    data_type : bit;" \
        "    bit_width : $bits;" \
        "    bit_from : [expr {$bits - 1}];" \
        "    bit_to : 0;" \
        "    downto : true;" \
        "  \}" \
        "  cell ($cell) \{" \
        "    area : [lib_number $area];" \
        "    dont_touch : true;" \
        "    dont_use : true;" \
        "    interface_timing : true;" \
        "    cell_leakage_power : [lib_number $leakage];" \
        "    pg_pin (vdd) \{" \
        "      voltage_name : vdd;" \
        "      pg_type : primary_power;" \
        "    \}" \
        "    pg_pin (vss) \{" \
        "      voltage_name : vss;" \
        "      pg_type : primary_ground;" \
        "    \}"

    # One flip-flop a bit, whose next state is that bit of the content
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend out "    ff (IQ$bit, IQN$bit) \{" \
            "      clocked_on : \"clk\";" \
            "      next_state : \"[bit_function $values $bit $address]\";" \
            "    \}"
    }

    # The clock
    lappend out "    pin (clk) \{" \
        "      direction : input;" \
        "      clock : true;" \
        "      related_power_pin : vdd;" \
        "      related_ground_pin : vss;" \
        "      capacitance : [lib_number $clk_cap];" \
        "      min_pulse_width_high : [lib_number [dict get $pulse high]];" \
        "      min_pulse_width_low : [lib_number [dict get $pulse low]];" \
        "      min_period : [lib_number $period];" \
        {*}[internal_power [dict get $energy clk] {} 6] \
        "    \}"

    # The address, with its setup and hold against the rising clk
    lappend out "    bus (a) \{" \
        "      bus_type : a_bus;" \
        "      direction : input;" \
        "      related_power_pin : vdd;" \
        "      related_ground_pin : vss;"
    for {set line [expr {$address - 1}]} {$line >= 0} {incr line -1} {
        lappend out "      pin (a\[$line\]) \{" \
            "        capacitance : [lib_number [dict get $a_cap $line]];"
        foreach {kind figures} [list setup_rising [dict get $setup $line] hold_rising [dict get $hold $line]] {
            lappend out "        timing () \{" \
                "          related_pin : \"clk\";" \
                "          timing_type : $kind;" \
                "          rise_constraint (scalar) \{" \
                "            values (\"[lib_number [dict get $figures rise]]\");" \
                "          \}" \
                "          fall_constraint (scalar) \{" \
                "            values (\"[lib_number [dict get $figures fall]]\");" \
                "          \}" \
                "        \}"
        }
        lappend out {*}[internal_power [dict get $energy a] {} 8] \
            "      \}"
    }
    lappend out "    \}"

    # The data, each bit a non-unate arc from the rising clk
    lappend out "    bus (q) \{" \
        "      bus_type : q_bus;" \
        "      direction : output;" \
        "      related_power_pin : vdd;" \
        "      related_ground_pin : vss;"
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend out "      pin (q\[$bit\]) \{" \
            "        function : \"IQ$bit\";" \
            "        timing () \{" \
            "          related_pin : \"clk\";" \
            "          timing_type : rising_edge;" \
            "          timing_sense : non_unate;"
        foreach {group source edge} {cell_rise delay rise rise_transition transition rise cell_fall delay fall fall_transition transition fall} {
            set table [dict get [dict get [set $source] $bit] $edge]
            lappend out "          $group (clk_by_load) \{" \
                "            values ( \\"
            set rows [lib_values $table $slew_count $load_count "$group of q\[$bit\]"]
            set last [expr {[llength $rows] - 1}]
            set index 0
            foreach row $rows {
                lappend out "              $row[expr {$index < $last ? ", \\" : ""}]"
                incr index
            }
            lappend out "            );" \
                "          \}"
        }
        lappend out "        \}" \
            {*}[internal_power [dict get $energy q] clk 8] \
            "      \}"
    }
    lappend out "    \}" \
        "  \}" \
        "\}"
    return [join $out \n]\n
}

# Internal power group of a pin, from its rise and fall energy in pJ
proc alo::views::internal_power {figures related indent} {
    set pad [string repeat " " $indent]
    set lines [list "${pad}internal_power () \{"]
    if {$related ne ""} {
        lappend lines "$pad  related_pin : \"$related\";"
    }
    lappend lines "$pad  related_pg_pin : vdd;"
    foreach {group edge} {rise_power rise fall_power fall} {
        lappend lines "$pad  $group (scalar) \{" \
            "$pad    values (\"[lib_number [dict get $figures $edge]]\");" \
            "$pad  \}"
    }
    lappend lines "$pad\}"
    return $lines
}

# Text of a file, or an error that names what it should have held
proc alo::views::read_text {path what} {
    if {![file readable $path]} {
        error "no readable $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The table indices of a Liberty file and its clk-to-q delay tables by edge:
# {index_1 index_2 {rise {table ...} fall {table ...}}}, each table a list of rows
proc alo::views::lib_delay_tables {path} {
    set text [read_text $path {Liberty file}]
    foreach name {index_1 index_2} {
        if {![regexp "$name \\(\"(\[^\"\]*)\"\\);" $text -> list]} {
            error "$path gives no $name"
        }
        set $name [lmap value [split $list ,] {string trim $value}]
    }
    set tables {}
    foreach {-> group body} [regexp -all -inline {(\w+) \(\w+\) \{\s*values \(([^;]*)\);} $text] {
        if {$group ni {cell_rise cell_fall}} {
            continue
        }
        set rows [lmap {-> row} [regexp -all -inline {"([^"]*)"} $body] {lmap value [split $row ,] {string trim $value}}]
        if {[llength $rows] != [llength $index_1] || [lsearch -exact -not [lmap row $rows {llength $row}] [llength $index_2]] >= 0} {
            error "$path holds a $group table that does not fit its indices"
        }
        dict lappend tables [string range $group 5 end] $rows
    }
    foreach key {rise fall} {
        if {![dict exists $tables $key]} {
            error "$path holds no cell_$key table"
        }
    }
    return [list $index_1 $index_2 $tables]
}

# Numbers of the Liberty groups of a file that the Verilog's specify block
# takes its figures from: the clk-to-q delays of every bit by edge, and the
# worst setup and hold of the address bits by the address's edge, in ns
proc alo::views::lib_figures {path} {
    set text [read_text $path {Liberty file}]
    set figures {}
    dict for {key tables} [lindex [lib_delay_tables $path] 2] {
        dict set figures $key [concat {*}[concat {*}$tables]]
    }
    # Constraint values follow their timing type, line by line
    set kind ""
    foreach line [split $text \n] {
        if {[regexp {timing_type : (\w+);} $line -> type]} {
            set kind $type
        } elseif {$kind in {setup_rising hold_rising} && [regexp {values \("([-+0-9.eE]+)"\);} $line -> number]} {
            dict lappend figures [string map {_rising {}} $kind] $number
        }
    }
    foreach kind {setup hold} {
        if {![dict exists $figures $kind]} {
            error "$path holds no ${kind}_rising constraint"
        }
    }
    return $figures
}

# Specify figures of the Verilog from the Liberty files of every corner:
# for each, least:typical:greatest, the typical from the corner named tt
proc alo::views::specify_figures {libs} {
    if {![dict exists $libs tt]} {
        error "the specify figures need the Liberty of corner tt"
    }
    set result {}
    foreach key {rise fall setup hold} {
        set least {}
        set greatest {}
        dict for {corner path} $libs {
            set numbers [dict get [lib_figures $path] $key]
            lappend least [tcl::mathfunc::min {*}$numbers]
            lappend greatest [tcl::mathfunc::max {*}$numbers]
        }
        set numbers [lsort -real [dict get [lib_figures [dict get $libs tt]] $key]]
        set typical [lindex $numbers [expr {[llength $numbers] / 2}]]
        if {$key in {setup hold}} {
            set typical [lindex $numbers end]
        }
        dict set result $key [list [tcl::mathfunc::min {*}$least] $typical [tcl::mathfunc::max {*}$greatest]]
    }
    return $result
}
