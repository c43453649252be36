# alocap core
package provide alocap 0.1

namespace eval alo {
    variable root [file dirname [file normalize [info script]]]
    variable kits {}
    variable current_kit sky130A
    variable build build
    variable staging {}
}

# Tell whether this interpreter is Magic's
proc alo::in_magic {} {
    return [expr {[info commands ::magic::tag] ne "" || [info commands ::drc] ne ""}]
}

# Parse a SPICE value with an optional suffix
proc alo::value {option text} {
    set scale {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?\s*$} $text -> number suffix]} {
        error "$option: '$text' is not a number with an optional SPICE suffix"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    set power [dict get $scale [string tolower $suffix]]
    return [expr {$power > 0 ? double($number) * 10.0**$power : double($number) / 10.0**(-$power)}]
}

# Parse a whole number within bounds
proc alo::integer {option text low high} {
    if {![string is integer -strict $text] || $text < $low || $text > $high} {
        error "$option: '$text' must be a whole number from $low to $high"
    }
    return [expr {int($text)}]
}

# Merge options over defaults, refusing unknown ones
proc alo::merge_options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $result $key]} {
            error "$command: unknown option $key (known: [join [dict keys $result] {, }])"
        }
        dict set result $key $value
    }
    return $result
}

# Merge a generator's options over defaults, with -kit and -name
proc alo::options {command defaults arguments} {
    set result [merge_options $command [dict merge {-kit {} -name {}} $defaults] $arguments]
    if {[dict get $result -kit] eq ""} {
        dict set result -kit $alo::current_kit
    }
    check_tech [dict get $result -kit]
    return $result
}

# Refuse to draw in a Magic that has another kit's technology loaded
proc alo::check_tech {kit} {
    if {![in_magic]} {
        return
    }
    set wanted [fact $kit magic tech]
    set loaded [magic::tech name]
    if {$loaded ne $wanted} {
        set rcfile [file join \$PDK_ROOT $kit [fact $kit magic rcfile_rel]]
        error "Magic has technology '$loaded' loaded, but kit $kit draws in technology '$wanted'; start Magic as 'magic -dnull -noconsole -rcfile $rcfile'"
    }
}

# Load a kit file and return its facts
proc alo::kit_facts {name} {
    variable kits
    variable root
    if {[dict exists $kits $name]} {
        return [dict get $kits $name]
    }
    set file [file join $root kits $name.tcl]
    if {![file exists $file]} {
        set known [lmap path [glob -nocomplain -directory [file join $root kits] *.tcl] {file rootname [file tail $path]}]
        error "-kit: '$name' is not a kit of alocap (kits: [join [lsort $known] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "-kit: '$name' is not installed under \$PDK_ROOT"
    }
    set facts [apply {{file} {source $file}} $file]
    dict set facts pdk_path [file join $::env(PDK_ROOT) $name]
    dict set kits $name $facts
    return $facts
}

# Read one kit fact by path
proc alo::fact {kit args} {
    return [dict get [kit_facts $kit] {*}$args]
}

# Set or report the current kit
proc alo::kit {args} {
    variable current_kit
    if {[llength $args] == 0} {
        return $current_kit
    }
    if {[llength $args] == 2 && [lindex $args 0] eq "-kit"} {
        set args [lrange $args 1 end]
    }
    if {[llength $args] != 1} {
        error "alo::kit: give one kit name, as in 'alo::kit sky130A'"
    }
    kit_facts [lindex $args 0]
    set current_kit [lindex $args 0]
    return $current_kit
}

# Folder of a kit's outputs of one view
proc alo::out_dir {kit view} {
    variable build
    return [file join $build $kit $view]
}

# Run a generator body, writing all its files to staging and publishing them at the end
proc alo::generate {kit body} {
    variable staging
    variable build
    if {$staging ne ""} {
        return [uplevel 1 $body]
    }
    set staging [file join $build $kit .staging.[pid]]
    file delete -force $staging
    foreach view {mag xschem spice} {
        file mkdir [file join $staging $view]
    }
    if {[in_magic]} {
        magic::addpath [file normalize [file join $staging mag]]
        magic::addpath [file normalize [out_dir $kit mag]]
    }
    try {
        set result [uplevel 1 $body]
        foreach view {mag xschem spice} {
            file mkdir [out_dir $kit $view]
            foreach path [glob -nocomplain -directory [file join $staging $view] *] {
                file rename -force $path [file join [out_dir $kit $view] [file tail $path]]
            }
        }
    } finally {
        file delete -force $staging
        set staging {}
    }
    return $result
}

# Path of a new output file while a generator runs
proc alo::stage_path {view file} {
    variable staging
    if {$staging eq ""} {
        error "internal: alo::stage_path outside alo::generate"
    }
    return [file join $staging $view $file]
}

# Write the layout, SPICE and xschem views of a finished cell
proc alo::write_views {kit cell} {
    alo::mag::finish $cell
    alo::spice::write $kit $cell
    alo::xschem::write $kit $cell
}

# Run a generator call in a batch Magic process, from tclsh
proc alo::run_in_magic {kit command arguments} {
    variable root
    variable build
    set magicrc [file join [fact $kit pdk_path] [fact $kit magic rcfile_rel]]
    set script [file join $build $kit .magic.[pid].tcl]
    file mkdir [file dirname $script]
    set handle [open $script w]
    puts $handle [list lappend ::auto_path [file dirname $root]]
    puts $handle "package require alocap"
    puts $handle [list set alo::build $build]
    puts $handle [list alo::kit $kit]
    puts $handle "if {\[catch {[list $command {*}$arguments]} message\]} {puts stderr \"error: \$message\"; exit 1}"
    puts $handle "quit -noprompt"
    close $handle
    try {
        exec magic -dnull -noconsole -rcfile $magicrc [file normalize $script] 2>@1
    } on error {output} {
        set lines [lsearch -all -inline -regexp [split $output \n] {^error: }]
        error [expr {$lines ne "" ? [string range [lindex $lines end] 7 end] : $output}]
    } finally {
        file delete $script
    }
}

# Dispatch a generator: validate, then draw in Magic (here or in a batch process)
proc alo::dispatch {command arguments kit body} {
    if {![in_magic]} {
        run_in_magic $kit $command $arguments
        return
    }
    return [uplevel 1 [list alo::generate $kit $body]]
}

source [file join $alo::root config.tcl]
foreach room {writers dac rom calibration checks views} {
    foreach file [lsort [glob -nocomplain -directory [file join $alo::root $room] *.tcl]] {
        source $file
    }
}
