# Monte Carlo summary of the linearity bench
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require alocap

namespace eval mc {
    variable bench linearity
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable statistics {worst mean sigma sigma/mean 3sigma}
    variable row_keys {name string cell string figure string min number max number unit string
        about string reason string samples integer statistic string stretch boolean}
}

# Convert a number as printed or written in TOML to a double
# scan is used in place of expr, because expr reads 010 as octal.
proc mc::value {text} {
    variable number
    if {![regexp $number $text]} {
        error "'$text' is not a number"
    }
    return [scan $text %g]
}

# Check a seed given on the command line
# signoff sim draws sample K of seed S with the seed S x 10000 + K and takes S
# modulo 100000, so the seeds 0 to 99999 are the distinct draws.
proc mc::seed_value {text} {
    if {![regexp {^(?:0|[1-9][0-9]{0,4})$} $text]} {
        error "-seed: '$text' must be a whole number from 0 to 99999, as signoff sim --seed draws them"
    }
    return $text
}

# Seed of the run of sample K of a draw, as signoff sim names its folder
proc mc::sample_seed {seed index} {
    return [expr {$seed * 10000 + $index}]
}

# Check a sample count given on the command line
proc mc::sample_count {text} {
    if {![regexp {^[1-9][0-9]*$} $text] || $text < 2} {
        error "-samples: '$text' must be a whole number of 2 or more, because sigma needs two samples"
    }
    return $text
}

# Read the figures of one log as an ordered dict of name and printed value
# The bench's own figures are the lines of ngspice's print (name = value),
# while its measures are padded (name    =  value), many of them once a
# bit, so those are only checked for a number. The post script prints nothing
# but figures.
proc mc::read_log {path kind} {
    variable number
    if {![file isfile $path]} {
        error "no [file tail $path] in [file dirname $path]"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set figures {}
    set index 0
    foreach line $lines {
        incr index
        set line [string trimright $line]
        set where "$path:$index"
        if {$kind eq "bench"} {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name text]} {
                set figure 1
            } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name text]} {
                set figure 0
            } elseif {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} {
                error "$where: cannot read '$line'"
            } else {
                continue
            }
        } else {
            if {$line eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name text]} {
                error "$where: cannot read '$line'"
            }
            set figure 1
        }
        if {![regexp $number $text]} {
            error "$where: '$text' of $name is not a number"
        }
        if {!$figure} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $figures $name]} {
            error "$where: $name is printed a second time"
        }
        dict set figures $name $text
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figure"
    }
    return $figures
}

# Find the sample folders of a corner in a run folder, as a dict of run number and folder
proc mc::sample_folders {runs corner} {
    set found {}
    foreach folder [glob -nocomplain -directory $runs -types d ${corner}_sample_*] {
        if {![regexp "^${corner}_sample_(\[1-9\]\[0-9\]*)\$" [file tail $folder] -> number]} {
            error "$folder is not a sample folder (${corner}_sample_K, K from 1)"
        }
        dict set found $number $folder
    }
    return $found
}

# Collect the figures of every sample folder of a corner
# Sample K of seed S is the folder CORNER_sample_(S x 10000 + K), and the
# values are numbered by K.
proc mc::collect {runs samples corner {seed 0}} {
    if {![file isdirectory $runs]} {
        error "no run folder $runs"
    }
    set first [sample_seed $seed 1]
    set last [sample_seed $seed $samples]

    # Check the sample folders' numbers against the seed and the count
    set found {}
    dict for {number folder} [sample_folders $runs $corner] {
        if {$number < $first || $number > $last} {
            error "sample folder [file tail $folder] is not one of the $samples samples of seed $seed (${corner}_sample_$first to ${corner}_sample_$last)"
        }
        dict set found [expr {$number - $first + 1}] $folder
    }
    if {[dict size $found] != $samples} {
        error "found [dict size $found] sample folders ${corner}_sample_$first to ${corner}_sample_$last in $runs, expected $samples"
    }

    # Read both logs of each sample
    set values {}
    set order {}
    foreach index [lsort -integer [dict keys $found]] {
        set folder [dict get $found $index]
        set figures [read_log [file join $folder run.log] bench]
        dict for {name text} [read_log [file join $folder post.log] post] {
            if {[dict exists $figures $name]} {
                error "sample $index: $name is in both run.log and post.log"
            }
            dict set figures $name $text
        }
        dict set values $index $figures
        foreach name [dict keys $figures] {
            if {$name ni $order} {
                lappend order $name
            }
        }
    }
    check_figures $values $order
    return [dict create order $order values $values]
}

# Check that every sample holds every figure that any sample holds
proc mc::check_figures {values order} {
    dict for {index figures} $values {
        set missing {}
        foreach name $order {
            if {![dict exists $figures $name]} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            error "sample $index lacks [join $missing {, }], which other samples have"
        }
    }
}

# Write a file through a temporary name, so a failed run leaves no half file
proc mc::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Write the values file, one line a sample and figure
proc mc::write_values {path data} {
    set text "sample\tfigure\tvalue\n"
    dict for {index figures} [dict get $data values] {
        foreach name [dict get $data order] {
            append text "$index\t$name\t[dict get $figures $name]\n"
        }
    }
    write_file $path $text
}

# Read the values file back and check it against the sample count
proc mc::read_values {path samples} {
    variable number
    if {![file isfile $path]} {
        error "no values file $path"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne "sample\tfigure\tvalue"} {
        error "$path:1: the header must be sample, figure and value, separated by tabs"
    }

    set values {}
    set order {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [split $line \t]
        lassign $fields sample name text
        if {[llength $fields] != 3 || ![regexp {^[1-9][0-9]*$} $sample]
            || ![regexp {^[a-z_][a-z0-9_]*$} $name] || ![regexp $number $text]} {
            error "$path:$index: cannot read '$line'"
        }
        if {[dict exists $values $sample $name]} {
            error "$path:$index: sample $sample holds $name a second time"
        }
        dict set values $sample $name $text
        if {$name ni $order} {
            lappend order $name
        }
    }

    # Check the samples against the count, then their figures
    set indices [lsort -integer [dict keys $values]]
    if {[llength $indices] != $samples || ([llength $indices] && [lindex $indices end] != $samples)} {
        error "$path holds [llength $indices] samples ([join $indices {, }]), expected 1 to $samples"
    }
    check_figures $values $order
    return [dict create order $order values $values]
}

# Take the rows of the bench from a configuration, with their limits
proc mc::read_rows {path} {
    variable bench
    variable statistics
    variable row_keys
    set rows {}
    foreach table [alo::config::tables $path spec] {
        set where "[dict get $table file]:[dict get $table line]"
        set keys [dict get $table keys]

        # Keep the rows of this bench alone
        if {![dict exists $keys figure]} {
            error "$where: a \[\[spec\]\] row without a readable figure"
        }
        lassign [dict get $keys figure] type figure
        if {$type ne "string"} {
            error "$where: the figure must be a string"
        }
        if {![regexp "^[string tolower $bench]\\.(\[a-z_\]\[a-z0-9_\]*)\$" [string tolower $figure] -> quantity]} {
            continue
        }
        if {[llength [dict get $table unread]]} {
            error [lindex [dict get $table unread] 0]
        }

        # Check every key of the row
        set row [dict create statistic worst stretch 0 unit ""]
        dict for {key parsed} $keys {
            lassign $parsed type data index
            set at "[dict get $table file]:$index"
            if {![dict exists $row_keys $key]} {
                error "$at: $key is not read here (known: [join [dict keys $row_keys] {, }])"
            }
            set expected [dict get $row_keys $key]
            if {$type ne $expected && !($expected eq "number" && $type in {integer float})} {
                error "$at: $key must be a $expected"
            }
            dict set row $key $data
        }
        dict set row figure $quantity
        if {![dict exists $row name]} {
            error "$where: a row of $figure without a name"
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "$where: row [dict get $row name] has neither min nor max"
        }
        if {[dict get $row statistic] ni $statistics} {
            error "$where: row [dict get $row name]: statistic '[dict get $row statistic]' is not one of [join $statistics {, }]"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path has no row of a $bench figure"
    }
    return $rows
}

# Return the mean and the sample standard deviation (N - 1) of a list
proc mc::spread {numbers} {
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Tell whether a value meets a row's limits, a value at a limit meeting it
proc mc::meets {row number} {
    expr {!(([dict exists $row min] && $number < [dict get $row min])
        || ([dict exists $row max] && $number > [dict get $row max]))}
}

# Find the worst value against a row: the least for a lower limit, the greatest
# for an upper one, and the one nearest its limit where the row has both
proc mc::worst {row numbers} {
    set worst {}
    set least Inf
    foreach number $numbers {
        set slack Inf
        if {[dict exists $row min]} {
            set slack [expr {min($slack, $number - [dict get $row min])}]
        }
        if {[dict exists $row max]} {
            set slack [expr {min($slack, [dict get $row max] - $number)}]
        }
        if {$worst eq "" || $slack < $least} {
            set worst $number
            set least $slack
        }
    }
    return $worst
}

# Compute the row's statistic over the samples, as label and value pairs
proc mc::statistic {row mean sigma} {
    switch -- [dict get $row statistic] {
        worst {return {}}
        mean {return [list mean $mean]}
        sigma {return [list sigma $sigma]}
        sigma/mean {return [list sigma/mean [expr {$mean == 0 ? Inf : $sigma / abs($mean)}]]}
        3sigma {
            set found {}
            if {[dict exists $row min]} {
                lappend found "mean - 3 sigma" [expr {$mean - 3 * $sigma}]
            }
            if {[dict exists $row max]} {
                lappend found "mean + 3 sigma" [expr {$mean + 3 * $sigma}]
            }
            return $found
        }
    }
}

# Format a number, with more digits where five would round it onto a limit it misses
proc mc::shown {number {row {}}} {
    foreach digits {5 8 12 17} {
        set text [format %.${digits}g $number]
        set onto 0
        foreach bound {min max} {
            if {[dict exists $row $bound] && $number != [dict get $row $bound] && [scan $text %g] == [dict get $row $bound]} {
                set onto 1
            }
        }
        if {!$onto} {
            return $text
        }
    }
    return $text
}

# Write the limits of a row in words
proc mc::limit_text {row} {
    set words {}
    foreach {bound word} {min "at least" max "at most"} {
        if {[dict exists $row $bound]} {
            lappend words "$word [format %.7g [dict get $row $bound]]"
        }
    }
    return [string trim "[join $words { and }] [dict get $row unit]"]
}

# Build the table lines: the rows first, then the figures that no row names
proc mc::table_lines {data rows} {
    set values [dict get $data values]
    set count [dict size $values]
    set named {}
    foreach row $rows {
        if {[dict get $row figure] ni [dict get $data order]} {
            error "row [dict get $row name] names the figure [dict get $row figure], which no sample holds"
        }
        lappend named [dict get $row figure]
    }
    foreach name [dict get $data order] {
        if {$name ni $named} {
            lappend rows [dict create figure $name]
        }
    }

    set lines {}
    foreach row $rows {
        set name [dict get $row figure]
        set numbers {}
        foreach index [dict keys $values] {
            lappend numbers [value [dict get $values $index $name]]
        }
        lassign [spread $numbers] mean sigma
        set line [dict create figure $name row "no row" limit "" mean [shown $mean] sigma [shown $sigma] \
            least [shown [tcl::mathfunc::min {*}$numbers]] greatest [shown [tcl::mathfunc::max {*}$numbers]] \
            worst "" statistic "" yield "" status ""]
        if {[dict exists $row name]} {
            set met 0
            foreach number $numbers {
                incr met [meets $row $number]
            }

            # Judge a worst-case row by every sample, and any other by its statistic
            set found [statistic $row $mean $sigma]
            set passed [expr {[llength $found] ? 1 : $met == $count}]
            set labels {}
            foreach {label number} $found {
                lappend labels "[shown $number $row] ($label)"
                set passed [expr {$passed && [meets $row $number]}]
            }
            dict set line row [expr {[dict get $row stretch] ? "[dict get $row name] (stretch)" : [dict get $row name]}]
            dict set line limit [limit_text $row]
            dict set line worst [shown [worst $row $numbers] $row]
            dict set line statistic [join $labels ", "]
            dict set line yield [format "%d/%d (%.1f%%)" $met $count [expr {100.0 * $met / $count}]]
            dict set line status [expr {$passed ? "met" : "failed"}]
        }
        lappend lines $line
    }
    return $lines
}

# Name the commit, and say when the tree differs from it
proc mc::commit {} {
    if {[catch {exec git rev-parse --short HEAD} hash]} {
        error "git rev-parse --short HEAD failed: $hash"
    }
    if {[catch {exec -ignorestderr git status --porcelain} changes]} {
        error "git status failed: $changes"
    }
    return [expr {$changes eq "" ? "commit $hash" : "commit $hash with uncommitted changes"}]
}

# Write the Markdown summary
proc mc::markdown {lines kit count seed command commit} {
    variable bench
    set columns {figure Figure row Row limit Limit mean Mean sigma Sigma least Least greatest Greatest
        worst Worst statistic Statistic yield Yield status Status}
    set draws "seed $seed (samples [sample_seed $seed 1] to [sample_seed $seed $count])"
    set text "# $kit $bench Monte Carlo, N = $count, $draws, $commit, `$command`\n\n"
    append text "Sample K of the values file is the run that signoff sim numbers [sample_seed $seed 0] + K. "
    append text "Sigma is the sample standard deviation (N - 1 in the denominator). "
    append text "A sample meets a row when its value is inside the limit or exactly at it. "
    append text "Worst is the least value for a lower limit and the greatest for an upper one, "
    append text "and Status judges the row as signoff would over these samples (every sample, or its statistic).\n\n"
    append text "| [join [dict values $columns] { | }] |\n"
    append text "|[string repeat ---| [dict size $columns]]\n"
    foreach line $lines {
        append text "| [join [lmap key [dict keys $columns] {dict get $line $key}] { | }] |\n"
    }
    return $text
}

# Parse the options of a step against their defaults, none left empty
proc mc::options {step arguments defaults} {
    set options [alo::merge_options $step $defaults $arguments]
    dict for {key text} $options {
        if {$text eq ""} {
            error "$key: no value given"
        }
    }
    return $options
}

# Run one step: collect the sample folders, or report from the values file
proc mc::main {arguments} {
    set step [lindex $arguments 0]
    switch -- $step {
        collect {
            set options [options collect [lrange $arguments 1 end] {-runs {} -samples {} -seed 0 -corner tt -out {}}]
            set samples [sample_count [dict get $options -samples]]
            set seed [seed_value [dict get $options -seed]]
            if {![regexp {^\w+$} [dict get $options -corner]]} {
                error "-corner: '[dict get $options -corner]' is not a corner name"
            }
            set data [collect [dict get $options -runs] $samples [dict get $options -corner] $seed]
            write_values [dict get $options -out] $data
            puts "mc_summary: $samples samples of seed $seed in [dict get $options -runs], [llength [dict get $data order]] figures each, in [dict get $options -out]"
        }
        report {
            set options [options report [lrange $arguments 1 end] {-values {} -config {} -samples {} -seed 0 -kit {} -command {} -out {} -commit now}]
            set samples [sample_count [dict get $options -samples]]
            set seed [seed_value [dict get $options -seed]]
            set data [read_values [dict get $options -values] $samples]
            set rows [read_rows [dict get $options -config]]
            set lines [table_lines $data $rows]
            set made [expr {[dict get $options -commit] eq "now" ? [commit] : [dict get $options -commit]}]
            set text [markdown $lines [dict get $options -kit] $samples $seed [dict get $options -command] $made]
            write_file [dict get $options -out] $text
            puts -nonewline $text
            puts "mc_summary: [llength $rows] rows and [llength $lines] table lines in [dict get $options -out]"
        }
        commit {
            if {[llength $arguments] != 1} {
                error "commit takes no options"
            }
            puts [commit]
        }
        default {
            error "the first word must be collect, report or commit, not '$step'"
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {mc::main $argv} message]} {
        puts stderr "mc_summary: $message"
        exit 1
    }
}
