# ROM read hand figures
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
source [file join [file dirname [file normalize [info script]]] junction.tcl]

namespace eval read_hand {
    # Probe frequency for node capacitance, and the q load of the read bench
    variable frequency 1e8
    variable q_load 10e-15

    # Word read for the figures: word 15 puts the single 1 of its kit's bitline on row 7
    # The content files give that 1 to bitline 1 (bit 0) on sky130A and to bitline 5
    # (bit 2) on ihp-sg13g2, whose S_m word sets bit 0 of word 1.
    variable word 15
    variable single_one {sky130A 1 ihp-sg13g2 5}
    variable column 1
    variable bit 0

    # Span of the simulated droop with the keeper off and clk held high, in ns
    variable droop_from 100.0
    variable droop_to 200.0
}

# Stages from the rising clk to the open strobe: node, driver current name and share of that current
# The NAND stacks pass their series current, and the skewed delay stages switch through
# their long device alone.
proc read_hand::clock_stages {} {
    return {
        xread_clk_b      n_logic   1.0
        xread_clk_buf    p_logic   1.0
        xread_set_b      n_logic   0.5
        xread_run        p_logic   1.0
        xread_run_b      n_logic   1.0
        xread_run_d      p_logic   2.0
    }
}

proc read_hand::strobe_stages {} {
    return [list {*}[clock_stages] \
        xread_delay1     n_delay   1.0 \
        xread_open_d     p_delay   1.0 \
        xread_strobe_n   n_logic   1.0 \
        strobe           p_logic   4.0]
}

# Stages from the rising clk to a settled sense inverter output on the slow column
proc read_hand::data_stages {row bit} {
    return [list {*}[clock_stages] \
        xread_decode${row}_b n_logic 0.25 \
        wl\[$row\] p_logic 1.0]
}

# Stages that must switch while set_b is low, so that the run latch holds: the least clk high time
proc read_hand::set_stages {} {
    return {
        xread_run        p_logic   1.0
        xread_run_fb     n_logic   0.5
    }
}

# Flat copy of an extracted netlist's subcircuit, its ports left as nodes
proc read_hand::flat_lines {path} {
    if {![file readable $path]} {
        error "no readable extracted netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+rom\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line] && $inside} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "$path holds no subcircuit rom"
    }
    return $lines
}

# Size parameters of a single device in the kit's own form
proc read_hand::device_params {kit width length} {
    return [string map [list %W $width %L $length] [alo::fact $kit switch device_params]]
}

# Deck that measures device currents and node capacitances, or the bitline droop with the keeper off
proc read_hand::deck {kit corner netlist nodes droop} {
    variable frequency
    variable droop_from
    variable droop_to
    variable word
    variable bit
    set facts [dict get $junction::corners $corner]
    set supply [alo::fact $kit supply [dict get $facts supply]]
    set sizes [alo::rom::logic_sizes $kit]
    set nmos [alo::fact $kit devices nmos model]
    set pmos [alo::fact $kit devices pmos model]
    set lmin [alo::fact $kit devices nmos lmin]
    set cell_w [alo::fact $kit rom cell_w]
    set half [expr {$supply / 2.0}]
    set lines [list "ROM read hand figures, $kit $corner" \
        [junction::models_line $kit $corner] \
        ".temp [dict get $facts celsius]" "" "* extracted ROM, flat" \
        {*}[flat_lines $netlist] "" \
        "* supplies and a read of word $word with clk high" \
        "vdd vdd 0 $supply" "vss vss 0 0" "vclk clk 0 pwl(0 0 10n 0 10.1n $supply)"]
    for {set index 3} {$index >= 0} {incr index -1} {
        lappend lines "va$index a\[$index\] 0 [expr {(($word >> $index) & 1) * $supply}]"
    }

    # Hold the keeper of the slow column off with its gate at vdd, so that the droop is leakage alone
    # The read's own precharge would restore the bitline once the strobe closes, so the
    # precharge gate is forced low until 15 ns and high after it. The droop is taken from
    # 100 ns on, after the kick that the read couples into the bitline has decayed.
    if {$droop} {
        lappend lines "vkeeper xread_latch${bit}_s vdd 0" "vprecharge xread_pre_b 0 pwl(0 0 15n 0 15.1n $supply)" "" ".control" "set num_threads=1" "tran 100p ${droop_to}n" \
            "meas tran bitline_start find v(\"bl\[[set read_hand::column]\]\") at=${droop_from}n" \
            "meas tran bitline_end find v(\"bl\[[set read_hand::column]\]\") at=${droop_to}n" \
            "print bitline_start" "print bitline_end" ".endc" ".end"
        return $lines
    }

    # Start the slow column's output latch from a stable state, because at ss_cold the
    # operating point otherwise settled on its balance point, where the probe reads its
    # gain and not its capacitance
    lappend lines ".nodeset v(q\[$bit\])=0 v(xread_latch${bit}_l)=$supply"

    # Probe every node with an AC current that is switched on one node at a time
    set index 0
    foreach node $nodes {
        lappend lines "iprobe$index 0 $node dc 0 ac 0"
        incr index
    }

    # Single devices: drain through a 0 V source to read the current
    # Each switching device is also biased at the low point of the effective current,
    # gate at half the supply and drain across the whole supply.
    lappend lines "" "* single devices at the corner"
    set nmos_devices [list cell_off $cell_w $lmin 0 $supply]
    foreach {name width length} [list cell_on $cell_w $lmin n_logic [dict get $sizes wn] $lmin \
            n_delay [dict get $sizes wn] [dict get $sizes delay_l]] {
        lappend nmos_devices $name $width $length $supply $half ${name}_low $width $length $half $supply
    }
    foreach {name width length gate drain} $nmos_devices {
        lappend lines "v$name ${name}_d 0 $drain" "vg$name ${name}_g 0 $gate" \
            "x$name ${name}_d ${name}_g 0 0 $nmos [device_params $kit $width $length]"
    }
    set pmos_devices {}
    foreach {name width length} [list p_logic [dict get $sizes wp] $lmin p_delay [dict get $sizes wp] [dict get $sizes delay_l]] {
        lappend pmos_devices $name $width $length 0 $half ${name}_low $width $length $half 0
    }
    foreach {name width length gate drain} $pmos_devices {
        lappend lines "v$name ${name}_d 0 $drain" "vg$name ${name}_g 0 $gate" \
            "x$name ${name}_d ${name}_g vdd vdd $pmos [device_params $kit $width $length]"
    }

    # Currents, then each node's capacitance, then the droop over the window
    lappend lines "" ".control" "set num_threads=1" "op"
    foreach name [current_names] {
        lappend lines "let current_$name = abs(i(v$name))" "print current_$name"
    }
    set index 0
    foreach node $nodes {
        lappend lines "alter @iprobe$index\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
            "let farad_$index = imag(1 / v(\"$node\")) / (2 * pi * $frequency)" "print farad_$index" \
            "alter @iprobe$index\[acmag\] = 0"
        incr index
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Currents that the deck measures
proc read_hand::current_names {} {
    return {cell_on cell_on_low cell_off n_logic n_logic_low n_delay n_delay_low p_logic p_logic_low p_delay p_delay_low}
}

# Effective drive current of a switching device, the mean of its high and low points
# A stage driven by a ramp conducts less than its full-gate current for much of the
# ramp. The mean of the current at full gate and half drain (high point) and at half
# gate and full drain (low point) accounts for it, after "The effective drive current
# in CMOS inverters" (Na and others, IEDM 2002).
proc read_hand::effective {currents name} {
    return [expr {([dict get $currents $name] + [dict get $currents ${name}_low]) / 2.0}]
}

# Parse "name = value" lines that ngspice printed
proc read_hand::printed {log names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "ngspice printed no value for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Stage delay by C dV / I, dV being half the supply
proc read_hand::stage {farad supply current} {
    if {$current <= 0} {
        error "a stage has no drive current"
    }
    return [expr {$farad * $supply / 2.0 / $current}]
}

# Sum the delays of stages given as node, current name and share
proc read_hand::path {stages capacitance currents supply} {
    set total 0.0
    foreach {node current share} $stages {
        set total [expr {$total + [stage [dict get $capacitance $node] $supply [expr {$share * [effective $currents $current]}]]}]
    }
    return $total
}

# Hand figures of one corner from measured currents and capacitances
proc read_hand::figures {supply currents capacitance row bit column window} {
    variable q_load
    set strobe [path [strobe_stages] $capacitance $currents $supply]
    set least_high [path [set_stages] $capacitance $currents $supply]
    set latch [expr {[stage [dict get $capacitance xread_latch${bit}_l] $supply [expr {0.5 * [effective $currents n_logic]}]] \
        + [stage [expr {[dict get $capacitance q\[$bit\]] + $q_load}] $supply [effective $currents p_logic]]}]
    set bitline [stage [dict get $capacitance bl\[$column\]] $supply [effective $currents cell_on]]
    set sense [stage [dict get $capacitance xread_latch${bit}_s] $supply [effective $currents p_logic]]
    set data [expr {[path [data_stages $row $bit] $capacitance $currents $supply] + $bitline + $sense}]

    # Droop of the slow column over the window: seven programmed cells leak it down
    # The off precharge device has almost no voltage across it while the bitline is near vdd.
    set leak [expr {7 * [dict get $currents cell_off]}]
    set droop [expr {$leak * $window / [dict get $capacitance bl\[$column\]]}]
    return [dict create strobe_ns [expr {$strobe * 1e9}] least_high_ns [expr {$least_high * 1e9}] latch_ns [expr {$latch * 1e9}] \
        access_ns [expr {(max($strobe, $data) + $latch) * 1e9}] data_ns [expr {$data * 1e9}] \
        bitline_ns [expr {$bitline * 1e9}] leak_na [expr {$leak * 1e9}] \
        droop_mv [expr {$droop * 1e3}] bl_one_pct [expr {100.0 * (1.0 - $droop / $supply)}]]
}

# Run one corner and print the hand figures beside the droop simulated with the keeper held off
proc read_hand::main {arguments} {
    variable word
    variable column
    variable bit
    variable droop_from
    variable droop_to
    if {[llength $arguments] != 4} {
        error "usage: tclsh benches/read_hand.tcl KIT CORNER EXTRACTED_ROM_NETLIST FOLDER"
    }
    lassign $arguments kit corner netlist folder
    variable single_one
    if {![dict exists $single_one $kit]} {
        error "kit '$kit' has no bitline with a single 1 named (named for: [join [dict keys $single_one] {, }])"
    }
    set column [dict get $single_one $kit]
    set bit [expr {$column / 2}]
    if {![dict exists $junction::corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys $junction::corners] {, }]"
    }
    set row [expr {$word / 2}]
    set nodes [lsort -unique [concat \
        [lmap {node current share} [strobe_stages] {set node}] \
        [lmap {node current share} [data_stages $row $bit] {set node}] \
        [lmap {node current share} [set_stages] {set node}] \
        [list bl\[$column\] xread_latch${bit}_s xread_latch${bit}_l q\[$bit\]]]]
    file mkdir $folder
    foreach {name droop} {read_hand 0 read_droop 1} {
        set handle [open [file join $folder $name.spice] w]
        puts $handle [join [deck $kit $corner [file normalize $netlist] $nodes $droop] \n]
        close $handle
    }
    set log [bench::ngspice $kit $folder read_hand.spice]
    set droop_log [bench::ngspice $kit $folder read_droop.spice]
    set supply [alo::fact $kit supply [dict get $junction::corners $corner supply]]
    set currents {}
    dict for {name value} [printed $log [lmap name [current_names] {string cat current_$name}]] {
        dict set currents [string range $name 8 end] $value
    }
    set capacitance {}
    set index 0
    foreach node $nodes {
        dict set capacitance $node [dict get [printed $log [list farad_$index]] farad_$index]
        incr index
    }
    set bitline [printed $droop_log {bitline_start bitline_end}]
    set simulated [expr {([dict get $bitline bitline_start] - [dict get $bitline bitline_end]) * 10.0 / ($droop_to - $droop_from)}]
    set figures [figures $supply $currents $capacitance $row $bit $column 10e-9]
    puts "corner = $corner"
    foreach {name value} $currents {
        puts [format "current_%s_ua = %.4g" $name [expr {$value * 1e6}]]
    }
    foreach node $nodes {
        puts [format "farad_%s_ff = %.4g" $node [expr {[dict get $capacitance $node] * 1e15}]]
    }
    dict for {name value} $figures {
        puts [format "hand_%s = %.4g" $name $value]
    }
    puts [format "keeper_off_bl_end_pct = %.4g" [expr {100.0 * [dict get $bitline bitline_end] / $supply}]]
    puts [format "keeper_off_droop_mv = %.4g" [expr {$simulated * 1e3}]]
    puts [format "droop_ratio = %.4g" [expr {[dict get $figures droop_mv] / ($simulated * 1e3)}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {read_hand::main $argv} message]} {
        puts stderr "read_hand: $message"
        exit 1
    }
}
