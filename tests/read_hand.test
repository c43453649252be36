# ROM read hand figures
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches read_hand.tcl]
set folder [test_folder read_hand]

# Currents and capacitances of a made-up corner, every node at 10 fF
proc currents {} {
    return {cell_on 100e-6 cell_on_low 60e-6 cell_off 1e-9 n_logic 200e-6 n_logic_low 100e-6
        n_delay 50e-6 n_delay_low 30e-6 p_logic 100e-6 p_logic_low 50e-6 p_delay 25e-6 p_delay_low 15e-6}
}
proc capacitance {{extra {}}} {
    set nodes [concat [lmap {node current share} [read_hand::strobe_stages] {set node}] \
        [lmap {node current share} [read_hand::data_stages 7 0] {set node}] \
        [lmap {node current share} [read_hand::set_stages] {set node}] \
        {bl[1] xread_latch0_s xread_latch0_l q[0]}]
    set result {}
    foreach node $nodes {
        dict set result $node 10e-15
    }
    return [dict merge $result $extra]
}

puts "read_hand: checking the stage arithmetic and the path sums"
test stage-1.1 "a stage is C times half the supply over the current" -body {
    format %.4g [expr {[read_hand::stage 20e-15 1.8 100e-6] * 1e12}]
} -result 180

test stage-1.2 "a stage with no current fails" -body {
    catch {read_hand::stage 20e-15 1.8 0.0}
} -result 1

test effective-1.3 "a device drives with the mean of its high and low points, in either order of size" -body {
    list [format %.4g [expr {[read_hand::effective [currents] n_logic] * 1e6}]] \
        [format %.4g [expr {[read_hand::effective {p_delay 5e-6 p_delay_low 25e-6} p_delay] * 1e6}]]
} -result {150 15}

test effective-1.4 "a device without its low point fails" -body {
    catch {read_hand::effective {n_logic 200e-6} n_logic}
} -result 1

# Strobe path: 10 fF x 0.9 V over 150, 75, 75, 75, 150, 150, 40, 20, 150 and 300 uA, 1.305 ns
test path-1.5 "the strobe path adds its ten stages with their shares" -body {
    format %.4f [dict get [read_hand::figures 1.8 [currents] [capacitance] 7 0 1 10e-9] strobe_ns]
} -result 1.3050

# Run latch: 10 fF x 0.9 V over 75 uA and over half of 150 uA, 0.24 ns
test high-1.10 "the least clk high time is the run latch's rise and its feedback's fall" -body {
    format %.4f [dict get [read_hand::figures 1.8 [currents] [capacitance] 7 0 1 10e-9] least_high_ns]
} -result 0.2400

test worst-1.6 "the strobe sets the access when it is slower than the data" -body {
    set figures [read_hand::figures 1.8 [currents] [capacitance] 7 0 1 10e-9]
    expr {abs([dict get $figures access_ns] - [dict get $figures strobe_ns] - [dict get $figures latch_ns]) < 1e-9}
} -result 1

test worst-1.7 "the data sets the access when a heavy bitline makes it slower than the strobe" -body {
    set figures [read_hand::figures 1.8 [currents] [capacitance {bl[1] 2e-12}] 7 0 1 10e-9]
    list [expr {[dict get $figures data_ns] > [dict get $figures strobe_ns]}] \
        [expr {abs([dict get $figures access_ns] - [dict get $figures data_ns] - [dict get $figures latch_ns]) < 1e-9}]
} -result {1 1}

# Seven cells at 1 nA for 10 ns on 10 fF: 7 mV, 99.611% of 1.8 V; at 2 nA on 20 fF for 5 ns, 3.5 mV
test droop-1.8 "the droop is the seven programmed cells' leakage over the window" -body {
    set figures [read_hand::figures 1.8 [currents] [capacitance] 7 0 1 10e-9]
    set other [read_hand::figures 1.8 [dict merge [currents] {cell_off 2e-9}] [capacitance {bl[1] 20e-15}] 7 0 1 5e-9]
    list [format %.3f [dict get $figures droop_mv]] [format %.3f [dict get $figures bl_one_pct]] \
        [format %.3f [dict get $other droop_mv]]
} -result {7.000 99.611 3.500}

test params-1.9 "single devices take each kit's own size parameters" -body {
    list [read_hand::device_params sky130A 0.64 0.15] [read_hand::device_params ihp-sg13g2 0.64 0.13]
} -result {{w=0.64 l=0.15} {w=0.64u l=0.13u ng=1}}

puts "read_hand: checking inputs"
test input-2.1 "a missing extracted netlist fails" -body {
    list [catch {read_hand::flat_lines [file join $folder none.spice]} message] $message
} -result [list 1 "no readable extracted netlist at [file join $folder none.spice]"]

test input-2.2 "a netlist without the rom subcircuit fails" -body {
    set path [file join $folder other.spice]
    set handle [open $path w]
    puts $handle ".subckt other a b\nR1 a b 1k\n.ends other"
    close $handle
    list [catch {read_hand::flat_lines $path} message] [string match "*holds no subcircuit rom" $message]
} -result {1 1}

test input-2.3 "the rom subcircuit's body is kept without its wrapper" -body {
    set path [file join $folder rom.spice]
    set handle [open $path w]
    puts $handle "* rom\n.subckt rom clk vdd vss\nC1 clk vss 1f\nR1 clk vdd 1k\n.ends\n.subckt other a\n.ends"
    close $handle
    read_hand::flat_lines $path
} -result {{C1 clk vss 1f} {R1 clk vdd 1k}}

test input-2.4 "an unknown corner fails" -body {
    list [catch {read_hand::main [list sky130A ff_cold [file join $folder rom.spice] $folder]} message] \
        [string match "corner 'ff_cold' is not one of *" $message]
} -result {1 1}

test input-2.5 "a printed value that ngspice did not give fails" -body {
    list [catch {read_hand::printed "current_cell_on = 1e-4\n" {current_cell_on current_cell_off}} message] $message
} -result {1 {ngspice printed no value for current_cell_off}}

file delete -force $folder
cleanupTests
