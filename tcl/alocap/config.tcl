# Configuration files of signoff, read as far as the project's scripts need them

namespace eval alo::config {}

# Parse one TOML value of a single line: string, number, boolean or a list of strings
proc alo::config::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\["\\btnfr]|\\u[0-9A-Fa-f]{4})*)"\s*(?:#.*)?$} $text -> body]} {
        return [list string [subst -nocommands -novariables $body]]
    }
    if {[regexp {^'([^']*)'\s*(?:#.*)?$} $text -> body]} {
        return [list string $body]
    }
    if {[regexp {^\[(.*)\]\s*(?:#.*)?$} $text -> body]} {
        set items {}
        set rest [string trim $body]
        while {$rest ne ""} {
            if {![regexp {^"([^"\\]*)"\s*(?:,\s*(.*))?$} $rest -> item rest]} {
                error "cannot read the value '$text'"
            }
            lappend items $item
        }
        return [list strings $items]
    }
    if {[regexp {^(true|false)\s*(?:#.*)?$} $text -> word]} {
        return [list boolean [expr {$word eq "true"}]]
    }
    if {[regexp {^([-+]?(?:0|[1-9][0-9]*))\s*(?:#.*)?$} $text -> digits]} {
        return [list integer [scan $digits %g]]
    }
    if {[regexp {^([-+]?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s*(?:#.*)?$} $text -> digits]} {
        return [list float [scan $digits %g]]
    }
    error "cannot read the value '$text'"
}

# Read the [[NAME]] tables of a configuration and the files it includes
# Every such table is parsed, and what cannot be read is kept with the row,
# so an unreadable row fails only where one of its keys is needed.
proc alo::config::tables {path name {seen {}}} {
    if {![file isfile $path]} {
        error "no configuration file $path"
    }
    if {[file normalize $path] in $seen} {
        error "$path is included twice"
    }
    lappend seen [file normalize $path]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set tables {}
    set table ""
    set row {}
    set index 0
    foreach line $lines {
        incr index
        set where "$path:$index"
        if {[regexp {^\s*(?:#.*)?$} $line]} {
            continue
        }

        # Start a table
        if {[regexp {^\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(?:#.*)?$} $line -> open header close]} {
            if {[string length $open] != [string length $close]} {
                error "$where: cannot read the table header '$line'"
            }
            if {$table eq $name} {
                lappend tables $row
            }
            set table [expr {$open eq "\[\[" ? $header : "\[$header\]"}]
            if {$table eq $name} {
                set row [dict create file $path line $index keys {} unread {}]
            }
            continue
        }

        # Read a key of the top level or of a [[NAME]] table
        set keyed [regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]
        if {$table eq ""} {
            if {!$keyed} {
                error "$where: cannot read '$line'"
            }
            if {$key eq "include"} {
                if {[catch {toml_value $text} parsed] || [lindex $parsed 0] ne "string"} {
                    error "$where: include must be one file name in quotes"
                }
                lappend tables {*}[tables [lindex $parsed 1] $name $seen]
            }
        } elseif {$table eq $name} {
            if {!$keyed} {
                dict lappend row unread "$where: cannot read '$line'"
            } elseif {[dict exists $row keys $key]} {
                dict lappend row unread "$where: $key is given a second time"
            } elseif {[catch {toml_value $text} parsed]} {
                dict lappend row unread "$where: $key: $parsed"
            } else {
                dict set row keys $key [linsert $parsed end $index]
            }
        }
    }
    if {$table eq $name} {
        lappend tables $row
    }
    return $tables
}
