# ROM round trip of the stored S_m
source [file join [file dirname [file normalize [info script]]] read_post.tcl]

namespace eval round_trip {}

# S_m word that the linearity post script printed for a run
proc round_trip::linearity_word {folder} {
    set path [file join $folder post.log]
    if {![file readable $path]} {
        error "no readable linearity post log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^s_m = (\S+)$} $text -> s_m] || ![string is double -strict $s_m]} {
        error "$path holds no s_m figure"
    }
    return [expr {round($s_m * 512)}]
}

# Compare the S_m word of the content file, of the ROM as read, and of the linearity run
proc round_trip::compare {content read_folder linearity_folder} {
    set values [alo::rom::read_code $content 16 8]
    set file_word [expr {([lindex $values 0] << 8) | [lindex $values 1]}]
    set words [read::words $read_folder]
    foreach word {0 1} {
        if {![dict exists $words $word]} {
            error "the read run did not read word $word"
        }
    }
    set read_word [expr {([dict get $words 0] << 8) | [dict get $words 1]}]
    set bench_word [linearity_word $linearity_folder]

    # Map every raw code with the word read and the word stored
    set differ 0
    for {set raw 0} {$raw < 4096} {incr raw} {
        if {[alo::cal::output $raw $read_word] != [alo::cal::output $raw $file_word]} {
            incr differ
        }
    }
    return [dict create s_file $file_word s_read $read_word s_linearity $bench_word codes_differ $differ]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "rom_round_trip: give the content file, the read run folder and the linearity run folder"
        exit 1
    }
    if {[catch {round_trip::compare {*}$argv} figures]} {
        puts stderr "rom_round_trip: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    set same [expr {[dict get $figures s_read] == [dict get $figures s_file] && [dict get $figures s_file] == [dict get $figures s_linearity] && [dict get $figures codes_differ] == 0}]
    puts [expr {$same ? "round trip: the S_m word read from the ROM is the stored one and the linearity run's" : "round trip: the S_m words differ"}]
    exit [expr {!$same}]
}
