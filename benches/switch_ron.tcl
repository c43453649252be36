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

# Instance line of a device of one kind, 1 um wide at its minimum length
proc switch_ron::device {kit name drain gate source bulk kind {extra {}}} {
    set model [alo::fact $kit devices $kind model]
    set length [alo::fact $kit devices $kind lmin]
    set params [string map [list %W 1 %L $length] [alo::fact $kit switch device_params]]
    return [join [list $name $drain $gate $source $bulk $model $params {*}$extra]]
}

# Device kinds of each measured switch, the standard-Vt gate only where it differs from the mid-supply gate
proc switch_ron::roles {kit} {
    set mid [alo::fact $kit switch mid_gate]
    set roles [list mid_gate [list [dict get $mid nmos] [dict get $mid pmos]]]
    if {[dict get $mid nmos] ne "nmos" || [dict get $mid pmos] ne "pmos"} {
        lappend roles tg {nmos pmos}
    }
    lappend roles vrefp pmos vrefn nmos
    return $roles
}

# Kit part of the deck: model section, supply and the four devices under test
proc switch_ron::kit_lines {kit} {
    set supply [alo::fact $kit switch vdd]
    set mid [alo::fact $kit switch mid_gate]
    return [list \
        "* $kit devices of the switch_ron deck" \
        [models_line $kit] \
        ".param supply=$supply" \
        ".param vmid=[expr {$supply / 2.0}]" \
        "" \
        "* transmission gate near mid-supply" \
        [device $kit xn1 b1 vdd a1 0 [dict get $mid nmos]] \
        [device $kit xp1 b1 0 a1 vdd [dict get $mid pmos]] \
        "" \
        "* standard-Vt transmission gate" \
        [device $kit xn2 b2 vdd a2 0 nmos] \
        [device $kit xp2 b2 0 a2 vdd pmos] \
        "" \
        "* vrefp pmos and vrefn nmos" \
        [device $kit xp3 b3 0 a3 vdd pmos] \
        [device $kit xn4 b4 vdd a4 0 nmos]]
}

# Measure a kit's switches and return role, temperature and R x W in ohm um
proc switch_ron::measure {kit folder {deck {}}} {
    variable repository
    variable temperatures
    if {$deck eq ""} {
        set deck [file join $repository [alo::fact $kit switch bench]]
    }
    set roles [roles $kit]
    if {![file isfile $deck]} {
        error "deck $deck does not exist"
    }

    # Stage the deck, its kit part and no earlier output
    file mkdir $folder
    foreach name {switch_ron.log switch_ron_c-40 switch_ron_c125} {
        file delete [file join $folder $name]
    }
    file copy -force $deck [file join $folder switch_ron.spice]
    set handle [open [file join $folder switch_ron_kit.spice] w]
    puts $handle [join [kit_lines $kit] \n]
    close $handle

    # Run and read every figure line
    set output [bench::ngspice $kit $folder switch_ron.spice]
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

# Run from the command line
proc switch_ron::main {arguments} {
    variable repository
    if {[llength $arguments] < 1 || [llength $arguments] % 2 == 0} {
        error "usage: tclsh benches/switch_ron.tcl KIT \[-out FOLDER\] \[-deck DECK\]"
    }
    set kit [lindex $arguments 0]
    set options [alo::merge_options options {-out {} -deck {}} [lrange $arguments 1 end]]
    alo::kit_facts $kit
    set folder [dict get $options -out]
    if {$folder eq ""} {
        set folder [file join $repository build $kit switch_ron]
    }

    puts stderr "switch_ron: $kit at [alo::fact $kit switch models], [alo::fact $kit switch vdd] V in $folder"
    foreach {role celsius value} [measure $kit $folder [dict get $options -deck]] {
        puts "$role $celsius [format %.0f $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {switch_ron::main $argv} message]} {
        puts stderr "switch_ron: $message"
        exit 1
    }
}
