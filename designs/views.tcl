# Views of the reference design that come from the built cells
#
#   tclsh designs/views.tcl KIT lef CELL OUT.lef     LEF of a built cell (Magic's lef write -hide)
#   tclsh designs/views.tcl KIT verilog rom OUT.v    behavioural Verilog of the ROM from its kit's content
source [file join [file dirname [file normalize [info script]]] reference.tcl]

if {[llength $argv] != 4} {
    puts stderr "views: give the kit, the view (lef or verilog), the cell and the output file, not '$argv'"
    exit 1
}
lassign $argv kit view cell out
if {[catch {
    alo::kit $kit
    switch -- $view {
        lef {
            alo::views::lef $kit $cell $out
        }
        verilog {
            if {$cell ne "rom"} {
                error "the Verilog view is written for the rom alone, not for '$cell'"
            }
            # The specify figures come from the committed Liberty of every corner of the ROM's limits
            set content [dict get [reference_choices $kit] content]
            set limits signoff/alocap_rom_$kit.limits.toml
            set libs {}
            foreach table [alo::config::tables [file join $root $limits] corner] {
                set keys [dict get $table keys]
                if {![dict exists $keys name] || ![dict exists $keys lib] || [llength [lindex [dict get $keys lib] 1]] != 1} {
                    error "$limits: a corner without a name or one lib file"
                }
                dict set libs [lindex [dict get $keys name] 1] [file join $root [lindex [dict get $keys lib] 1 0]]
            }
            set specify [alo::views::specify_figures $libs]
            set from "[join [lmap path [dict values $libs] {file tail $path}] {, }] in views/$kit"
            alo::views::write_file $out [alo::views::rom_verilog [file join $root $content] 16 8 rom $content $specify $from]
        }
        default {
            error "no view '$view' (views: lef, verilog)"
        }
    }
} message]} {
    puts stderr "views: $message"
    exit 1
}
puts "views: wrote $out"
