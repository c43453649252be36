# ROM round trip of the stored S_m
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches rom_round_trip.tcl]
set folder [test_folder round_trip]
set content [file join $repository tests cases beta.hex]

# Write a read run whose q holds given words at each window's end, and a linearity log
proc read_run {name words} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set handle [open [file join $run schedule.txt] w]
    puts $handle "supply_level = 1.8\nedge_time = 1e-10\nwindow_time = 1e-08\nbit_count = 8\nread_count = [llength $words]"
    set k 0
    foreach word $words {
        puts $handle "rise_$k = [expr {10e-9 + $k * 20e-9}]\nword_$k = $k"
        incr k
    }
    close $handle
    set handle [open [file join $run read.dat] w]
    puts $handle "time [join [lmap bit {7 6 5 4 3 2 1 0} {string cat "\"q\[$bit\]\""}]]"
    set k 0
    foreach word $words {
        foreach time [list [expr {12e-9 + $k * 20e-9}] [expr {28e-9 + $k * 20e-9}]] {
            puts $handle "$time [join [lmap bit {7 6 5 4 3 2 1 0} {expr {($word >> $bit) & 1 ? 1.8 : 0.0}}]]"
        }
        incr k
    }
    close $handle
    return $run
}

proc linearity_run {name text} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set handle [open [file join $run post.log] w]
    puts $handle $text
    close $handle
    return $run
}

puts "round_trip: writing read and linearity runs into $folder"
set stored [alo::rom::read_code $content 16 8]
set good [read_run good $stored]
set linearity [linearity_run linearity "missing_codes = 0\ns_m = 52.000000\nfrac_q = 0.6480"]

test same-1.1 "the word read, the word stored and the linearity word agree" -body {
    round_trip::compare $content $good $linearity
} -result {s_file 26624 s_read 26624 s_linearity 26624 codes_differ 0}

test differ-1.2 "a low byte read one higher moves output codes" -body {
    set run [read_run low_byte [lreplace $stored 1 1 1]]
    set figures [round_trip::compare $content $run $linearity]
    list [dict get $figures s_read] [expr {[dict get $figures codes_differ] > 0}]
} -result {26625 1}

test differ-1.3 "a linearity run of another S_m is told apart" -body {
    dict get [round_trip::compare $content $good [linearity_run other "s_m = 51.998047"]] s_linearity
} -result 26623

test input-1.4 "a linearity log without s_m fails" -body {
    list [catch {round_trip::compare $content $good [linearity_run bare "dnl_max = 0.4"]} message] \
        [string match "*holds no s_m figure" $message]
} -result {1 1}

test input-1.5 "a missing linearity log fails" -body {
    catch {round_trip::compare $content $good [file join $folder none]}
} -result 1

test input-1.6 "a read run without word 1 fails" -body {
    list [catch {round_trip::compare $content [read_run short [lrange $stored 0 0]] $linearity} message] $message
} -result {1 {the read run did not read word 1}}

test input-1.7 "the script exits non-zero when the words differ" -body {
    set run [read_run high_byte [lreplace $stored 0 0 0x69]]
    list [catch {exec tclsh [file join $repository benches rom_round_trip.tcl] $content $run $linearity} output] \
        [string match "*the S_m words differ*" $output]
} -result {1 1}

# Two reads 8 ns apart: word 0 holds q from 2 ns to 10 ns, past the next rising clk
test close-1.8 "a read that the next one follows within the window is taken just before the next rising clk" -body {
    set run [file join $folder close]
    file mkdir $run
    set handle [open [file join $run schedule.txt] w]
    puts $handle "supply_level = 1.8\nedge_time = 1e-10\nwindow_time = 1e-08\nbit_count = 8\nread_count = 2"
    puts $handle "rise_0 = 1e-08\nword_0 = 0\nrise_1 = 1.8e-08\nword_1 = 1"
    close $handle
    set handle [open [file join $run read.dat] w]
    puts $handle "time [join [lmap bit {7 6 5 4 3 2 1 0} {string cat "\"q\[$bit\]\""}]]"
    foreach {time word} {1e-08 0 1.2e-08 104 1.99e-08 104 2.01e-08 0 4e-08 0} {
        puts $handle "$time [join [lmap bit {7 6 5 4 3 2 1 0} {expr {($word >> $bit) & 1 ? 1.8 : 0.0}}]]"
    }
    close $handle
    read::words $run
} -result {0 104 1 0}

file delete -force $folder
cleanupTests
