# Datasheet sweeps
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root doc sweeps.tcl]

namespace eval sweepstest {
    variable cases [file join $support::root tests cases sweeps]
    variable scratch [exec mktemp -d -t sweeps_test.XXXXXX]
    variable names {vout_v pvbb_w pclk_w vboost_v}
    variable tolerance 1e-9
}

proc sweepstest::say {text} {
    puts "    sweeps: $text"
    flush stdout
}

proc sweepstest::agrees {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance * max(abs($reference), 1e-30)}]
}

# Read a fixture
proc sweepstest::fixture {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Lay out an empty kit under a scratch PDK_ROOT
proc sweepstest::kit {} {
    variable scratch
    set base [file join $scratch pdk sky130A libs.tech combined]
    foreach folder {continuous corners corners/tt corners/ss corners/ff rescap} {
        file mkdir [file join $base $folder]
    }
    set names {}
    foreach process {tt ss ff} {
        lappend names continuous/parameters_fet_$process corners/$process corners/$process/specialized_cells
    }
    foreach name {res_nom cap_nom res_low cap_low} {
        lappend names continuous/parameters_$name
    }
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend names continuous/models_$name
    }
    foreach name {res_typical__cap_typical res_low__cap_low} {
        lappend names rescap/$name rescap/${name}__lin
    }
    foreach name $names {
        close [open [file join $base $name.spice] w]
    }
    return [file join $scratch pdk]
}

# Run a script with PDK_ROOT pointing at a kit
proc sweepstest::with_kit {root script} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $root
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

namespace eval sweepstest {

    foreach name {figures rows samples load points deck text kit line} {
        variable $name
    }

    # Log figures

    test sweeps-log-1 {a loaded run's four figures are read} -body {
        set figures [sweeps::figures [fixture loaded.out] $names]
        say "read $figures"
        dict values $figures
    } -result {0.487358 1.57839e-7 6.80843e-10 1.3849}

    test sweeps-log-2 {a failed measurement fails the run} -body {
        sweeps::figures [fixture failed.out] $names
    } -returnCodes error -result {sweeps: ngspice reported an error: meas tran vboost_avg avg v(xdut.vboost) from=0.000402 to=0.000502 failed!}

    test sweeps-log-3 {an error line fails the run} -body {
        sweeps::figures [fixture timestep.out] $names
    } -returnCodes error -match glob -result {sweeps: ngspice reported an error: Error: timestep too small*}

    test sweeps-log-4 {a figure that was not printed fails} -body {
        sweeps::figures [fixture missing.out] $names
    } -returnCodes error -result {sweeps: the log has no pvbb_w}

    test sweeps-log-5 {a garbled figure fails} -body {
        sweeps::figures [fixture garbled.out] $names
    } -returnCodes error -result {sweeps: pclk_w is not a plain finite number: '6.8O843E-10'}

    test sweeps-log-6 {an empty figure fails rather than reading as zero} -body {
        sweeps::figures [fixture empty.out] $names
    } -returnCodes error -result {sweeps: vboost_v is not a plain finite number: ''}

    foreach {text index} {nan 1 inf 2 1e999 3 {$&vout_avg} 4} {
        test sweeps-log-garbled-$index "a VOUT of '$text' fails" -body {
            sweeps::figures "vout_v = $text\n" vout_v
        } -returnCodes error -result "sweeps: vout_v is not a plain finite number: '$text'"
    }

    # Crossing of the limit
    #   Between 2 uA at 0.4762 V and 4 uA at 0.455 V:
    #   2 + (0.4762 - 0.46) / (0.4762 - 0.455) * 2 = 2 + 0.0162 / 0.0212 * 2 = 3.528302 uA

    test sweeps-cross-1 {hand point between two loads} -body {
        set load [sweeps::crossing {{0 0.4989} {1e-6 0.4875} {2e-6 0.4762} {4e-6 0.455}} 0.46]
        say [format "limit load %.6f uA against 3.528302 by hand" [expr {$load / 1e-6}]]
        agrees $load 3.528302e-6 1e-6
    } -result 1

    test sweeps-cross-2 {the points in falling order give the same load} -body {
        set load [sweeps::crossing {{4e-6 0.455} {2e-6 0.4762} {1e-6 0.4875} {0 0.4989}} 0.46]
        agrees $load 3.528302e-6 1e-6
    } -result 1

    test sweeps-cross-3 {shuffled points give the same load} -body {
        set load [sweeps::crossing {{2e-6 0.4762} {0 0.4989} {4e-6 0.455} {1e-6 0.4875}} 0.46]
        agrees $load 3.528302e-6 1e-6
    } -result 1

    # A VOUT that recovers after a first dip is still taken at the first crossing
    #   0 + (0.50 - 0.46) / (0.50 - 0.45) * 1 = 0.8
    foreach {order points} {
        rising {{0 0.50} {1 0.45} {2 0.47} {3 0.44}}
        falling {{3 0.44} {2 0.47} {1 0.45} {0 0.50}}
    } index {4 5} {
        test sweeps-cross-$index "the first of two crossings is taken, points $order" -body {
            set load [sweeps::crossing $points 0.46]
            say "first crossing at $load"
            agrees $load 0.8 $tolerance
        } -result 1
    }

    test sweeps-cross-6 {a point exactly at the limit is the load} -body {
        sweeps::crossing {{0 0.5} {1e-6 0.46} {2e-6 0.44}} 0.46
    } -result 1e-6

    test sweeps-cross-7 {a sweep that never reaches the limit fails} -body {
        sweeps::crossing {{0 0.4989} {1e-6 0.4875} {2e-6 0.4762}} 0.46
    } -returnCodes error -result {sweeps: VOUT never falls to 0.46 V, and is 0.4762 V at the heaviest load 2e-06 A}

    test sweeps-cross-8 {a sweep that starts below the limit fails} -body {
        sweeps::crossing {{0 0.45} {1e-6 0.44}} 0.46
    } -returnCodes error -result {sweeps: VOUT is 0.45 V at the lightest load 0 A, already at or below 0.46 V}

    test sweeps-cross-9 {a single point fails} -body {
        sweeps::crossing {{0 0.4989}} 0.46
    } -returnCodes error -result {sweeps: a crossing needs at least two points}

    test sweeps-cross-10 {a load given twice fails} -body {
        sweeps::crossing {{0 0.4989} {1e-6 0.47} {1e-6 0.45}} 0.46
    } -returnCodes error -result {sweeps: the load 1e-06 A appears twice}

    foreach {points message} {
        {{0 0.4989} {1e-6 abc}} {sweeps: vout is not a plain finite number: 'abc'}
        {{0 0.4989} {1u 0.45}} {sweeps: load is not a plain finite number: '1u'}
        {{0 0.4989} {1e-6 nan}} {sweeps: vout is not a plain finite number: 'nan'}
        {{0 0.4989} {1e-6 0.45 0.44}} {sweeps: a point is a load and a VOUT, not {1e-6 0.45 0.44}}
        {{0 0.4989} {}} {sweeps: a point is a load and a VOUT, not {}}
    } index {1 2 3 4 5} {
        test sweeps-cross-garbled-$index "garbled points {$points} fail" -body {
            sweeps::crossing $points 0.46
        } -returnCodes error -result $message
    }

    # Efficiency and output resistance
    #   100 * 0.5 V * 1 uA / (0.9 uW + 0.1 uW) = 50 %
    #   (0.5 - 0.48) / 200 nA = 100 kohm

    test sweeps-power-1 {efficiency at a hand point} -body {
        agrees [sweeps::efficiency 0.5 1e-6 0.9e-6 0.1e-6] 50.0 $tolerance
    } -result 1

    test sweeps-power-2 {no input power fails} -body {
        sweeps::efficiency 0.5 1e-6 0 0
    } -returnCodes error -result {sweeps: the input power is 0 W, not above zero}

    test sweeps-power-3 {output resistance at a hand point} -body {
        agrees [sweeps::resistance 0.5 0.48 200e-9] 100e3 $tolerance
    } -result 1

    test sweeps-power-4 {an output resistance at no load fails} -body {
        sweeps::resistance 0.5 0.4989 0
    } -returnCodes error -result {sweeps: an output resistance needs a load above zero, not 0}

    # Waveforms
    #   2 us lies halfway between 1 us and 3 us: 0.2 V and 0.7 V
    #   3 us falls on the breakpoint, where the first of the two rows is taken: 0.3 V and 0.9 V
    #   5 us lies halfway between 3 us and 7 us: 0.41 V and 1.11 V

    test sweeps-wave-1 {a waveform is read and sampled at hand points} -body {
        set rows [sweeps::waveform [fixture wave.txt] {v(vout) v(xdut.vboost)}]
        set samples [sweeps::resample $rows {0 2e-6 3e-6 5e-6 7e-6}]
        say "samples $samples"
        lmap sample $samples {lmap value $sample {format %.6g $value}}
    } -result {{0 0 0} {2e-06 0.2 0.7} {3e-06 0.3 0.9} {5e-06 0.41 1.11} {7e-06 0.51 1.31}}

    test sweeps-wave-2 {a sample time past the waveform fails} -body {
        sweeps::resample [sweeps::waveform [fixture wave.txt] {v(vout) v(xdut.vboost)}] {1e-6 8e-6}
    } -returnCodes error -result {sweeps: time 8e-06 s lies outside the waveform (0 to 7e-06 s)}

    test sweeps-wave-9 {a time a hair past the end is taken at the end} -body {
        set rows [sweeps::waveform [fixture wave.txt] {v(vout) v(xdut.vboost)}]
        set samples [sweeps::resample $rows [list 0 [expr {7e-6 * (1 + 1e-12)}]]]
        say "last sample [lindex $samples end]"
        lmap value [lindex $samples end] {format %.6g $value}
    } -result {7e-06 0.51 1.31}

    test sweeps-wave-3 {sample times that fall fail} -body {
        sweeps::resample [sweeps::waveform [fixture wave.txt] {v(vout) v(xdut.vboost)}] {2e-6 1e-6}
    } -returnCodes error -result {sweeps: sample times must rise, and 1e-06 s follows 2e-06 s}

    foreach {name message} {
        wave_short.txt {sweeps: waveform line 4 has 2 values, not 3}
        wave_back.txt {sweeps: waveform time runs back at line 5}
        wave_columns.txt {sweeps: the waveform has columns {time v(vout) v(xdut.vbb)}, not {time v(vout) v(xdut.vboost)}}
        wave_nan.txt {sweeps: waveform line 3 is not a plain finite number: 'nan'}
    } index {4 5 6 7} {
        test sweeps-wave-$index "$name fails" -body {
            sweeps::waveform [fixture $name] {v(vout) v(xdut.vboost)}
        } -returnCodes error -result $message
    }

    test sweeps-wave-8 {a header without rows fails} -body {
        sweeps::waveform " time v(vout) v(xdut.vboost)\n" {v(vout) v(xdut.vboost)}
    } -returnCodes error -result {sweeps: the waveform has fewer than two rows}

    # Extremes of a waveform
    #   VOUT runs 0, 0.1, 0.3, 0.31, 0.51 and VBOOST 0, 0.5, 0.9, 0.91, 1.31

    test sweeps-extremes-1 {the extremes of both columns and their times} -body {
        set rows [sweeps::waveform [fixture wave.txt] {v(vout) v(xdut.vboost)}]
        list [sweeps::extremes $rows 1] [sweeps::extremes $rows 2]
    } -result {{min 0.0 min_time 0.0 max 0.51 max_time 7e-6} {min 0.0 min_time 0.0 max 1.31 max_time 7e-6}}

    test sweeps-extremes-2 {the first time of a repeated extreme is given} -body {
        sweeps::extremes {{0 0.2} {1 -0.1} {2 0.5} {3 -0.1} {4 0.5}} 1
    } -result {min -0.1 min_time 1 max 0.5 max_time 2}

    test sweeps-extremes-3 {a missing column fails} -body {
        sweeps::extremes {{0 0.2} {1 -0.1}} 2
    } -returnCodes error -result {sweeps: a row has no column 2}

    test sweeps-extremes-4 {no rows fail} -body {
        sweeps::extremes {} 1
    } -returnCodes error -result {sweeps: no rows to search}

    # Tables

    test sweeps-csv-1 {a table names its generator and commit first} -body {
        set path [file join $scratch table.csv]
        sweeps::write_csv $path 0123456789ab {iload_ua vout_v} {{0 0.4989} {0.2 0.487358}}
        set channel [open $path]
        set text [read $channel]
        close $channel
        set text
    } -result "# generated by doc/sweeps.tcl at commit 0123456789ab\niload_ua,vout_v\n0,0.4989\n0.2,0.487358\n"

    test sweeps-csv-2 {a plain name is written as it is} -body {
        set path [file join $scratch names.csv]
        sweeps::write_csv $path 0123456789ab {corner vout_v} {{ss_cold 0.4657} {ff_hot 0.46260}}
        set channel [open $path]
        set text [read $channel]
        close $channel
        lrange [split $text \n] 2 3
    } -result {ss_cold,0.4657 ff_hot,0.4626}

    test sweeps-csv-3 {a value with a comma fails} -body {
        sweeps::write_csv [file join $scratch comma.csv] 0123456789ab {corner vout_v} {{ss,cold 0.4657}}
    } -returnCodes error -match glob -result {sweeps: 'ss,cold' in a row of * is neither a number nor a plain name}

    test sweeps-csv-4 {a short row fails} -body {
        sweeps::write_csv [file join $scratch short.csv] 0123456789ab {iload_ua vout_v} {{0 0.4989} {0.2}}
    } -returnCodes error -match glob -result {sweeps: a row of * has 1 values, not 2}

    # Decks

    test sweeps-header-1 {tt reads the typical files at 27 C} -body {
        set kit [kit]
        set text [with_kit $kit {sweeps::header tt}]
        list [regexp {parameters_fet_tt\.spice} $text] [regexp {rescap/res_typical__cap_typical__lin\.spice} $text] \
            [regexp {(?n)^\.temp 27$} $text] [regexp {(?n)^\.param vdd=1\.0$} $text]
    } -result {1 1 1 1}

    test sweeps-header-2 {ff_hot reads ff with low resistors and capacitors at 85 C} -body {
        set kit [kit]
        set text [with_kit $kit {sweeps::header ff_hot}]
        list [regexp {corners/ff/specialized_cells\.spice} $text] [regexp {parameters_res_low\.spice} $text] \
            [regexp {rescap/res_low__cap_low\.spice} $text] [regexp {(?n)^\.temp 85$} $text]
    } -result {1 1 1 1}

    test sweeps-header-3 {a kit without a corner's file fails} -body {
        set kit [kit]
        file delete [file join $kit sky130A libs.tech combined corners ss specialized_cells.spice]
        with_kit $kit {sweeps::header ss_cold}
    } -returnCodes error -result {corner: the kit has no corners/ss/specialized_cells.spice}

    test sweeps-header-4 {an unknown corner fails} -body {
        sweeps::header sf_hot
    } -returnCodes error -result {sweeps: unknown corner sf_hot}

    test sweeps-deck-1 {the cold deck keeps the loaded bench's window at 100 kHz} -body {
        set deck [with_kit [kit] {sweeps::point_deck tt 100e3 200e-9}]
        list [regexp {(?n)^tran 1\.25e-07 0\.000502 0 uic$} $deck] \
            [regexp {(?n)^meas tran vout_avg avg v\(vout\) from=0\.000402 to=0\.000502$} $deck] \
            [regexp {(?n)^iload vout 0 pwl\(0 0 5\.2e-05 0 0\.000152 200e-9\)$} $deck]
    } -result {1 1 1}

    test sweeps-deck-2 {the raised deck keeps the heavy bench's timing at 1 MHz} -body {
        set deck [with_kit [kit] {sweeps::point_deck tt 1e6 2e-6}]
        list [regexp {(?n)^tran 5e-09 0\.000112 0 uic$} $deck] \
            [regexp {(?n)^bclk clk 0 v = time < 5\.2e-05 \? v\(slow\) : v\(fast\)$} $deck] \
            [regexp {(?n)^meas tran vout_avg avg v\(vout\) from=9\.2e-05 to=0\.000112$} $deck]
    } -result {1 1 1}

    test sweeps-deck-3 {a clock of 200 kHz starts cold and one above it is raised} -body {
        with_kit [kit] {
            list [regexp {started cold} [sweeps::point_deck tt 200e3 200e-9]] \
                [regexp {raised from 100 kHz} [sweeps::point_deck tt 400e3 200e-9]]
        }
    } -result {1 1}

    variable failures $::tcltest::numTests(Failed)
}

file delete -force $sweepstest::scratch
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$sweepstest::failures > 0}]
}
