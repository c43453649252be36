# Top-plate switch node capacitance
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval junction {
    variable repository [file dirname [file dirname [file normalize [info script]]]]

    # Model section, supply and temperature of each corner
    variable corners {
        tt      {section typical supply nominal celsius 27}
        ss_cold {section slow    supply low     celsius -40}
        ss_hot  {section slow    supply low     celsius 125}
        ff_hot  {section fast    supply high    celsius 125}
    }

    # Probe of 1 mV at 1 MHz
    variable frequency 1e6
    variable amplitude 1e-3
}

# Model line of a kit at one corner
proc junction::models_line {kit corner} {
    variable corners
    set library [file join [alo::fact $kit pdk_path] [alo::fact $kit models lib]]
    return ".lib $library [alo::fact $kit models [dict get $corners $corner section]]"
}

# Deck with one copy of the cell per probed node, the other node held at vcm
proc junction::deck {kit corner netlist} {
    variable corners
    variable frequency
    variable amplitude
    set supply [alo::fact $kit supply [dict get $corners $corner supply]]
    set vcm [expr {$supply / 2.0}]
    set scale [expr {1e15 / (2 * acos(-1) * $frequency * $amplitude)}]
    return [list \
        "bridge_switch_top node capacitance, $kit $corner" \
        [models_line $kit $corner] \
        ".include $netlist" \
        ".temp [dict get $corners $corner celsius]" \
        "" \
        "* supplies, sample low for the conversion phase" \
        "vdd vdd 0 $supply" \
        "vss vss 0 0" \
        "vsample sample 0 0" \
        "vcm vcm 0 $vcm" \
        "" \
        "* probe b, hold x" \
        "vprobe_b b 0 dc $vcm ac $amplitude" \
        "vhold_x x_held 0 $vcm" \
        "xbridge x_held b vcm sample vdd vss bridge_switch_top" \
        "" \
        "* probe x, hold b" \
        "vprobe_x x 0 dc $vcm ac $amplitude" \
        "vhold_b b_held 0 $vcm" \
        "xmiddle x b_held vcm sample vdd vss bridge_switch_top" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let c_b_ff = abs(imag(i(vprobe_b))) * $scale" \
        "let c_x_ff = abs(imag(i(vprobe_x))) * $scale" \
        "echo \"figure c_b_ff \$&c_b_ff\"" \
        "echo \"figure c_x_ff \$&c_x_ff\"" \
        ".endc" \
        ".end"]
}

# Measure the capacitance at b and x and return node and value in fF
proc junction::measure {kit corner folder netlist} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner' (corners: [join [dict keys $corners] {, }])"
    }
    alo::kit_facts $kit
    if {![file isfile $netlist]} {
        error "netlist $netlist does not exist (run make KIT=$kit)"
    }

    # Check that the netlist holds the cell
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^\.subckt\s+bridge_switch_top\s} $text]} {
        error "$netlist holds no bridge_switch_top subcircuit"
    }

    # Stage the deck and no earlier output
    file mkdir $folder
    file delete [file join $folder junction.log]
    set handle [open [file join $folder junction.spice] w]
    puts $handle [join [deck $kit $corner [file normalize $netlist]] \n]
    close $handle

    # Run and read both figures
    set output [bench::ngspice $kit $folder junction.spice]
    set figures {}
    foreach node {c_b_ff c_x_ff} {
        if {![regexp -line "^figure $node\\s+(\\S+)\\s*\$" $output -> value]} {
            error "no $node figure in the ngspice output ([file join $folder junction.log])"
        }
        if {![regexp -nocase {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "$node figure is '$value', not a positive number ([file join $folder junction.log])"
        }
        lappend figures $node $value
    }
    return $figures
}

# Run from the command line
proc junction::main {arguments} {
    variable repository
    variable corners
    if {[llength $arguments] < 1 || [llength $arguments] % 2 == 0} {
        error "usage: tclsh benches/junction.tcl KIT \[-corner tt|ss_cold|ss_hot|ff_hot\] \[-out FOLDER\] \[-netlist FILE\]"
    }
    set kit [lindex $arguments 0]
    set options [alo::merge_options options {-corner tt -out {} -netlist {}} [lrange $arguments 1 end]]
    alo::kit_facts $kit
    set corner [dict get $options -corner]
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner' (corners: [join [dict keys $corners] {, }])"
    }
    set folder [dict get $options -out]
    if {$folder eq ""} {
        set folder [file join $repository build $kit junction $corner]
    }
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        set netlist [file join $repository build $kit spice bridge_switch_top.spice]
    }

    puts stderr "junction: $kit at $corner in $folder"
    foreach {node value} [measure $kit $corner $folder $netlist] {
        puts "$node = [format %.1f $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {junction::main $argv} message]} {
        puts stderr "junction: $message"
        exit 1
    }
}
