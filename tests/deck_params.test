# Kit parameters of the bench decks
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches deck_params.tcl]
set folder [test_folder deck_params]
set script [file join $repository benches deck_params.tcl]

# Run the script on a deck and return its exit code and output
proc run_script {deck args} {
    set code [catch {exec tclsh $::script {*}$args << $deck} output]
    return [list $code $output]
}

puts "deck_params: the read deck's timing from each kit file"
foreach kit {sky130A ihp-sg13g2} {
    test lines-$kit "the read deck takes the least times and the setup and hold of $kit in ns" -body {
        set timing [alo::fact $kit rom timing]
        expr {[deck_params::lines $kit read] eq [list ".param tleast_high=[dict get $timing high]n" \
            ".param tleast_low=[dict get $timing low]n" ".param tleast_period=[dict get $timing period]n" \
            ".param tsetup=[dict get $timing setup]n" ".param taddress_hold=[dict get $timing hold]n"]}
    } -result 1
}

test other-1.1 "the other benches take no kit parameter" -body {
    list [deck_params::lines sky130A linearity] [deck_params::lines sky130A convert]
} -result {{} {}}

test place-1.2 "the lines go right after the title line and the deck is otherwise unchanged" -body {
    lassign [run_script "* title\nxdut a b rom\n.end" sky130A read] code output
    set lines [split $output \n]
    list $code [lindex $lines 0] [string match ".param tleast_high=*" [lindex $lines 1]] [lrange $lines end-1 end]
} -result {0 {* title} 1 {{xdut a b rom} .end}}

puts "deck_params: missing and garbled inputs"
test input-2.1 "a kit file without the setup figure fails" -body {
    set facts [alo::kit_facts sky130A]
    dict set facts rom timing {high 0.5 low 1.0 period 8.0 hold 0.4}
    list [catch {deck_params::lines_from $facts sky130A read} message] $message
} -result {1 {the kit file of sky130A gives no number for the ROM's least setup time}}

test input-2.2 "a non-numeric figure fails" -body {
    set facts [alo::kit_facts sky130A]
    dict set facts rom timing {high 0.5 low fast period 8.0 setup 0.3 hold 0.4}
    list [catch {deck_params::lines_from $facts sky130A read} message] $message
} -result {1 {the kit file of sky130A gives no number for the ROM's least low time}}

test input-2.3 "a kit that is not installed fails" -body {
    lassign [run_script "* title\n.end" nokit read] code output
    list $code [string match "deck_params: *nokit*" $output]
} -result {1 1}

test input-2.4 "a deck of a title line alone fails" -body {
    lassign [run_script "* title" sky130A read] code output
    list $code $output
} -result {1 {deck_params: the deck has no line after its title}}

test input-2.5 "a call without the bench fails" -body {
    lassign [run_script "* title\n.end" sky130A] code output
    list $code $output
} -result {1 {deck_params: give the kit and the bench, not 'sky130A'}}

file delete -force $folder
cleanupTests
