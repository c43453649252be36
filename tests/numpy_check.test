# numpy cross-check of the DAC weights
source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $repository check dac_weights.py]
set reducer [file join $repository check reduce_netlist.py]
set folder [test_folder numpy_check]

set cases [stage_cases [file join $repository tests cases numpy_check] [file join $folder cases]]

# Bounds as check/dac_weights.py gives them
set bounds {weight 0.02 ratio 0.02 cpb 0.002}

# Find out once whether python3 imports numpy
set python_problem {}
if {[auto_execok python3] eq ""} {
    set python_problem "python3 is not on the PATH"
} elseif {[catch {exec python3 -c "import numpy" 2>@1} message]} {
    set python_problem "numpy does not import in python3: $message"
}

# Stop the test with an error when python3 or numpy is missing, so that it fails
proc require_python {} {
    if {$::python_problem ne ""} {
        error $::python_problem
    }
}

# Run the check at tt and return its exit code and output
proc run_check {kit netlist run} {
    require_python
    set code [catch {exec python3 $::script --kit $kit --corner tt --netlist $netlist --run $run 2>@1} output]
    return [list $code [string map {"child process exited abnormally" ""} $output]]
}

# Copy a kit's committed case into a folder of its own
proc copy_case {kit name} {
    set target [file join $::folder $kit-$name]
    file delete -force $target
    file copy [file join $::cases $kit] $target
    return $target
}

# Read and write whole files
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Pick the verdict line and the last message of the check's output
proc verdict {output} {
    regexp -line {^verdict:.*$} $output line
    return [expr {[info exists line] ? $line : "no verdict line in: $output"}]
}

proc problem {output} {
    set lines [lsearch -all -inline -regexp [split $output \n] {^dac_weights: }]
    return [lindex $lines end]
}

# Read the numpy column of one figure from the check's table
proc numpy_value {output name} {
    if {![regexp -line "^$name\\s+(\\S+)\\s" $output -> value]} {
        error "no $name row in: $output"
    }
    return $value
}

# Set one figure of a copied case's weights.txt or run.log
proc set_figure {path name value} {
    set text [read_text $path]
    if {![regsub -line "^$name = .*\$" $text "$name = [format %.10e $value]" text]} {
        error "$path has no $name line"
    }
    write_text $path $text
}

# Halve the drawn area of the most common MIM size, the array unit, and leave Ca alone
proc halve_unit {path} {
    set text [read_text $path]
    set sizes {}
    foreach {line size} [regexp -all -inline -line {^X\S+ \S+ \S+ (?:sky130_fd_pr__cap_mim_m3_1|cap_cmim) (l=\S+ w=\S+)$} $text] {
        dict incr sizes $size
    }
    set unit [lindex [lsort -stride 2 -index 1 -integer -decreasing $sizes] 0]
    regexp {^l=([0-9.]+)(u?) (w=\S+)$} $unit -> length suffix width
    set halved "l=[expr {$length / 2.0}]$suffix $width"
    write_text $path [string map [list " $unit\n" " $halved\n"] $text]
    return "$unit to $halved"
}

# Each kit's committed case and the faults it must catch
foreach kit {sky130A ihp-sg13g2} {
    set case [file join $cases $kit]
    set netlist [file join $case bridge_dac.spice]

    test $kit-case "$kit: the committed case agrees with its bench figures" -body {
        puts "numpy_check: $kit committed case"
        lassign [run_check $kit $netlist $case] code output
        puts "numpy_check: [verdict $output]"
        list $code [string match "verdict: pass*" [verdict $output]]
    } -result {0 1}

    test $kit-swapped "$kit: bits 10 and 9 swapped in the netlist fail on both weights" -body {
        set copy [copy_case $kit swapped]
        set path [file join $copy bridge_dac.spice]
        write_text $path [string map {bp[10] bp[9] bp[9] bp[10]} [read_text $path]]
        lassign [run_check $kit $path $copy] code output
        puts "numpy_check: $kit swapped: [verdict $output]"
        list $code [string match "verdict: FAIL, weight_10, weight_9 outside*" [verdict $output]]
    } -result {1 1}

    test $kit-halved "$kit: array units at half area against the same Ca fail" -body {
        set copy [copy_case $kit halved]
        set path [file join $copy bridge_dac.spice]
        puts "numpy_check: $kit unit [halve_unit $path]"
        lassign [run_check $kit $path $copy] code output
        puts "numpy_check: $kit halved: [verdict $output]"
        list $code [string match "verdict: FAIL,*weight_4,*margin, cpb_ratio, alpha outside*" [verdict $output]]
    } -result {1 1}

    test $kit-doubled "$kit: one weight doubled in weights.txt fails on that weight alone" -body {
        set copy [copy_case $kit doubled]
        set path [file join $copy weights.txt]
        regexp -line {^weight_7 = (\S+)$} [read_text $path] -> value
        set_figure $path weight_7 [expr {2 * $value}]
        lassign [run_check $kit $netlist $copy] code output
        puts "numpy_check: $kit doubled: [verdict $output]"
        list $code [string match "verdict: FAIL, weight_7 outside*" [verdict $output]]
    } -result {1 1}

    test $kit-reduced-again "$kit: reducing the committed netlist again changes nothing but its first line" -body {
        require_python
        set output [file join $folder $kit-again.spice]
        puts "numpy_check: $kit reducing the committed netlist"
        exec python3 $reducer $netlist $output 2>@1
        set before [lrange [split [read_text $netlist] \n] 1 end]
        set after [lrange [split [read_text $output] \n] 1 end]
        expr {$before eq $after}
    } -result 1
}

# Inputs the check must refuse, each with its own message
set kit sky130A
set case [file join $cases $kit]
set netlist [file join $case bridge_dac.spice]

test missing-netlist "a netlist that does not exist fails" -body {
    lassign [run_check $kit [file join $folder no_such.spice] $case] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*no_such.spice does not exist*" $output]
} -result {1 1}

test garbled-netlist "a netlist line that cannot be parsed fails and is named" -body {
    set copy [copy_case $kit garbled]
    set path [file join $copy bridge_dac.spice]
    write_text $path [string map {"\n.ends" "\nCbroken top\n.ends"} [read_text $path]]
    lassign [run_check $kit $path $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*cannot parse 'Cbroken top'*" $output]
} -result {1 1}

test no-subcircuit "a netlist without the bridge_dac subcircuit fails" -body {
    set copy [copy_case $kit renamed]
    set path [file join $copy bridge_dac.spice]
    write_text $path [string map {"bridge_dac " "other_dac " "bridge_dac\n" "other_dac\n"} [read_text $path]]
    lassign [run_check $kit $path $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*holds no bridge_dac subcircuit*" $output]
} -result {1 1}

test no-bridge "a netlist without node B fails" -body {
    set copy [copy_case $kit no_bridge]
    set path [file join $copy bridge_dac.spice]
    write_text $path [string map {" bridge " " floating " " bridge\n" " floating\n"} [read_text $path]]
    lassign [run_check $kit $path $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*no node B (net bridge)*" $output]
} -result {1 1}

test missing-plate "a netlist without bottom plate 3 fails and names it" -body {
    set copy [copy_case $kit no_plate]
    set path [file join $copy bridge_dac.spice]
    write_text $path [string map {bp[3] bq[3]} [read_text $path]]
    lassign [run_check $kit $path $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*lacks bottom plate bp\\\[3\\\]*" $output]
} -result {1 1}

test missing-weights "a run folder without weights.txt fails" -body {
    set copy [copy_case $kit no_weights]
    file delete [file join $copy weights.txt]
    lassign [run_check $kit $netlist $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*weights.txt does not exist*" $output]
} -result {1 1}

test garbled-weights "a weights.txt line that cannot be parsed fails" -body {
    set copy [copy_case $kit garbled_weights]
    set path [file join $copy weights.txt]
    write_text $path [regsub -line {^weight_3 = (\S+)$} [read_text $path] {weight_3 \1 V}]
    lassign [run_check $kit $netlist $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*weights.txt:*cannot parse 'weight_3*" $output]
} -result {1 1}

test weight-not-number "a weight that is not a number fails" -body {
    set copy [copy_case $kit nan_weight]
    set path [file join $copy weights.txt]
    write_text $path [regsub -line {^weight_3 = \S+$} [read_text $path] {weight_3 = 4.5e-3x}]
    lassign [run_check $kit $netlist $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*weight_3 is '4.5e-3x', not a number*" $output]
} -result {1 1}

test missing-log "a run folder without run.log fails" -body {
    set copy [copy_case $kit no_log]
    file delete [file join $copy run.log]
    lassign [run_check $kit $netlist $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*run.log does not exist*" $output]
} -result {1 1}

test log-without-alpha "a run.log without alpha fails and names it" -body {
    set copy [copy_case $kit no_alpha]
    set path [file join $copy run.log]
    write_text $path [regsub -all -line {^alpha = .*\n} [read_text $path] {}]
    lassign [run_check $kit $netlist $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*run.log lacks alpha*" $output]
} -result {1 1}

test unknown-kit "a kit name that does not exist fails and is named" -body {
    lassign [run_check nokit $netlist $case] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*unknown kit 'nokit'*" $output]
} -result {1 1}

test other-corner "a run folder whose deck runs at another corner fails" -body {
    set copy [copy_case $kit other_corner]
    write_text [file join $copy run.sp] "* run at ss, 1.62 V, 125 C\n.temp 125\n.param vdd=1.62\n"
    lassign [run_check $kit $netlist $copy] code output
    puts "numpy_check: [problem $output]"
    list $code [string match "*runs at 125 C and 1.62 V*" $output]
} -result {1 1}

# Place a bench figure just inside and just past its bound
if {[catch {run_check $kit $netlist $case} reference]} {
    set reference [list 1 $reference]
}
foreach {name file kind side} {
    weight_5 weights.txt weight above
    weight_5 weights.txt weight below
    margin run.log ratio above
    cpb_ratio run.log cpb below
} {
    set bound [dict get $bounds $kind]
    foreach {label share result} {inside 0.95 {0 pass} past 1.05 {1 FAIL}} {
        test $name-$side-$label "$name with the bench $side numpy by [expr {100 * $share}]% of its bound is $label" -body {
            set computed [numpy_value [lindex $reference 1] $name]
            set copy [copy_case $kit $name-$side-$label]
            set sign [expr {$side eq "above" ? 1 : -1}]
            if {$kind eq "cpb"} {
                set value [expr {$computed + $sign * $share * $bound}]
            } else {
                set value [expr {$computed / (1 - $sign * $share * $bound)}]
            }
            set_figure [file join $copy $file] $name $value
            lassign [run_check $kit $netlist $copy] code output
            puts "numpy_check: $name bench [format %.6e $value], numpy $computed: [verdict $output]"
            list $code [lindex [split [verdict $output] " ,"] 1]
        } -result $result
    }
}

file delete -force $folder
cleanupTests
