# Output resistance hand model
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval routtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable point {cfly 10e-12 cout 10e-12 cbot 0 r1 7e3 r2 1e3 r3 1e3 r4 1e3 tdead 100e-9 fclk 250e3}
    variable edge [expr {1.0 / (2 * 250e3)}]
    variable tolerance 1e-6
}
source [file join $routtest::root model rout.tcl]

proc routtest::say {text} {
    puts "    rout: $text"
    flush stdout
}

# Check that a value lies within a fraction of its reference
proc routtest::agrees {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# Run the model at the hand point with some inputs changed
proc routtest::evaluate {args} {
    variable point
    return [rout::model [dict merge $point $args]]
}

namespace eval routtest {

    foreach name {result slow fast share values combined name text index} {
        variable $name
    }

    # Hand point
    #   R_ssl = 1/(4 * 250e3) * (1/10p - 1/20p) = 1e-6 * (1e11 - 5e10) = 50000
    #   R_dead = 100n * (10p * 100n * 250e3 + 10p) / (10p * 20p) = 100n * 10.25p / 200e-24 = 5125
    #   D = 0.5 - 250e3 * 100n = 0.5 - 0.025 = 0.475
    #   R_fsl = (7k + 1k + 1k + 1k) / (4 * 0.475) = 10000 / 1.9 = 5263.15789
    #   R = 50000 + 5125 + 5263.15789 = 60388.1579
    #   slow_share = 50000 / 60388.1579 = 0.827976904
    #   R cbot f = 60388.1579 * 150f * 250e3 = 2.26455592e-3
    #   R_total = 60388.1579 / 1.00226455592 = 60251.7145

    test rout-hand-1 {slow limit at the hand point} -body {
        set slow [rout::slow 10e-12 10e-12 250e3]
        say [format "slow limit %.4f ohm against 50000 by hand" $slow]
        agrees $slow 50000 $tolerance
    } -result 1

    test rout-hand-2 {fast limit at the hand point} -body {
        set fast [rout::fast 7e3 1e3 1e3 1e3 250e3 100e-9]
        say [format "fast limit %.4f ohm against 5263.15789 by hand" $fast]
        agrees $fast 5263.15789 $tolerance
    } -result 1

    test rout-hand-3 {combined resistance and slow share at the hand point} -body {
        set result [evaluate]
        say [format "total %.4f ohm against 60388.1579, slow share %.9f against 0.827976904" \
            [dict get $result total] [dict get $result slow_share]]
        list [agrees [dict get $result slow] 50000 $tolerance] \
            [agrees [dict get $result dead] 5125 $tolerance] \
            [agrees [dict get $result fast] 5263.15789 $tolerance] \
            [agrees [dict get $result total] 60388.1579 $tolerance] \
            [agrees [dict get $result slow_share] 0.827976904 $tolerance]
    } -result {1 1 1 1 1}

    test rout-hand-4 {150 fF of bottom plate at the hand point} -body {
        set result [evaluate cbot 150e-15]
        say [format "total %.4f ohm against 60251.7145 by hand" [dict get $result total]]
        list [agrees [dict get $result total] 60251.7145 $tolerance] \
            [agrees [dict get $result slow_share] 0.827976904 $tolerance]
    } -result {1 1}

    test rout-hand-5 {dead-time droop at the hand point} -body {
        set dead [rout::dead 10e-12 10e-12 250e3 100e-9]
        say [format "dead-time droop %.4f ohm against 5125 by hand" $dead]
        agrees $dead 5125 $tolerance
    } -result 1

    # Slow limit and droop against the ideal-switch periodic solution
    #   studies/rout_periodic.py with CFLY 12.506 pF, COUT 5.736 pF, every switch 0.1 ohm,
    #   2 MHz and 90.25 ns of dead time gives 10037.44 ohm for a 1 uA to 3 uA step.

    test rout-exact-1 {slow limit plus droop match the periodic solution with near-ideal switches} -body {
        set sum [expr {[rout::slow 12.506e-12 5.736e-12 2e6] + [rout::dead 12.506e-12 5.736e-12 2e6 90.25e-9]}]
        say [format "slow limit plus droop %.2f ohm against 10037.44 from the periodic solution" $sum]
        agrees $sum 10037.44 1e-3
    } -result 1

    test rout-exact-2 {no dead time leaves no droop} -body {
        rout::dead 12.506e-12 5.736e-12 2e6 0
    } -result 0.0

    # Ideal limits

    test rout-limit-1 {a large COUT gives 1/(4 f CFLY)} -body {
        set slow [rout::slow 10e-12 1e-6 250e3]
        say [format "slow limit with 1 uF of COUT %.3f ohm against 100000" $slow]
        agrees $slow 100000 1e-3
    } -result 1

    test rout-limit-2 {no dead time gives half the sum of the switch resistances} -body {
        set fast [dict get [evaluate tdead 0] fast]
        say [format "fast limit without dead time %.4f ohm against 5000" $fast]
        agrees $fast 5000 1e-12
    } -result 1

    test rout-limit-3 {no bottom plate leaves the combined resistance as it is} -body {
        set result [evaluate cbot 0]
        set combined [expr {[dict get $result slow] + [dict get $result dead] + [dict get $result fast]}]
        say [format "total %.4f ohm against %.4f combined" [dict get $result total] $combined]
        expr {[dict get $result total] == $combined}
    } -result 1

    # CFLY and COUT in either order
    #   CFLY 10p, COUT 30p: 1e-6 * (1/10p - 1/40p) = 1e-6 * (1e11 - 2.5e10) = 75000
    #   CFLY 30p, COUT 10p: 1e-6 * (1/30p - 1/40p) = 1e-6 * 1/120p = 8333.333

    test rout-order-1 {swapping CFLY and COUT changes the slow limit} -body {
        set values [list [rout::slow 10e-12 30e-12 250e3] [rout::slow 30e-12 10e-12 250e3]]
        say [format "CFLY 10 pF and COUT 30 pF give %.3f ohm, the other way round %.3f ohm" {*}$values]
        lmap value $values {format %.3f $value}
    } -result {75000.000 8333.333}

    # Slow share

    test rout-share-1 {slow share is slow over the sum of both limits and the droop, and lies between 0 and 1} -body {
        set values {}
        foreach changes {
            {}
            {cbot 150e-15}
            {cfly 1e-9 cout 1e-9 r1 10e3 r2 10e3 r3 10e3 r4 10e3 fclk 2.5e6 tdead 10e-9}
        } {
            set result [evaluate {*}$changes]
            set slow [dict get $result slow]
            set fast [dict get $result fast]
            set dead [dict get $result dead]
            set share [dict get $result slow_share]
            say [format "slow %.6g ohm, droop %.6g ohm, fast %.6g ohm, slow share %.6f" $slow $dead $fast $share]
            lappend values [expr {[agrees $share [expr {$slow / ($slow + $dead + $fast)}] 1e-12]
                && $share > 0 && $share < 1}]
        }
        set values
    } -result {1 1 1}

    # Values just outside their ranges

    test rout-range-1 {cfly of zero fails} -body {
        evaluate cfly 0
    } -returnCodes error -result {rout: cfly must be above zero, not 0}

    test rout-range-2 {a negative cfly fails} -body {
        evaluate cfly -1e-15
    } -returnCodes error -result {rout: cfly must be above zero, not -1e-15}

    test rout-range-3 {cout of zero fails} -body {
        evaluate cout 0
    } -returnCodes error -result {rout: cout must be above zero, not 0}

    test rout-range-4 {fclk of zero fails} -body {
        evaluate fclk 0
    } -returnCodes error -result {rout: fclk must be above zero, not 0}

    foreach name {r1 r2 r3 r4} index {5 6 7 8} {
        test rout-range-$index "$name of zero fails" -body {
            evaluate $name 0
        } -returnCodes error -result "rout: $name must be above zero, not 0"
    }

    test rout-range-9 {a negative cbot fails} -body {
        evaluate cbot -1e-18
    } -returnCodes error -result {rout: cbot must be zero or above, not -1e-18}

    test rout-range-10 {a negative tdead fails} -body {
        evaluate tdead -1e-12
    } -returnCodes error -result {rout: tdead must be zero or above, not -1e-12}

    test rout-range-11 {tdead of exactly half a period fails} -body {
        say "half a period at 250 kHz is $edge s"
        evaluate tdead $edge
    } -returnCodes error -result {rout: tdead must be below 1/(2 fclk) = 2e-6, not 2e-6}

    test rout-range-12 {tdead just above half a period fails} -body {
        evaluate tdead 2.000001e-6
    } -returnCodes error -result {rout: tdead must be below 1/(2 fclk) = 2e-6, not 2.000001e-6}

    test rout-range-13 {the fast limit alone refuses half a period of tdead} -body {
        rout::fast 7e3 1e3 1e3 1e3 250e3 $edge
    } -returnCodes error -result {rout: tdead must be below 1/(2 fclk) = 2e-6, not 2e-6}

    test rout-range-14 {the slow limit alone refuses a cout of zero} -body {
        rout::slow 10e-12 0 250e3
    } -returnCodes error -result {rout: cout must be above zero, not 0}

    # Values just inside their ranges
    #   D = 0.5 - 250e3 * 1.999u = 0.00025, R_fsl = 10000 / (4 * 0.00025) = 1e7

    test rout-inside-1 {tdead just below half a period gives a long fast limit} -body {
        set fast [dict get [evaluate tdead 1.999e-6] fast]
        say [format "fast limit %.6g ohm with 1.999 us of dead time" $fast]
        agrees $fast 1e7 $tolerance
    } -result 1

    test rout-inside-2 {cbot of zero is accepted} -body {
        agrees [dict get [evaluate cbot 0] total] 60388.1579 $tolerance
    } -result 1

    test rout-inside-3 {a leading zero reads as decimal} -body {
        agrees [rout::fast 010 010 010 010 250e3 0] 20 1e-12
    } -result 1

    # Inputs that are missing, unknown or garbled

    test rout-keys-1 {a missing input fails} -body {
        rout::model [dict remove $point cbot]
    } -returnCodes error -result {rout: the inputs lack cbot}

    test rout-keys-2 {an unknown input fails} -body {
        evaluate ctop 50e-15
    } -returnCodes error -result {rout: unknown input ctop}

    test rout-keys-3 {a list that is not a dict fails} -body {
        rout::model {cfly 10e-12 cout}
    } -returnCodes error -result {rout: the inputs must be a dict of names and values, not {cfly 10e-12 cout}}

    foreach {name text} {cfly 10p r1 abc tdead {} fclk nan cbot inf cout 1e999} index {1 2 3 4 5 6} {
        test rout-garbled-$index "$name of '$text' fails" -body {
            evaluate $name $text
        } -returnCodes error -result "rout: $name is not a plain finite number: '$text'"
    }

    # Keep the exit status for the caller
    variable failures $::tcltest::numTests(Failed)
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$routtest::failures > 0}]
}
