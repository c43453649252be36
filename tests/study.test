# Behavioural Monte Carlo study
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [test_folder study]
set script [file join $repository benches hbrm_study.tcl]

# Run the study script into a folder and return its table
proc study {name args} {
    global folder script
    set out [file join $folder $name]
    exec tclsh $script -out $out {*}$args 2>@1
    set handle [open [file join $out table.md]]
    set text [read $handle]
    close $handle
    return $text
}

# Cells of the one data row of a table
proc row {text} {
    foreach line [split $text \n] {
        if {[regexp {^\| [0-9]} $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no data row in the table"
}

puts "study: ideal converter and repeatability"
test ideal-1.1 {with no mismatch, alpha 1 and no C_PB every variant is ideal} -body {
    set cells [row [study ideal -models combined -unit 20f -alpha 1 -mismatch 0 -cpb 0 -samples 1]]

    # Q = 32, so every integer S_m variant and the per-bit fit give D = raw / 2
    list [lrange $cells 1 2] [lrange $cells 6 end]
} -result {{32.000 0.000} {{0 (0, 0.00, 0.00, 0)} {0 (0, 0.00, 0.00, 0)} {0 (0, 0.00, 0.00, 0)} {0 (0, 0.00, 0.00, 0)} {0 (0, 0.00, 0.00, 0)} {0 (0, 0.00, 0.00, 0)}}}

test repeat-1.1 {two runs of the same point and seeds give the same table} -body {
    set first [study first -models combined -unit 20f -cpb 2.9 -samples 2]
    set second [study second -models combined -unit 20f -cpb 2.9 -samples 2]
    expr {$first eq $second}
} -result 1

test models-1.1 {the ngspice model set gives a unit sigma six times the combined one} -body {
    regexp {sigma ([0-9.]+) %} [study sigma -models ngspice -unit 20f -cpb 2.9 -samples 1] -> sigma
    set sigma
} -result 0.938

# Tell whether a table's unit sigma is within 5% of A over the drawn side
proc sigma_near {text pct_um} {
    if {![regexp {Unit ([0-9.]+) um square \(sigma ([0-9.]+) %\)} $text -> side sigma]} {
        error "no unit side and sigma in the table"
    }
    return [list $sigma [expr {abs($sigma * $side / $pct_um - 1.0) < 0.05}]]
}

puts "study: ihp-sg13g2 kit"
test kits-1.1 {a 60 fF unit on ihp-sg13g2 has about 1 %/sqrt(side^2) of sigma} -body {
    sigma_near [study ihp -kit ihp-sg13g2 -models combined -unit 60f -cpb 2.9 -samples 1] 1.0
} -result {0.158 1}

test kits-1.2 {the sigma check catches twice the kit's mismatch} -body {
    sigma_near [study ihp_double -kit ihp-sg13g2 -models combined -unit 60f -cpb 2.9 -samples 1 -mismatch 2] 1.0
} -result {0.316 0}

test kits-1.3 {the ngspice model set is refused on ihp-sg13g2} -body {
    study bad -kit ihp-sg13g2 -models ngspice -unit 60f -samples 1
} -returnCodes error -match glob -result {hbrm_study: -models: ihp-sg13g2 has no ngspice mismatch set*}

puts "study: bad options"
test options-1.1 {an unknown model set fails and names the option} -body {
    study bad -models nokit -unit 20f -samples 1
} -returnCodes error -match glob -result {hbrm_study: -models: 'nokit' is not a model set*}

test options-1.2 {a missing unit fails and names the option} -body {
    study bad -models combined -samples 1
} -returnCodes error -match glob -result {hbrm_study: -unit: missing*}

test options-1.3 {a sweep with a garbled value fails} -body {
    study bad -models combined -unit 20f -cpb 2.x:0.2:3
} -returnCodes error -match glob -result {hbrm_study: -cpb: *}

test options-1.4 {an option with no value fails} -body {
    study bad -models combined -unit 20f -samples
} -returnCodes error -match glob -result {hbrm_study: -samples: no value given*}

test options-1.5 {an unknown kit fails and names the option} -body {
    study bad -kit nokit -models combined -unit 20f -samples 1
} -returnCodes error -match glob -result {hbrm_study: -kit: 'nokit' is not a kit*}

file delete -force $folder
cleanupTests
