# Trim ROM generator
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] netlist_compare.tcl]

set folder [test_folder rom]
set beta [file join $repository tests cases beta.hex]
set contents [dict create sky130A $beta ihp-sg13g2 [file join $repository tests cases beta_ihp-sg13g2.hex]]

# Read the words of a content file without the parser under test
proc content_words {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set words {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend words $line
        }
    }
    return $words
}

# Write a content file into the run folder
proc write_code {name lines} {
    set path [file join $::folder $name.hex]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

set words [content_words $beta]

# Make the content files of the other cases, each opening with a comment line
set codes [dict create \
    wide [write_code wide [list "# word 3 is 9 bits wide" {*}[lreplace $words 3 3 100]]] \
    short [write_code short [list "# 15 words" {*}[lrange $words 0 14]]] \
    long [write_code long [list "# 17 words" {*}$words 00]] \
    letter [write_code letter [list "# word 2 holds a G" {*}[lreplace $words 2 2 6G]]] \
    prefix [write_code prefix [list "# word 0 has a C prefix" {*}[lreplace $words 0 0 0x68]]] \
    spaced [write_code spaced [list "# words with blank and comment lines between them" "" \
        {*}[lrange $words 0 7] "" "   # second half" "  " {*}[lrange $words 8 end] "" "# end"]]]

puts "rom: reading content files"

test code-beta "the committed content file holds 16 words" -body {
    set values [alo::rom::read_code $beta 16 8]
    list [llength $values] {*}[lmap value [lrange $values 0 2] {format 0x%02X $value}]
} -result {16 0x68 0x00 0xA3}

test code-ihp "the content file of ihp-sg13g2 holds 16 words with its own S_m and trim word" -body {
    set values [alo::rom::read_code [dict get $contents ihp-sg13g2] 16 8]
    list [llength $values] {*}[lmap value [lrange $values 0 2] {format 0x%02X $value}]
} -result {16 0x63 0x43 0xAB}

# Values that a bitline or an output bit reads over the words of a content file
proc read_values {values bit parity} {
    set seen {}
    for {set word 0} {$word < 16} {incr word} {
        if {$parity eq "any" || $word % 2 == $parity} {
            lappend seen [expr {([lindex $values $word] >> $bit) & 1}]
        }
    }
    return $seen
}

# The bitline with a single 1, as the hand figures of the read take it
source [file join $repository benches read_hand.tcl]
dict for {kit path} $contents {
    set single [dict get $read_hand::single_one $kit]
    test pattern-$kit "every bit and bitline of the $kit content reads both values but bitline 10 and bitline $single" -body {
        set values [alo::rom::read_code $path 16 8]
        set found {}
        for {set bit 0} {$bit < 8} {incr bit} {
            if {[lsort -unique [read_values $values $bit any]] ne {0 1}} {
                lappend found "bit $bit"
            }
            foreach parity {0 1} {
                set column [expr {2 * $bit + $parity}]
                set seen [read_values $values $bit $parity]
                if {$column == 10} {
                    set good [expr {[lsort -unique $seen] eq {1}}]
                } elseif {$column == $single} {
                    set good [expr {$seen eq {0 0 0 0 0 0 0 1}}]
                } else {
                    set good [expr {[lsort -unique $seen] eq {0 1}}]
                }
                if {!$good} {
                    lappend found "bitline $column: $seen"
                }
            }
        }
        set found
    } -result {}
}

test code-wide "a word one bit too wide ends with an error naming its line" -body {
    list [catch {alo::rom::read_code [dict get $codes wide] 16 8} message] \
        [regexp {line 5 .*does not fit in 8 bits} $message]
} -result {1 1}

foreach {case count} {short 15 long 17} {
    test code-$case "a file of $count words ends with an error naming the count" -body {
        list [catch {alo::rom::read_code [dict get $codes $case] 16 8} message] \
            [regexp "holds $count words, not the 16" $message]
    } -result {1 1}
}

foreach {case line word} {letter 4 6G prefix 2 0x68} {
    test code-$case "a garbled word ($word) ends with an error naming its line" -body {
        list [catch {alo::rom::read_code [dict get $codes $case] 16 8} message] \
            [regexp "line $line of .*not a hexadecimal word: '$word'" $message]
    } -result {1 1}
}

test code-missing "a missing content file ends with an error" -body {
    list [catch {alo::rom::read_code [file join $folder none.hex] 16 8} message] [regexp {^-code: } $message]
} -result {1 1}

test code-skipped "blank lines and comment lines are skipped" -body {
    expr {[alo::rom::read_code [dict get $codes spaced] 16 8] eq [alo::rom::read_code $beta 16 8]}
} -result 1

puts "rom: drawing the ROM on sky130A into $folder"
alo::rom -kit sky130A -code $beta
set before [fingerprint $alo::build]

# Check that bad inputs name the option and leave the outputs as they were
puts "rom: calling the generators with bad inputs"
foreach {case command pattern} [list \
    mux       [list alo::rom -kit sky130A -code $beta -mux 4]         {^-mux: '4'} \
    sense     [list alo::rom -kit sky130A -code $beta -sense nand]    {^-sense: 'nand'} \
    precharge [list alo::rom -kit sky130A -code $beta -precharge n]   {^-precharge: 'n'} \
    words     [list alo::rom -kit sky130A -code $beta -words 12]      {^-words: 12 } \
    one_word  [list alo::rom -kit sky130A -code $beta -words 1]       {^-words: '1'} \
    bits      [list alo::rom -kit sky130A -code $beta -bits 0]        {^-bits: '0'} \
    unknown   [list alo::rom -kit sky130A -code $beta -depth 16]      {unknown option -depth} \
    kit       [list alo::rom -kit nokit -code $beta]                  {^-kit: 'nokit'} \
    no_file   [list alo::rom -kit sky130A -code [file join $folder none.hex]] {^-code: .*none\.hex} \
    not_hex   [list alo::rom -kit sky130A -code [dict get $codes letter]] {^-code: line 4 } \
    too_wide  [list alo::rom -kit sky130A -code [dict get $codes wide]]   {^-code: word '100' on line 5 } \
    too_few   [list alo::rom -kit sky130A -code [dict get $codes short]]  {^-code: .* holds 15 words} \
    no_code   [list alo::rom_array -kit sky130A]                      {^-code: } \
    read_sense [list alo::rom_read -kit sky130A -sense x]             {^-sense: 'x'} \
] {
    test bad-$case "$case input ends with an error naming the option" -body {
        list [catch $command message] [regexp $pattern $message] [expr {[fingerprint $alo::build] eq $before}]
    } -result {1 1 1}
}

puts "rom: checking the views"

test outputs "each ROM cell has its four views" -body {
    set missing {}
    foreach cell {rom rom_array rom_read} {
        foreach path [list mag/$cell.mag xschem/$cell.sch xschem/$cell.sym spice/$cell.spice] {
            if {![file exists [file join $alo::build sky130A $path]]} {
                lappend missing $path
            }
        }
    }
    set missing
} -result {}

test no-staging "no staging folder is left behind" -body {
    glob -nocomplain -directory [file join $alo::build sky130A] -types d .staging*
} -result {}

puts "rom: drawing the ROM on ihp-sg13g2 with its content"
alo::rom -kit ihp-sg13g2 -code [dict get $contents ihp-sg13g2]

puts "rom: checking the netlists against the content files"
set circuits [netlist_read [file join $alo::build sky130A spice rom.spice]]

test rom-ports "the ROM has the clock, four address bits, eight outputs and the supplies" -body {
    join [dict get $circuits rom ports]
} -result {clk a[3] a[2] a[1] a[0] q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd vss}

test array-cells "the array holds one transistor for each of the 128 cells" -body {
    set names [lsort -dictionary [dict keys [dict get $circuits rom_array elements]]]
    set expected {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            lappend expected XC${row}_$column
        }
    }
    list [llength $names] [expr {$names eq [lsort -dictionary $expected]}]
} -result {128 1}

# Drains of the array that disagree with a content file
proc content_errors {circuits words} {
    set elements [dict get $circuits rom_array elements]
    set ports [dict get $circuits rom_array ports]

    # Count how often each net is used in the array
    set uses {}
    dict for {name element} $elements {
        foreach net [dict get $element nets] {
            dict incr uses $net
        }
    }

    set wrong {}
    for {set word 0} {$word < 16} {incr word} {
        set value [scan [lindex $words $word] %x]
        for {set bit 0} {$bit < 8} {incr bit} {
            set row [expr {$word / 2}]
            set column [expr {2 * $bit + $word % 2}]
            set drain [lindex [dict get $elements XC${row}_$column nets] 0]
            if {($value >> $bit) & 1} {
                set good [expr {$drain ni $ports && [dict get $uses $drain] == 1}]
            } else {
                set good [expr {$drain eq "bl\[$column\]"}]
            }
            if {!$good} {
                lappend wrong "word $word bit $bit: XC${row}_$column drain $drain"
            }
        }
    }
    return $wrong
}

dict for {kit path} $contents {
    test array-content-$kit "every cell on $kit reaches its bitline exactly when its bit is 0" -body {
        content_errors [netlist_read [file join $alo::build $kit spice rom.spice]] [content_words $path]
    } -result {}
}

# Run both generators in a Magic that has its minimum technology loaded
puts "rom: calling the generators in Magic with the minimum technology"
set script [file join $folder minimum.tcl]
set handle [open $script w]
puts $handle [list lappend ::auto_path [file join $repository tcl]]
puts $handle "package require alocap"
puts $handle [list set alo::build [file join $folder minimum]]
foreach {case command} [list dac {alo::bridge_dac -kit ihp-sg13g2} rom [list alo::rom -kit sky130A -code $beta]] {
    puts $handle [list catch $command message]
    puts $handle "puts \"$case: \$message\""
}
puts $handle "quit -noprompt"
close $handle
catch {exec magic -dnull -noconsole -rcfile /dev/null $script 2>@1} output
set messages {}
foreach line [split $output \n] {
    if {[regexp {^(dac|rom): (.*)$} $line -> case message]} {
        dict set messages $case $message
    }
}

foreach {case kit} {dac ihp-sg13g2 rom sky130A} {
    test minimum-$case "$case in the wrong technology names it, the kit and its magicrc" -body {
        set message [expr {[dict exists $messages $case] ? [dict get $messages $case] : $output}]
        list [regexp {'minimum'} $message] [regexp "kit $kit " $message] \
            [regexp -- "-rcfile \\S*$kit/libs\\.tech/magic/$kit\\.magicrc" $message] \
            [regexp {key "x" not known in dictionary} $message] \
            [llength [glob -nocomplain -directory [file join $folder minimum] *]]
    } -result {1 1 1 0 0}
}

file delete -force $folder
cleanupTests
