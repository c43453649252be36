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
    set gate [expr {[alo::dac::switch_ohm_um $kit mid_gate] / [drawn [dict get $sizes vcm_n]]}]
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

    test top-switch-$kit "on $kit: the top-plate gate at X settles sampling to 0.5 LSB in the sample time" {
        set sizes [alo::dac::top_switch_sizes $kit $unit 64]
        set gate [alo::dac::switch_ohm_um $kit mid_gate]
        set top [expr {$gate / [drawn [dict get $sizes top_n]] * 64 * $unit}]
        set vin [expr {$gate / [drawn [dict get [alo::dac::switch_sizes $kit $unit 1] vin_n]] * $unit}]
        set settle [expr {log(4096) * ($top + $vin) * 1e9}]
        puts [format "    sampling: tau %.3f ns, 0.5 LSB after %.2f ns" [expr {($top + $vin) * 1e9}] $settle]
        list [expr {$settle * [dict get $alo::dac::timing margin] <= [dict get $alo::dac::timing sample_ns] + 1e-9}] \
            [expr {[dict get $sizes top_n w] <= [alo::fact $kit switch finger_max_um]}] \
            [dict get $sizes top_n kind] [dict get $sizes top_p kind]
    } [list 1 1 {*}[dict values [alo::fact $kit switch mid_gate]]]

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
test plate-hand-sky130A {on sky130A: bit 10 carries 0.460 of its MIM and its vrefp PMOS is 4 x 3.63 um} {
    set step_ohm [expr {5e-9 / (log(4096) * 1.5 * 20e-15)}]
    set width [expr {4 * 12 * 3.74 + 4 * 3.63 + 2 * 2.12}]
    set ratio [expr {(1.37e-15 * $width + 23e-15) / (32 * 20e-15)}]
    set vrefp [expr {4730 / $step_ohm * 32 * (1 + 2 * $ratio)}]
    set sizing [alo::dac::plate_sizing sky130A 20e-15 32]
    list [format %.3f $ratio] [near [dict get $sizing ratio] $ratio 1e-6] [format %.2f $vrefp] \
        [dict get $sizing sizes vrefp fingers] [dict get $sizing sizes vrefp w]
} {0.460 1 14.51 4 3.63}

test plate-hand-ihp-sg13g2 {on ihp-sg13g2: bit 10 carries 1.828 of its MIM and its vrefp PMOS is 4 x 15.57 um} {
    set step_ohm [expr {5e-9 / (log(4096) * 1.5 * 60e-15)}]
    set width [expr {4 * 55 * 15.95 + 4 * 15.57 + 2 * 11.94}]
    set ratio [expr {(0.96e-15 * $width + 59e-15) / (32 * 60e-15)}]
    set vrefp [expr {2790 / $step_ohm * 32 * (1 + 2 * $ratio)}]
    set sizing [alo::dac::plate_sizing ihp-sg13g2 60e-15 32]
    list [format %.3f $ratio] [near [dict get $sizing ratio] $ratio 1e-6] [format %.2f $vrefp] \
        [dict get $sizing sizes vrefp fingers] [dict get $sizing sizes vrefp w]
} {1.828 1 62.24 4 15.57}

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
