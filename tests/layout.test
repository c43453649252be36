# Layout check of dummy and tap rings
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The cases are written by tests/cases/layout/make_cases.tcl, and cases.txt
# says how each one was made.
cd $repository
set folder [test_folder layout]
set cases tests/cases/layout/sky130A

# Check a case and return its failures
proc failures {file {kit sky130A}} {
    dict get [alo::check::layout $file -kit $kit] failures
}

# Centre of a unit placed in a case file, in um, from its use's transform
# The MIM of a unit is drawn centred on the cell's origin.
proc unit_centre {file instance} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch -regexp $lines "^use \\S+ +$instance\$"]
    regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} [lindex $lines [expr {$index + 2}]] -> x y
    return [format "(%.3f, %.3f) um" [expr {$x * 0.005}] [expr {$y * 0.005}]]
}

puts "layout: clean arrays"
test array-1.1 {the 2-bit array on sky130A passes with 4 active units and 12 dummies at the generator's pitch} -body {
    set report [alo::check::layout $cases/cap_array_2b.mag -kit sky130A]
    set array [lindex [dict get $report arrays] 0]
    set unit [alo::dac::unit_geometry sky130A 20e-15]
    list [dict get $report failures] [dict get $array active] [dict get $array dummies] \
        [expr {[dict get $array pitch] eq [list [expr {[dict get $unit pitch_x] / 1.0}] [expr {[dict get $unit pitch_y] / 1.0}]]}] \
        [dict get $report switches]
} -result {{} 4 12 1 {}}

test array-1.2 {the 2-bit array on ihp-sg13g2 passes with 4 active units and 12 dummies at the generator's pitch} -body {
    set report [alo::check::layout tests/cases/layout/ihp-sg13g2/cap_array_2b.mag -kit ihp-sg13g2]
    set array [lindex [dict get $report arrays] 0]
    set unit [alo::dac::unit_geometry ihp-sg13g2 60e-15]
    list [dict get $report failures] [dict get $array active] [dict get $array dummies] \
        [expr {[dict get $array pitch] eq [list [expr {[dict get $unit pitch_x] / 1.0}] [expr {[dict get $unit pitch_y] / 1.0}]]}]
} -result {{} 4 12 1}

test array-1.3 {a bare array prints that it needs no tap ring} -body {
    lindex [alo::check::layout_lines [alo::check::layout $cases/cap_array_2b.mag -kit sky130A]] end
} -result {layout: no switches, so no tap ring is required}

puts "layout: missing and wrong dummies"
test dummy-1.1 {a dummy missing at the lower-left corner is named with its place} -body {
    failures $cases/array_corner.mag
} -result [list "array_corner: missing dummy at row 0 col 0, centre [unit_centre $cases/cap_array_2b.mag XU_0_0]"]

test dummy-1.2 {a dummy missing on the bottom edge is named with its place} -body {
    failures $cases/array_edge.mag
} -result [list "array_edge: missing dummy at row 0 col 1, centre [unit_centre $cases/cap_array_2b.mag XU_0_1]"]

test dummy-1.3 {two missing dummies are both named, lowest row first} -body {
    failures $cases/array_two_missing.mag
} -result [list "array_two_missing: missing dummy at row 1 col 0, centre [unit_centre $cases/cap_array_2b.mag XU_1_0]" \
    "array_two_missing: missing dummy at row 3 col 3, centre [unit_centre $cases/cap_array_2b.mag XU_3_3]"]

test dummy-1.4 {a dummy whose top plate is not tied to the shield fails} -body {
    failures $cases/array_open_dummy.mag
} -result [list "array_open_dummy: the dummy at row 3 col 2, centre [unit_centre $cases/cap_array_2b.mag XU_3_2] has its top plate off the shield net"]

puts "layout: files that can't be read"
test file-1.1 {a use whose cell has no file fails} -body {
    alo::check::layout $cases/array_missing_cell.mag -kit sky130A
} -returnCodes error -result "layout: array_missing_cell uses cap_unit_gone as XU_1_1, but $cases/cap_unit_gone.mag is missing"

test file-1.2 {a garbled rect line fails with its line number} -body {
    alo::check::layout $cases/array_garbled.mag -kit sky130A
} -returnCodes error -match glob -result "layout: $cases/array_garbled.mag:28: can't parse 'rect O *'"

test file-1.3 {a missing top file fails} -body {
    alo::check::layout $cases/no_such_cell.mag -kit sky130A
} -returnCodes error -result "layout: $cases/no_such_cell.mag is missing"

test file-1.4 {a folder in place of a file can't be read} -body {
    file mkdir [file join $folder folder.mag]
    alo::check::layout [file join $folder folder.mag] -kit sky130A
} -returnCodes error -result "layout: [file join $folder folder.mag] can't be read, because it is not a readable file"

test file-1.5 {a cell with one MIM and no array fails} -body {
    alo::check::layout $cases/cap_unit.mag -kit sky130A
} -returnCodes error -result {layout: cap_unit holds no capacitor array (MIM devices: 1)}

test file-1.6 {a kit that alocap does not know fails} -body {
    alo::check::layout $cases/cap_array_2b.mag -kit nokit
} -returnCodes error -match glob -result {-kit: 'nokit' is not a kit of alocap*}

test file-1.7 {a file of the other kit's tech fails} -body {
    alo::check::layout $cases/cap_array_2b.mag -kit ihp-sg13g2
} -returnCodes error -result "layout: $cases/cap_array_2b.mag is drawn in tech 'sky130A', not in ihp-sg13g2 of kit ihp-sg13g2"

# Write an edited copy of the 2-bit array into the run folder, next to copies of its units
proc edited {name from to} {
    global cases folder
    foreach unit {cap_unit cap_unit_dummy} {
        file copy -force $cases/$unit.mag $folder
    }
    set handle [open $cases/cap_array_2b.mag]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $name.mag] w]
    puts -nonewline $handle [regsub -line $from $text $to]
    close $handle
    return [file join $folder $name.mag]
}

test file-1.8 {a file cut before << end >> fails} -body {
    alo::check::layout [edited cut {<< end >>\n?} {}] -kit sky130A
} -returnCodes error -match glob -result {layout: *cut.mag ends without << end >>}

test file-1.9 {an arrayed use fails, because the check does not read arrays} -body {
    alo::check::layout [edited arrayed {^(use cap_unit +XU_1_1)$} "\\1\narray 0 1 902 0 0 964"] -kit sky130A
} -returnCodes error -match glob -result {layout: *arrayed.mag:*: the arrayed use XU_1_1 can't be read by this check}

test file-1.10 {a transform that scales fails} -body {
    alo::check::layout [edited scaled {^transform 1 0 1353 0 1 1675$} {transform 2 0 1353 0 2 1675}] -kit sky130A
} -returnCodes error -match glob -result {layout: *scaled.mag:*: use XU_1_1 has a transform that is not a rotation or a mirror}

test file-1.11 {a rectangle with no area fails} -body {
    alo::check::layout [edited flat {^rect 0 2374 3608 3932$} {rect 0 2374 0 3932}] -kit sky130A
} -returnCodes error -match glob -result {layout: *flat.mag:28: empty rectangle 'rect 0 2374 0 3932'}

puts "layout: flattening against Magic"
# Magic 8.3.629 flattened hand_parent.mag (flatten, then save, at magscale 1 1)
# into metal1 rects 48 40 50 45, 40 25 50 30, 130 -10 135 -8 and 145 -10 150 0
# in units of 10 nm.
test flatten-1.1 {a turned and a mirrored use give Magic's own flattened rectangles} -body {
    set flat [alo::check::flatten $cases/hand_parent.mag sky130A]
    set rects {}
    foreach {x1 y1 x2 y2 owner} [dict get $flat rects metal1] {
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    lsort -dictionary $rects
} -result [lsort -dictionary {{480 400 500 450} {400 250 500 300} {1300 -100 1350 -80} {1450 -100 1500 0}}]

puts "layout: the small DAC and its tap ring"
# Magic's box of the ring's use in dac_small.mag is -782 -682 8114 7926 in
# units of 5 nm, so the ring's outer edge is 44.480 by 43.040 um.
test ring-1.1 {the small DAC passes, and its ring is as large as Magic's box of the ring's use} -body {
    set report [alo::check::layout $cases/dac_small.mag -kit sky130A]
    set handle [open $cases/dac_small.mag]
    set lines [split [read $handle] \n]
    close $handle
    set index [lsearch -regexp $lines {^use dac_small_ring +XGR$}]
    lassign [lrange [lindex $lines [expr {$index + 3}]] 1 end] x1 y1 x2 y2
    lassign [dict get [lindex [dict get $report rings] 0] box] r1 r2 r3 r4
    list [dict get $report failures] [llength [dict get $report arrays]] [dict get $report singles] \
        [expr {$r3 - $r1 == 5 * ($x2 - $x1) && $r4 - $r2 == 5 * ($y2 - $y1)}] [format %.3f [expr {($r3 - $r1) / 1000.0}]]
} -result {{} 2 1 1 44.480}

test ring-1.2 {a ring cut for one 5 nm step fails on the tap and on its contacts} -body {
    failures $cases/dac_gap.mag
} -result {{tap ring: gap of 0.005 um on the bottom side from (18.330, -3.410) um to (18.335, -3.410) um} {tap contact ring: gap of 0.005 um on the bottom side from (18.330, -3.290) um to (18.335, -3.290) um}}

test ring-1.3 {of two gaps the wider one on the right comes first} -body {
    lmap failure [failures $cases/dac_gaps_right.mag] {regsub { from .*} $failure {}}
} -result {{tap ring: gap of 0.015 um on the right side} {tap ring: gap of 0.005 um on the left side} {tap contact ring: gap of 0.015 um on the right side} {tap contact ring: gap of 0.005 um on the left side}}

test ring-1.4 {of two gaps the wider one on the left comes first} -body {
    lmap failure [failures $cases/dac_gaps_left.mag] {regsub { from .*} $failure {}}
} -result {{tap ring: gap of 0.015 um on the left side} {tap ring: gap of 0.005 um on the right side} {tap contact ring: gap of 0.015 um on the left side} {tap contact ring: gap of 0.005 um on the right side}}

test ring-1.5 {a ring of overlapping pieces passes} -body {
    failures $cases/dac_overlap.mag
} -result {}

# The contacts run inside the tap's band, so their loop's inner edge stays
# above the array and only the tap's loop fails.
test ring-1.6 {a ring whose top side cuts the LSB array by one step names that array alone} -body {
    lmap failure [failures $cases/dac_outside.mag] {regsub { at \(.*\) um reaches} $failure { reaches}}
} -result {{tap ring: array cap_array_1b_t (XLSB) reaches 0.005 um past the inner edge of the ring at (-3.500, -3.000) to (40.160, 37.075) um}}

test ring-1.7 {a wall of tap across the hole leaves the switches apart from the arrays} -body {
    failures $cases/dac_divided.mag
} -result {{tap ring: switches at (0.320, 1.800) to (31.935, 10.400) um is enclosed apart from array cap_array_1b (XMSB), so one loop does not hold them all} {tap contact ring: switches at (0.320, 1.800) to (31.935, 10.400) um is enclosed apart from array cap_array_1b (XMSB), so one loop does not hold them all}}

puts "layout: picks of the greatest and the least"
test pick-1.1 {the greatest of two unequal values is found in either order} -body {
    list [alo::check::greatest {a 3 b 5}] [alo::check::greatest {b 5 a 3}] [alo::check::greatest {}]
} -result {b b {}}

test pick-1.2 {the least step is found whichever comes first} -body {
    list [alo::check::least_step {0 10 25} {7 7 7}] [alo::check::least_step {0 15 25} {7 7 7}] \
        [alo::check::least_step {0 10 25} {1 2 3}]
} -result {10 10 {}}

test pick-1.3 {the reach past a box is its greatest over the sides, left or right} -body {
    list [alo::check::reach_past {-5 0 102 10} {0 0 100 10}] [alo::check::reach_past {-2 0 105 10} {0 0 100 10}] \
        [alo::check::reach_past {0 0 100 10} {0 0 100 10}]
} -result {5 5 0}

puts "layout: the make target's script"
set script [file join $repository check layout.tcl]

test script-1.1 {the script passes a clean array and ends with PASS} -body {
    set output [exec tclsh $script sky130A $cases/cap_array_2b.mag]
    lindex [split $output \n] end
} -result {layout check: PASS}

test script-1.2 {the script fails a missing dummy, naming it, with exit code 1} -body {
    set code [catch {exec tclsh $script sky130A $cases/array_corner.mag} output options]
    list $code [lindex [dict get $options -errorcode] end] [regexp {FAIL array_corner: missing dummy at row 0 col 0} $output] \
        [regexp -line {^layout check: FAIL \(1 finding\)$} $output]
} -result {1 1 1 1}

test script-1.3 {the script fails a garbled file with exit code 1} -body {
    set code [catch {exec tclsh $script sky130A $cases/array_garbled.mag} output options]
    list $code [lindex [dict get $options -errorcode] end] [regexp -line {^layout: FAIL \S*array_garbled.mag:28: can't parse} $output] \
        [regexp -line {^layout check: FAIL$} $output]
} -result {1 1 1 1}

test script-1.4 {the script without its two arguments fails with exit code 2} -body {
    set code [catch {exec tclsh $script sky130A} output options]
    list $code [lindex [dict get $options -errorcode] end]
} -result {1 2}

file delete -force $folder
cleanupTests
