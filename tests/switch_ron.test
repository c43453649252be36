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

# Settle 1 pF through a 10 um mid-supply gate at -40 C and return R x W in ohm um
# The run lasts five time constants of the expected figure, so a gate five or
# more times slower never crosses and fails the check.
proc settle_ron {kit folder low high expected} {
    set mid [alo::fact $kit switch mid_gate]
    set tau [expr {$expected / 10.0 * 1e-12}]
    set lines [list \
        "transmission gate settling, $kit" \
        [switch_ron::models_line $kit] \
        ".temp -40" \
        "vdd vdd 0 [alo::fact $kit switch vdd]" \
        "vfar far 0 pwl(0 $low 1n $low 1.001n $high)" \
        [switch_ron::device $kit xn far vdd near 0 [dict get $mid nmos] m=10] \
        [switch_ron::device $kit xp far 0 near vdd [dict get $mid pmos] m=10] \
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

set folder [test_folder switch_ron]
set kits [lsort [lmap path [glob -directory [file join $repository tcl alocap kits] *.tcl] {file rootname [file tail $path]}]]

foreach kit $kits {
    set run [file join $folder $kit]

    test $kit-figures "$kit: the runner's figures agree with the kit file within 2%" -body {
        puts "switch_ron: measuring $kit"
        set output [exec [info nameofexecutable] $runner $kit -out $run 2>@stderr]
        set measured {}
        foreach line [split [string trim $output] \n] {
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
