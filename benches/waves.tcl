# Bench file readers

namespace eval waves {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    namespace export read_schedule entry read_waves index_at value_at
}

# Read a file of "name = number" lines into a dict
proc waves::read_schedule {path} {
    variable number
    if {![file readable $path]} {
        error "no readable schedule at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set values {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![regexp $number $value]} {
            error "line $count of $path is not 'name = number': '$line'"
        }
        if {[dict exists $values $name]} {
            error "$name is given twice in $path"
        }
        dict set values $name [scan $value %g]
    }
    return $values
}

# Look up a schedule entry
proc waves::entry {schedule name} {
    if {![dict exists $schedule $name]} {
        error "the schedule lacks $name"
    }
    return [dict get $schedule $name]
}

# Read the waveform columns that wrdata wrote, by their header names
proc waves::read_waves {path names} {
    variable number
    if {![file readable $path]} {
        error "no readable waveform file at $path"
    }
    set handle [open $path]
    set header [gets $handle]
    set columns [regexp -all -inline {\S+} $header]
    set positions {}
    foreach name [linsert $names 0 time] {
        set position [lsearch -exact $columns $name]
        if {$position < 0} {
            close $handle
            error "$path has no column $name (header '$header')"
        }
        lappend positions $position
    }

    # Keep one list per column, and demand a rising time
    set waves [dict create]
    foreach name [linsert $names 0 time] {
        dict set waves $name {}
    }
    set count 1
    set last -1e99
    while {[gets $handle line] >= 0} {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            close $handle
            error "line $count of $path has [llength $fields] fields, not [llength $columns]"
        }
        foreach name [linsert $names 0 time] position $positions {
            set field [lindex $fields $position]
            if {![regexp $number $field]} {
                close $handle
                error "line $count of $path holds '$field' in column $name"
            }
            dict lappend waves $name [scan $field %g]
        }
        set now [lindex [dict get $waves time] end]
        if {$now < $last} {
            close $handle
            error "time runs backwards at line $count of $path"
        }
        set last $now
    }
    close $handle
    if {[llength [dict get $waves time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $waves
}

# Index of the last point at or before a time
proc waves::index_at {times at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$at < [lindex $times 0] || $at > [lindex $times $high]} {
        error "time $at lies outside the waveform ([lindex $times 0] to [lindex $times $high])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Value of a wave at a time, by linear interpolation
proc waves::value_at {times values at} {
    set index [index_at $times $at]
    set next [expr {min($index + 1, [llength $times] - 1)}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $next]
    set v0 [lindex $values $index]
    set v1 [lindex $values $next]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}
