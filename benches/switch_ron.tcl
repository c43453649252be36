# Switch on-resistance runner
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval switch_ron {
    variable repository [file dirname [file dirname [file normalize [info script]]]]

    # Temperatures of the deck's foreach loop
    variable temperatures {-40 125}
}

# Model section line of a kit's switch corner
proc switch_ron::models_line {kit} {
    set library [file join [alo::fact $kit pdk_path] [alo::fact $kit models lib]]
    return ".lib $library [alo::fact $kit switch models]"
}

# Instance line of a device of one kind, 1 um wide at its minimum length or at the one given
proc switch_ron::device {kit name drain gate source bulk kind {extra {}} {length {}}} {
    set model [alo::fact $kit devices $kind model]
    if {$length eq ""} {
        set length [alo::fact $kit devices $kind lmin]
    }
    set params [string map [list %W 1 %L $length] [alo::fact $kit switch device_params]]
    return [join [list $name $drain $gate $source $bulk $model $params {*}$extra]]
}

# Lengths of the mid-supply gate pair: the kit's, or two given as NMOS and PMOS in um
proc switch_ron::mid_lengths {kit {lengths {}}} {
    if {$lengths eq ""} {
        return [alo::dac::gate_lengths $kit mid_gate]
    }
    set mid [alo::fact $kit switch mid_gate]
    if {[llength $lengths] != 2} {
        error "-lengths: '$lengths' must be two lengths in um, NMOS then PMOS"
    }
    set result {}
    foreach length $lengths side {nmos pmos} {
        set least [alo::fact $kit devices [dict get $mid $side] lmin]
        if {![string is double -strict $length] || $length < $least} {
            error "-lengths: '$length' is not a length of at least $least um for the [dict get $mid $side]"
        }
        dict set result $side $length
    }
    return $result
}

# Device kinds of each measured switch, the standard gate only where it differs from the mid-supply gate
proc switch_ron::roles {kit {lengths {}}} {
    set mid [alo::fact $kit switch mid_gate]
    set lengths [mid_lengths $kit $lengths]
    set roles [list mid_gate [list [dict get $mid nmos] [dict get $mid pmos]]]
    set standard 1
    foreach side {nmos pmos} {
        if {[dict get $mid $side] ne $side || [dict get $lengths $side] != [alo::fact $kit devices $side lmin]} {
            set standard 0
        }
    }
    if {!$standard} {
        lappend roles tg {nmos pmos}
    }
    lappend roles vrefp pmos vrefn nmos
    if {[alo::dac::gate_of $kit vcm] eq "vcm_gate"} {
        set vcm [alo::fact $kit switch vcm_gate]
        lappend roles vcm_gate [list [dict get $vcm nmos] [dict get $vcm pmos]]
    }
    return $roles
}

# Instance lines of the pair that draws the vcm and top-plate gates, 1 um wide at its lengths,
# between drain and source with the NMOS and PMOS gates given
proc switch_ron::vcm_pair {kit index drain gate_n gate_p source} {
    set gate [alo::dac::gate_of $kit vcm]
    set pair [alo::fact $kit switch $gate]
    set lengths [alo::dac::gate_lengths $kit $gate]
    return [list \
        [device $kit xn$index $drain $gate_n $source 0 [dict get $pair nmos] {} [dict get $lengths nmos]] \
        [device $kit xp$index $drain $gate_p $source vdd [dict get $pair pmos] {} [dict get $lengths pmos]]]
}

# Kit part of the deck: model section, supply and the four devices under test
proc switch_ron::kit_lines {kit {lengths {}}} {
    set supply [alo::fact $kit switch vdd]
    set mid [alo::fact $kit switch mid_gate]
    set lengths [mid_lengths $kit $lengths]
    return [list \
        "* $kit devices of the switch_ron deck" \
        [models_line $kit] \
        ".param supply=$supply" \
        ".param vmid=[expr {$supply / 2.0}]" \
        "" \
        "* transmission gate near mid-supply" \
        [device $kit xn1 b1 vdd a1 0 [dict get $mid nmos] {} [dict get $lengths nmos]] \
        [device $kit xp1 b1 0 a1 vdd [dict get $mid pmos] {} [dict get $lengths pmos]] \
        "" \
        "* standard transmission gate at the least length" \
        [device $kit xn2 b2 vdd a2 0 nmos] \
        [device $kit xp2 b2 0 a2 vdd pmos] \
        "" \
        "* vrefp pmos and vrefn nmos" \
        [device $kit xp3 b3 0 a3 vdd pmos] \
        [device $kit xn4 b4 vdd a4 0 nmos] \
        "" \
        "* vcm gate" \
        {*}[vcm_pair $kit 5 b5 vdd 0 a5]]
}

# Kit part of the leakage deck: fast model section, high supply, the mid-supply gate
# off towards either rail and on at mid-supply, and the vcm gate off towards the supply
proc switch_ron::leak_lines {kit {lengths {}}} {
    set supply [alo::fact $kit supply high]
    set mid [alo::fact $kit switch mid_gate]
    set lengths [mid_lengths $kit $lengths]
    set library [file join [alo::fact $kit pdk_path] [alo::fact $kit models lib]]
    set lines [list \
        "* $kit devices of the switch_leak deck" \
        ".lib $library [alo::fact $kit models fast]" \
        ".param supply=$supply" \
        ".param vmid=[expr {$supply / 2.0}]"]
    foreach {comment index drain gate_n gate_p} {
        "off, far side at 0" 1 low 0 vdd
        "off, far side at the supply" 2 high 0 vdd
        "on, 1 mV across" 3 b3 vdd 0
    } {
        lappend lines "" "* mid-supply gate $comment" \
            [device $kit xn$index a$index $gate_n $drain 0 [dict get $mid nmos] {} [dict get $lengths nmos]] \
            [device $kit xp$index a$index $gate_p $drain vdd [dict get $mid pmos] {} [dict get $lengths pmos]]
    }
    lappend lines "" "* vcm gate off, far side at the supply" {*}[vcm_pair $kit 4 a4 0 vdd high]
    return $lines
}

# Copy a deck into its folder as NAME.spice beside its kit part NAME_kit.spice, and run it
# The log and any named outputs of an earlier run are deleted first.
proc switch_ron::run_deck {kit folder deck name lines {outputs {}}} {
    file mkdir $folder
    foreach file [list $name.log {*}$outputs] {
        file delete [file join $folder $file]
    }
    file copy -force $deck [file join $folder $name.spice]
    set handle [open [file join $folder ${name}_kit.spice] w]
    puts $handle [join $lines \n]
    close $handle
    return [bench::ngspice $kit $folder $name.spice]
}

# Measure a kit's switches and return role, temperature and R x W in ohm um
proc switch_ron::measure {kit folder {deck {}} {lengths {}}} {
    variable repository
    variable temperatures
    if {$deck eq ""} {
        set deck [file join $repository [alo::fact $kit switch bench]]
    }
    set roles [roles $kit $lengths]
    if {![file isfile $deck]} {
        error "deck $deck does not exist"
    }

    # Stage the deck with its kit part and no earlier sweep, run it and read every figure line
    set output [run_deck $kit $folder $deck switch_ron [kit_lines $kit $lengths] {switch_ron_c-40 switch_ron_c125}]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^figure\s+(\S+)\s+(\S+)\s+(.*?)\s*$} $line -> role celsius value]} {
            dict set found $role $celsius $value
        }
    }

    # Check one figure per role and temperature
    set figures {}
    foreach role [dict keys $roles] {
        foreach celsius $temperatures {
            if {![dict exists $found $role $celsius]} {
                error "no $role figure at $celsius C in the ngspice output ([file join $folder switch_ron.log])"
            }
            set value [dict get $found $role $celsius]
            if {![string is double -strict $value] || $value <= 0} {
                error "$role figure at $celsius C is '$value', not a positive number ([file join $folder switch_ron.log])"
            }
            lappend figures $role $celsius $value
        }
    }
    return $figures
}

# Measure the mid-supply gate's off currents per um and its on R x W at the fast corner
proc switch_ron::measure_leak {kit folder {deck {}} {lengths {}}} {
    variable repository
    if {$deck eq ""} {
        set deck [file join $repository benches switch_leak.spice]
    }
    if {![file isfile $deck]} {
        error "deck $deck does not exist"
    }

    # Run and check one positive figure of each kind
    set output [run_deck $kit $folder $deck switch_leak [leak_lines $kit $lengths]]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^figure\s+(\S+)\s+(.*?)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures {}
    foreach name {leak_low leak_high on_mid vcm_leak_high} {
        if {![dict exists $found $name]} {
            error "no $name figure in the ngspice output ([file join $folder switch_leak.log])"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name figure is '$value', not a positive number ([file join $folder switch_leak.log])"
        }
        lappend figures $name $value
    }
    return $figures
}

# Run from the command line
proc switch_ron::main {arguments} {
    variable repository
    if {[llength $arguments] < 1 || [llength $arguments] % 2 == 0} {
        error "usage: tclsh benches/switch_ron.tcl KIT \[-out FOLDER\] \[-deck DECK\] \[-leak_deck DECK\] \[-lengths {LN LP}\]"
    }
    set kit [lindex $arguments 0]
    set options [alo::merge_options options {-out {} -deck {} -leak_deck {} -lengths {}} [lrange $arguments 1 end]]
    alo::kit_facts $kit
    set lengths [dict get $options -lengths]
    set pair [mid_lengths $kit $lengths]
    set folder [dict get $options -out]
    if {$folder eq ""} {
        set folder [file join $repository build $kit switch_ron]
    }

    puts stderr "switch_ron: $kit at [alo::fact $kit switch models], [alo::fact $kit switch vdd] V, mid-supply gate L [dict get $pair nmos] and [dict get $pair pmos] um, in $folder"
    foreach {role celsius value} [measure $kit $folder [dict get $options -deck] $lengths] {
        puts "$role $celsius [format %.0f $value]"
    }

    # Report the mid-supply gate at the fast corner, hot
    puts stderr "switch_ron: $kit at [alo::fact $kit models fast], [alo::fact $kit supply high] V, 125 C"
    foreach {name value} [measure_leak $kit $folder [dict get $options -leak_deck] $lengths] {
        puts "fast $name [format %.4g $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {switch_ron::main $argv} message]} {
        puts stderr "switch_ron: $message"
        exit 1
    }
}
