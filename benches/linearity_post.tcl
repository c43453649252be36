# Linearity post script
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

# Read the bench's weights from its run folder
# A folder and "-stored S" may be given, S being a Q7.9 word that replaces
# the die's own HBRM, as the ROM's default would.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set stored {}
if {[llength $argv] % 2} {
    set folder [lindex $argv 0]
    set argv [lrange $argv 1 end]
}
set seed [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) > 0 ? $env(SIGNOFF_SEED) : 1}]
if {[catch {
    foreach {key value} $argv {
        if {$key ne "-stored"} {
            error "unknown option $key (known: -stored)"
        }
        set stored $value
    }
    set measured [alo::cal::read_weights [file join $folder weights.txt]]
    set weights [dict get $measured weights]
    if {![dict exists $measured up]} {
        error "weights: [file join $folder weights.txt] holds no steps up_K and down_K"
    }

    # Run HBRM on this die and measure the output on a ramp, each decision
    # taking its bit's own step to vrefp or to vrefn
    set figures [alo::cal::evaluate [dict get $measured up] -down [dict get $measured down] -seed $seed -stored $stored]
    set carry [alo::cal::carry_step $weights [dict get $measured carry_low] [dict get $measured carry_high]]
} message]} {
    puts stderr "linearity_post: $message"
    exit 1
}

# Print the figures
foreach {name value} [list \
    missing_codes [dict get $figures missing_codes] \
    dnl_max [format %.4f [dict get $figures dnl_max]] \
    inl_max [format %.4f [dict get $figures inl_max]] \
    reversals [dict get $figures reversals] \
    s_m [format %.6f [dict get $figures s_m]] \
    frac_q [format %.4f [dict get $figures frac_q]] \
    carry_lsb [format %.4f [dict get $carry measured]] \
    carry_step_lsb [format %.4f [dict get $carry error]]] {
    puts "$name = $value"
}
