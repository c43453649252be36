# Shared test set-up
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}
set repository [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repository tcl]
package require alocap

# Work in a fresh build folder of the test's own
proc test_folder {name} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] alocap-test-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    set alo::build [file join $folder build]
    return $folder
}

# Fingerprint the files under a folder: path, size and content
proc fingerprint {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder -type f */*/*]] {
        set handle [open $path rb]
        lappend result $path [file size $path] [read $handle]
        close $handle
    }
    return $result
}

# Copy committed cases to a run folder, naming the kept bench logs as signoff does
# The cases keep run.txt and post.txt, because logs are never committed.
proc stage_cases {source target} {
    file copy $source $target
    set folders [list $target]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach name {run post} {
            if {[file exists [file join $folder $name.txt]]} {
                file rename [file join $folder $name.txt] [file join $folder $name.log]
            }
        }
        lappend folders {*}[glob -nocomplain -directory $folder -type d *]
    }
    return $target
}
