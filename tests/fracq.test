# Sweep of frac(Q) on measured weights
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches fracq_sweep.tcl]

# The weights of the cases are three folders of make mc N=200 KIT=ihp-sg13g2
# at commit 3941a69 (the nominal die and samples 3 and 50 of seed 0), whose
# DAC was drawn at alpha 1.328.
cd $repository
set folder [test_folder fracq]
set cases tests/cases/fracq
set runs [stage_cases $cases/runs [file join $folder runs]]
set script [file join $repository benches fracq_sweep.tcl]

# Run a step of the script and return its exit code and the first line of its error
proc run {args} {
    global script
    set code [catch {exec tclsh $script {*}$args} output]
    return [list $code [lindex [split $output \n] 0]]
}

# Ideal weights of a bridge DAC with MSB unit 1 and LSB unit 1/q
proc ideal {q} {
    set weights {32.0 16.0 8.0 4.0 2.0 1.0}
    foreach units {16 8 4 2 1} {
        lappend weights [expr {$units / $q}]
    }
    return $weights
}

puts "fracq: Ca and the weights"
# Q - 1 = (C_LS + C_PB) / Ca: Q from 24.647 to 24.35 takes Ca up by
# 23.647 / 23.35 = 1.012719, and the drawn alpha 1.328 with a measured
# 1.3577 moves by 1.3577 x 0.012719 = 0.017269 to 1.345269.
test ca-1.1 {the Ca ratio and the drawn alpha match the hand figures} -body {
    set ratio [fracq::ca_ratio 24.647 24.35]
    list [format %.6f $ratio] [format %.6f [fracq::drawn_alpha 1.328 1.3577 $ratio]]
} -result {1.012719 1.345269}

# The study's rule: alpha 1.313 gave Q 24.91 with a measured alpha of about
# 1.343, and the DAC drawn at 1.328 measured Q 24.647.
test ca-1.2 {the drawn alpha of the study's step from 1.313 to 1.328 comes out within 0.001} -body {
    set ratio [fracq::ca_ratio 24.91 24.647]
    expr {abs([fracq::drawn_alpha 1.313 1.343 $ratio] - 1.328) < 0.001}
} -result 1

test ca-1.3 {a Q of 1 or less fails} -body {
    fracq::ca_ratio 24.6 1.0
} -returnCodes error -result {ca_ratio: Q must be above 1 (nominal 24.6, asked 1.0)}

# Drawn alpha 1.328 with a measured 1.3577: drawing 1.345269 adds 0.017269
# of alpha to Ca, 1.3577 x 0.012719, the ratio of test ca-1.1.
test ca-1.4 {the Ca ratio of a new drawn alpha is the inverse of the drawn alpha of a ratio} -body {
    format %.6f [fracq::alpha_ratio 1.328 1.3577 1.345269]
} -result 1.012719

test predict-1.1 {the drawn alpha of the cases' nominal die predicts its own figures, and a larger alpha a smaller Q} -body {
    set same [run predict -nominal $runs/two/tt -drawn 1.328 -alpha 1.328]
    set output [exec tclsh $script predict -nominal $runs/two/tt -drawn 1.328 -alpha 1.345]
    regexp {frac_q = (\S+)} $output -> frac
    regexp {dnl_max = (\S+)} [exec tclsh $script predict -nominal $runs/two/tt -drawn 1.328 -alpha 1.328] -> dnl
    list [lindex $same 0] $dnl [expr {$frac < 0.647 && $frac > 0.30}]
} -result {0 0.3581 1}

test predict-2.1 {an alpha below 1 fails} -body {
    run predict -nominal $runs/two/tt -drawn 1.328 -alpha 0.9
} -result {1 {fracq_sweep: -alpha: '0.9' must be 1 or more, because below 1 the LSB array can't span one MSB unit step}}

test scale-1.1 {scaling Ca takes an ideal die from Q 24.6 to 1 + 23.6 / 1.05, and leaves the MSB array} -body {
    set weights [fracq::scaled [ideal 24.6] 1.05]
    list [format %.6f [alo::cal::unit_ratio $weights 6]] [format %.6f [expr {1 + 23.6 / 1.05}]] [lrange $weights 0 5]
} -result {23.476190 23.476190 {32.0 16.0 8.0 4.0 2.0 1.0}}

test scale-1.2 {a ratio of 1 leaves the worst die of the cases as the post script judged it (DNL 1.1211 LSB)} -body {
    set die [lindex [fracq::dies [list $runs/two] tt] 1]
    set figures [fracq::judge [fracq::scaled [dict get $die weights] 1.0] [dict get $die seed]]
    list [dict get $die name] [format %.4f [dict get $figures dnl_max]] [dict get $figures missing_codes]
} -result {tt_sample_50 1.1211 0}

puts "fracq: carry"
test carry-1.1 {an ideal die has a carry of 32 codes of D} -body {
    format %.6f [fracq::carry [ideal 24.6]]
} -result 32.000000

test carry-1.2 {the MSB weight set for a carry of 30.5 and of 33.5 codes gives that carry back} -body {
    lmap c {30.5 33.5} {format %.6f [fracq::carry [fracq::with_carry [ideal 24.6] $c]]}
} -result {30.500000 33.500000}

# With S = 31 the other MSB weights, a carry of 33 codes gives w = 31 x
# (1 + 33/2016) / (1 - 33/2016) = 31 x 1.016369 / 0.983631 = 32.031770.
test carry-1.3 {the MSB weight for a carry of 33 codes matches the hand figure} -body {
    format %.6f [lindex [fracq::with_carry [ideal 24.6] 33] 0]
} -result 32.031770

test carry-2.1 {a carry past the MSB array fails} -body {
    fracq::with_carry [ideal 24.6] 2016
} -returnCodes error -result {with_carry: a carry of 2016 codes is past the MSB array}

puts "fracq: window edges"
# A stand-in judge: DNL grows by 0.5 a code away from 32 on the short side
# and by 1.0 on the long side, so the DNL row's edges are 30.2 and 32.9,
# and no missing code or other row falls within the span.
proc stand_in {weights seed} {
    set c [fracq::carry $weights]
    set dnl [expr {$c < 32 ? 0.5 * (32 - $c) : 1.0 * ($c - 32)}]
    return [dict create missing_codes 0 dnl_max $dnl inl_max 0.5 reversals 0 s_m 50.0 frac_q 0.5]
}

test edges-1.1 {the edges of a row that widens unequally on the two sides are found, in both orders} -body {
    rename fracq::judge saved_judge
    proc fracq::judge {weights seed} { stand_in $weights $seed }
    set fracq::steps 20
    set edges [fracq::edges [ideal 24.6] 1]
    set fracq::steps 14
    rename fracq::judge {}
    rename saved_judge fracq::judge
    list [format %.3f [dict get $edges dnl_max short]] [format %.3f [dict get $edges dnl_max long]] [dict get $edges missing_codes]
} -result {30.200 32.900 {short {} long {}}}

test edges-1.2 {a die that misses a row at the nominal carry fails} -body {
    rename fracq::judge saved_judge
    proc fracq::judge {weights seed} { dict replace [stand_in $weights $seed] reversals 1 }
    set code [catch {fracq::edges [ideal 24.6] 1} message]
    rename fracq::judge {}
    rename saved_judge fracq::judge
    list $code $message
} -result {1 {edges: the die misses reversals with a carry of 32.0 codes (1)}}

# A window from 30.5 to 33.5 about a mean of 32 with a sigma of 0.5 is
# 3 sigma on each side, 99.73%; a window open on the long side leaves
# only the short tail, 99.865%.
test estimate-1.1 {the estimated yield of a window of 3 sigma on each side, and of one open on the long side} -body {
    list [format %.4f [fracq::estimate 30.5 33.5 32.0 0.5]] [format %.5f [fracq::estimate 30.5 {} 32.0 0.5]]
} -result {0.9973 0.99865}

puts "fracq: points and their files"
test point-1.1 {a point of the two dies of the cases is written and read back, with every edge} -body {
    set out [file join $folder point.tsv]
    set result [run point -runs $runs/two -nominal $runs/two/tt -frac 0.40 -drawn 1.328 -steps 1 -out $out]
    set point [fracq::read_point $out]
    list $result [dict get $point dies] [format %.2f [expr {[dict get $point q] - floor([dict get $point q])}]] \
        [expr {[dict get $point alpha_drawn] > 1.328}] [lsort [dict keys [dict get $point edges]]]
} -result {{0 {}} 2 0.40 1 {dnl_max inl_max missing_codes reversals}}

test point-2.1 {a frac(Q) of 1 and a garbled one fail} -body {
    list [run point -runs $runs/two -nominal $runs/two/tt -frac 1.0 -drawn 1.328 -out [file join $folder x.tsv]] \
        [run point -runs $runs/two -nominal $runs/two/tt -frac 0.4x -drawn 1.328 -out [file join $folder x.tsv]]
} -result {{1 {fracq_sweep: -frac: '1.0' must be from 0 up to 1}} {1 {fracq_sweep: -frac: '0.4x' is not a number with an optional SPICE suffix}}}

test point-2.2 {a run folder without a sample folder, and a nominal folder without its log, fail} -body {
    list [run point -runs $runs/two/tt -nominal $runs/two/tt -frac 0.4 -drawn 1.328 -out [file join $folder x.tsv]] \
        [run point -runs $runs/two -nominal $runs/two/tt_sample_3 -frac 0.4 -drawn 1.328 -out [file join $folder x.tsv]]
} -result [list [list 1 "fracq_sweep: no sample folder tt_sample_N in $runs/two/tt"] [list 1 "fracq_sweep: no run.log in $runs/two/tt_sample_3"]]

test point-2.3 {a garbled weights file fails with its line} -body {
    run point -runs $runs/garbled -nominal $runs/two/tt -frac 0.4 -drawn 1.328 -out [file join $folder x.tsv]
} -result [list 1 "fracq_sweep: weights: line 3 of $runs/garbled/tt_sample_1/weights.txt is not 'name = number': 'weight_8 = 1.15x-01'"]

test point-2.4 {a nominal folder whose log prints no alpha fails} -body {
    run predict -nominal $runs/no_alpha -drawn 1.328 -alpha 1.339
} -result [list 1 "fracq_sweep: $runs/no_alpha/run.log prints no alpha"]

test read-2.1 {a point file that is missing, garbled, short of a die or short of an edge fails} -body {
    lmap name {nofile garbled short_die no_edge} {
        catch {fracq::read_point $cases/$name.tsv} message
        set message
    }
} -result {{no readable point file tests/cases/fracq/nofile.tsv} {tests/cases/fracq/garbled.tsv:9: cannot read 'tt_sample_2	2	32.1	0.64	50.0	0	0.4x	0.90	0'} {tests/cases/fracq/short_die.tsv holds 1 dies, its header says 2} {tests/cases/fracq/no_edge.tsv lacks the long edge of reversals}}

test report-1.1 {the report counts each row's yield, its worst die, and each edge's margin in sigma} -body {
    set out [file join $folder table.md]
    run report -points [list $cases/good.tsv] -title "the cases" -out $out
    set handle [open $out]
    set lines [split [read $handle] \n]
    close $handle
    lindex $lines end-1
} -result {| 0.400 | 24.400 | 1.3450 | 49.500 | 32.500 | 0.707 | 2/2 | 0 | 1.0000 | none | none | none, none | 1/2 | 0.95 | 0.9545 | 31.086 | 33.914 | 2.00, 2.00 | 2/2 | 0.9 | 1.0000 | none | none | none, none | 2/2 | 0 | 1.0000 | none | none | none, none |}

test report-1.2 {the worst die is found when it comes first as well as last} -body {
    set out [file join $folder first.md]
    run report -points [list $cases/worst_first.tsv] -title "the cases" -out $out
    set handle [open $out]
    set lines [split [read $handle] \n]
    close $handle
    lmap index {14 20} {string trim [lindex [split [lindex $lines end-1] |] $index]}
} -result {0.95 0.9}

test report-2.1 {a report without a point file fails} -body {
    run report -points {} -title x -out [file join $folder table.md]
} -result {1 {fracq_sweep: -points: no value given}}

file delete -force $folder
cleanupTests
