# Monte Carlo summary
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches mc_summary.tcl]

# Paths in a configuration are taken from the project's root, as by signoff
cd $repository
set folder [test_folder mc]
set cases tests/cases/mc

set runs [stage_cases $cases/runs [file join $folder runs]]
set script [file join $repository benches mc_summary.tcl]

# Build the table lines of a values file against a configuration
proc table {values samples {config tests/cases/mc/config.toml}} {
    mc::table_lines [mc::read_values tests/cases/mc/$values $samples] [mc::read_rows $config]
}

# Pick some cells of the table line of a figure and row
proc cells {lines figure row args} {
    foreach line $lines {
        if {[dict get $line figure] eq $figure && [dict get $line row] eq $row} {
            return [lmap key $args {dict get $line $key}]
        }
    }
    error "no table line for $figure and $row"
}

# Run a step of the script and return its exit code and the first line of its error
proc run {args} {
    global script
    set code [catch {exec tclsh $script {*}$args} output]
    return [list $code [lindex [split $output \n] 0]]
}

puts "mc: configuration rows"
test rows-1.1 {the rows of both files are read in order, and rows of other benches are skipped} -body {
    lmap row [mc::read_rows $cases/config.toml] {list [dict get $row name] [dict get $row figure]}
} -result {{ratio_margin margin} {ratio_margin_mc margin} {dnl_mc dnl_max} {dnl dnl_max}}

test rows-1.2 {limits, statistic, unit and a string with escapes and a comment after the value} -body {
    set rows [mc::read_rows $cases/config.toml]
    list [dict get [lindex $rows 1] min] [dict get [lindex $rows 1] statistic] \
        [dict get [lindex $rows 3] max] [dict get [lindex $rows 3] unit] [dict get [lindex $rows 3] about]
} -result {1.05 3sigma 0.9 LSB {largest |DNL| after HBRM, "worst" code}}

test rows-1.3 {the sign-off configurations of both kits give the twelve linearity rows} -body {
    lmap kit {sky130A ihp-sg13g2} {
        lmap row [mc::read_rows signoff/alocap_$kit.toml] {dict get $row name}
    }
} -result [lrepeat 2 {ratio_margin ratio_margin_mc missing_codes missing_codes_mc dnl dnl_mc inl inl_mc bridge_rails monotonic monotonic_mc carry_step}]

test rows-2.1 {a row value that cannot be read fails with its line} -body {
    mc::read_rows $cases/unreadable_value.toml
} -returnCodes error -result {tests/cases/mc/unreadable_value.toml:4: max: cannot read the value '[0.9]'}

test rows-2.2 {a limit given as a string fails} -body {
    mc::read_rows $cases/string_limit.toml
} -returnCodes error -result {tests/cases/mc/string_limit.toml:4: min must be a number}

test rows-2.3 {a key that the summary does not know fails} -body {
    mc::read_rows $cases/unknown_key.toml
} -returnCodes error -match glob -result {tests/cases/mc/unknown_key.toml:4: limit is not read here (known: name, *}

test rows-2.4 {an included file that is missing fails} -body {
    mc::read_rows $cases/missing_include.toml
} -returnCodes error -result {no configuration file tests/cases/mc/nofile.toml}

puts "mc: limits and worst values"
test limits-1.1 {a value exactly at a limit meets it, and one just past fails, for a min and a max row} -body {
    set lines [table limits.tsv 3]
    list [cells $lines margin ratio_margin worst yield status] [cells $lines dnl_max dnl_mc worst yield status]
} -result {{1.0499999 {2/3 (66.7%)} failed} {0.9000001 {2/3 (66.7%)} failed}}

test limits-1.2 {a figure without a row gets its spread alone} -body {
    cells [table limits.tsv 3] alpha "no row" mean least greatest limit worst yield
} -result {1.27 1.26 1.28 {} {} {}}

test worst-1.1 {the worst value is found when it comes first} -body {
    set lines [table worst_first.tsv 3]
    list [cells $lines margin ratio_margin worst] [cells $lines dnl_max dnl worst]
} -result {1.1 0.7}

test worst-1.2 {the worst value is found when it comes last} -body {
    set lines [table worst_last.tsv 3]
    list [cells $lines margin ratio_margin worst] [cells $lines dnl_max dnl worst]
} -result {1.1 0.7}

puts "mc: mean, sigma and the 3-sigma row"
# The margins 2, 4, 4, 4, 5, 5, 7 and 9 have a mean of 5 and squares adding
# to 32, so the sample sigma is sqrt(32/7) = 2.1381 (the population sigma
# would be 2), and the mean less 3 sigma is -1.4143.
test spread-1.1 {mean, sample sigma and mean - 3 sigma match the hand figures} -body {
    set lines [table spread.tsv 8]
    list [cells $lines margin ratio_margin mean sigma yield status] [cells $lines margin ratio_margin_mc statistic status]
} -result {{5 2.1381 {8/8 (100.0%)} met} {{-1.4143 (mean - 3 sigma)} failed}}

puts "mc: values files"
test values-1.1 {a missing values file fails} -body {
    mc::read_values $cases/nofile.tsv 3
} -returnCodes error -result {no values file tests/cases/mc/nofile.tsv}

test values-1.2 {a garbled line fails with its line number} -body {
    mc::read_values $cases/garbled.tsv 2
} -returnCodes error -result "tests/cases/mc/garbled.tsv:4: cannot read '2\tmargin 1.3'"

test values-1.3 {a sample missing a figure fails} -body {
    mc::read_values $cases/missing_figure.tsv 2
} -returnCodes error -result {sample 2 lacks dnl_max, which other samples have}

test values-1.4 {a sample count other than N fails} -body {
    mc::read_values $cases/limits.tsv 4
} -returnCodes error -result {tests/cases/mc/limits.tsv holds 3 samples (1, 2, 3), expected 1 to 4}

test values-1.5 {samples that are not numbered 1 to N fail} -body {
    mc::read_values $cases/gap.tsv 3
} -returnCodes error -result {tests/cases/mc/gap.tsv holds 3 samples (1, 2, 4), expected 1 to 3}

test values-1.6 {a row whose figure no sample holds fails} -body {
    mc::table_lines [mc::read_values $cases/limits.tsv 3] [mc::read_rows signoff/alocap_sky130A.toml]
} -returnCodes error -result {row missing_codes names the figure missing_codes, which no sample holds}

puts "mc: sample folders"
test collect-1.1 {the figures of both logs of every sample give the hand-written values file} -body {
    mc::write_values [file join $folder good.tsv] [mc::collect $runs/good 2 tt]
    set handle [open [file join $folder good.tsv]]
    set written [read $handle]
    close $handle
    set handle [open $cases/good.tsv]
    set expected [read $handle]
    close $handle
    expr {$written eq $expected}
} -result 1

test collect-2.1 {a sample without post.log fails} -body {
    mc::collect $runs/no_post 2 tt
} -returnCodes error -result "no post.log in $runs/no_post/tt_sample_2"

test collect-2.2 {a sample missing a figure that the other has fails} -body {
    mc::collect $runs/lacking 2 tt
} -returnCodes error -result {sample 2 lacks dnl_max, which other samples have}

test collect-2.3 {a figure line of the bench that is not a number fails} -body {
    mc::collect $runs/garbled_run 2 tt
} -returnCodes error -result "$runs/garbled_run/tt_sample_2/run.log:17: 'failed' of margin is not a number"

test collect-2.4 {a line of the post script that is not a figure fails} -body {
    mc::collect $runs/garbled_post 2 tt
} -returnCodes error -result "$runs/garbled_post/tt_sample_2/post.log:4: cannot read 'linearity_post: no weights file'"

test collect-2.5 {a sample count other than N fails, in both directions} -body {
    lmap samples {3 1} {
        catch {mc::collect $runs/good $samples tt} message
        set message
    }
} -result "{found 2 sample folders tt_sample_1 to tt_sample_3 in $runs/good, expected 3} {sample folder tt_sample_2 is not one of the 1 samples of seed 0 (tt_sample_1 to tt_sample_1)}"

test collect-2.6 {a missing run folder fails} -body {
    mc::collect $runs/nofolder 2 tt
} -returnCodes error -result "no run folder $runs/nofolder"

puts "mc: seeds"
test seed-1.1 {the folders of seed 7 (tt_sample_70001 and _70002) give the same values as those of seed 0 with the same logs} -body {
    mc::write_values [file join $folder seed7.tsv] [mc::collect $runs/seed7 2 tt 7]
    set handle [open [file join $folder seed7.tsv]]
    set written [read $handle]
    close $handle
    set handle [open $cases/good.tsv]
    set expected [read $handle]
    close $handle
    expr {$written eq $expected}
} -result 1

test seed-2.1 {the folders of seed 0 fail as samples of seed 7, and those of seed 7 as samples of seed 0} -body {
    lmap {name seed} {good 7 seed7 0} {
        catch {mc::collect $runs/$name 2 tt $seed} message
        set message
    }
} -result {{sample folder tt_sample_1 is not one of the 2 samples of seed 7 (tt_sample_70001 to tt_sample_70002)} {sample folder tt_sample_70001 is not one of the 2 samples of seed 0 (tt_sample_1 to tt_sample_2)}}

test seed-2.2 {a folder of the seed past the count fails (tt_sample_70003 of 2 samples)} -body {
    mc::collect $runs/past_count 2 tt 7
} -returnCodes error -result {sample folder tt_sample_70003 is not one of the 2 samples of seed 7 (tt_sample_70001 to tt_sample_70002)}

test seed-2.3 {a garbled, negative or too large seed fails} -body {
    lmap seed {7x "" -1 07 100000} {
        catch {mc::seed_value $seed} message
        set message
    }
} -result {{-seed: '7x' must be a whole number from 0 to 99999, as signoff sim --seed draws them} {-seed: '' must be a whole number from 0 to 99999, as signoff sim --seed draws them} {-seed: '-1' must be a whole number from 0 to 99999, as signoff sim --seed draws them} {-seed: '07' must be a whole number from 0 to 99999, as signoff sim --seed draws them} {-seed: '100000' must be a whole number from 0 to 99999, as signoff sim --seed draws them}}

test seed-2.4 {the largest seed, 99999, is taken} -body {
    mc::seed_value 99999
} -result 99999

puts "mc: both steps from the command line"
test script-1.1 {collect and report write the values file and a summary that names kit, N, command and commit} -body {
    set values [file join $folder values.tsv]
    set summary [file join $folder summary.md]
    set collected [run collect -runs $runs/good -samples 2 -out $values]
    set reported [run report -values $values -config $cases/config.toml -samples 2 -kit sky130A -command "signoff sim X" -out $summary]
    set handle [open $summary]
    set title [gets $handle]
    close $handle
    list [lindex $collected 0] [lindex $reported 0] \
        [regexp {^# sky130A linearity Monte Carlo, N = 2, seed 0 \(samples 1 to 2\), commit [0-9a-f]+( with uncommitted changes)?, `signoff sim X`$} $title]
} -result {0 0 1}

test script-1.2 {a failing step exits with an error and its message} -body {
    run report -values $cases/garbled.tsv -config $cases/config.toml -samples 2 -kit sky130A -command X -out [file join $folder bad.md]
} -result [list 1 "mc_summary: tests/cases/mc/garbled.tsv:4: cannot read '2\tmargin 1.3'"]

test script-1.3 {a sample count below 2 is refused} -body {
    run collect -runs $runs/good -samples 1 -out [file join $folder one.tsv]
} -result {1 {mc_summary: -samples: '1' must be a whole number of 2 or more, because sigma needs two samples}}

test script-1.4 {the commit given at the start of a run is the one the summary names} -body {
    set values [file join $folder given.tsv]
    set summary [file join $folder given.md]
    run collect -runs $runs/good -samples 2 -out $values
    run report -values $values -config $cases/config.toml -samples 2 -kit sky130A -command X -commit "commit 0123abc" -out $summary
    set handle [open $summary]
    set title [gets $handle]
    close $handle
    set title
} -result {# sky130A linearity Monte Carlo, N = 2, seed 0 (samples 1 to 2), commit 0123abc, `X`}

test script-1.5 {the commit step names the checked-out commit and takes no options} -body {
    list [regexp {^commit [0-9a-f]+( with uncommitted changes)?$} [exec tclsh $script commit]] [run commit -now 1]
} -result {1 {1 {mc_summary: commit takes no options}}}

test script-1.6 {a run of seed 7 is collected and reported with its seed in the title, and a garbled seed exits with an error} -body {
    set values [file join $folder seed7_values.tsv]
    set summary [file join $folder seed7.md]
    set collected [run collect -runs $runs/seed7 -samples 2 -seed 7 -out $values]
    run report -values $values -config $cases/config.toml -samples 2 -seed 7 -kit ihp-sg13g2 -command X -commit "commit 0123abc" -out $summary
    set handle [open $summary]
    set title [gets $handle]
    close $handle
    list [lindex $collected 0] $title [run report -values $values -config $cases/config.toml -samples 2 -seed 7.5 -kit ihp-sg13g2 -command X -out $summary]
} -result {0 {# ihp-sg13g2 linearity Monte Carlo, N = 2, seed 7 (samples 70001 to 70002), commit 0123abc, `X`} {1 {mc_summary: -seed: '7.5' must be a whole number from 0 to 99999, as signoff sim --seed draws them}}}

file delete -force $folder
cleanupTests
