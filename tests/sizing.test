# DAC sizing tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set repository [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repository tcl]
package require alocap

set kit sky130A
set unit 20e-15
set femto 1e15

# Compare numbers within a tolerance
proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Read the MIM edge term of one capacitor corner from the PDK
proc edge_at {corner} {
    set file [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$corner.spice]
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp {sw_cap_mim_dw\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}} $text -> nominal shift]} {
        error "no sw_cap_mim_dw in $file"
    }
    return [expr {($nominal + $shift) * 1e6}]
}

# Total drawn width of one device
proc drawn {device} {
    return [expr {[dict get $device w] * [dict get $device fingers]}]
}

# MSB-step time constant of bit 10's switches with a plate load of ratio times its MIM
proc msb_tau {kit unit sizes ratio} {
    set pmos [expr {[alo::dac::switch_ohm_um $kit vrefp] / [drawn [dict get $sizes vrefp]]}]
    set gate [expr {[alo::dac::switch_ohm_um $kit [alo::dac::gate_of $kit vcm]] / [drawn [dict get $sizes vcm_n]]}]
    return [expr {($pmos * (16 + 32 * $ratio) + $gate * 16) * $unit}]
}

# Bridge arithmetic
test ca-ideal {Ca_ideal for a 5-bit LSB array and a 20 fF unit} {
    format %.3f [expr {[alo::dac::ca_ideal $unit 5] * $femto}]
} 20.645

test alpha-27f {27 fF drawn Ca gives alpha 1.308} {
    format %.3f [alo::dac::alpha 27e-15 $unit 5]
} 1.308

test margin-first-order-limit {first-order r is 1.05 at C_PB/C_LS 0.2435 for alpha 1.308} {
    near [alo::dac::margin_first_order 1.308 0.2435] 1.05 0.005
} 1

test margin-exact-limit {exact r is 1.050 at C_PB/C_LS 0.2435 for Ca 27 fF} {
    set c_ls [expr {32 * $unit}]
    near [alo::dac::margin_exact 5 27e-15 $c_ls [expr {0.2435 * $c_ls}]] 1.050 0.001
} 1

test margin-exact-below {exact r is below first order when alpha > 1 + C_PB/C_LS} {
    set c_ls [expr {32 * $unit}]
    set alpha [alo::dac::alpha 27e-15 $unit 5]
    set exact [alo::dac::margin_exact 5 27e-15 $c_ls [expr {0.2435 * $c_ls}]]
    expr {$exact < [alo::dac::margin_first_order $alpha 0.2435]}
} 1

test margin-exact-above {exact r is above first order when alpha < 1 + C_PB/C_LS} {
    set c_ls [expr {32 * $unit}]
    set ca [expr {1.1 * [alo::dac::ca_ideal $unit 5]}]
    set exact [alo::dac::margin_exact 5 $ca $c_ls [expr {0.2 * $c_ls}]]
    expr {$exact > [alo::dac::margin_first_order 1.1 0.2]}
} 1

test margin-ideal {exact and first-order r are 1 at alpha 1 without C_PB} {
    set ca [alo::dac::ca_ideal $unit 5]
    list [format %.6f [alo::dac::margin_exact 5 $ca [expr {32 * $unit}] 0]] \
        [format %.6f [alo::dac::margin_first_order 1.0 0.0]]
} {1.000000 1.000000}

# Two-bit example
test step-ratio-ideal {2+2-bit step ratio is 4:1 at alpha 1 without C_PB} {
    format %.3f [alo::dac::step_ratio 2 1.0 0.0]
} 4.000

test step-ratio-parasitic {2+2-bit step ratio is 4.6:1 at alpha 1 with C_PB 20% of C_LS} {
    format %.3f [alo::dac::step_ratio 2 1.0 0.2]
} 4.600

test step-ratio-compensated {alpha 1.2 brings the 2+2-bit step ratio back to 4:1} {
    format %.3f [alo::dac::step_ratio 2 1.2 0.2]
} 4.000

test step-ratio-margin {step ratio and exact r agree for the 2+2-bit example} {
    set ca [expr {1.2 * [alo::dac::ca_ideal $unit 2]}]
    set c_ls [expr {4 * $unit}]
    set r [alo::dac::margin_exact 2 $ca $c_ls [expr {0.2 * $c_ls}]]
    format %.6f [expr {4.0 / $r - [alo::dac::step_ratio 2 1.2 0.2]}]
} 0.000000

# Alpha bound
test alpha-below-one {alpha 0.99 is refused, naming -alpha} {
    list [catch {alo::dac::check_alpha 0.99} message] [string match -alpha:* $message]
} {1 1}

test alpha-one {alpha 1.0 is accepted} {
    alo::dac::check_alpha 1.0
} 1.0

# Ca shape
test ca-shape-area {Ca at alpha 1.3 is within 0.1% of its target} {
    set side [alo::dac::mim_side $kit $unit -c]
    set ca [expr {1.3 * [alo::dac::ca_ideal $unit 5]}]
    lassign [alo::dac::ca_shape $kit $ca $side] width length
    near [alo::dac::mim_value $kit $width $length] $ca [expr {0.001 * $ca}]
} 1

test ca-shape-clamped {the short side at alpha 1.3 is clamped to the kit minimum} {
    set side [alo::dac::mim_side $kit $unit -c]
    set ca [expr {1.3 * [alo::dac::ca_ideal $unit 5]}]
    lassign [alo::dac::ca_shape $kit $ca $side] width length
    list $side $width [expr {$width == 1000 * [alo::fact $kit mim side_min_um]}]
} {3010 2000 1}

test ca-shape-unclamped {alpha 1.2 keeps the exact shape and a near-zero drift} {
    set side [alo::dac::mim_side $kit $unit -c]
    set ca [expr {1.2 * [alo::dac::ca_ideal $unit 5]}]
    lassign [alo::dac::ca_shape $kit $ca $side] width length drift
    list [expr {$width > 2000}] [expr {abs($drift) < 0.002}]
} {1 1}

test ca-shape-drift {the clamped rectangle drifts less than a square Ca over the edge corners} {
    set side [alo::dac::mim_side $kit $unit -c]
    set ca [expr {1.3 * [alo::dac::ca_ideal $unit 5]}]
    lassign [alo::dac::ca_shape $kit $ca $side] width length
    set square [alo::dac::mim_side $kit $ca -alpha]
    set low [edge_at low]
    set high [edge_at high]
    set rectangle [expr {[alo::dac::ca_ratio $width $length $side $high] / [alo::dac::ca_ratio $width $length $side $low] - 1}]
    set plain [expr {[alo::dac::ca_ratio $square $square $side $high] / [alo::dac::ca_ratio $square $square $side $low] - 1}]
    puts [format "    edge %.3f to %.3f um: Ca/C moves %+.3f%% (rectangle) and %+.3f%% (square)" $low $high [expr {100 * $rectangle}] [expr {100 * $plain}]]
    list [expr {abs($rectangle) < 0.002}] [expr {abs($plain) > 5 * abs($rectangle)}]
} {1 1}

test ca-shape-too-long {a Ca longer than the kit's maximum side is refused, naming -alpha} {
    set side [alo::dac::mim_side $kit $unit -c]
    list [catch {alo::dac::ca_shape $kit 2e-12 $side} message] [string match -alpha:* $message]
} {1 1}

test ca-shape-below-unit {a Ca below the unit is refused, naming -alpha} {
    set side [alo::dac::mim_side $kit $unit -c]
    list [catch {alo::dac::ca_shape $kit 15e-15 $side} message] [string match -alpha:* $message]
} {1 1}

# Switch sizes
# Check the switch sizing of each kit at its reference unit
foreach {kit unit} {sky130A 20e-15 ihp-sg13g2 60e-15} {
    test switch-minimum-$kit "on $kit: every switch width of weights 1 and 32 is at or above the kit minimum" {
        set short {}
        foreach weight {1 32} {
            dict for {device size} [alo::dac::switch_sizes $kit $unit $weight] {
                if {[dict get $size w] < [alo::fact $kit devices [dict get $size kind] wmin]} {
                    lappend short $weight/$device
                }
            }
        }
        set short
    } {}

    test switch-finger-maximum-$kit "on $kit: no finger of weights 1 and 32 is wider than the maximum" {
        set wide {}
        foreach weight {1 32} {
            dict for {device size} [alo::dac::switch_sizes $kit $unit $weight] {
                if {[dict get $size w] > [alo::fact $kit switch finger_max_um]} {
                    lappend wide $weight/$device
                }
            }
        }
        set wide
    } {}

    test switch-grid-$kit "on $kit: every finger width is on the 0.01 um grid" {
        set off {}
        foreach weight {1 32} {
            dict for {device size} [alo::dac::switch_sizes $kit $unit $weight] {
                set hundredths [expr {[dict get $size w] * 100.0}]
                if {abs($hundredths - round($hundredths)) > 1e-6} {
                    lappend off $weight/$device
                }
            }
        }
        set off
    } {}

    test switch-monotonic-$kit "on $kit: a larger weight never draws a smaller device" {
        set smaller {}
        set previous [alo::dac::switch_sizes $kit $unit 1]
        foreach weight {2 4 8 16 32} {
            set sizes [alo::dac::switch_sizes $kit $unit $weight]
            dict for {device size} $sizes {
                if {[drawn $size] < [drawn [dict get $previous $device]]} {
                    lappend smaller $weight/$device
                }
            }
            set previous $sizes
        }
        set smaller
    } {}

    test switch-msb-settles-$kit "on $kit: the MSB step with its plate load settles to 0.5 LSB in 5 ns with the sizing margin" {
        set sizing [alo::dac::plate_sizing $kit $unit 32]
        set ratio [dict get $sizing ratio]
        set tau [msb_tau $kit $unit [dict get $sizing sizes] $ratio]
        set settle [expr {log(4096) * $tau * 1e9}]
        puts [format "    MSB step: k %.3f, tau %.3f ns, 0.5 LSB after %.2f ns" $ratio [expr {$tau * 1e9}] $settle]
        expr {$settle * [dict get $alo::dac::timing margin] <= 5.0 + 1e-9}
    } 1

    test switch-msb-load-past-$kit "on $kit: the same MSB switches miss the bound with a plate load 3% above the sized one" {
        set sizing [alo::dac::plate_sizing $kit $unit 32]
        set tau [msb_tau $kit $unit [dict get $sizing sizes] [expr {1.03 * [dict get $sizing ratio]}]]
        expr {log(4096) * $tau * 1e9 * [dict get $alo::dac::timing margin] <= 5.0 + 1e-9}
    } 0

    test plate-ratio-factor-$kit "on $kit: a plate load of 1.6 widens both reference switches 4.2 times against 0, in both orders" {
        set loaded [alo::dac::bit_sizes $kit $unit 32 1.6]
        set bare [alo::dac::bit_sizes $kit $unit 32 0.0]
        set again [alo::dac::bit_sizes $kit $unit 32 1.6]
        set result {}
        foreach device {vrefp vrefn} {
            lappend result [near [expr {[drawn [dict get $loaded $device]] / [drawn [dict get $bare $device]]}] 4.2 0.05] \
                [near [expr {[drawn [dict get $bare $device]] / [drawn [dict get $again $device]]}] [expr {1 / 4.2}] 0.003]
        }
        foreach device {vin_n vin_p vcm_n vcm_p} {
            lappend result [expr {[dict get $loaded $device] eq [dict get $bare $device]}]
        }
        set result
    } {1 1 1 1 1 1 1 1}

    test plate-ratio-settles-$kit "on $kit: the returned plate load ratio is that of the returned devices" {
        set sizing [alo::dac::plate_sizing $kit $unit 32]
        set load [alo::dac::plate_load $kit [dict get $sizing sizes]]
        near [dict get $sizing ratio] [expr {$load / (32 * $unit)}] 1e-12
    } 1

    test switch-kit-values-$kit "on $kit: switch sizes come from the kit's measured R x W" {
        set saved [alo::kit_facts $kit]
        set doubled $saved
        dict set doubled switch ohm_um vrefp {-40 9460 125 9140}
        dict set alo::kits $kit $doubled
        set wide [drawn [dict get [alo::dac::switch_sizes $kit $unit 32] vrefp]]
        dict set alo::kits $kit $saved
        set narrow [drawn [dict get [alo::dac::switch_sizes $kit $unit 32] vrefp]]
        expr {$wide > 1.9 * $narrow}
    } 1

    test top-switch-$kit "on $kit: the top-plate gate at X settles sampling to 0.5 LSB in the sample time with the sampling margin" {
        set sizes [alo::dac::top_switch_sizes $kit $unit 64]
        set gate [alo::dac::switch_ohm_um $kit [alo::dac::gate_of $kit top]]
        set top [expr {$gate / [drawn [dict get $sizes top_n]] * 64 * $unit}]
        set vin [expr {[alo::dac::switch_ohm_um $kit mid_gate] / [drawn [dict get [alo::dac::switch_sizes $kit $unit 1] vin_n]] * $unit}]
        set settle [expr {log(4096) * ($top + $vin) * 1e9}]
        puts [format "    sampling: tau %.3f ns, 0.5 LSB after %.2f ns" [expr {($top + $vin) * 1e9}] $settle]
        list [expr {$settle * [dict get $alo::dac::timing sample_margin] <= [dict get $alo::dac::timing sample_ns] + 1e-9}] \
            [expr {[dict get $sizes top_n w] <= [alo::fact $kit switch finger_max_um]}] \
            [dict get $sizes top_n kind] [dict get $sizes top_p kind] [dict get $sizes top_n l] [dict get $sizes top_p l]
    } [list 1 1 [alo::fact $kit switch [alo::dac::gate_of $kit top] nmos] [alo::fact $kit switch [alo::dac::gate_of $kit top] pmos] \
        [alo::fact $kit switch [alo::dac::gate_of $kit top] ln] [alo::fact $kit switch [alo::dac::gate_of $kit top] lp]]

    test mid-lengths-$kit "on $kit: the vin gates are drawn at the kit's mid-supply lengths, the vcm gates at those of its vcm gate, the reference switches at the least" {
        set sizes [alo::dac::switch_sizes $kit $unit 32]
        set lengths {}
        foreach device {vin_n vin_p vcm_n vcm_p vrefp vrefn} {
            lappend lengths [dict get $sizes $device l]
        }
        set lengths
    } [list [alo::fact $kit switch mid_gate ln] [alo::fact $kit switch mid_gate lp] \
        [alo::fact $kit switch [alo::dac::gate_of $kit vcm] ln] [alo::fact $kit switch [alo::dac::gate_of $kit vcm] lp] \
        [alo::fact $kit devices pmos lmin] [alo::fact $kit devices nmos lmin]]

    test sample-past-$kit "on $kit: the drawn gates meet the sampling rule, and 1% less width on either gate misses it" {
        set vin [dict get [alo::dac::switch_sizes $kit $unit 32] vin_n]
        set top [dict get [alo::dac::top_switch_sizes $kit $unit 64] top_n]
        set drawn_margin [alo::dac::check_sampling $kit $unit 32 $vin $top 64]
        set narrow_vin $vin
        dict set narrow_vin w [expr {0.99 * [dict get $vin w]}]
        set narrow_top $top
        dict set narrow_top w [expr {0.99 * [dict get $top w]}]
        set first [catch {alo::dac::check_sampling $kit $unit 32 $narrow_vin $top 64} message_vin]
        set second [catch {alo::dac::check_sampling $kit $unit 32 $vin $narrow_top 64} message_top]
        puts "    drawn margin [format %.4f $drawn_margin]; $message_top"
        list [expr {$drawn_margin >= 1.2}] $first [string match "*below 1.2" $message_vin] $second [string match "*below 1.2" $message_top]
    } {1 1 1 1 1}
}

# Sampling rule against a hand calculation at bit 10
# The vin gates of bit 10 and the gate at X are fingers x finger width from the sizing, and
# each one's time constant is the kit's worst R x W over the drawn width per unit, times
# the unit and, for the gate at X, its 64 units. The rule asks for ln(4096) of those time
# constants, times the margin of 1.2, in the 20 ns sample. On sky130A the vin gates take
# the mid-supply gate's worst from 0 to VDD (53.5 kohm um) and the gate at X the vcm
# gate's figure at vcm (37.4 kohm um).
test sample-hand-sky130A {on sky130A: bit 10's vin gates and the gate at X settle the sample with a margin of 1.200} {
    set tau [expr {53500 / (11 * 3.89 / 32) * 20e-15 + 37400 / (10 * 3.99) * 64 * 20e-15}]
    set margin [expr {20e-9 / (log(4096) * $tau)}]
    set vin [dict get [alo::dac::switch_sizes sky130A 20e-15 32] vin_n]
    set top [dict get [alo::dac::top_switch_sizes sky130A 20e-15 64] top_n]
    list [format %.3f [expr {$tau * 1e9}]] [format %.4f $margin] \
        [near [alo::dac::sample_margin sky130A 20e-15 32 $vin $top 64] $margin 1e-9] \
        [dict get $vin fingers] [dict get $vin w] [dict get $top fingers] [dict get $top w]
} {2.000 1.2023 1 11 3.89 10 3.99}

test sample-hand-ihp-sg13g2 {on ihp-sg13g2: bit 10's vin gates and the gate at X settle the sample with a margin of 1.200} {
    set tau [expr {33300 / (5 * 15.96 / 32) * 60e-15 + 33300 / (7 * 15.2) * 64 * 60e-15}]
    set margin [expr {20e-9 / (log(4096) * $tau)}]
    set vin [dict get [alo::dac::switch_sizes ihp-sg13g2 60e-15 32] vin_n]
    set top [dict get [alo::dac::top_switch_sizes ihp-sg13g2 60e-15 64] top_n]
    list [format %.3f [expr {$tau * 1e9}]] [format %.4f $margin] \
        [near [alo::dac::sample_margin ihp-sg13g2 60e-15 32 $vin $top 64] $margin 1e-9] \
        [dict get $vin fingers] [dict get $vin w] [dict get $top fingers] [dict get $top w]
} {2.003 1.2004 1 5 15.96 7 15.2}

test sample-worst-temperature {the worst R x W is taken over the temperatures whichever comes first} -body {
    set saved [alo::kit_facts sky130A]
    set result {}
    foreach table {{-40 30000 125 20000} {-40 20000 125 30000}} {
        set changed $saved
        dict set changed switch ohm_um mid_gate $table
        dict set alo::kits sky130A $changed
        lappend result [alo::dac::switch_ohm_um sky130A mid_gate]
    }
    dict set alo::kits sky130A $saved
    set result
} -result {30000 30000}

test sample-kit-missing {a kit file without the mid-supply gate's length or resistance fails and names the key} -body {
    set saved [alo::kit_facts ihp-sg13g2]
    set result {}
    foreach {path} {{switch mid_gate ln} {switch ohm_um mid_gate}} {
        set lacking $saved
        dict unset lacking {*}$path
        dict set alo::kits ihp-sg13g2 $lacking
        lappend result [catch {alo::dac::switch_sizes ihp-sg13g2 60e-15 32} message] $message
    }
    dict set alo::kits ihp-sg13g2 $saved
    set result
} -result {1 {-kit: ihp-sg13g2 has no length of the mid-supply nmos (key switch mid_gate ln in its kit file)} 1 {-kit: ihp-sg13g2 has no measured switch resistance 'mid_gate' (key switch ohm_um in its kit file)}}

test sample-kit-garbled {a garbled or too short mid-supply length, or a garbled R x W, fails and names the figure} -body {
    set saved [alo::kit_facts ihp-sg13g2]
    set result {}
    foreach {path value} {{switch mid_gate lp} 0.25x {switch mid_gate lp} 0.1 {switch ohm_um mid_gate} {-40 33300x 125 13400}
                          {switch ohm_um mid_gate} {-40 33300 125}} {
        set changed $saved
        dict set changed {*}$path $value
        dict set alo::kits ihp-sg13g2 $changed
        lappend result [catch {alo::dac::switch_sizes ihp-sg13g2 60e-15 32} message] $message
    }
    dict set alo::kits ihp-sg13g2 $saved
    set result
} -result {1 {-kit: mid-supply gate length lp of ihp-sg13g2 is '0.25x', not a length of at least 0.13 um} 1 {-kit: mid-supply gate length lp of ihp-sg13g2 is '0.1', not a length of at least 0.13 um} 1 {-kit: switch resistance 'mid_gate' of ihp-sg13g2 at '-40' C is '33300x', not a positive R x W in ohm um} 1 {-kit: switch resistance 'mid_gate' of ihp-sg13g2 must be pairs of temperature and R x W, not '-40 33300 125'}}

foreach {kit unit} {sky130A 20e-15 ihp-sg13g2 60e-15} {
    test top-switch-bridge-$kit "on $kit: the gate at B, with its error reduced on the way to X, is narrower than at X" {
        set ca [expr {1.3 * [alo::dac::ca_ideal $unit 5]}]
        set coupling [expr {$ca / ($ca + 64 * $unit)}]
        set bridge [alo::dac::top_switch_sizes $kit $unit [expr {32 + $ca / $unit}] $coupling]
        set top [alo::dac::top_switch_sizes $kit $unit 64]
        expr {[drawn [dict get $bridge top_n]] < 0.5 * [drawn [dict get $top top_n]]}
    } 1
}

# Plate load against a hand calculation at bit 10
# Widths are fingers x finger width from the kit's R x W at the worst temperature,
# the plate load is the kit's fit, and the unit's step resistance is 5 ns over
# ln(4096) time constants, the margin of 1.5 and the unit.
test plate-hand-sky130A {on sky130A: bit 10 carries 0.475 of its MIM and its vrefp PMOS is 4 x 3.69 um} {
    set step_ohm [expr {5e-9 / (log(4096) * 1.5 * 20e-15)}]
    set width [expr {2 * 11 * 3.89 + 2 * 15 * 3.99 + 4 * 3.69 + 2 * 2.15}]
    set ratio [expr {(1.25e-15 * $width + 23.6e-15) / (32 * 20e-15)}]
    set vrefp [expr {4730 / $step_ohm * 32 * (1 + 2 * $ratio)}]
    set sizing [alo::dac::plate_sizing sky130A 20e-15 32]
    list [format %.3f $ratio] [near [dict get $sizing ratio] $ratio 1e-6] [format %.2f $vrefp] \
        [dict get $sizing sizes vrefp fingers] [dict get $sizing sizes vrefp w]
} {0.475 1 14.73 4 3.69}

# On ihp-sg13g2 the vrefn NMOS is also widened 3 times for the hold (switch hold)
test plate-hand-ihp-sg13g2 {on ihp-sg13g2: bit 10 carries 0.434 of its MIM, its vrefp PMOS is 2 x 12.49 um and its vrefn NMOS 2 x 14.37 um} {
    set step_ohm [expr {5e-9 / (log(4096) * 1.5 * 60e-15)}]
    set width [expr {2 * 5 * 15.96 + 2 * 10 * 15.96 + 2 * 12.49 + 2 * 14.37}]
    set ratio [expr {(1.47e-15 * $width + 50e-15) / (32 * 60e-15)}]
    set vrefp [expr {2790 / $step_ohm * 32 * (1 + 2 * $ratio)}]
    set vrefn [expr {1070 / $step_ohm * 32 * (1 + 2 * $ratio) * 3.0}]
    set sizing [alo::dac::plate_sizing ihp-sg13g2 60e-15 32]
    list [format %.3f $ratio] [near [dict get $sizing ratio] $ratio 1e-6] [format %.2f $vrefp] \
        [dict get $sizing sizes vrefp fingers] [dict get $sizing sizes vrefp w] \
        [format %.2f $vrefn] [dict get $sizing sizes vrefn fingers] [dict get $sizing sizes vrefn w]
} {0.434 1 24.96 2 12.49 28.72 2 14.37}

# The gates that pass vcm only
test vcm-gate-of {sky130A draws its vcm and top-plate gates as its vcm gate, ihp-sg13g2 as its mid-supply gate} -body {
    list [alo::dac::gate_of sky130A vin] [alo::dac::gate_of sky130A vcm] [alo::dac::gate_of sky130A top] \
        [alo::dac::gate_of ihp-sg13g2 vcm] [alo::dac::gate_of ihp-sg13g2 top] [catch {alo::dac::gate_of sky130A vref} message] $message
} -result {mid_gate vcm_gate vcm_gate mid_gate mid_gate 1 {internal: 'vref' is not a gate (known: vin, vcm, top)}}

test vcm-gate-kinds {on sky130A the vcm and top-plate gates pair the LVT NMOS with a standard-Vt PMOS, and the vin gates keep the LVT pair} -body {
    set sizes [alo::dac::switch_sizes sky130A $unit 32]
    set top [alo::dac::top_switch_sizes sky130A $unit 64]
    list [dict get $sizes vin_n kind] [dict get $sizes vin_p kind] [dict get $sizes vcm_n kind] [dict get $sizes vcm_p kind] \
        [dict get $top top_n kind] [dict get $top top_p kind]
} -result {nmos_lvt pmos_lvt nmos_lvt pmos nmos_lvt pmos}

test vcm-gate-resistance {the vcm gates follow the vcm gate's R x W and the vin gates do not, in both directions} -body {
    set saved [alo::kit_facts sky130A]
    set doubled $saved
    dict set doubled switch ohm_um vcm_gate {-40 74800 125 20000}
    dict set alo::kits sky130A $doubled
    set wide [alo::dac::bit_sizes sky130A $unit 32 0.0]
    dict set alo::kits sky130A $saved
    set narrow [alo::dac::bit_sizes sky130A $unit 32 0.0]
    list [near [expr {[drawn [dict get $wide vcm_n]] / [drawn [dict get $narrow vcm_n]]}] 2.0 0.02] \
        [near [expr {[drawn [dict get $narrow vcm_n]] / [drawn [dict get $wide vcm_n]]}] 0.5 0.01] \
        [expr {[dict get $wide vin_n] eq [dict get $narrow vin_n]}]
} -result {1 1 1}

test vcm-gate-missing {a kit that names a vcm gate without its R x W fails and names the key} -body {
    set saved [alo::kit_facts sky130A]
    set lacking $saved
    dict unset lacking switch ohm_um vcm_gate
    dict set alo::kits sky130A $lacking
    set code [catch {alo::dac::switch_sizes sky130A $unit 32} message]
    dict set alo::kits sky130A $saved
    list $code $message
} -result {1 {-kit: sky130A has no measured switch resistance 'vcm_gate' (key switch ohm_um in its kit file)}}

test vcm-gate-length-garbled {a vcm gate length below the device's least fails} -body {
    set saved [alo::kit_facts sky130A]
    set short $saved
    dict set short switch vcm_gate lp 0.1
    dict set alo::kits sky130A $short
    set code [catch {alo::dac::switch_sizes sky130A $unit 32} message]
    dict set alo::kits sky130A $saved
    list $code $message
} -result {1 {-kit: vcm gate length lp of sky130A is '0.1', not a length of at least 0.15 um}}

# The reference switches' widening for the hold
test hold-factors {sky130A keeps both reference switches as the settling rule sizes them, and ihp-sg13g2 widens vrefn 3 times} -body {
    list [alo::dac::hold_factors sky130A] [alo::dac::hold_factors ihp-sg13g2]
} -result {{vrefp 1.0 vrefn 1.0} {vrefp 1.0 vrefn 3.0}}

test hold-widens {on ihp-sg13g2 the widening triples vrefn against a factor of 1 and leaves vrefp, in both orders} -body {
    set saved [alo::kit_facts ihp-sg13g2]
    set plain $saved
    dict set plain switch hold vrefn 1.0
    dict set alo::kits ihp-sg13g2 $plain
    set bare [alo::dac::bit_sizes ihp-sg13g2 60e-15 32 0.3]
    dict set alo::kits ihp-sg13g2 $saved
    set held [alo::dac::bit_sizes ihp-sg13g2 60e-15 32 0.3]
    list [near [expr {[drawn [dict get $held vrefn]] / [drawn [dict get $bare vrefn]]}] 3.0 0.01] \
        [near [expr {[drawn [dict get $bare vrefn]] / [drawn [dict get $held vrefn]]}] [expr {1 / 3.0}] 0.003] \
        [expr {[dict get $held vrefp] eq [dict get $bare vrefp]}]
} -result {1 1 1}

test hold-missing {a kit file without the widening, or without one reference's, fails and names the key} -body {
    set saved [alo::kit_facts ihp-sg13g2]
    set results {}
    foreach path {{switch hold} {switch hold vrefp}} {
        set lacking $saved
        dict unset lacking {*}$path
        dict set alo::kits ihp-sg13g2 $lacking
        lappend results [catch {alo::dac::switch_sizes ihp-sg13g2 60e-15 32} message] $message
    }
    dict set alo::kits ihp-sg13g2 $saved
    set results
} -result {1 {-kit: ihp-sg13g2 has no widening of its reference switches (key switch hold in its kit file)} 1 {-kit: ihp-sg13g2 has no widening of its vrefp switch (key switch hold vrefp in its kit file)}}

test hold-garbled {a widening below 1, or not a number, fails} -body {
    set saved [alo::kit_facts ihp-sg13g2]
    set results {}
    foreach value {0.99 3x} {
        set changed $saved
        dict set changed switch hold vrefn $value
        dict set alo::kits ihp-sg13g2 $changed
        lappend results [catch {alo::dac::switch_sizes ihp-sg13g2 60e-15 32} message] $message
    }
    dict set alo::kits ihp-sg13g2 $saved
    set results
} -result {1 {-kit: widening of the vrefn switch of ihp-sg13g2 is '0.99', not a number of 1 or more} 1 {-kit: widening of the vrefn switch of ihp-sg13g2 is '3x', not a number of 1 or more}}

test plate-load-missing {a kit file without the bottom-plate load fails and names the keys} -body {
    set saved [alo::kit_facts ihp-sg13g2]
    set lacking $saved
    dict unset lacking switch plate
    dict set alo::kits ihp-sg13g2 $lacking
    set code [catch {alo::dac::plate_sizing ihp-sg13g2 60e-15 32} message]
    dict set alo::kits ihp-sg13g2 $saved
    list $code $message
} -result {1 {-kit: ihp-sg13g2 has no bottom-plate load (keys switch plate width_f_um and route_f in its kit file)}}

test plate-ratio-garbled {a plate load ratio that is not a number, or is negative, fails} -body {
    list [catch {alo::dac::bit_sizes sky130A 20e-15 32 1.6x} first] $first \
        [catch {alo::dac::bit_sizes sky130A 20e-15 32 -0.1} second] $second
} -result {1 {bit_sizes: plate load ratio '1.6x' must be a number of 0 or more} 1 {bit_sizes: plate load ratio '-0.1' must be a number of 0 or more}}

# Report and exit with the count of failures
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
