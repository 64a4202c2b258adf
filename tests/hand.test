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

    # Signoff corners of the leaf library, each with its kit corner and temperature in C
    variable corners {tt {tt 27} ss_cold {ss -40} ff_hot {ff 85} sf_hot {sf 85} fs_hot {fs 85}}

    # Boltzmann constant over the electron charge, in V/K
    variable boltzmann 8.617333e-5

    # Windows of the pair's gm/Id against 1/(n UT) and against the model's own gm/Id
    variable slope_tolerance 0.3
    variable model_tolerance 0.03

    # nfet_01v8 mirror of one W 2 um, L 8 um finger a side: sigma/mean of its ratio at 16 um2
    # Quoted from the yampa-cells architecture, section "Analog leaves: current mirror and differential pair".
    variable spread_study {16 0.031}
    variable mirror_area 64
    variable spread_factor 1.6

    # Clock-loss detector, checked at fs_hot with VBB at 1.1 V
    variable detector_supply 1.1
    variable detector_phase_ns 5000
    variable dead_ns 20

    # Gates on a timer node, each {toxe in m, W in um, L in um}: the pfet_01v8
    # capacitor and the NOR's pfet_01v8 and nfet_01v8 inputs
    # toxe from the kit's continuous/models_fet.spice, bins pshort_model.28,
    # pshort_model.46 and nshort_model.46.
    variable timer_gates {{4.23e-9 1 2} {4.23e-9 0.42 0.25} {4.148e-9 0.42 0.25}}
    variable oxide_permittivity [expr {3.9 * 8.854e-12}]

    # Release: the dead time and three stages (reset, NOR pull-up, inverter
    # pull-down) of at most 10 ns each, the slowest rising stage of the
    # non-overlap generator at ss_cold in doc/leaves.rst
    variable release_stages 3
    variable stage_ns 10

    # COUT and CFLY, 90 mim_units at 215.4 fF (doc/leaves.rst), and S1's two fingers
    variable cvout_ff [expr {90 * 215.4}]
    variable s1_fingers 2

    variable fire_tolerance 0.25
    variable supply_tolerance 0.15
    variable rise_tolerance 0.1
    variable quiet_share 0.01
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

# Check that a value lies within a factor of its reference, either way
proc handtest::within {value reference factor} {
    foreach number [list $value $reference $factor] {
        if {![support::number $number]} {
            error "hand: cannot compare '$value' with '$reference' within a factor of '$factor'"
        }
    }
    if {$value <= 0 || $reference <= 0 || $factor <= 1} {
        error "hand: cannot compare '$value' with '$reference' within a factor of '$factor'"
    }
    set ratio [expr {$value / $reference}]
    return [expr {$ratio >= 1.0 / $factor && $ratio <= $factor}]
}

# Check that a value lies above a lower bound and at or below an upper one
proc handtest::between {value low high} {
    foreach number [list $value $low $high] {
        if {![support::number $number]} {
            error "hand: cannot place '$value' between '$low' and '$high'"
        }
    }
    if {$high <= $low} {
        error "hand: cannot place '$value' between '$low' and '$high'"
    }
    return [expr {$value > $low && $value <= $high}]
}

# Work out a timer node's gate capacitance in fF, Cox W L summed over its gates
proc handtest::timer {} {
    variable timer_gates
    variable oxide_permittivity
    set total 0.0
    foreach gate $timer_gates {
        lassign $gate toxe width length
        set total [expr {$total + 1e3 * $oxide_permittivity / $toxe * $width * $length}]
    }
    return $total
}

# Read one row's figure from what signoff sim printed
# signoff prints it as "row mirror_n_mismatch, met: 0.0200 (at most 0.04) at tt, sigma/mean of 16 samples".
proc handtest::row {text name} {
    set lines [regexp -all -inline -line "^row $name, .*\$" $text]
    if {[llength $lines] != 1} {
        error "hand: [llength $lines] lines of row $name, not one"
    }
    if {![regexp "^row $name, (met|unmet): (\\S+) " [lindex $lines 0] -> unused value] || ![support::number $value]} {
        error "hand: unread row $name: [lindex $lines 0]"
    }
    return $value
}

# Give the thermal voltage at a temperature in C
proc handtest::thermal {celsius} {
    variable boltzmann
    return [expr {$boltzmann * ($celsius + 273.15)}]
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

# Run one bench at every corner and over its samples in the copy, giving what it printed
proc handtest::sim_all {bench} {
    variable program
    variable config
    set folder [handtest::project]
    handtest::say "running signoff sim $bench"
    lassign [support::run $folder {*}$program sim $config $bench] status output
    if {$status != 0} {
        error "hand: signoff sim $bench exited with status $status: [string range $output end-1500 end]"
    }
    return $output
}

# Run one bench at one corner in the copy and read its figures, at the corner's VBB unless given
# signoff names such a run "fs_hot vdd=1.1" on its figure line. The rows' mismatch
# samples are left out, because a sample's miss would fail the run that gives the reading.
proc handtest::sim {bench corner names {supply ""}} {
    variable program
    variable config
    set folder [handtest::project]
    set options [list --corner $corner --samples 0]
    set point $corner
    if {$supply ne ""} {
        lappend options --at vdd=$supply
        set point "$corner vdd=$supply"
    }
    handtest::say "running signoff sim $bench at $point"
    lassign [support::run $folder {*}$program sim $config $bench {*}$options] status output
    if {$status != 0} {
        error "hand: signoff sim $bench at $point exited with status $status: [string range $output end-1500 end]"
    }
    return [handtest::figures $output $bench $point $names]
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

# Run a study deck at one corner and temperature, the on-resistance study unless named
proc handtest::study {corner temperature {deck switch_n_ron.sp} {names {ron_1um_kohm ron_fingers_kohm}}} {
    variable runner
    variable scratch
    set ::env(OMP_NUM_THREADS) 1
    handtest::say "running studies/run.sh $deck $corner $temperature"
    lassign [support::run $scratch sh $runner $deck $corner $temperature] status output
    if {$status != 0} {
        error "hand: the study at $corner exited with status $status: [string range $output end-1500 end]"
    }
    return [handtest::readings $output $names]
}

# Run the pair slope study at one signoff corner
proc handtest::slope {corner} {
    variable corners
    lassign [dict get $corners $corner] process temperature
    return [handtest::study $process $temperature pair_slope.sp \
        {n_slope_n gm_over_id_model_n n_slope_p gm_over_id_model_p}]
}

# Run the detector bench at fs_hot and VBB 1.1 V
proc handtest::detector {} {
    variable detector_supply
    return [handtest::sim detector fs_hot \
        {quiet_v fire_us fire_high_us fire_low_us release_ns iin_na iin_1mhz_na s1_leak_na rise_mv} $detector_supply]
}

# Run the timer study at fs 85 C, whose deck holds VBB at 1.1 V
proc handtest::timer_study {} {
    return [handtest::study fs 85 detector_timer.sp {trip_v leak_na leak_mid_na}]
}

# Run the switch_p bench at fs_hot and VBB 1.1 V for one finger's off leakage
proc handtest::switch_leak {} {
    variable detector_supply
    return [dict get [handtest::sim switch_p fs_hot {leak_na} $detector_supply] leak_na]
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

    foreach name {good study_good model cpp reference ron fingers results corner point temperature value calls first second message
                  run charging capacitance hand reading iin iin_fast leak s1 peak quiet release low high} {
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

    # Pair gm/Id against 1/(n UT), with n = 1 + gmbs/gm from the model at the bench's bias

    test hand-within-1 {just inside and just past either end of the spread window} -body {
        list [within 2.4799 1.55 $spread_factor] [within 2.4801 1.55 $spread_factor] \
            [within 0.96876 1.55 $spread_factor] [within 0.96874 1.55 $spread_factor]
    } -result {1 0 1 0}

    test hand-within-2 {a factor of 2 either way fails the spread window} -body {
        list [within 3.1 1.55 $spread_factor] [within 0.775 1.55 $spread_factor]
    } -result {0 0}

    test hand-within-3 {a garbled or zero value cannot be compared} -body {
        list [catch {within nan 1.55 1.6}] [catch {within 0 1.55 1.6}] [catch {within 1.5 1.55 1.0}]
    } -result {1 1 1}

    test hand-slope-window-1 {just inside and just past either end of the slope window} -body {
        list [agrees 38.99 30.0 $slope_tolerance] [agrees 39.01 30.0 $slope_tolerance] \
            [agrees 21.01 30.0 $slope_tolerance] [agrees 20.99 30.0 $slope_tolerance]
    } -result {1 0 1 0}

    test hand-slope-window-2 {a factor of 2 either way fails the slope window} -body {
        list [agrees 60.0 30.0 $slope_tolerance] [agrees 15.0 30.0 $slope_tolerance]
    } -result {0 0}

    test hand-row-1 {a row's figure among other lines} -body {
        row "mirror_n tt: ratio=0.989\nrow mirror_n_mismatch, met: 0.02005916 (at most 0.04) at tt, sigma/mean of 16 samples\n" mirror_n_mismatch
    } -result 0.02005916

    test hand-row-2 {a missing, repeated or garbled row fails} -body {
        set line "row mirror_n_mismatch, met: 0.02 (at most 0.04) at tt\n"
        list [catch {row "mirror_n tt: ratio=0.989\n" mirror_n_mismatch} first] $first \
            [catch {row "$line$line" mirror_n_mismatch} second] $second \
            [catch {row "row mirror_n_mismatch, not measured: 16 of 16 runs gave no value\n" mirror_n_mismatch} third] $third
    } -result {1 {hand: 0 lines of row mirror_n_mismatch, not one} 1 {hand: 2 lines of row mirror_n_mismatch, not one} 1 {hand: unread row mirror_n_mismatch: row mirror_n_mismatch, not measured: 16 of 16 runs gave no value}}

    foreach {kind device} {n nfet_01v8 p pfet_01v8_lvt} {
        test hand-slope-$kind-1 "pair_$kind gm/Id lies within 30 % of 1/(n UT) at every corner" -body {
            set results {}
            set output [once [list handtest::sim_all pair_$kind]]
            dict for {corner point} $corners {
                set reading [dict get [figures $output pair_$kind $corner {gm_over_id}] gm_over_id]
                set slope [dict get [once [list handtest::slope $corner]] n_slope_$kind]
                set hand [expr {1.0 / ($slope * [thermal [lindex $point 1]])}]
                say [format "pair_$kind %s: gm/Id %.2f 1/V against 1/(n UT) %.2f 1/V with n %.3f, %+.1f %%" \
                    $corner $reading $hand $slope [expr {100 * ($reading / $hand - 1)}]]
                lappend results $corner [agrees $reading $hand $slope_tolerance]
            }
            set results
        } -result {tt 1 ss_cold 1 ff_hot 1 sf_hot 1 fs_hot 1}

        test hand-slope-$kind-2 "pair_$kind gm/Id lies within 3 % of the model's own gm/Id at every corner" -body {
            set results {}
            set output [once [list handtest::sim_all pair_$kind]]
            foreach corner [dict keys $corners] {
                set reading [dict get [figures $output pair_$kind $corner {gm_over_id}] gm_over_id]
                set model [dict get [once [list handtest::slope $corner]] gm_over_id_model_$kind]
                say [format "pair_$kind %s: gm/Id %.3f 1/V from the step against %.3f 1/V at the operating point" \
                    $corner $reading $model]
                lappend results $corner [agrees $reading $model $model_tolerance]
            }
            set results
        } -result {tt 1 ss_cold 1 ff_hot 1 sf_hot 1 fs_hot 1}
    }

    # Mirror spread against the area law, sigma in proportion to 1/sqrt(W L)

    test hand-spread-1 {mirror_n spread lies within a factor of 1.6 of the area law from the study's 16 um2 figure} -body {
        lassign $spread_study area spread
        set hand [expr {$spread * sqrt($area / double($mirror_area))}]
        set reading [row [once {handtest::sim_all mirror_n}] mirror_n_mismatch]
        say [format "mirror_n sigma/mean %.4f over 16 samples against %.4f from the area law at %g um2 a side" \
            $reading $hand $mirror_area]
        within $reading $hand $spread_factor
    } -result 1

    # Clock-loss detector windows

    test hand-timer-1 {gate capacitance of a timer node} -body {
        set capacitance [timer]
        say [format "timer gates %.2f fF, of which the capacitor gives %.2f fF" $capacitance \
            [expr {1e3 * $oxide_permittivity / 4.23e-9 * 2}]]
        format %.2f $capacitance
    } -result 18.06

    test hand-fire-window-1 {just inside and just past either end of the fire window} -body {
        list [agrees 21.249 17.0 $fire_tolerance] [agrees 21.251 17.0 $fire_tolerance] \
            [agrees 12.751 17.0 $fire_tolerance] [agrees 12.749 17.0 $fire_tolerance]
    } -result {1 0 1 0}

    test hand-fire-window-2 {a factor of 2 either way fails the fire window} -body {
        list [agrees 34.0 17.0 $fire_tolerance] [agrees 8.5 17.0 $fire_tolerance]
    } -result {0 0}

    test hand-supply-window-1 {just inside and just past either end of the supply window} -body {
        list [agrees 1.4800 1.287 $supply_tolerance] [agrees 1.4802 1.287 $supply_tolerance] \
            [agrees 1.0940 1.287 $supply_tolerance] [agrees 1.0938 1.287 $supply_tolerance]
    } -result {1 0 1 0}

    test hand-supply-window-2 {a factor of 2 either way fails the supply window} -body {
        list [agrees 2.574 1.287 $supply_tolerance] [agrees 0.6435 1.287 $supply_tolerance]
    } -result {0 0}

    test hand-rise-window-1 {just inside and just past either end of the rise window} -body {
        list [agrees 115.49 105.0 $rise_tolerance] [agrees 115.51 105.0 $rise_tolerance] \
            [agrees 94.51 105.0 $rise_tolerance] [agrees 94.49 105.0 $rise_tolerance]
    } -result {1 0 1 0}

    test hand-rise-window-2 {a factor of 2 either way fails the rise window} -body {
        list [agrees 210.0 105.0 $rise_tolerance] [agrees 52.5 105.0 $rise_tolerance]
    } -result {0 0}

    test hand-release-window-1 {just past the dead time, at the bound and just past it} -body {
        set high [expr {$dead_ns + $release_stages * $stage_ns}]
        list [between 20.01 $dead_ns $high] [between 20.0 $dead_ns $high] \
            [between 50.0 $dead_ns $high] [between 50.01 $dead_ns $high]
    } -result {1 0 1 0}

    test hand-release-window-2 {a release timed from P2's edge or to STOP's rise fails} -body {
        set high [expr {$dead_ns + $release_stages * $stage_ns}]
        list [between 2.17 $dead_ns $high] [between 16564.0 $dead_ns $high]
    } -result {0 0}

    test hand-between-1 {a garbled value or an empty window cannot be placed} -body {
        list [catch {between nan 20 50}] [catch {between "" 20 50}] [catch {between 22.2 50 20}]
    } -result {1 1 1}

    test hand-quiet-window-1 {just inside and just past 1 % of VBB, and STOP read with the wrong sense} -body {
        set high [expr {$quiet_share * $detector_supply}]
        list [between 0.0109 -$high $high] [between 0.0111 -$high $high] [between 1.0999 -$high $high]
    } -result {1 0 0}

    test hand-detector-figures-1 {a figure that the detector does not print where it does not fire fails} -body {
        list [catch {figures "detector sf_hot vdd=1.1: fire_high=none, quiet_v=0.00012597\n" detector "sf_hot vdd=1.1" {quiet_v}} first] $first \
            [catch {figures "detector fs_hot vdd=1.1: quiet_v=0.00016072\n" detector "fs_hot vdd=1.1" {fire_us}} second] $second
    } -result {1 {hand: unread figure 'fire_high=none' of detector at sf_hot vdd=1.1} 1 {hand: detector printed no fire_us at fs_hot vdd=1.1}}

    test hand-detector-figures-2 {a figure line of another supply does not stand in} -body {
        figures "detector fs_hot vdd=1.0: fire_us=14.546\n" detector "fs_hot vdd=1.1" {fire_us}
    } -returnCodes error -result {hand: 0 figure lines of detector at fs_hot vdd=1.1, not one}

    test hand-timer-study-1 {a study whose trip voltage was not found fails} -body {
        readings " meas dc trip_v when v(stop)=0.55 rise=1 failed!\ntrip_v = \nleak_na = 0.643\n" {trip_v leak_na}
    } -returnCodes error -match glob -result {hand: ngspice reported an error: meas dc trip_v*}

    # Clock-loss detector against hand figures, at fs_hot and VBB 1.1 V
    # The kit's MOS capacitor holds less than Cox W L over the timer's ramp, and
    # the extracted wiring on the timer node adds about 6 fF, so the two partly
    # cancel on the layout.
    test hand-detector-fire-1 {fire_us lies within 25 % of C V / I from the timer's gates, the trip voltage and the charging leakage} -body {
        set charging [once handtest::timer_study]
        set capacitance [timer]
        set hand [expr {$capacitance * [dict get $charging trip_v] / [dict get $charging leak_mid_na]}]
        set run [once handtest::detector]
        set reading [dict get $run fire_us]
        say [format "detector fire_us %.2f us (high %.2f, low %.2f) against %.2f fF x %.4f V / %.4f nA = %.2f us, %+.1f %%" \
            $reading [dict get $run fire_high_us] [dict get $run fire_low_us] $capacitance \
            [dict get $charging trip_v] [dict get $charging leak_mid_na] $hand [expr {100 * ($reading / $hand - 1)}]]
        agrees $reading $hand $fire_tolerance
    } -result 1

    test hand-detector-supply-1 {iin_na and iin_1mhz_na lie within 15 % of twice the charging leakage} -body {
        set hand [expr {2 * [dict get [once handtest::timer_study] leak_na]}]
        set run [once handtest::detector]
        set iin [dict get $run iin_na]
        set iin_fast [dict get $run iin_1mhz_na]
        say [format "detector iin_na %.4f nA and iin_1mhz_na %.4f nA against two timers at %.4f nA, %+.1f %% and %+.1f %%" \
            $iin $iin_fast $hand [expr {100 * ($iin / $hand - 1)}] [expr {100 * ($iin_fast / $hand - 1)}]]
        list [agrees $iin $hand $supply_tolerance] [agrees $iin_fast $hand $supply_tolerance]
    } -result {1 1}

    test hand-detector-s1-1 {s1_leak_na lies within 10 % of two switch_p fingers' off leakage} -body {
        set leak [once handtest::switch_leak]
        set s1 [dict get [once handtest::detector] s1_leak_na]
        say [format "detector s1_leak_na %.3f nA against %d x %.3f nA from the switch_p bench" $s1 $s1_fingers $leak]
        agrees $s1 [expr {$s1_fingers * $leak}] $rise_tolerance
    } -result 1

    test hand-detector-rise-1 {rise_mv lies within 10 % of S1's leakage times fire_us over COUT and CFLY} -body {
        set leak [once handtest::switch_leak]
        set run [once handtest::detector]
        set hand [expr {1e3 * $s1_fingers * $leak * [dict get $run fire_us] / $cvout_ff}]
        set reading [dict get $run rise_mv]
        say [format "detector rise_mv %.2f mV against %d x %.3f nA x %.2f us / %.1f fF = %.2f mV" \
            $reading $s1_fingers $leak [dict get $run fire_us] $cvout_ff $hand]
        agrees $reading $hand $rise_tolerance
    } -result 1

    test hand-detector-release-1 {release_ns lies after the dead time and within three gate delays of it} -body {
        set release [dict get [once handtest::detector] release_ns]
        set high [expr {$dead_ns + $release_stages * $stage_ns}]
        say [format "detector release_ns %.2f ns against %g ns to %g ns" $release $dead_ns $high]
        between $release $dead_ns $high
    } -result 1

    test hand-detector-quiet-1 {the timer's peak at 100 kHz stays under half the trip, and STOP within 1 % of VBB from VSS} -body {
        set charging [once handtest::timer_study]
        set peak [expr {[dict get $charging leak_na] * ($detector_phase_ns - $dead_ns) / 1e3 / [timer]}]
        set quiet [dict get [once handtest::detector] quiet_v]
        set high [expr {$quiet_share * $detector_supply}]
        say [format "timer peak %.3f V against a trip of %.3f V, detector quiet_v %.5f V" $peak [dict get $charging trip_v] $quiet]
        list [expr {$peak < [dict get $charging trip_v] / 2}] [between $quiet -$high $high]
    } -result {1 1}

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
