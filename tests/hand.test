# Hand checks of the switch and MIM figures
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval handtest {
    namespace path ::support
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [exec mktemp -d -t hand_test.XXXXXX]
    variable program signoff
    variable runner [file join $root studies run.sh]
    variable config signoff/leaves.toml
    variable copied {signoff/leaves.toml signoff/leaves.limits.toml}
    variable patterns {benches/*.sp leaves/*.spice cells/*.spice build/gds/*.gds}
    variable project ""
    variable measured [dict create]

    # nfet_01v8_lvt of W 1 um and L 0.35 um, source at 0.5 V and gate at 1.5 V, in kohm
    # Quoted from the yampa-cells architecture, section "Device data behind the plan".
    variable study {tt {27 4.0} ss {-40 3.9} ff {85 4.0}}
    variable study_tolerance 0.03
    variable switch_width 4.2

    # Kit cap_mim_m3_1 model at nominal, in fF/um2 and um
    variable mim_ca 2.0
    variable mim_dw 0.15
    variable mim_side 10

    variable tolerance 0.1
}

proc handtest::say {text} {
    puts "    hand: $text"
    flush stdout
}

# Read the figures of one bench at one corner from what signoff sim printed
# signoff prints them on one line, such as "mim_unit tt: cpp_ff=215.38, cbot_ff=3.1099",
# and puts ngspice's error on that line in their place when a run fails.
proc handtest::figures {text bench corner names} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [string match "SIGNOFF ERROR*" $line]} {
            error "hand: signoff reported an error: [string trim $line]"
        }
        if {[string match "$bench $corner: *" $line]} {
            lappend lines [string range $line [string length "$bench $corner: "] end]
        }
    }
    if {[llength $lines] != 1} {
        error "hand: [llength $lines] figure lines of $bench at $corner, not one"
    }
    set line [lindex $lines 0]
    if {![regexp {^\w+=} $line]} {
        error "hand: signoff measured no figures of $bench at $corner: $line"
    }

    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S*)\s*$} $pair -> name value] || ![support::number $value]} {
            error "hand: unread figure '[string trim $pair]' of $bench at $corner"
        }
        if {[dict exists $figures $name]} {
            error "hand: $bench printed $name twice at $corner"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "hand: $bench printed no $name at $corner"
        }
    }
    return $figures
}

# Read the named figures of a study run, one "name = value" line each
proc handtest::readings {text names} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp {[Ff]ailed} $line]} {
            error "hand: ngspice reported an error: [string trim $line]"
        }
    }
    set found [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name =.*\$" $text]
        if {[llength $lines] != 1} {
            error "hand: [llength $lines] $name lines, not one"
        }
        set value [string trim [string range [lindex $lines 0] [string length "$name ="] end]]
        if {![support::number $value] || $value <= 0} {
            error "hand: unread $name '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# Check that a value lies within a fraction of its reference
proc handtest::agrees {value reference tolerance} {
    foreach number [list $value $reference $tolerance] {
        if {![support::number $number]} {
            error "hand: cannot compare '$value' with '$reference' within '$tolerance'"
        }
    }
    if {$reference <= 0 || $tolerance <= 0} {
        error "hand: cannot compare '$value' with '$reference' within '$tolerance'"
    }
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# Work out the model capacitance of one MIM unit in fF, C = ca (W + dw) (L + dw)
# The area term is ca W L, and the perimeter term is the rest.
proc handtest::mim {width length} {
    variable mim_ca
    variable mim_dw
    set total [expr {$mim_ca * ($width + $mim_dw) * ($length + $mim_dw)}]
    set area [expr {$mim_ca * $width * $length}]
    return [dict create area_ff $area perimeter_ff [expr {$total - $area}] total_ff $total]
}

# Copy what signoff sim needs into a folder of its own, the built layouts included
proc handtest::project {} {
    variable root
    variable scratch
    variable copied
    variable patterns
    variable project
    if {$project ne ""} {
        return $project
    }
    set paths $copied
    foreach pattern $patterns {
        set matches [glob -nocomplain -tails -directory $root $pattern]
        if {[llength $matches] == 0} {
            error "hand: nothing in the project matches $pattern; run make first"
        }
        lappend paths {*}$matches
    }
    set folder [file join $scratch project]
    support::copy $folder $paths
    set project $folder
    return $folder
}

# Run one bench at one corner in the copy and read its figures
proc handtest::sim {bench corner names} {
    variable program
    variable config
    set folder [handtest::project]
    handtest::say "running signoff sim $bench at $corner"
    lassign [support::run $folder {*}$program sim $config $bench --corner $corner] status output
    if {$status != 0} {
        error "hand: signoff sim $bench at $corner exited with status $status: [string range $output end-1500 end]"
    }
    return [handtest::figures $output $bench $corner $names]
}

# Run a command once, and give its result or its error to every later use
proc handtest::once {command} {
    variable measured
    if {![dict exists $measured $command]} {
        set failed [catch {uplevel #0 $command} result]
        dict set measured $command [list $failed $result]
    }
    lassign [dict get $measured $command] failed result
    if {$failed} {
        error $result
    }
    return $result
}

# Run the on-resistance study at one corner and temperature
proc handtest::study {corner temperature} {
    variable runner
    variable scratch
    set ::env(OMP_NUM_THREADS) 1
    handtest::say "running studies/run.sh switch_n_ron.sp $corner $temperature"
    lassign [support::run $scratch sh $runner switch_n_ron.sp $corner $temperature] status output
    if {$status != 0} {
        error "hand: the study at $corner exited with status $status: [string range $output end-1500 end]"
    }
    return [handtest::readings $output {ron_1um_kohm ron_fingers_kohm}]
}

# Write a small shell script into the scratch folder
proc handtest::script {name text} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$text"
    close $channel
    return $path
}

namespace eval handtest {

    foreach name {good study_good model cpp reference ron fingers results corner point temperature value calls first second message} {
        variable $name
    }
    set ::env(OMP_NUM_THREADS) 1
    set good "mim_unit ss_cold: cpp_ff=189.3, cbot_ff=3.1099\nmim_unit tt: cpp_ff=215.38, cbot_ff=3.1099\nrow mim_unit_plate, measured: 215.379 fF (no limit) at tt\n"

    # Read signoff's figures

    test hand-figures-1 {figures of one corner among others} -body {
        figures $good mim_unit tt {cpp_ff cbot_ff}
    } -result {cpp_ff 215.38 cbot_ff 3.1099}

    test hand-figures-2 {a missing figure line fails} -body {
        figures "mim_unit ss_cold: cpp_ff=189.3\n" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: 0 figure lines of mim_unit at tt, not one}

    test hand-figures-3 {a missing figure fails} -body {
        figures "mim_unit tt: cbot_ff=3.1099\n" mim_unit tt {cpp_ff cbot_ff}
    } -returnCodes error -result {hand: mim_unit printed no cpp_ff at tt}

    test hand-figures-4 {a nan figure fails} -body {
        figures "mim_unit tt: cpp_ff=nan, cbot_ff=3.1099\n" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: unread figure 'cpp_ff=nan' of mim_unit at tt}

    test hand-figures-5 {an empty figure fails} -body {
        figures "mim_unit tt: cpp_ff=, cbot_ff=3.1099\n" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: unread figure 'cpp_ff=' of mim_unit at tt}

    test hand-figures-6 {a figure in words fails} -body {
        figures "mim_unit tt: cpp_ff=large, cbot_ff=3.1099\n" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: unread figure 'cpp_ff=large' of mim_unit at tt}

    test hand-figures-7 {ngspice's error in place of the figures fails} -body {
        figures "mim_unit tt: ngspice: Error: &cpp_fx: no such variable.; see build/signoff/run.log\n" mim_unit tt {cpp_ff}
    } -returnCodes error -match glob -result {hand: signoff measured no figures of mim_unit at tt: ngspice: Error: &cpp_fx*}

    test hand-figures-8 {a signoff error line fails even when figures follow} -body {
        figures "SIGNOFF ERROR: there is no corner tt\n$good" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: signoff reported an error: SIGNOFF ERROR: there is no corner tt}

    test hand-figures-9 {an error line fails even when figures follow} -body {
        figures "Error: the netlist could not be read\n$good" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: signoff reported an error: Error: the netlist could not be read}

    test hand-figures-10 {a repeated figure line fails} -body {
        figures "$good\nmim_unit tt: cpp_ff=100.0\n" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: 2 figure lines of mim_unit at tt, not one}

    test hand-figures-11 {a figure printed twice fails} -body {
        figures "mim_unit tt: cpp_ff=215.38, cpp_ff=100.0\n" mim_unit tt {cpp_ff}
    } -returnCodes error -result {hand: mim_unit printed cpp_ff twice at tt}

    # Read the study's figures

    set study_good "ron_1um_kohm = 4.02469\nron_fingers_kohm = 0.993326\n"

    test hand-readings-1 {figures of a clean study run} -body {
        readings $study_good {ron_1um_kohm ron_fingers_kohm}
    } -result {ron_1um_kohm 4.02469 ron_fingers_kohm 0.993326}

    test hand-readings-2 {a missing line fails} -body {
        readings "ron_1um_kohm = 4.02469\n" {ron_1um_kohm ron_fingers_kohm}
    } -returnCodes error -result {hand: 0 ron_fingers_kohm lines, not one}

    test hand-readings-3 {a nan figure fails} -body {
        readings "ron_1um_kohm = nan\n" {ron_1um_kohm}
    } -returnCodes error -result {hand: unread ron_1um_kohm 'nan'}

    test hand-readings-4 {an empty figure fails} -body {
        readings "ron_1um_kohm = \n" {ron_1um_kohm}
    } -returnCodes error -result {hand: unread ron_1um_kohm ''}

    test hand-readings-5 {a figure in words fails} -body {
        readings "ron_1um_kohm = four\n" {ron_1um_kohm}
    } -returnCodes error -result {hand: unread ron_1um_kohm 'four'}

    test hand-readings-6 {a negative figure fails} -body {
        readings "ron_1um_kohm = -4.02\n" {ron_1um_kohm}
    } -returnCodes error -result {hand: unread ron_1um_kohm '-4.02'}

    test hand-readings-7 {an ngspice error fails even when figures follow} -body {
        readings "Error: unknown subckt: x1 d1 g s 0 nfet w=1 l=0.35\n$study_good" {ron_1um_kohm}
    } -returnCodes error -result {hand: ngspice reported an error: Error: unknown subckt: x1 d1 g s 0 nfet w=1 l=0.35}

    test hand-readings-8 {a failed measurement fails} -body {
        readings " meas dc ron find i(vd1) at=1 failed!\n$study_good" {ron_1um_kohm}
    } -returnCodes error -match glob -result {hand: ngspice reported an error: meas dc ron*}

    test hand-readings-9 {a repeated line fails} -body {
        readings "$study_good\nron_1um_kohm = 4.1\n" {ron_1um_kohm}
    } -returnCodes error -result {hand: 2 ron_1um_kohm lines, not one}

    # Compare within a window

    test hand-agree-1 {just inside and just past the upper end of the switch window} -body {
        list [agrees 1.0475 [expr {4.0 / 4.2}] 0.1] [agrees 1.0477 [expr {4.0 / 4.2}] 0.1]
    } -result {1 0}

    test hand-agree-2 {just inside and just past the lower end of the switch window} -body {
        list [agrees 0.8572 [expr {4.0 / 4.2}] 0.1] [agrees 0.8570 [expr {4.0 / 4.2}] 0.1]
    } -result {1 0}

    test hand-agree-3 {just inside and just past either end of the MIM window} -body {
        list [agrees 226.64 206.045 0.1] [agrees 226.66 206.045 0.1] \
            [agrees 185.45 206.045 0.1] [agrees 185.43 206.045 0.1]
    } -result {1 0 1 0}

    test hand-agree-4 {just inside and just past either end of the study window} -body {
        list [agrees 4.119 4.0 $study_tolerance] [agrees 4.121 4.0 $study_tolerance] \
            [agrees 3.881 4.0 $study_tolerance] [agrees 3.879 4.0 $study_tolerance]
    } -result {1 0 1 0}

    test hand-agree-5 {a factor of 2 either way fails} -body {
        list [agrees 412.09 206.045 0.1] [agrees 103.02 206.045 0.1] \
            [agrees 1.905 0.952 0.1] [agrees 0.476 0.952 0.1]
    } -result {0 0 0 0}

    test hand-agree-6 {a nan value cannot be compared} -body {
        agrees nan 206.045 0.1
    } -returnCodes error -result {hand: cannot compare 'nan' with '206.045' within '0.1'}

    test hand-agree-7 {an empty value cannot be compared} -body {
        agrees "" 206.045 0.1
    } -returnCodes error -result {hand: cannot compare '' with '206.045' within '0.1'}

    test hand-agree-8 {a value in words cannot be compared} -body {
        agrees large 206.045 0.1
    } -returnCodes error -result {hand: cannot compare 'large' with '206.045' within '0.1'}

    test hand-agree-9 {a reference of zero cannot be compared} -body {
        agrees 1.0 0 0.1
    } -returnCodes error -result {hand: cannot compare '1.0' with '0' within '0.1'}

    # Runs that cannot give figures

    test hand-once-1 {a failed command fails again on its next use without running again} -setup {
        set calls 0
    } -body {
        set first [catch {once {incr handtest::calls; error "hand: no run"}} message]
        set second [catch {once {incr handtest::calls; error "hand: no run"}} message]
        list $first $second $message $calls
    } -result {1 1 {hand: no run} 1}

    test hand-run-1 {a missing signoff fails} -setup {
        set program [file join $scratch absent signoff]
    } -body {
        sim mim_unit tt {cpp_ff}
    } -cleanup {
        set program signoff
    } -returnCodes error -match glob -result {*did not run to its end*}

    test hand-run-2 {a signoff that crashes fails} -setup {
        set program [list sh [script crash.sh {kill -KILL $$}]]
    } -body {
        sim mim_unit tt {cpp_ff}
    } -cleanup {
        set program signoff
    } -returnCodes error -match glob -result {*did not run to its end*}

    test hand-run-3 {a run that prints no figures fails} -setup {
        set program [list sh [script quiet.sh {echo "Not a sign-off."}]]
    } -body {
        sim mim_unit tt {cpp_ff}
    } -cleanup {
        set program signoff
    } -returnCodes error -result {hand: 0 figure lines of mim_unit at tt, not one}

    test hand-run-4 {a run that exits non-zero fails even with figures} -setup {
        set program [list sh [script failing.sh {echo "mim_unit tt: cpp_ff=215.38"; exit 1}]]
    } -body {
        sim mim_unit tt {cpp_ff}
    } -cleanup {
        set program signoff
    } -returnCodes error -match glob -result {hand: signoff sim mim_unit at tt exited with status 1:*}

    test hand-run-5 {an unknown bench fails} -body {
        sim nobench tt {cpp_ff}
    } -returnCodes error -match glob -result {hand: signoff sim nobench at tt exited with status 2:*there is no bench nobench*}

    test hand-run-6 {a study without its deck fails} -setup {
        set runner [file join $scratch lone run.sh]
        file mkdir [file dirname $runner]
        file copy [file join $root studies run.sh] $runner
    } -body {
        study tt 27
    } -cleanup {
        set runner [file join $root studies run.sh]
    } -returnCodes error -match glob -result {hand: the study at tt exited with status 1:*}

    # MIM unit against the kit model

    test hand-mim-1 {model capacitance of a 10 um by 10 um unit} -body {
        set model [mim $mim_side $mim_side]
        say [format "model %.3f fF, area term %.3f fF, perimeter term %.3f fF" \
            [dict get $model total_ff] [dict get $model area_ff] [dict get $model perimeter_ff]]
        dict map {key value} $model {format %.3f $value}
    } -result {area_ff 200.000 perimeter_ff 6.045 total_ff 206.045}

    test hand-mim-2 {the extracted unit's plate capacitance at tt lies within 10 % of the model} -body {
        set model [dict get [mim $mim_side $mim_side] total_ff]
        set cpp [dict get [once {handtest::sim mim_unit tt {cpp_ff}}] cpp_ff]
        say [format "mim_unit cpp_ff at tt %.2f fF against %.2f fF from the model, %+.1f %%" \
            $cpp $model [expr {100 * ($cpp / $model - 1)}]]
        agrees $cpp $model $tolerance
    } -result 1

    # Switch on-resistance against the study

    test hand-ron-1 {switch_n at tt lies within 10 % of the study figure scaled to 4.2 um} -body {
        set reference [expr {[lindex [dict get $study tt] 1] / $switch_width}]
        set ron [dict get [once {handtest::sim switch_n tt {ron_kohm}}] ron_kohm]
        say [format "switch_n ron_kohm at tt %.4f kohm against %.4f kohm from the study, %+.1f %%" \
            $ron $reference [expr {100 * ($ron / $reference - 1)}]]
        agrees $ron $reference $tolerance
    } -result 1

    test hand-study-1 {the study figure still holds within 3 % at each of its corners} -body {
        set results {}
        dict for {corner point} $study {
            lassign $point temperature reference
            set value [dict get [once [list handtest::study $corner $temperature]] ron_1um_kohm]
            say [format "%s %s C: %.4f kohm against %.1f kohm in the study, %+.1f %%" \
                $corner $temperature $value $reference [expr {100 * ($value / $reference - 1)}]]
            lappend results $corner [agrees $value $reference $study_tolerance]
        }
        set results
    } -result {tt 1 ss 1 ff 1}

    # The extracted cell carries capacitance only, so at DC it equals its ten
    # fingers, and what sets it apart from the scaled study figure is their
    # narrow width.
    test hand-study-2 {switch_n at tt lies within 2 % of ten 0.42 um fingers} -body {
        set fingers [dict get [once {handtest::study tt 27}] ron_fingers_kohm]
        set ron [dict get [once {handtest::sim switch_n tt {ron_kohm}}] ron_kohm]
        say [format "switch_n ron_kohm at tt %.4f kohm against %.4f kohm for ten fingers alone" $ron $fingers]
        agrees $ron $fingers 0.02
    } -result 1

    # Keep the copies and logs only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "hand runs kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$handtest::failures > 0}]
}
