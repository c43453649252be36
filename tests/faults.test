# Planted faults against the current tree
source [file join [file dirname [file normalize [info script]]] common.tcl]

set patches [lsort [glob -directory [file join $repository tests faults] *.patch]]

test found "the faults folder holds patches" -body {
    expr {[llength $patches] >= 3}
} -result 1

# Each patch must say that it is a deliberate test bug and apply to a copy of the tree
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    test header-$name "$name opens with its deliberate-bug line" -body {
        set handle [open $patch]
        set first [gets $handle]
        close $handle
        string match "Deliberate test bug: *" $first
    } -result 1

    test applies-$name "$name applies to the current tree" -body {
        puts "faults: trying $name"
        set code [catch {exec patch -p1 --dry-run --directory $repository --input $patch 2>@1} output]
        list $code [regexp {FAILED|rejects|offset|fuzz} $output]
    } -result {0 0}
}

cleanupTests
