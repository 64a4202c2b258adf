# Converter crossing study
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root studies crossings judge.tcl]

namespace eval crosstest {
    variable cases [file join $support::root tests cases crossings]
    variable kit [file join $cases kit]
}

proc crosstest::say {text} {
    puts "    crossings: $text"
    flush stdout
}

proc crosstest::fixture {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Judge a bench from figure lines built from names and values
proc crosstest::judge_figures {bench vbb figures} {
    set lines {}
    foreach {name value} $figures {
        lappend lines "$name = $value"
    }
    return [crossings::judge $bench $vbb [crossings::read_log [join $lines \n]]]
}

# Judge a loaded run at VBB 1.0 V that meets every limit, with some figures changed
proc crosstest::loaded {args} {
    set figures [dict merge {vout_v 0.48 efficiency_pct 50 iin_na 180 vboost_v 1.45 vboost_max_v 1.46} $args]
    return [judge_figures loaded 1.0 $figures]
}

# Judge an unloaded run at VBB 1.0 V that meets every limit, with some figures changed
proc crosstest::unloaded {args} {
    set figures [dict merge {vout_v 0.5 iin_na 120 vboost_v 1.45 vboost_max_v 1.46} $args]
    return [judge_figures unloaded 1.0 $figures]
}

# Give a case's setting as the study keeps it
proc crosstest::setting {case bench fet temp vbb res cap} {
    return [dict create case $case kind crossing bench $bench fet $fet temp_c $temp vbb_v $vbb res $res cap $cap]
}

proc crosstest::verdict {judged} {
    return [list [dict get $judged verdict] {*}[dict get $judged misses]]
}

namespace eval crosstest {

    foreach name {parsed judged figures header deck lines row} {
        variable $name
    }

    # Hand points
    #   loaded at VBB 1.1 V: 0.5115 / (1.1 / 2) = 0.5115 / 0.55 = 0.93
    #   unloaded at VBB 1.1 V: 0.5489 / 0.55 = 0.998

    test crossings-hand-1 {the loaded hand point passes with a ratio of 0.93} -body {
        set parsed [crossings::read_log [fixture loaded_hand.out]]
        set judged [crossings::judge loaded 1.1 $parsed]
        say [format "loaded at 1.1 V: ratio %.6f against 0.93 by hand, %s" [dict get $judged ratio] [dict get $judged verdict]]
        list [format %.6f [dict get $judged ratio]] {*}[verdict $judged]
    } -result {0.930000 pass}

    test crossings-hand-2 {the loaded log gives the echoed figures and skips the measure lines} -body {
        set figures [dict get [crossings::read_log [fixture loaded_hand.out]] figures]
        say "figures read: [dict keys $figures]"
        lsort [dict keys $figures]
    } -result {dead_fall_ns dead_rise_ns efficiency_pct iin_na ripple_mv vboost_max_v vboost_v vout_v}

    test crossings-hand-3 {the unloaded hand point passes with a ratio of 0.998} -body {
        set judged [crossings::judge unloaded 1.1 [crossings::read_log [fixture unloaded_hand.out]]]
        say [format "unloaded at 1.1 V: ratio %.6f against 0.998 by hand, %s" [dict get $judged ratio] [dict get $judged verdict]]
        list [format %.6f [dict get $judged ratio]] {*}[verdict $judged]
    } -result {0.998000 pass}

    test crossings-hand-4 {a row keeps the figures in the column order} -body {
        set parsed [crossings::read_log [fixture loaded_hand.out]]
        set judged [crossings::judge loaded 1.1 $parsed]
        crossings::row [setting hand loaded fs 85 1.1 nom nom] $parsed $judged
    } -result {hand crossing loaded fs 85 1.1 nom nom 0.5115 0.9300 47.30 180.2 1.6000 1.6120 12.5 5.1 4.8 pass {}}

    test crossings-hand-5 {a row without its setting fails} -body {
        set parsed [crossings::read_log [fixture loaded_hand.out]]
        crossings::row [dict remove [setting hand loaded fs 85 1.1 nom nom] kind] $parsed [crossings::judge loaded 1.1 $parsed]
    } -returnCodes error -result {crossings: the row lacks kind}

    # Ratio of a loaded run, at least 0.92

    test crossings-ratio-1 {a ratio of exactly 0.92 passes} -body {
        verdict [loaded vout_v 0.46]
    } -result pass

    test crossings-ratio-2 {a ratio just below 0.92 fails} -body {
        verdict [loaded vout_v 0.45995]
    } -result {fail {VOUT/(VBB/2) 0.9199 below 0.92}}

    test crossings-ratio-3 {a ratio just above 0.92 passes} -body {
        verdict [loaded vout_v 0.46005]
    } -result pass

    test crossings-ratio-4 {0.414 V at VBB 0.9 V sits on the limit and passes} -body {
        set judged [judge_figures loaded 0.9 {vout_v 0.414 efficiency_pct 50 iin_na 180 vboost_v 1.3 vboost_max_v 1.31}]
        say [format "ratio %.17g" [dict get $judged ratio]]
        verdict $judged
    } -result pass

    test crossings-ratio-5 {0.41395 V at VBB 0.9 V fails} -body {
        verdict [judge_figures loaded 0.9 {vout_v 0.41395 efficiency_pct 50 iin_na 180 vboost_v 1.3 vboost_max_v 1.31}]
    } -result {fail {VOUT/(VBB/2) 0.9199 below 0.92}}

    test crossings-ratio-6 {a negative VOUT fails} -body {
        verdict [loaded vout_v -0.38]
    } -result {fail {VOUT/(VBB/2) -0.7600 below 0.92}}

    # Ratio of an unloaded run, 0.98 to 1.02

    test crossings-window-1 {both ends of the window pass} -body {
        list [verdict [unloaded vout_v 0.49]] [verdict [unloaded vout_v 0.51]]
    } -result {pass pass}

    test crossings-window-2 {just below the window fails} -body {
        verdict [unloaded vout_v 0.48995]
    } -result {fail {VOUT/(VBB/2) 0.9799 outside 0.98 to 1.02}}

    test crossings-window-3 {just above the window fails} -body {
        verdict [unloaded vout_v 0.51005]
    } -result {fail {VOUT/(VBB/2) 1.0201 outside 0.98 to 1.02}}

    # Efficiency, at least 45 %

    test crossings-efficiency-1 {45 % passes} -body {
        verdict [loaded efficiency_pct 45]
    } -result pass

    test crossings-efficiency-2 {44.99 % fails} -body {
        verdict [loaded efficiency_pct 44.99]
    } -result {fail {efficiency 44.99 % below 45 %}}

    test crossings-efficiency-3 {45.01 % passes} -body {
        verdict [loaded efficiency_pct 45.01]
    } -result pass

    # No-load VBB current, at most 150 nA

    test crossings-current-1 {150 nA passes} -body {
        verdict [unloaded iin_na 150]
    } -result pass

    test crossings-current-2 {150.01 nA fails} -body {
        verdict [unloaded iin_na 150.01]
    } -result {fail {VBB current 150.0 nA above 150 nA}}

    test crossings-current-3 {149.99 nA passes} -body {
        verdict [unloaded iin_na 149.99]
    } -result pass

    test crossings-current-4 {the loaded VBB current is reported but not judged} -body {
        verdict [loaded iin_na 400]
    } -result pass

    # VBOOST peak, at most 1.65 V

    test crossings-vboost-1 {a peak of 1.65 V passes} -body {
        verdict [loaded vboost_max_v 1.65]
    } -result pass

    test crossings-vboost-2 {a peak of 1.6501 V fails} -body {
        verdict [loaded vboost_max_v 1.6501]
    } -result {fail {VBOOST peak 1.6501 V above 1.65 V}}

    test crossings-vboost-3 {a peak of 1.6499 V passes} -body {
        verdict [unloaded vboost_max_v 1.6499]
    } -result pass

    test crossings-vboost-4 {an unloaded peak above 1.65 V fails} -body {
        verdict [unloaded vboost_max_v 1.7]
    } -result {fail {VBOOST peak 1.7000 V above 1.65 V}}

    # Figures that are missing, garbled or voided by an error

    test crossings-missing-1 {a log without efficiency and VBOOST peak fails} -body {
        set judged [crossings::judge loaded 1.1 [crossings::read_log [fixture missing.out]]]
        say "misses: [dict get $judged misses]"
        verdict $judged
    } -result {fail {no efficiency_pct} {no vboost_max_v}}

    test crossings-missing-2 {an empty log fails on every figure} -body {
        set judged [crossings::judge unloaded 1.0 [crossings::read_log ""]]
        list [verdict $judged] [dict get $judged ratio]
    } -result {{fail {no vout_v} {no iin_na} {no vboost_v} {no vboost_max_v}} {}}

    test crossings-missing-3 {a missing figure is left empty in the row, never zero} -body {
        set parsed [crossings::read_log [fixture missing.out]]
        set row [crossings::row [setting missing loaded ss -40 0.9 low low] $parsed [crossings::judge loaded 0.9 $parsed]]
        list [lindex $row 10] [lindex $row 13] [lindex $row 17]
    } -result {{} {} fail}

    test crossings-garbled-1 {garbled figure lines fail, each by name} -body {
        set judged [crossings::judge loaded 1.1 [crossings::read_log [fixture garbled.out]]]
        say "misses: [dict get $judged misses]"
        list [verdict $judged] [dict get $judged ratio]
    } -result {{fail {garbled vout_v 'nan'} {garbled efficiency_pct '4a5'} {garbled iin_na ''} {garbled vboost_v '1.6V'} {garbled vboost_max_v '$&vboost_peak'}} {}}

    test crossings-garbled-2 {a garbled line after a good one voids the figure} -body {
        verdict [judge_figures unloaded 1.0 {vout_v 0.5 iin_na 120 vboost_v 1.45 vboost_max_v 1.46 vout_v inf}]
    } -result {fail {garbled vout_v 'inf'}}

    test crossings-garbled-3 {a figure with a scale suffix is garbled} -body {
        verdict [loaded efficiency_pct 50m]
    } -result {fail {garbled efficiency_pct '50m'}}

    test crossings-garbled-4 {a figure beyond the range of a double is garbled} -body {
        verdict [loaded vboost_max_v 1e999]
    } -result {fail {garbled vboost_max_v '1e999'}}

    test crossings-error-1 {an aborted run fails even with every figure in place} -body {
        set judged [crossings::judge loaded 1.1 [crossings::read_log [fixture aborted.out]]]
        say "misses: [llength [dict get $judged misses]]"
        verdict $judged
    } -result {fail {ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-22: trouble with node "xdut.vboost"} {ngspice: tran simulation(s) aborted} {ngspice: Error: measure  vout_avg  (AVG) : out of interval} {ngspice:  meas tran p1_rise when v(xdut.p1)=0.55 rise=1 td=0.000492 failed!}}

    test crossings-error-2 {a leading zero reads as decimal} -body {
        dict get [crossings::read_log "iin_na = 0150"] figures
    } -result {iin_na 150.0}

    test crossings-input-1 {an unknown bench fails} -body {
        crossings::judge heavy 1.0 [crossings::read_log ""]
    } -returnCodes error -result {crossings: unknown bench heavy}

    test crossings-input-2 {a VBB of zero fails} -body {
        crossings::judge loaded 0 [crossings::read_log ""]
    } -returnCodes error -result {crossings: VBB must be a plain number above zero, not '0'}

    test crossings-input-3 {a garbled VBB fails} -body {
        crossings::judge loaded 1.1V [crossings::read_log ""]
    } -returnCodes error -result {crossings: VBB must be a plain number above zero, not '1.1V'}

    # Corner headers

    test crossings-header-1 {ss with res low and cap high takes the res_low__cap_high files} -body {
        set header [corner::header $kit ss low high -40 1.0]
        set lines [split $header \n]
        say "header of [llength $lines] lines"
        list [lindex $lines 0] [lsearch -all -inline $lines *rescap*] [lrange $lines end-2 end]
    } -result [list {* run at ss, 1.0 V, -40 C, res low, cap high} \
        [list ".include [file join $kit rescap res_low__cap_high.spice]" ".include [file join $kit rescap res_low__cap_high__lin.spice]"] \
        {{.option seed=1} {.temp -40} {.param vdd=1.0}}]

    test crossings-header-2 {fs with nominal res and cap takes the nom parameters and the typical rescap} -body {
        set lines [split [corner::header $kit fs nom nom 85 1.1] \n]
        lmap line [lsearch -all -inline $lines {.include*}] {file tail [lindex $line 1]}
    } -result {parameters_fet_fs.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice fs.spice specialized_cells.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}

    test crossings-header-3 {the header sets the mismatch switches as signoff does} -body {
        lrange [split [corner::header $kit ss low low -40 0.9] \n] 1 5
    } -result {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}}

    test crossings-header-4 {a corner that the kit lacks fails} -body {
        corner::header $kit ff low low 85 1.0
    } -returnCodes error -result {corner: the kit has no continuous/parameters_fet_ff.spice}

    test crossings-header-5 {a rescap pair that the kit lacks fails} -body {
        corner::header $kit ss nom low -40 1.0
    } -returnCodes error -match glob -result {corner: the kit has no *}

    test crossings-header-6 {an unknown cap corner fails} -body {
        corner::header $kit ss low typical -40 1.0
    } -returnCodes error -result {corner: cap corner must be one of low, high, nom, not 'typical'}

    test crossings-header-7 {a garbled temperature fails} -body {
        corner::header $kit ss low low -40C 1.0
    } -returnCodes error -result {corner: temperature must be a plain number, not '-40C'}

    # Decks

    test crossings-deck-1 {the deck drops the bench title and puts the extras before .endc} -body {
        set deck [crossings::deck "crossing test" "* header" /x/netlist.spice [fixture bench.sp] {{echo "extra = 1"}}]
        set lines [split [string trimright $deck \n] \n]
        list [lrange $lines 0 3] [lrange $lines end-2 end]
    } -result {{{* crossing test} {* header} {.include /x/netlist.spice} {xdut vbb 0 clk vout converter_2to1}} {{echo "extra = 1"} .endc .end}}

    test crossings-deck-2 {a bench with an include of its own is refused} -body {
        crossings::deck t "* header" n.spice "* bench\n.include other.spice\n.control\n.endc\n.end" {}
    } -returnCodes error -result {crossings: the bench includes a file of its own: .include other.spice}

    test crossings-deck-3 {a bench without .endc is refused} -body {
        crossings::deck t "* header" n.spice "* bench\nxdut vbb 0 clk vout converter_2to1\n.end" {}
    } -returnCodes error -result {crossings: the bench needs exactly one .endc, not 0}

    test crossings-deck-4 {both converter benches are accepted as they stand} -body {
        lmap bench {loaded unloaded} {
            set channel [open [file join $support::root benches converter_$bench.sp]]
            set text [read $channel]
            close $channel
            regexp -line {^\.endc$} [crossings::deck t "* header" n.spice $text {{* extra}}]
        }
    } -result {1 1}

    # Keep the exit status for the caller
    variable failures $::tcltest::numTests(Failed)
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$crosstest::failures > 0}]
}
