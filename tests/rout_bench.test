# Output resistance bench
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval benchtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases rout]
    variable scratch [exec mktemp -d -t rout_bench_test.XXXXXX]
    variable schematic [file join $root blocks converter_2to1 converter_2to1.spice]
    variable mim_model ""
    variable tolerance 1e-12

    # Kit cap_mim_m3_1 model, C = ca (W + dw) (L + dw), in fF/um2 and um
    variable mim_ca 2.0
    variable mim_dw 0.15

    # nfet_01v8_lvt of W 1 um and L 0.35 um, source at 0.5 V and gate at 1.5 V, in kohm at tt
    # Quoted from the yampa-cells architecture, section "Device data behind the plan".
    variable ron_1um 4.0
    variable switch_width 4.2
}

# Source the bench at global level, where it keeps its own folder in ::here
source [file join $benchtest::root benches rout.tcl]

proc benchtest::say {text} {
    puts "    routbench: $text"
    flush stdout
}

# Check that a value lies within a fraction of its reference
proc benchtest::agrees {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# Give the path of a case netlist
proc benchtest::case {name} {
    variable cases
    return [file join $cases $name.spice]
}

# Read and flatten a case netlist
proc benchtest::flat {name top} {
    return [routbench::flatten [routbench::subcircuits [benchtest::case $name]] $top]
}

# Add up the units of a list of sizes
proc benchtest::units {sizes} {
    set total 0
    foreach size $sizes {
        set total [expr {$total + [lindex $size 2]}]
    }
    return [format %g $total]
}

# Drop the devices of one model whose ends join nets a and b
# Transistors end in their drain and source, two-terminal parts in their first two nets.
proc benchtest::without {devices model a b} {
    return [lmap device $devices {
        lassign $device kind name nets
        if {[string match *fet* $name]} {
            set ends [list [lindex $nets 0] [lindex $nets 2]]
        } else {
            set ends [lrange $nets 0 1]
        }
        if {$name eq $model && [routbench::joins $ends $a $b]} {
            continue
        }
        set device
    }]
}

# Count the schematic lines that match a pattern
proc benchtest::count {pattern} {
    variable schematic
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    return [llength [regexp -all -inline -line $pattern $text]]
}

# Write a tt header into the scratch folder once
proc benchtest::header {} {
    variable scratch
    set path [file join $scratch header.spice]
    if {[file exists $path]} {
        return $path
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "routbench: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "routbench: the kit library $library is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        error "routbench: ngspice is not on the path"
    }
    set channel [open $path w]
    puts $channel "* tt header\n.lib $library tt\n.temp 27\n.param vdd=1.0"
    close $channel
    return $path
}

# Point the bench at the tt header and a run folder of its own
proc benchtest::corner {name} {
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set ::env(SIGNOFF_HEADER) [benchtest::header]
    set ::env(SIGNOFF_DIR) $folder
    return $folder
}

# Give env's settings for a whole bench run at tt, the netlist left out
proc benchtest::settings {} {
    variable scratch
    set folder [file join $scratch script]
    file mkdir $folder
    return [list SIGNOFF_HEADER=[benchtest::header] SIGNOFF_DIR=$folder SIGNOFF_VDD=1.0]
}

# Run the bench as signoff does, from the project root, with env's arguments ahead of it
# support::run keeps a log in the folder it runs in, so the bench is run here to keep the project root clean.
proc benchtest::script {args} {
    variable root
    set here [pwd]
    cd $root
    set failed [catch {exec env {*}$args tclsh benches/rout.tcl < /dev/null 2>@1} output options]
    cd $here
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "routbench: the bench did not run to its end ($code): $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# Give the exit status and the first error line of a bench run
proc benchtest::failure {args} {
    lassign [benchtest::script {*}$args] status output
    set lines [regexp -all -inline -line {^rout: error:.*$} $output]
    benchtest::say "exit status $status, [expr {[llength $lines] ? [lindex $lines 0] : "no error line"}]"
    return [list [expr {$status != 0}] [lindex $lines 0]]
}

namespace eval benchtest {

    foreach name {text value index circuits devices survey expected units part model a b
            mim ron reference fingers flat_file channel path source} {
        variable $name
    }
    set ::env(OMP_NUM_THREADS) 1

    # Read numbers

    set index 0
    foreach {text value} {10p 10e-12 2.3fF 2.3e-15 1meg 1e6 1MEG 1e6 1k 1e3 0.42 0.42
            -1e-15 -1e-15 5u 5e-6 1m 1e-3 1M 1e-3 .5 0.5} {
        test routbench-number-[incr index] "reads $text as $value" -body {
            agrees [routbench::number $text] $value $tolerance
        } -result 1
    }

    # SPICE reads 010 as ten, where expr would take it as octal eight.
    test routbench-number-[incr index] {leading zeros read as decimal} -body {
        lmap text {010 08} {
            catch {format %g [routbench::number $text]} value
            say "$text reads as $value"
            set value
        }
    } -result {10 8}

    foreach text {abc {} 1..2 10q? 1e-} {
        test routbench-number-[incr index] "'$text' fails" -body {
            routbench::number $text
        } -returnCodes error -result "not a number: \"$text\""
    }

    # Read subcircuits

    test routbench-subcircuits-1 {continuation lines join their element and header} -body {
        set circuits [routbench::subcircuits [case continued]]
        dict get $circuits pair_cell
    } -result {{a b c} {{xm1 a b c c sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35}}}

    test routbench-subcircuits-2 {names are lower-cased} -body {
        set circuits [routbench::subcircuits [case continued]]
        list [dict keys $circuits] [lindex [dict get $circuits pair_cell] 0]
    } -result {pair_cell {a b c}}

    test routbench-subcircuits-3 {an element outside a subcircuit fails} -body {
        routbench::subcircuits [case outside]
    } -returnCodes error -match glob -result {*outside.spice: element outside a subcircuit "R1 A B 1k"}

    test routbench-subcircuits-4 {a missing .ends fails} -body {
        routbench::subcircuits [case unclosed]
    } -returnCodes error -match glob -result {*unclosed.spice: subcircuit cell has no .ends}

    test routbench-subcircuits-5 {an .include inside a subcircuit fails} -body {
        routbench::subcircuits [case include]
    } -returnCodes error -match glob -result {*include.spice: unread line ".include "leaves.spice""}

    # Flatten a hierarchy

    test routbench-flatten-1 {ports take their parent nets and inner nets their instance path} -body {
        set devices [flat hierarchy top]
        foreach device $devices {
            say "[lindex $device 0] on [join [lindex $device 2] {, }]"
        }
        lmap device $devices {lindex $device 2}
    } -result {{in mid} {mid xa/xc/k} {mid in vss vss} {in xa/n1} {mid out} {out xb/xc/k} {out mid vss vss} {mid xb/n1} {out vss}}

    test routbench-flatten-2 {C and R lines give their value as a number} -body {
        set devices [flat hierarchy top]
        lmap device $devices {
            if {[lindex $device 0] ni {c r}} {
                continue
            }
            format "%s %g" [lindex $device 0] [dict get [lindex $device 3] value]
        }
    } -result {{c 2.3e-15} {c 1e-15} {r 1000} {c 2.3e-15} {c 1e-15} {r 1000} {c 1e-14}}

    test routbench-flatten-3 {a kit device keeps its model and parameters} -body {
        lindex [flat hierarchy top] 2
    } -result {x sky130_fd_pr__nfet_01v8_lvt {mid in vss vss} {w 0.42 l 0.35}}

    test routbench-flatten-4 {a port-count mismatch fails} -body {
        flat mismatch top
    } -returnCodes error -result {x1 gives 2 nets to cell, which has 3 ports}

    test routbench-flatten-5 {an inductor fails} -body {
        flat inductor top
    } -returnCodes error -result {unread element "l1 a b 1n"}

    test routbench-flatten-6 {a voltage source fails} -body {
        flat source top
    } -returnCodes error -result {unread element "v1 a b 1"}

    test routbench-flatten-7 {a missing top subcircuit fails} -body {
        flat hierarchy converter_2to1
    } -returnCodes error -result {no subcircuit converter_2to1 in the netlist}

    # Join nets

    test routbench-joins-1 {two nets join in either order and no other pair does} -body {
        list [routbench::joins {top bot} top bot] [routbench::joins {bot top} top bot] \
            [routbench::joins {top vss} top bot] [routbench::joins {top top} top bot]
    } -result {1 1 0 0}

    # Survey the converter

    test routbench-survey-1 {MIM units and switch fingers in either terminal order} -body {
        set survey [routbench::survey [flat survey converter_2to1]]
        set units [lmap part {cfly cout s1 s2 s3 s4} {list $part [units [dict get $survey $part]]}]
        say "units [join $units {, }]"
        list $units [lmap size [dict get $survey cout] {format "%g %g" {*}[lrange $size 0 1]}]
    } -result {{{cfly 3} {cout 2} {s1 2} {s2 2} {s3 2} {s4 2}} {{10 10} {5 5}}}

    test routbench-survey-2 {C elements go into cfly_wire, cout_wire, the booster sides and cbot} -body {
        set survey [routbench::survey [flat survey converter_2to1]]
        lmap part {cfly_wire cout_wire boost1_wire boost2_wire cbot} {
            format "%s %.4g" $part [expr {[dict get $survey $part] / 1e-15}]
        }
    } -result {{cfly_wire 8} {cout_wire 7} {boost1_wire 4} {boost2_wire 6} {cbot 3}}

    test routbench-survey-3 {booster units on each side in either terminal order} -body {
        set survey [routbench::survey [flat survey converter_2to1]]
        lmap part {boost1 boost2} {list $part [units [dict get $survey $part]]}
    } -result {{boost1 2} {boost2 1}}

    # Output capacitance with the booster

    test routbench-output-1 {COUT gains the mean of the two booster sides, by hand} -body {
        format %.4g [expr {[routbench::output_capacitance 5e-12 1e-12 2e-12] / 1e-12}]
    } -result 6.5

    test routbench-output-2 {the booster sides in either order give the same COUT} -body {
        expr {[routbench::output_capacitance 5e-12 1e-12 2e-12] == [routbench::output_capacitance 5e-12 2e-12 1e-12]}
    } -result 1

    test routbench-output-3 {no booster leaves COUT as it is} -body {
        format %.4g [expr {[routbench::output_capacitance 5e-12 0 0] / 1e-12}]
    } -result 5

    test routbench-output-4 {a negative capacitance fails} -body {
        routbench::output_capacitance 5e-12 -1e-15 1e-12
    } -returnCodes error -result {a capacitance is a number of zero or more, not "-1e-15"}

    test routbench-output-5 {a garbled capacitance fails} -body {
        routbench::output_capacitance 5e-12 1p 1e-12
    } -returnCodes error -result {a capacitance is a number of zero or more, not "1p"}

    set index 3
    foreach {part model a b} {
        cfly sky130_fd_pr__cap_mim_m3_1 top bot
        cout sky130_fd_pr__cap_mim_m3_1 vout vss
        s1 sky130_fd_pr__pfet_01v8_lvt vbb top
        s2 sky130_fd_pr__nfet_01v8_lvt bot vout
        s3 sky130_fd_pr__nfet_01v8_lvt top vout
        s4 sky130_fd_pr__nfet_01v8_lvt bot vss
    } {
        test routbench-survey-[incr index] "a netlist without $part fails" -body {
            set devices [without [flat survey converter_2to1] $model $a $b]
            routbench::survey $devices
        } -returnCodes error -result "the netlist holds no $part"
    }

    # Concatenate the block schematic with its leaves, as signoff hands them to the bench
    set flat_file [file join $scratch converter_2to1_schematic.spice]
    set channel [open $flat_file w]
    foreach path [list $schematic {*}[lsort [glob [file join $root leaves *.spice]]]] {
        set source [open $path]
        puts $channel [read $source]
        close $source
    }
    close $channel

    test routbench-survey-[incr index] {the block schematic holds the units and fingers it lists} -body {
        set expected [dict create \
            cfly [count {^X\S+ (?:TOP BOT|BOT TOP) mim_unit$}] \
            cout [count {^X\S+ VOUT VSS mim_unit$}] \
            s1 [count {^X\S+ VBB \S+ TOP VBB switch_p_finger$}] \
            s2 [count {^X\S+ BOT \S+ VOUT VSS switch_n_finger$}] \
            s3 [count {^X\S+ TOP \S+ VOUT VSS switch_n_finger$}] \
            s4 [count {^X\S+ VSS \S+ BOT VSS switch_n_finger$}]]
        say "schematic lists [join [lmap {part number} $expected {list $part $number}] {, }]"
        set survey [routbench::survey [routbench::flatten [routbench::subcircuits $flat_file] converter_2to1]]
        set units [dict map {part number} $expected {units [dict get $survey $part]}]
        say "bench reads [join [lmap {part number} $units {list $part $number}] {, }]"
        list [expr {$units eq $expected}] [dict get $units cfly] [dict get $units cout] \
            [dict get $units s1] [dict get $units s2] [dict get $units s3] [dict get $units s4]
    } -result {1 66 24 2 10 10 10}

    # Read device sizes

    test routbench-size-1 {w and l with no multiplier} -body {
        lmap value [routbench::size {w 0.42 l 0.35}] {format %g $value}
    } -result {0.42 0.35 1}

    test routbench-size-2 {m and mult each multiply, and together} -body {
        lmap params {{w 1 l 1 m 2} {w 1 l 1 mult 3} {w 1 l 1 m 2 mult 3}} {
            format %g [lindex [routbench::size $params] 2]
        }
    } -result {2 3 6}

    test routbench-size-3 {w and l take scale factors} -body {
        lmap value [routbench::size {w 420n l 0.35 m 1}] {format %g $value}
    } -result {4.2e-07 0.35 1}

    test routbench-size-4 {a device without w fails} -body {
        routbench::size {l 0.35 m 2}
    } -returnCodes error -result {a device has no w}

    test routbench-size-5 {a device without l fails} -body {
        routbench::size {w 0.42}
    } -returnCodes error -result {a device has no l}

    # Measure at tt against the hand figures
    #   one unit: 2 fF/um2 * (10 + 0.15) * (10 + 0.15) = 206.045 fF
    #   ten 0.42 um fingers: 4.0 kohm / 4.2 = 0.952 kohm

    set mim_model [expr {$mim_ca * (10 + $mim_dw) * (10 + $mim_dw)}]

    test routbench-mim-1 {one 10 um by 10 um unit lies within 1 % of the kit model} -body {
        corner mim_one
        set mim [expr {[routbench::mim_capacitance {{10 10 1}}] / 1e-15}]
        say [format "one unit %.3f fF against %.3f fF from the model, %+.2f %%" \
            $mim $mim_model [expr {100 * ($mim / $mim_model - 1)}]]
        agrees $mim $mim_model 0.01
    } -result 1

    test routbench-mim-2 {two units give twice one unit within 1 %} -body {
        corner mim_two
        set mim [expr {[routbench::mim_capacitance {{10 10 1} {10 10 1}}] / 1e-15}]
        say [format "two units %.3f fF against %.3f fF from the model" $mim [expr {2 * $mim_model}]]
        agrees $mim [expr {2 * $mim_model}] 0.01
    } -result 1

    test routbench-mim-3 {no units give no capacitance, with no deck run} -body {
        routbench::mim_capacitance {}
    } -result 0.0

    set fingers [lrepeat 10 {0.42 0.35 1}]
    set survey [dict create s1 {{4.2 1 1}} s2 $fingers s3 $fingers s4 $fingers]
    set reference [expr {1e3 * $ron_1um / $switch_width}]

    test routbench-switch-1 {S2 and S3 of ten fingers lie within 10 % of the plan figure at tt} -body {
        corner switches
        set ron [routbench::resistances switches $survey 0.5 1.5]
        say [format "r_s1 %.1f, r_s2 %.1f, r_s3 %.1f, r_s4 %.1f ohm" {*}$ron]
        say [format "r_s2 %.1f ohm against %.1f ohm from the plan, %+.1f %%" \
            [lindex $ron 1] $reference [expr {100 * ([lindex $ron 1] / $reference - 1)}]]
        list [agrees [lindex $ron 1] $reference 0.1] [agrees [lindex $ron 2] $reference 0.1]
    } -result {1 1}

    test routbench-switch-2 {a finger of another size under S2 fails naming S2} -body {
        corner wrong_finger
        routbench::resistances wrong_finger [dict replace $survey s2 [linsert $fingers 0 {0.84 0.35 1}]] 0.5 1.5
    } -returnCodes error -result {s2 has a 0.84 by 0.35 um finger, which is not a switch_n_finger}

    # Run the whole bench on missing and garbled netlists

    test routbench-script-1 {an unset SIGNOFF_NETLIST fails} -body {
        failure -u SIGNOFF_NETLIST {*}[settings]
    } -result {1 {rout: error: SIGNOFF_NETLIST is not set}}

    test routbench-script-2 {a missing netlist file fails} -body {
        failure {*}[settings] SIGNOFF_NETLIST=[file join $scratch absent.spice]
    } -match glob -result {1 {rout: error: couldn't open "*absent.spice": no such file or directory}}

    test routbench-script-3 {a netlist without converter_2to1 fails} -body {
        failure {*}[settings] SIGNOFF_NETLIST=[case hierarchy]
    } -result {1 {rout: error: no subcircuit converter_2to1 in the netlist}}

    test routbench-script-4 {a netlist with an unread line fails} -body {
        failure {*}[settings] SIGNOFF_NETLIST=[case include]
    } -match glob -result {1 {rout: error: *include.spice: unread line*}}

    # Keep the runs only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "routbench runs kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$benchtest::failures > 0}]
}
