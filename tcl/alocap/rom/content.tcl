# ROM content file

namespace eval alo::rom {}

# Read a content file: one hexadecimal word per line, word 0 first
proc alo::rom::read_code {path words bits} {
    if {$path eq ""} {
        error "-code: give the content file"
    }
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "-code: no readable content file '$path'"
    }
    set text [read $handle]
    close $handle

    # Skip blank lines and comments, refuse anything that is not a word of the width
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set word [string trim $line]
        if {$word eq "" || [string index $word 0] eq "#"} {
            continue
        }
        if {![regexp {^[0-9A-Fa-f]+$} $word]} {
            error "-code: line $number of $path is not a hexadecimal word: '$word'"
        }
        set value [expr {"0x$word" + 0}]
        if {$value >= (1 << $bits)} {
            error "-code: word '$word' on line $number of $path does not fit in $bits bits"
        }
        lappend values $value
    }
    if {[llength $values] != $words} {
        error "-code: $path holds [llength $values] words, not the $words that -words gives"
    }
    return $values
}

# Stored bit of a word
proc alo::rom::bit {values word bit} {
    return [expr {([lindex $values $word] >> $bit) & 1}]
}
