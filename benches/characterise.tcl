# Characteriser of the trim ROM: ngspice runs on the extracted ROM at one
# corner, and the Liberty file written from them
#
#   tclsh benches/characterise.tcl KIT CORNER LIMITS NETLIST CONTENT LEF FOLDER OUT.lib
#
# The corner's conditions come from the locked limits file, the device models
# from the kit file, and the netlist is the one that signoff extract writes.
source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] read_post.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval char {
    namespace import ::waves::*

    # Grid of the delay and slew tables: clk transition (20 to 80%, ns) and load (pF)
    variable slews {0.02 0.2 0.8}
    variable loads {0.001 0.005 0.02 0.05}

    # Clock of the delay runs: period and high time, ns, longer than the
    # stated least period so that every read ends before the next
    variable period 10.0
    variable high 5.0

    # Edges of the address and of the clock outside the delay tables, ns (20 to 80%)
    variable edge 0.1

    # Resolution of a search for a setup, hold or pulse width, ns
    variable resolution 0.005

    # Quiet time at the end of the static run, over whose last tenth the leakage is taken, ns
    variable quiet 2000

    # Solver settings of every run
    # (trtol 1 against the 0.15 of the sign-off decks: on 12 reads at tt it
    # moved no delay by more than 0.05% and no transition by more than 0.4%,
    # and ran 2.2 times faster)
    variable options ".options noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-10"

    # Time step and its ceiling of every transient, s
    variable step 50p
    variable ceiling 500p
}

# Conditions of one corner from the [[corner]] tables of a limits file
proc char::corner {limits name} {
    set found {}
    foreach table [alo::config::tables $limits corner] {
        set keys [dict get $table keys]
        if {![dict exists $keys name] || [lindex [dict get $keys name] 1] ne $name} {
            continue
        }
        if {[llength [dict get $table unread]]} {
            error [lindex [dict get $table unread] 0]
        }
        set corner [dict create name $name res nominal cap nominal]
        dict for {key parsed} $keys {
            dict set corner $key [lindex $parsed 1]
        }
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$limits: corner $name gives no $key"
            }
        }
        lappend found $corner
    }
    if {[llength $found] != 1} {
        error "$limits holds [llength $found] corners named '$name', not one"
    }
    return [lindex $found 0]
}

# Model lines of a deck at a corner, from the kit file's recipe
proc char::model_lines {kit corner} {
    set facts [alo::kit_facts $kit]
    if {![dict exists $facts corners]} {
        error "the kit file of $kit gives no corners recipe"
    }
    set recipe [dict get $facts corners]
    set process [dict get $corner process]
    if {![dict exists $recipe process $process]} {
        error "the kit file of $kit has no process corner '$process'"
    }
    set map [list %pdk% [dict get $facts pdk_path] %process% [dict get $recipe process $process]]
    foreach kind {res cap} {
        set level [dict get $corner $kind]
        if {![dict exists $recipe $kind $level]} {
            error "the kit file of $kit has no $kind corner '$level'"
        }
        dict for {key value} [dict get $recipe $kind $level] {
            lappend map %${kind}_$key% $value
        }
    }
    set lines {}
    foreach line [dict get $recipe models] {
        set line [string map $map $line]
        if {[regexp {%[a-z_]+%} $line field]} {
            error "the kit file of $kit leaves $field of '$line' unnamed"
        }
        lappend lines $line
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# Port names of the ROM's subcircuit in a netlist
proc char::ports {netlist cell} {
    set text [alo::views::read_text $netlist netlist]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Piecewise-linear text of a list of time and value pairs, in s and V
proc char::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.6e $time] [format %.6g $value]
    }
    return "PWL([join $words { }])"
}

# Ramp time from 0 to 100% of an edge whose 20 to 80% time is given
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Bits set in a number
proc char::popcount {value} {
    set count 0
    while {$value} {
        incr count [expr {$value & 1}]
        set value [expr {$value >> 1}]
    }
    return $count
}

# Slowest word of each bit and edge from measured reads
# Each measurement is {word bit edge delay transition}; the result maps bit
# and edge to {delay transition word} of the read with the greatest delay.
proc char::slowest {measurements bits} {
    set result {}
    foreach measurement $measurements {
        lassign $measurement word bit edge delay transition
        if {$edge ni {rise fall}} {
            error "a measurement of word $word, bit $bit has the edge '$edge'"
        }
        if {![dict exists $result $bit $edge] || $delay > [lindex [dict get $result $bit $edge] 0]} {
            dict set result $bit $edge [list $delay $transition $word]
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach edge {rise fall} {
            if {![dict exists $result $bit $edge]} {
                error "no read measured the $edge of bit $bit"
            }
        }
    }
    return $result
}

# Least values at which a probe still works, by bisection of each of its
# parts between a value that fails and one that works, to the resolution.
# The probe takes one value a part and returns 1 for each part that read
# right and 0 for each that did not.
proc char::search {probe parts fails works resolution what} {
    set low [lrepeat $parts $fails]
    set high [lrepeat $parts $works]
    if {[{*}$probe $high] ne [lrepeat $parts 1]} {
        error "$what: the ROM does not read right at $works ns, the search's upper end"
    }
    if {[{*}$probe $low] ne [lrepeat $parts 0]} {
        error "$what: the ROM still reads right at $fails ns, the search's lower end"
    }
    set steps 0
    while {[tcl::mathfunc::max {*}[lmap a $low b $high {expr {abs($b - $a)}}]] > $resolution} {
        if {[incr steps] > 40} {
            error "$what: the search did not close within 40 steps"
        }
        set middle [lmap a $low b $high {expr {($a + $b) / 2.0}}]
        set results [{*}$probe $middle]
        if {[llength $results] != $parts} {
            error "$what: the probe gave [llength $results] results for $parts parts"
        }
        foreach result $results index [range $parts] {
            if {$result} {
                lset high $index [lindex $middle $index]
            } else {
                lset low $index [lindex $middle $index]
            }
        }
    }
    return $high
}

# Two words of the content that differ in the most bits, the lower first
proc char::farthest_pair {values} {
    set best {0 1}
    set most -1
    set words [llength $values]
    for {set a 0} {$a < $words} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $words} {incr b} {
            set count [popcount [expr {[lindex $values $a] ^ [lindex $values $b]}]]
            if {$count > $most} {
                set most $count
                set best [list $a $b]
            }
        }
    }
    return $best
}

# Text of a deck: the corner's models, the ROM, its supplies and sources, and a control part
# Sources maps each input port to its PWL points; every output port gets the load.
proc char::deck {kit corner netlist title sources load control} {
    set ports [ports $netlist rom]
    set lines [list "* $title at [dict get $corner name]: [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"]
    lappend lines {*}[model_lines $kit $corner]
    lappend lines ".include [file normalize $netlist]"
    lappend lines "xdut [join $ports { }] rom"
    lappend lines "Vvdd vdd 0 \{vdd\}" "Vvss vss 0 0"
    foreach port $ports {
        if {$port in {vdd vss}} {
            continue
        }
        if {[string match q\\\[*\\\] $port]} {
            lappend lines "C[string map {[ _ ] _} $port] $port 0 $load"
        } elseif {[dict exists $sources $port]} {
            lappend lines "V[string map {[ _ ] _} $port] $port 0 [pwl [dict get $sources $port]]"
        } else {
            error "the deck gives the input $port no source"
        }
    }
    lappend lines $::char::options ".control" "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# Run a deck in a folder and read the waves it wrote
proc char::simulate {kit folder name text names} {
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    file delete [file join $folder $name.txt]
    bench::ngspice $kit $folder $name.sp
    return [read_waves [file join $folder $name.txt] $names]
}

# Clock and address points of a run of reads
# Each read is {word rise high ?change?}: the rising clk's 50% time and its
# high time, in s. The address moves to the word halfway through the low time
# before the rise, or at the change time, which may be one time for every
# address bit or a list of one time a bit, lowest bit first.
proc char::read_sources {reads vdd clk_slew address_slew address} {
    set clk_ramp [ramp $clk_slew]
    set address_ramp [ramp $address_slew]
    set clk [list 0 0]
    set lines {}
    for {set line 0} {$line < $address} {incr line} {
        dict set lines $line [list 0 [expr {(([lindex $reads 0 0] >> $line) & 1) * $vdd}]]
    }
    set previous [lindex $reads 0 0]
    set last_fall 0
    foreach read $reads {
        lassign $read word rise high change
        if {$change eq ""} {
            set change [expr {($last_fall + $rise) / 2.0}]
        }
        if {[llength $change] == 1} {
            set change [lrepeat $address $change]
        }
        if {[llength $change] != $address} {
            error "a read gives [llength $change] change times for $address address bits"
        }
        for {set line 0} {$line < $address} {incr line} {
            set from [expr {(($previous >> $line) & 1) * $vdd}]
            set to [expr {(($word >> $line) & 1) * $vdd}]
            if {$from != $to} {
                set at [lindex $change $line]
                dict lappend lines $line [expr {$at - $address_ramp / 2}] $from [expr {$at + $address_ramp / 2}] $to
            }
        }
        lappend clk [expr {$rise - $clk_ramp / 2}] 0 [expr {$rise + $clk_ramp / 2}] $vdd \
            [expr {$rise + $high - $clk_ramp / 2}] $vdd [expr {$rise + $high + $clk_ramp / 2}] 0
        set last_fall [expr {$rise + $high}]
        set previous $word
    }
    set sources [dict create clk $clk]
    dict for {line points} $lines {
        if {[llength $points] > 2} {
            set times [lmap {time value} $points {set time}]
            if {$times ne [lsort -real $times]} {
                error "the changes of address bit $line do not follow one another in time"
            }
        }
        dict set sources a\[$line\] $points
    }
    return $sources
}

# Delay and transition of every bit that changes in each read of a run
# A read's delay is from the clk's 50% point to the last 50% crossing of the
# bit in the read's period, and its transition from 20% to 80% of that edge.
# A bit that is not the word's value at the period's end fails the run.
proc char::read_figures {waves reads values bits vdd period} {
    set times [dict get $waves time]
    set stop [lindex $times end]
    set measured {}
    set previous ""
    set index 0
    foreach read $reads {
        lassign $read word rise
        set end [expr {min($rise + $period, $stop)}]
        set value [lindex $values $word]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set wave [dict get $waves "\"q\[$bit\]\""]
            set want [expr {($value >> $bit) & 1}]
            set level [value_at $times $wave $end]
            if {abs($level - $want * $vdd) > 0.1 * $vdd} {
                error "read $index (word $word) leaves q\[$bit\] at [format %.3f $level] V, not [expr {$want ? $vdd : 0}] V"
            }
            if {$previous eq "" || (([lindex $values $previous] >> $bit) & 1) == $want} {
                continue
            }
            set middle [read::crossings $times $wave [expr {$vdd / 2.0}] $rise $end]
            if {![llength $middle]} {
                error "read $index (word $word): q\[$bit\] does not cross half the supply"
            }
            set at [lindex $middle end]
            set low [lindex [read::crossings $times $wave [expr {0.2 * $vdd}] $rise $end] end]
            set high [lindex [read::crossings $times $wave [expr {0.8 * $vdd}] $rise $end] end]
            if {$low eq "" || $high eq ""} {
                error "read $index (word $word): q\[$bit\] does not cross 20% and 80% of the supply"
            }
            lappend measured [list $word $bit [expr {$want ? "rise" : "fall"}] \
                [expr {($at - $rise) * 1e9}] [expr {abs($high - $low) * 1e9}]]
        }
        set previous $word
        incr index
    }
    return $measured
}

# Words to read, in order, so that each word of a list of {word bit} is read
# once after a word in which that bit has the other value
proc char::cover_sequence {values needs} {
    set wanted {}
    foreach need $needs {
        lassign $need word bit
        dict set wanted $word [expr {[expr {[dict exists $wanted $word] ? [dict get $wanted $word] : 0}] | (1 << $bit)}]
    }
    set order {}
    foreach word [lsort -integer [dict keys $wanted]] {
        set bits [dict get $wanted $word]
        set value [lindex $values $word]
        while {$bits} {
            set best -1
            set best_count 0
            set other 0
            foreach candidate $values {
                set count [popcount [expr {($candidate ^ $value) & $bits}]]
                if {$count > $best_count} {
                    set best $other
                    set best_count $count
                }
                incr other
            }
            if {$best < 0} {
                error "no word holds the other value of the bits [format %#x $bits] of word $word"
            }
            lappend order $best $word
            set bits [expr {$bits & ~([lindex $values $best] ^ $value)}]
        }
    }
    return $order
}

# Reads at one clk slew (ns) and load (pF), after words that set each bit of
# the word to the other value: every word, or the words of a list of {word bit}
proc char::delay_run {kit corner netlist folder values bits slew load {needs {}}} {
    variable period
    variable high
    variable edge
    set vdd [dict get $corner vdd]
    if {![llength $needs]} {
        foreach word [range [llength $values]] {
            foreach bit [range $bits] {
                lappend needs [list $word $bit]
            }
        }
    }
    set order [cover_sequence $values $needs]
    set reads {}
    set rise [expr {2 * $period * 1e-9}]
    foreach word [linsert $order 0 [lindex $order 0]] {
        lappend reads [list $word $rise [expr {$high * 1e-9}]]
        set rise [expr {$rise + $period * 1e-9}]
    }
    set address [alo::views::address_bits [llength $values]]
    set sources [read_sources $reads $vdd [expr {$slew * 1e-9}] [expr {$edge * 1e-9}] $address]
    set names [list clk {*}[lmap bit [range $bits] {string cat "\"q\[$bit\]\""}]]
    set name [format "delay_%g_%g" $slew $load]
    set control [list "save [join [lmap n $names {string cat v( [string trim $n \"] )}] { }]" \
        "tran $::char::step $rise 0 $::char::ceiling" "wrdata $name.txt [join $names { }]"]
    set text [deck $kit $corner $netlist "delay run, clk slew $slew ns, load $load pF" $sources ${load}p $control]
    set waves [simulate $kit $folder $name $text $names]
    return [read_figures $waves [lrange $reads 1 end] $values $bits $vdd [expr {$period * 1e-9}]]
}

# Integers from 0 up to one short of a count
proc char::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# Word whose content q holds at a time, or -1 where q is not one word
proc char::latched {waves values bits vdd at} {
    set times [dict get $waves time]
    set value 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [value_at $times [dict get $waves "\"q\[$bit\]\""] $at]
        if {$level > 0.9 * $vdd} {
            set value [expr {$value | (1 << $bit)}]
        } elseif {$level > 0.1 * $vdd} {
            return -1
        }
    }
    set words [lsearch -all -exact $values $value]
    return [expr {[llength $words] == 1 ? [lindex $words 0] : -1}]
}

# Run a few reads and return the word latched at the end of each
# Each read is {word rise high ?change?}, times in s; the deck's edges are the
# characteriser's address and clk edges.
proc char::probe_run {kit corner netlist folder name values bits reads} {
    variable edge
    variable period
    set vdd [dict get $corner vdd]
    set address [alo::views::address_bits [llength $values]]
    set sources [read_sources $reads $vdd [expr {$edge * 1e-9}] [expr {$edge * 1e-9}] $address]
    set names [list clk {*}[lmap bit [range $bits] {string cat "\"q\[$bit\]\""}]]
    set stop [expr {[lindex $reads end 1] + $period * 1e-9}]
    set control [list "save [join [lmap n $names {string cat v( [string trim $n \"] )}] { }]" \
        "tran $::char::step $stop 0 $::char::ceiling" "wrdata $name.txt [join $names { }]"]
    set text [deck $kit $corner $netlist "probe $name" $sources 0.005p $control]
    set waves [simulate $kit $folder $name $text $names]
    set result {}
    foreach read $reads next [lrange $reads 1 end] {
        set end [expr {($next eq "" ? $stop : [lindex $next 1]) - [ramp $edge] * 1e-9}]
        lappend result [latched $waves $values $bits $vdd $end]
    }
    return $result
}

# Probe of one timing figure at one value (ns) for each address bit at once:
# a list of 1 (the ROM read as it should) or 0 per address bit, lowest bit first
# kind is setup or hold (edge rise or fall of the address), or high, low or period of clk.
proc char::probe {kit corner netlist folder values bits kind edge settings} {
    variable period
    variable high
    set words [llength $values]
    set address [alo::views::address_bits $words]
    set all [expr {$words - 1}]
    set t [expr {$period * 1e-9}]
    set h [expr {$high * 1e-9}]
    set name "${kind}_${edge}_[join [lmap v $settings {format %.4f $v}] _]"
    switch -- $kind {
        setup {
            # From the word of all zeros to all ones (rise), or back (fall),
            # each address bit moving its own setup before the rising clk
            set from [expr {$edge eq "rise" ? 0 : $all}]
            set to [expr {$all - $from}]
            set change [lmap v $settings {expr {2 * $t - $v * 1e-9}}]
            set reads [list [list $from $t $h] [list $to [expr {2 * $t}] $h $change]]
            set got [lindex [probe_run $kit $corner $netlist $folder $name $values $bits $reads] 1]
            return [lmap bit [range $address] {expr {$got >= 0 && ((($got ^ $to) >> $bit) & 1) == 0}}]
        }
        hold {
            # Hold the word before the rising clk, then move each bit its
            # hold after it, up for rise and down for fall
            set to [expr {$edge eq "rise" ? 0 : $all}]
            set after [expr {$all - $to}]
            set change [lmap v $settings {expr {2 * $t + $v * 1e-9}}]
            set reads [list [list $after $t $h] [list $to [expr {2 * $t}] $h] [list $after [expr {3 * $t}] $h $change]]
            set got [lindex [probe_run $kit $corner $netlist $folder $name $values $bits $reads] 1]
            return [lmap bit [range $address] {expr {$got >= 0 && ((($got ^ $to) >> $bit) & 1) == 0}}]
        }
        high - low - period {
            set value [expr {[lindex $settings 0] * 1e-9}]
            set pair [farthest_pair $values]
            lassign $pair first second
            if {$kind eq "high"} {
                set reads [list [list $first $t $h] [list $second [expr {2 * $t}] $value]]
            } elseif {$kind eq "low"} {
                # A long high time, so that the read is over before clk falls
                set reads [list [list $first $t $t [expr {$t - $h}]] [list $second [expr {2 * $t + $value}] $h [expr {$t + 1e-9}]]]
            } else {
                set reads [list [list $first $t $h]]
                set rise [expr {2 * $t}]
                foreach word [list $second $first $second $first] {
                    lappend reads [list $word $rise [expr {$value / 2}]]
                    set rise [expr {$rise + $value}]
                }
            }
            set got [probe_run $kit $corner $netlist $folder $name $values $bits $reads]
            set right 1
            foreach read [lrange $reads 1 end] word [lrange $got 1 end] {
                set right [expr {$right && $word == [lindex $read 0]}]
            }
            return [list $right]
        }
        default {
            error "no probe of kind '$kind'"
        }
    }
}

# Charge through a source between two times, by the trapezoidal rule, in C
proc char::charge {times current from to} {
    set total 0.0
    set first [index_at $times $from]
    set last_time $from
    set last_value [value_at $times $current $from]
    for {set index [expr {$first + 1}]} {$index < [llength $times] && [lindex $times $index] < $to} {incr index} {
        set now [lindex $times $index]
        set value [lindex $current $index]
        set total [expr {$total + ($now - $last_time) * ($value + $last_value) / 2.0}]
        set last_time $now
        set last_value $value
    }
    set value [value_at $times $current $to]
    return [expr {$total + ($to - $last_time) * ($value + $last_value) / 2.0}]
}

# Capacitances, leakage and energies at a corner from one run: a read of a
# word, the same word again (no output moves), the farthest word and back,
# then a read with clk held high, during which every address bit rises and
# falls, and a quiet tail long enough for the supply current to settle
proc char::static_run {kit corner netlist folder values bits load} {
    variable period
    variable high
    variable edge
    variable quiet
    set vdd [dict get $corner vdd]
    set address [alo::views::address_bits [llength $values]]
    lassign [farthest_pair $values] first second
    set t [expr {$period * 1e-9}]
    set h [expr {$high * 1e-9}]
    set reads {}
    foreach word [list $first $first $first $second $first $first] index {1 2 3 4 5 6} {
        lappend reads [list $word [expr {$index * $t}] [expr {$index == 6 ? 6 * $t : $h}]]
    }
    set sources [read_sources $reads $vdd [expr {$edge * 1e-9}] [expr {$edge * 1e-9}] $address]

    # In the last read, once it is over, every address bit rises and falls with clk high
    set up [expr {8 * $t}]
    set down [expr {10 * $t}]
    set tail [expr {13 * $t}]
    set stop [expr {$tail + $quiet * 1e-9}]
    set ramp_time [expr {[ramp $edge] * 1e-9}]
    for {set line 0} {$line < $address} {incr line} {
        set level [expr {(($first >> $line) & 1) * $vdd}]
        set other [expr {$vdd - $level}]
        dict lappend sources a\[$line\] [expr {$up - $ramp_time / 2}] $level [expr {$up + $ramp_time / 2}] $other \
            [expr {$down - $ramp_time / 2}] $other [expr {$down + $ramp_time / 2}] $level
    }
    set currents [list i(vvdd) i(vclk) {*}[lmap line [range $address] {string cat "i(va_${line}_)"}]]
    set names [list clk {*}[lmap bit [range $bits] {string cat "\"q\[$bit\]\""}] {*}$currents]
    set saved [list {*}[lmap n [lrange $names 0 $bits] {string cat v( [string trim $n \"] )}] {*}$currents]
    set control [list "save [join $saved { }]" "tran $::char::step $stop 0 $::char::ceiling" "wrdata static.txt [join $names { }]"]
    set text [deck $kit $corner $netlist "static run, load $load pF" $sources ${load}p $control]
    set waves [simulate $kit $folder static $text $names]
    set times [dict get $waves time]
    set stop [lindex $times end]

    # Every read must have read its word, and the address moves must not disturb q
    foreach read $reads at [list 2 3 4 5 6 8] {
        if {[latched $waves $values $bits $vdd [expr {$at * $t - $ramp_time}]] != [lindex $read 0]} {
            error "the static run did not read word [lindex $read 0] at [format %.1f [expr {[lindex $read 1] * 1e9}]] ns"
        }
    }
    if {[latched $waves $values $bits $vdd [expr {$stop - $ramp_time}]] != $first} {
        error "the static run lost word $first while the address moved with clk high"
    }

    # Leakage: the supply's mean current over the last tenth of the quiet tail
    set supply [lmap value [dict get $waves i(vvdd)] {expr {-$value}}]
    set settled [expr {$stop - ($stop - $tail) / 10}]
    set leak_current [expr {[charge $times $supply $settled $stop] / ($stop - $settled)}]
    set leakage [expr {$leak_current * $vdd * 1e9}]

    # Energy of a window from the supply, less leakage, in pJ
    set energy [list apply {{times supply vdd leak from to} {
        expr {($vdd * [char::charge $times $supply $from $to] - $leak * $vdd * ($to - $from)) * 1e12}
    }} $times $supply $vdd $leak_current]
    set before $ramp_time
    set read2 [lindex $reads 1 1]
    set clk_rise [{*}$energy [expr {$read2 - $before}] [expr {$read2 + $h - $before}]]
    set clk_fall [{*}$energy [expr {$read2 + $h - $before}] [expr {$read2 + $t - $before}]]

    # Reads that move bits, less the same read that moves none and the load's CV2 where the supply charges it
    set moved 0
    set extra 0.0
    foreach index {3 4} {
        lassign [lindex $reads $index] to_word at
        set from_word [lindex $reads $index-1 0]
        set changes [expr {[lindex $values $from_word] ^ [lindex $values $to_word]}]
        set rising [popcount [expr {$changes & [lindex $values $to_word]}]]
        set whole [{*}$energy [expr {$at - $before}] [expr {$at + $t - $before}]]
        set extra [expr {$extra + $whole - $clk_rise - $clk_fall - $rising * $load * $vdd * $vdd}]
        incr moved [popcount $changes]
    }
    set per_bit [expr {$moved ? $extra / $moved : 0.0}]

    # Address bits, all moving together with clk high, a share each
    set a_rise [expr {[{*}$energy [expr {$up - $before}] [expr {$up + $t}]] / $address}]
    set a_fall [expr {[{*}$energy [expr {$down - $before}] [expr {$down + $t}]] / $address}]

    # Pin capacitance: charge over the swing, mean of the rise and the fall
    set window 1e-9
    set clk_current [lmap value [dict get $waves i(vclk)] {expr {-$value}}]
    set clk_charge [expr {[charge $times $clk_current [expr {$read2 - $before}] [expr {$read2 - $before + $window}]] \
        - [charge $times $clk_current [expr {$read2 + $h - $before}] [expr {$read2 + $h - $before + $window}]]}]
    set clk_cap [expr {$clk_charge / (2 * $vdd) * 1e12}]
    set a_cap {}
    for {set line 0} {$line < $address} {incr line} {
        set current [lmap value [dict get $waves "i(va_${line}_)"] {expr {-$value}}]
        set swing [expr {abs([charge $times $current [expr {$up - $before}] [expr {$up - $before + $window}]]) \
            + abs([charge $times $current [expr {$down - $before}] [expr {$down - $before + $window}]])}]
        dict set a_cap $line [expr {$swing / (2 * $vdd) * 1e12}]
    }
    return [dict create leakage $leakage clk_cap $clk_cap a_cap $a_cap \
        energy [dict create clk [dict create rise $clk_rise fall $clk_fall] \
            a [dict create rise $a_rise fall $a_fall] q [dict create rise [expr {$per_bit / 2}] fall [expr {$per_bit / 2}]]]]
}

# Write a result dict to a file, and read one back
proc char::save {path data} {
    alo::views::write_file $path "[join [lmap {key value} $data {list $key $value}] \n]\n"
}

proc char::load {path keys} {
    set text [alo::views::read_text $path {result file}]
    set data {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "line $number of $path is not one key and one value"
        }
        dict set data {*}$line
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "$path gives no $key"
        }
    }
    return $data
}

# Names of the delay runs of the grid, slew_load
proc char::grid_names {} {
    variable slews
    variable loads
    set names {}
    foreach slew $slews {
        foreach load $loads {
            lappend names ${slew}_$load
        }
    }
    return $names
}

# The grid point whose run reads every word; the others read only the slowest words of it
proc char::reference_point {} {
    variable slews
    variable loads
    return [lindex $slews 1]_[lindex $loads 1]
}

# Cell area from the SIZE of a LEF macro, um2
proc char::lef_area {path cell} {
    set text [alo::views::read_text $path LEF]
    if {![regexp "MACRO $cell\\M.*?\\n\\s*SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path gives no SIZE of macro $cell"
    }
    return [expr {$width * $height}]
}

# Characterisation of a corner from the result files, in the form alo::views::liberty takes
proc char::assemble {kit corner limits content lef folder} {
    variable slews
    variable loads
    set values [alo::rom::read_code $content 16 8]
    set bits 8
    set address [alo::views::address_bits [llength $values]]
    set delay {}
    set transition {}
    foreach slew $slews {
        foreach load $loads {
            set measured [dict get [load [file join $folder delay_${slew}_$load.txt] measured] measured]
            set slowest [slowest $measured $bits]
            for {set bit 0} {$bit < $bits} {incr bit} {
                foreach edge {rise fall} {
                    lassign [dict get $slowest $bit $edge] d tr word
                    dict set cell_delay $bit $edge $slew $load $d
                    dict set cell_transition $bit $edge $slew $load $tr
                }
            }
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach edge {rise fall} {
            dict set delay $bit $edge [lmap slew $slews {lmap load $loads {dict get $cell_delay $bit $edge $slew $load}}]
            dict set transition $bit $edge [lmap slew $slews {lmap load $loads {dict get $cell_transition $bit $edge $slew $load}}]
        }
    }
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set found [dict get [load [file join $folder search_${kind}_$edge.txt] values] values]
            if {[llength $found] != $address} {
                error "search_${kind}_$edge.txt gives [llength $found] values for $address address bits"
            }
            foreach line [range $address] value $found {
                dict set $kind $line $edge $value
            }
        }
    }
    set pulse [dict create high [lindex [dict get [load [file join $folder search_high_clk.txt] values] values] 0] \
        low [lindex [dict get [load [file join $folder search_low_clk.txt] values] values] 0]]
    set least_period [lindex [dict get [load [file join $folder search_period_clk.txt] values] values] 0]
    set static [load [file join $folder static.txt] {leakage clk_cap a_cap energy}]
    set name [dict get $corner name]
    return [dict create library alocap_rom_${kit}_$name cell rom \
        header [list "Generated by benches/characterise.tcl (make views): do not edit." \
            "Trim ROM of alocap on $kit at $name ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C)," \
            "from ngspice runs on the netlist that signoff extract writes, with the content of $content." \
            "Each delay and transition is that of the slowest word for the bit and edge;" \
            "setup, hold, pulse widths and period are the least values that read right, to [set ::char::resolution] ns."] \
        corner $corner area [lef_area $lef rom] values $values bits $bits slews $slews loads $loads \
        delay $delay transition $transition clk_cap [dict get $static clk_cap] a_cap [dict get $static a_cap] \
        setup $setup hold $hold pulse $pulse period $least_period leakage [dict get $static leakage] \
        energy [dict get $static energy]]
}

# Command line: one job of the characterisation, or the Liberty from them all
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set usage {usage:
  characterise.tcl grid | reference
  characterise.tcl delay KIT CORNER LIMITS NETLIST CONTENT SLEW_LOAD FOLDER
  characterise.tcl search KIT CORNER LIMITS NETLIST CONTENT KIND EDGE FOLDER
  characterise.tcl static KIT CORNER LIMITS NETLIST CONTENT FOLDER
  characterise.tcl liberty KIT CORNER LIMITS CONTENT LEF FOLDER OUT.lib}
    set command [lindex $argv 0]
    set counts {grid 1 reference 1 delay 8 search 9 static 7 liberty 8}
    if {![dict exists $counts $command] || [llength $argv] != [dict get $counts $command]} {
        puts stderr $usage
        exit 1
    }
    if {[catch {
        if {$command eq "grid"} {
            puts [join [char::grid_names] " "]
            exit 0
        }
        if {$command eq "reference"} {
            puts [char::reference_point]
            exit 0
        }
        if {$command eq "liberty"} {
            lassign $argv - kit corner_name limits content lef folder out
            set corner [char::corner $limits $corner_name]
            alo::views::write_file $out [alo::views::liberty [char::assemble $kit $corner $limits $content $lef $folder]]
            puts "characterise: wrote $out"
            exit 0
        }
        lassign $argv - kit corner_name limits netlist content
        set corner [char::corner $limits $corner_name]
        set values [alo::rom::read_code $content 16 8]
        switch -- $command {
            delay {
                lassign $argv - - - - - - point folder
                if {$point ni [char::grid_names]} {
                    error "$point is not a point of the grid ([join [char::grid_names] {, }])"
                }
                lassign [split $point _] slew load
                set run [file join $folder run_delay_$point]
                file mkdir $run
                set needs {}
                if {$point ne [char::reference_point]} {
                    set reference [dict get [char::load [file join $folder delay_[char::reference_point].txt] measured] measured]
                    dict for {bit edges} [char::slowest $reference 8] {
                        dict for {edge figures} $edges {
                            lappend needs [list [lindex $figures 2] $bit]
                        }
                    }
                }
                set measured [char::delay_run $kit $corner $netlist $run $values 8 $slew $load $needs]
                char::save [file join $folder delay_$point.txt] [list measured $measured]
            }
            search {
                lassign $argv - - - - - - kind edge folder
                set run [file join $folder run_${kind}_$edge]
                file mkdir $run
                set probe [list char::probe $kit $corner $netlist $run $values 8 $kind $edge]
                switch -- $kind {
                    setup - hold {
                        set found [char::search $probe 4 -1.0 1.0 $char::resolution "$kind of the address ($edge)"]
                    }
                    high - low {
                        set found [char::search $probe 1 0.02 5.0 $char::resolution "least $kind time of clk"]
                    }
                    period {
                        set found [char::search $probe 1 1.0 10.0 $char::resolution "least period of clk"]
                    }
                    default {
                        error "no search of kind '$kind'"
                    }
                }
                char::save [file join $folder search_${kind}_$edge.txt] [list values $found]
            }
            static {
                lassign $argv - - - - - - folder
                set run [file join $folder run_static]
                file mkdir $run
                char::save [file join $folder static.txt] [char::static_run $kit $corner $netlist $run $values 8 0.005]
            }
        }
    } message]} {
        puts stderr "characterise: $message"
        exit 1
    }
    puts "characterise: $command done"
}
