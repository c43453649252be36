# ngspice runs of the small benches

namespace eval bench {}

# Run a deck in its folder with the kit's spinit and environment, and return the output
proc bench::ngspice {kit folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }

    # Write the kit's spinit with one thread
    set handle [open [file join [alo::fact $kit pdk_path] [alo::fact $kit switch spiceinit]]]
    set spinit [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [string trimright $spinit]
    puts $handle "set num_threads=1"
    close $handle

    # Run ngspice, then put the environment back
    set before [array get ::env]
    foreach {name value} [alo::fact $kit switch environment] {
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck 2>@1} output options]
    cd $here
    foreach {name value} [alo::fact $kit switch environment] {
        if {[dict exists $before $name]} {
            set ::env($name) [dict get $before $name]
        } else {
            unset ::env($name)
        }
    }

    # Keep the log beside the deck
    set handle [open [file join $folder [file rootname $deck].log] w]
    puts $handle $output
    close $handle
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    if {$code} {
        error "ngspice failed on $deck in $folder, last lines:\n[join [lrange [split [string trim $output] \n] end-5 end] \n]"
    }
    return $output
}
