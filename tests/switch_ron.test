# Switch on-resistance of each kit
source [file join [file dirname [file normalize [info script]]] common.tcl]
set runner [file join $repository benches switch_ron.tcl]
source $runner

# Run the runner in a tclsh of its own and return its exit code and output
proc run_runner {args} {
    set code [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    return [list $code $output]
}

# Last line of a failed run, the runner's own message
proc last_line {output} {
    set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
    return [lindex $lines end]
}

# Read the channel voltage of the worst mid-supply gate from a sweep file
proc worst_channel {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0 0] ne "v-sweep" || [lindex $lines 0 1] ne "mid_gate"} {
        error "$path does not start with the v-sweep and mid_gate columns"
    }
    set worst 0.0
    foreach line [lrange $lines 1 end] {
        lassign $line voltage value
        if {![string is double -strict $voltage] || ![string is double -strict $value]} {
            error "$path has a garbled line '$line'"
        }
        if {$value > $worst} {
            set worst $value
            set channel $voltage
        }
    }
    if {![info exists channel]} {
        error "$path holds no sweep"
    }
    return $channel
}

# Settle 1 pF through a 10 um gate of the kit file (mid_gate or vcm_gate) at -40 C and return R x W in ohm um
# The run lasts five time constants of the expected figure, so a gate five or
# more times slower never crosses and fails the check.
proc settle_ron {kit folder low high expected {gate mid_gate}} {
    set mid [alo::fact $kit switch $gate]
    set lengths [alo::dac::gate_lengths $kit $gate]
    set tau [expr {$expected / 10.0 * 1e-12}]
    set lines [list \
        "transmission gate settling, $kit" \
        [switch_ron::models_line $kit] \
        ".temp -40" \
        "vdd vdd 0 [alo::fact $kit switch vdd]" \
        "vfar far 0 pwl(0 $low 1n $low 1.001n $high)" \
        [switch_ron::device $kit xn far vdd near 0 [dict get $mid nmos] m=10 [dict get $lengths nmos]] \
        [switch_ron::device $kit xp far 0 near vdd [dict get $mid pmos] m=10 [dict get $lengths pmos]] \
        "cload near 0 1p" \
        ".ic v(near)=$low" \
        ".control" \
        "tran [format %.4g [expr {$tau / 1000}]] [format %.4g [expr {1e-9 + 5 * $tau}]]" \
        "meas tran crossing when v(near)=[expr {$low + 0.632 * ($high - $low)}] rise=1" \
        "let ron_um = (crossing - 1n) / 1p * 10" \
        "print ron_um" \
        ".endc" \
        ".end"]
    file mkdir $folder
    set handle [open [file join $folder settle.spice] w]
    puts $handle [join $lines \n]
    close $handle
    set output [bench::ngspice $kit $folder settle.spice]
    if {![regexp -line {^ron_um\s*=\s*(\S+)} $output -> value] || ![string is double -strict $value]} {
        error "no ron_um line in the settling run ([file join $folder settle.log])"
    }
    return $value
}

# Discharge a capacitor at mid-supply through a 10 um mid-supply gate, off, at the fast corner and 125 C
# The far side sits at 0, as a vin gate's does with the input at the bottom rail. The
# capacitor is chosen for a drop of about 10 mV over 800 ns at the expected current, so
# the off current stays that of half the supply across the gate, and the current per
# um follows from the drop. The first 200 ns are left out, because the node first moves
# by several mV as the devices' own charge settles from the initial condition.
# A gate of the kit file and the far side's level may be given: a vcm gate with the far
# side at the supply charges the capacitor instead, and the change is taken either way.
proc leak_drop {kit folder expected {gate mid_gate} {far 0}} {
    set mid [alo::fact $kit switch $gate]
    set lengths [alo::dac::gate_lengths $kit $gate]
    set supply [alo::fact $kit supply high]
    if {$far ne "0"} {
        set far $supply
    }
    set vmid [expr {$supply / 2.0}]
    set library [file join [alo::fact $kit pdk_path] [alo::fact $kit models lib]]
    set farad [format %.4g [expr {$expected * 10 * 800e-9 / 10e-3}]]
    set lines [list \
        "off gate discharging a capacitor, $kit" \
        ".lib $library [alo::fact $kit models fast]" \
        ".temp 125" \
        ".options reltol=1e-5" \
        "vdd vdd 0 $supply" \
        "vfar far 0 $far" \
        [switch_ron::device $kit xn near 0 far 0 [dict get $mid nmos] m=10 [dict get $lengths nmos]] \
        [switch_ron::device $kit xp near vdd far vdd [dict get $mid pmos] m=10 [dict get $lengths pmos]] \
        "cload near 0 $farad" \
        ".ic v(near)=$vmid" \
        ".control" \
        "tran 1n 1u uic" \
        "meas tran start find v(near) at=200n" \
        "meas tran finish find v(near) at=1u" \
        "let leak_um = abs(start - finish) * $farad / 800n / 10" \
        "print leak_um" \
        ".endc" \
        ".end"]
    file mkdir $folder
    set handle [open [file join $folder drop.spice] w]
    puts $handle [join $lines \n]
    close $handle
    set output [bench::ngspice $kit $folder drop.spice]
    if {![regexp -line {^leak_um\s*=\s*(\S+)} $output -> value] || ![string is double -strict $value]} {
        error "no leak_um line in the discharge run ([file join $folder drop.log])"
    }
    return $value
}

# Read the runner's fast-corner figures from its output
proc fast_figures {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^fast (\w+) (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set folder [test_folder switch_ron]
set kits [lsort [lmap path [glob -directory [file join $repository tcl alocap kits] *.tcl] {file rootname [file tail $path]}]]

foreach kit $kits {
    set run [file join $folder $kit]

    test $kit-figures "$kit: the runner's figures agree with the kit file within 2%" -body {
        puts "switch_ron: measuring $kit"
        set output [exec [info nameofexecutable] $runner $kit -out $run 2>@stderr]
        set runs($kit) $output
        set measured {}
        foreach line [split [string trim $output] \n] {
            if {[regexp {^fast \w+ \S+$} $line]} {
                continue
            }
            if {![regexp {^(\w+) (-?\d+) (\d+)$} $line -> role celsius value]} {
                error "unparsed runner line '$line'"
            }
            dict set measured $role $celsius $value
        }
        puts "switch_ron: $kit figures [join [split [string trim $output] \n] {, }]"

        # Compare both ways, so a figure missing on either side is caught
        set misses {}
        set table [alo::fact $kit switch ohm_um]
        dict for {role corners} $table {
            foreach {celsius value} $corners {
                if {![dict exists $measured $role $celsius]} {
                    lappend misses "$role $celsius C not measured"
                } elseif {abs([dict get $measured $role $celsius] / double($value) - 1) > 0.02} {
                    lappend misses "$role $celsius C measured [dict get $measured $role $celsius], kit $value"
                }
            }
        }
        dict for {role corners} $measured {
            dict for {celsius value} $corners {
                if {![dict exists $table $role] || ![dict exists [dict get $table $role] $celsius]} {
                    lappend misses "$role $celsius C not in the kit file"
                }
            }
        }
        set misses
    } -result {}

    test $kit-settle "$kit: a settling run agrees with the swept mid_gate figure at -40 C within 15%" -body {
        set expected [dict get [alo::fact $kit switch ohm_um mid_gate] -40]
        set channel [worst_channel [file join $run switch_ron_c-40]]
        set low [format %.3f [expr {$channel - 0.01}]]
        set high [format %.3f [expr {$channel + 0.01}]]
        puts "switch_ron: $kit settling 1 pF from $low V to $high V at -40 C"
        set settled($kit) [settle_ron $kit [file join $run settle] $low $high $expected]
        puts "switch_ron: $kit settled R x W $settled($kit) ohm um against $expected from the sweep"
        expr {abs($settled($kit) / $expected - 1) < 0.15}
    } -result 1

    test $kit-settle-bound "$kit: a swept figure half or twice as large would be caught" -body {
        set expected [dict get [alo::fact $kit switch ohm_um mid_gate] -40]
        list [expr {abs($settled($kit) / ($expected * 2) - 1) < 0.15}] [expr {abs($settled($kit) / ($expected / 2) - 1) < 0.15}]
    } -result {0 0}

    test $kit-leak "$kit: a discharge through the off gate agrees with the runner's off current within 10%, and half or twice it would not" -body {
        set figures [fast_figures $runs($kit)]
        if {![dict exists $figures leak_low]} {
            error "the runner printed no fast leak_low figure"
        }
        set expected [dict get $figures leak_low]
        puts "switch_ron: $kit discharging a capacitor through a 10 um off gate at 125 C"
        set dropped [leak_drop $kit [file join $run drop] $expected]
        puts "switch_ron: $kit off current $dropped A per um from the drop against $expected from the runner"
        list [expr {abs($dropped / $expected - 1) < 0.10}] \
            [expr {abs($dropped / (2 * $expected) - 1) < 0.10}] [expr {abs($dropped / ($expected / 2) - 1) < 0.10}]
    } -result {1 0 0}

    test $kit-lengths "$kit: the runner measures the mid-supply gate at other lengths, and a length below the least fails" -body {
        set least [alo::fact $kit devices [alo::fact $kit switch mid_gate nmos] lmin]
        set lengths [alo::dac::gate_lengths $kit mid_gate]
        set longer [list [expr {2 * [dict get $lengths nmos]}] [expr {2 * [dict get $lengths pmos]}]]
        lassign [run_runner $kit -out [file join $run longer] -lengths $longer] code output
        lassign [run_runner $kit -out [file join $run shorter] -lengths [list [expr {$least / 2}] [lindex $longer 1]]] short message
        puts "switch_ron: $kit at half the least length: [last_line $message]"
        list $code [regexp -line {^mid_gate -40 \d+$} $output] [dict exists [fast_figures $output] leak_low] \
            $short [string match "*-lengths:*not a length of at least*" $message]
    } -result {0 1 1 1 1}

    test $kit-leak-garbled "$kit: a garbled or missing off-current figure fails the runner" -body {
        set handle [open [file join $repository benches switch_leak.spice]]
        set deck [read $handle]
        close $handle
        set figure {echo "figure leak_low $&leak_low"}
        if {[string first $figure $deck] < 0} {
            error "the leakage deck has no line '$figure'"
        }
        set results {}
        foreach {name replacement expected} [list garbled {echo "figure leak_low 2.0e-08x"} "*leak_low figure is*" \
                                                 missing {} "*no leak_low figure*"] {
            set path [file join $folder leak_${name}_$kit.spice]
            set handle [open $path w]
            puts -nonewline $handle [string map [list $figure $replacement] $deck]
            close $handle
            lassign [run_runner $kit -out [file join $run leak_$name] -leak_deck $path] code output
            puts "switch_ron: $kit with a $name off-current figure: [last_line $output]"
            lappend results $code [string match $expected $output]
        }
        set results
    } -result {1 1 1 1}

    # The vcm gate, where the kit names one: its figure is taken at vcm, and its off current
    # towards the supply is the one that holds a plate at vrefp short of it
    if {[alo::dac::gate_of $kit vcm] eq "vcm_gate"} {
        test $kit-vcm-settle "$kit: a settling run about vcm agrees with the vcm gate's figure at -40 C within 15%, and half or twice it would not" -body {
            set expected [dict get [alo::fact $kit switch ohm_um vcm_gate] -40]
            set vmid [expr {[alo::fact $kit switch vdd] / 2.0}]
            set low [format %.3f [expr {$vmid - 0.005}]]
            set high [format %.3f [expr {$vmid + 0.005}]]
            puts "switch_ron: $kit settling 1 pF through the vcm gate from $low V to $high V at -40 C"
            set settled_vcm [settle_ron $kit [file join $run settle_vcm] $low $high $expected vcm_gate]
            puts "switch_ron: $kit vcm gate settled R x W $settled_vcm ohm um against $expected from the sweep"
            list [expr {abs($settled_vcm / $expected - 1) < 0.15}] [expr {abs($settled_vcm / ($expected * 2) - 1) < 0.15}] \
                [expr {abs($settled_vcm / ($expected / 2) - 1) < 0.15}]
        } -result {1 0 0}

        test $kit-vcm-leak "$kit: a capacitor charged through the off vcm gate from the supply agrees with the runner's figure within 10%, and half or twice it would not" -body {
            set figures [fast_figures $runs($kit)]
            if {![dict exists $figures vcm_leak_high]} {
                error "the runner printed no fast vcm_leak_high figure"
            }
            set expected [dict get $figures vcm_leak_high]
            set charged [leak_drop $kit [file join $run drop_vcm] $expected vcm_gate supply]
            puts "switch_ron: $kit vcm gate off current $charged A per um from the charge against $expected from the runner"
            list [expr {abs($charged / $expected - 1) < 0.1}] [expr {abs($charged / ($expected * 2) - 1) < 0.1}] \
                [expr {abs($charged / ($expected / 2) - 1) < 0.1}]
        } -result {1 0 0}
    }

    test $kit-missing-deck "$kit: a deck that does not exist fails the runner" -body {
        lassign [run_runner $kit -out [file join $run missing] -deck [file join $folder no_such_deck.spice]] code output
        puts "switch_ron: $kit without a deck: [last_line $output]"
        list $code [string match "*no_such_deck.spice does not exist*" $output]
    } -result {1 1}

    test $kit-garbled "$kit: a garbled mid_gate figure fails the runner" -body {
        set handle [open [file join $repository benches switch_ron.spice]]
        set deck [read $handle]
        close $handle
        set figure {echo "figure mid_gate $celsius $&mid_gate_worst"}
        if {[string first $figure $deck] < 0} {
            error "the deck has no line '$figure'"
        }
        set garbled [file join $folder garbled_$kit.spice]
        set handle [open $garbled w]
        puts -nonewline $handle [string map [list $figure {echo "figure mid_gate $celsius 1.2e+04x"}] $deck]
        close $handle
        lassign [run_runner $kit -out [file join $run garbled] -deck $garbled] code output
        puts "switch_ron: $kit with a garbled figure: [last_line $output]"
        list $code [string match "*mid_gate figure at -40 C is*" $output]
    } -result {1 1}

    test $kit-no-ngspice "$kit: a missing ngspice fails the runner" -body {
        set saved $env(PATH)
        set env(PATH) [file join $folder empty]
        try {
            lassign [run_runner $kit -out [file join $run bare]] code output
        } finally {
            set env(PATH) $saved
        }
        puts "switch_ron: $kit without ngspice: [last_line $output]"
        list $code [string match "*ngspice is not on the PATH*" $output]
    } -result {1 1}
}

test unknown-kit "a kit name that does not exist fails the runner and is named" -body {
    lassign [run_runner nokit -out [file join $folder nokit]] code output
    puts "switch_ron: nokit: [last_line $output]"
    list $code [string match "*'nokit'*" $output]
} -result {1 1}

file delete -force $folder
cleanupTests
