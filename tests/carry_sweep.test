# Closed-loop conversions across the main carry
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches carry_sweep.tcl]
set folder [test_folder carry_sweep]
set script [file join $repository benches carry_sweep.tcl]

# The convert deck's lines that the sweep replaces, in a deck of their own
set deck_text {.param vdd=1.98
.control
let share = vector(5)
let share[0] = 0.5
let share[1] = 0
let share[2] = 6 / 7
let share[3] = 1
let share[4] = 0.5
let slots = length(share)
foreach c 0 1 2 3 4
  let share_$c = share[$c]
end
foreach c 1 2 3
  let code_$c = code[$c]
end
.endc
}

puts "carry_sweep: inputs and deck"
test offsets-1.1 {a sweep from -1 to 1 mV in steps of 0.5 mV holds five inputs} -body {
    carry::offsets -1 1 0.5
} -result {-1.0 -0.5 0.0 0.5 1.0}

test offsets-1.2 {a step that does not divide the sweep, a sweep that does not rise, or a garbled bound fails} -body {
    list [catch {carry::offsets -1 1 0.3} first] $first [catch {carry::offsets 1 1 0.25} second] $second \
        [catch {carry::offsets 1x 2 0.25} third] $third
} -result {1 {-step: 0.3 mV does not divide the sweep from -1 to 1 mV} 1 {-step: the sweep from 1 to 1 mV in steps of 0.25 mV holds fewer than two inputs} 1 {-from: '1x' is not a number of mV}}

test deck-1.1 {the sweep's shares take the converted slots, with the long and short samples kept, and the slot lists follow} -body {
    set text [carry::deck $deck_text {0.49 0.5 0.51}]
    list [regexp -line {^let share = vector\(5\)$} $text] [regexp -all -line {^let share\[\d\] = .*$} $text] \
        [regexp -inline -line {^let share\[3\] = .*$} $text] [regexp -inline -line {^let share\[4\] = .*$} $text] \
        [regexp -inline -line {^foreach c 0.*$} $text] [regexp -inline -line {^foreach c 1.*$} $text]
} -result {1 5 {{let share[3] = 0.51}} {{let share[4] = 0.5}} {{foreach c 0 1 2 3 4}} {{foreach c 1 2 3}}}

test deck-1.2 {seven shares give a vector of nine slots and seven converted inputs} -body {
    set text [carry::deck $deck_text {0.47 0.48 0.49 0.5 0.51 0.52 0.53}]
    list [regexp -inline -line {^let share = .*$} $text] [regexp -inline -line {^foreach c 0.*$} $text] \
        [regexp -inline -line {^foreach c 1.*$} $text]
} -result {{{let share = vector(9)}} {{foreach c 0 1 2 3 4 5 6 7 8}} {{foreach c 1 2 3 4 5 6 7}}}

test deck-1.3 {a deck without the share block, or with a slot list twice, fails} -body {
    list [catch {carry::deck [string map {{let share[2] = 6 / 7} {let share[2] = 0.8}} $deck_text] {0.5 0.51}} first] $first \
        [catch {carry::deck "$deck_text\nforeach c 1 2 3\n" {0.5 0.51}} second] $second
} -result {1 {the convert deck holds 'let share = vector(5)' 0 times, not once} 1 {the convert deck holds 'foreach c 1 2 3' 2 times, not once}}

test supply-1.1 {the supply is read from the deck, and a deck without it fails} -body {
    list [carry::supply $deck_text] [catch {carry::supply [string map {{.param vdd=1.98} {}} $deck_text]} message] $message
} -result {1.98 1 {the convert deck has no '.param vdd=' line with a positive supply}}

puts "carry_sweep: codes and figures"
test codes-1.1 {the converted inputs' raw codes are read in order} -body {
    carry::codes {pauses_late 0 conversions 3 code_1 2040 code_2 2041 code_3 2055} 3
} -result {2040 2041 2055}

test codes-1.2 {a late pause, another count of conversions, a missing code or one that is not a raw code fails} -body {
    set results {}
    foreach schedule [list {pauses_late 1 conversions 2 code_1 2040 code_2 2041} {pauses_late 0 conversions 3 code_1 2040 code_2 2041} \
        {pauses_late 0 conversions 2 code_1 2040} {pauses_late 0 conversions 2 code_1 2040 code_2 2041.5}] {
        lappend results [catch {carry::codes $schedule 2} message] $message
    }
    set results
} -result {1 {1 pauses came after their decision} 1 {the schedule holds 3 conversions, not 2} 1 {the schedule lacks code_2} 1 {code_2 is 2041.5, not a raw code of 0 to 4095}}

test figures-1.1 {the codes 1025 to 1027 that no input gives are missing, and 1024 is the widest} -body {
    # The issue's ff_hot sweep: 1023 from 9.00 mV, 1024 from 9.75 to 12.00 mV, 1028 from 12.25 mV, in 0.25 mV steps
    set outputs [concat [lrepeat 3 1023] [lrepeat 10 1024] [lrepeat 4 1028] 1029]
    set figures [carry::figures $outputs 0.25 [expr {1980.0 / 2048}]]
    list [dict get $figures missing] [dict get $figures widest] [format %.2f [dict get $figures widest_lsb]]
} -result {{1025 1026 1027} 1024 2.59}

test figures-1.2 {the wider of two codes is found with either one first} -body {
    set first [carry::figures {10 11 11 11 12 12 13} 0.25 1.0]
    set second [carry::figures {10 11 11 12 12 12 13} 0.25 1.0]
    list [dict get $first widest] [dict get $first widest_lsb] [dict get $second widest] [dict get $second widest_lsb]
} -result {11 0.75 12 0.75}

test figures-1.3 {the codes at either end of the sweep are not counted, and a sweep of two outputs fails} -body {
    set figures [carry::figures {10 10 10 10 11 12 12 12} 0.25 1.0]
    list [dict get $figures widest] [dict get $figures missing] [catch {carry::figures {10 11} 0.25 1.0} message] $message
} -result {11 {} 1 {the sweep gives 2 outputs, fewer than three}}

puts "carry_sweep: the script"
test script-1.1 {a run folder without its deck fails, and so does a short command line} -body {
    file mkdir [file join $folder empty]
    set first [catch {exec tclsh $script sky130A [file join $folder empty] [file join $folder out] -from -1 -to 1 -step 1 -stored 26624 2>@1} message]
    set second [catch {exec tclsh $script sky130A [file join $folder empty] 2>@1} usage]
    list $first [string match "carry_sweep: no readable run.sp in *empty*" $message] $second [string match "carry_sweep: usage:*" $usage]
} -result {1 1 1 1}

test script-1.2 {a stored word out of range fails} -body {
    set code [catch {exec tclsh $script sky130A [file join $folder empty] [file join $folder out] -from -1 -to 1 -step 1 -stored 0 2>@1} message]
    list $code [string match "carry_sweep: -stored: '0' must be a whole number from 1 to 65535*" $message]
} -result {1 1}

file delete -force $folder
cleanupTests
