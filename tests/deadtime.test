# Dead-time hand check
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval deadtime {
    namespace path ::support
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root tests cases deadtime.sp]
    variable scratch [exec mktemp -d -t deadtime_test.XXXXXX]
    variable config signoff/leaves.toml
    variable stages {p1b a2 p2 p2b a1 p1}
    variable path_nets {a1 a2 p1 p1b p2 p2b}
    variable lowest 0.75
    variable highest 1.33
    variable measured ""
    variable trouble ""
}

proc deadtime::say {text} {
    puts "    deadtime: $text"
    flush stdout
}

# Fail on any line where ngspice reports an error or a failed measurement
proc deadtime::ngspice_errors {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp {\mfailed!?\s*$} $line]} {
            error "deadtime: ngspice reported an error: [string trim $line]"
        }
    }
}

# Read each stage's delay in ns from the hand deck's "stage NAME = VALUE" lines
# Every stage must appear once with a positive plain number.
proc deadtime::stage_delays {text} {
    variable stages
    deadtime::ngspice_errors $text
    set found [dict create]
    foreach stage $stages {
        set lines [regexp -all -inline -line "^stage $stage =.*\$" $text]
        if {[llength $lines] != 1} {
            error "deadtime: [llength $lines] lines for stage $stage, not one"
        }
        set value [string trim [string range [lindex $lines 0] [string length "stage $stage ="] end]]
        if {![support::number $value] || $value <= 0} {
            error "deadtime: unread delay '$value' for stage $stage"
        }
        dict set found $stage $value
    }
    return $found
}

# Add up the hand dead time of one clock edge from the stage delays
# At the falling edge P1 falls, P1B rises, A2 falls and P2 rises. The rising
# edge takes the same path through the other phase: P2B, A1 and P1.
proc deadtime::hand {delays edge} {
    switch -- $edge {
        fall { set path {p1b a2 p2} }
        rise { set path {p2b a1 p1} }
        default { error "deadtime: an edge is rise or fall, not $edge" }
    }
    set total 0.0
    foreach stage $path {
        set total [expr {$total + [dict get $delays $stage]}]
    }
    return $total
}

# Read the bench's figures from the line that signoff sim prints
# signoff prints "nonoverlap tt: name=value, ..." or, when a run fails, its
# reason in place of the figures. Each dead time must be a positive plain number.
proc deadtime::figures {text} {
    set lines [regexp -all -inline -line {^nonoverlap tt: .*$} $text]
    if {[llength $lines] != 1} {
        error "deadtime: [llength $lines] lines of nonoverlap figures at tt, not one"
    }
    foreach line [split $text \n] {
        if {[regexp {^row \S+, not measured} $line]} {
            error "deadtime: signoff measured no figure: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach pair [split [string range [lindex $lines 0] [string length "nonoverlap tt: "] end] ,] {
        if {![regexp {^\s*(\w+)=(\S*)\s*$} $pair -> name value]} {
            error "deadtime: unread figure '[string trim $pair]'"
        }
        dict set figures $name $value
    }
    set result [dict create]
    foreach name {dead_rise_ns dead_fall_ns} {
        if {![dict exists $figures $name]} {
            error "deadtime: signoff printed no $name"
        }
        set value [dict get $figures $name]
        if {![support::number $value] || $value <= 0} {
            error "deadtime: unread figure $name '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Add up the capacitance on each net of the path from an extracted netlist, in fF
# Coupling to another net counts in full, as if that net were still.
proc deadtime::wiring {text nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set seen {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        if {![support::number $value] || $value < 0} {
            error "deadtime: unread capacitance in '[string trim $line]'"
        }
        foreach node [lsort -unique [list [string tolower $first] [string tolower $second]]] {
            if {[dict exists $totals $node]} {
                dict set totals $node [expr {[dict get $totals $node] + $value / 1e-15}]
                lappend seen $node
            }
        }
    }
    foreach net $nets {
        if {$net ni $seen} {
            error "deadtime: the extracted netlist holds no capacitance on $net"
        }
    }
    return $totals
}

# Turn the wiring into the hand deck's loads, every stage its own net
proc deadtime::loads {wiring} {
    variable path_nets
    set loads [dict create]
    foreach net $path_nets {
        dict set loads WIRE_[string toupper $net] [format %.3ff [dict get $wiring $net]]
    }
    return $loads
}

# Check that a measured dead time lies within the window around its hand value
# The hand value leaves out the diffusion capacitance, which the leaf
# schematics do not give, and the Miller effect of the coupling, so a window
# of a third either way passes it and still catches a factor of 2.
proc deadtime::agrees {measured hand} {
    variable lowest
    variable highest
    if {![support::number $measured] || ![support::number $hand] || $hand <= 0} {
        error "deadtime: cannot compare '$measured' with '$hand'"
    }
    set ratio [expr {$measured / $hand}]
    return [expr {$ratio >= $lowest && $ratio <= $highest}]
}

# Write the hand deck with the leaves' folder and the loads filled in
proc deadtime::write_deck {loads} {
    variable root
    variable deck
    variable scratch
    if {![file isfile $deck]} {
        error "deadtime: no deck at $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set map [list @LEAVES@ [file join $root leaves]]
    dict for {name value} $loads {
        lappend map @$name@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text token]} {
        error "deadtime: the deck keeps $token unfilled"
    }
    set path [file join $scratch deadtime.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a signoff command from the project's root, keeping its log in the scratch folder
# A command that is missing, killed or crashed is an error, never a status.
proc deadtime::signoff {name args} {
    variable root
    variable scratch
    set here [pwd]
    cd $root
    set failed [catch {exec signoff {*}$args < /dev/null 2>@1} output options]
    cd $here
    set channel [open [file join $scratch $name.log] w]
    puts $channel $output
    close $channel
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "deadtime: signoff did not run to its end ($code): [string range $output end-1500 end]"
    }
    return [list [lindex $code 2] $output]
}

# Run the extraction, the hand deck and the bench once, and keep what they gave
# A step that fails fails every later use too.
proc deadtime::measure {} {
    variable measured
    variable trouble
    if {$measured eq "" && $trouble eq ""} {
        if {[catch {deadtime::simulate} result]} {
            set trouble $result
        } else {
            set measured $result
        }
    }
    if {$trouble ne ""} {
        error $trouble
    }
    return $measured
}

proc deadtime::simulate {} {
    variable root
    variable scratch
    variable config
    variable path_nets
    if {![info exists ::env(PDK_ROOT)]} {
        error "deadtime: PDK_ROOT is not set"
    }
    set ::env(OMP_NUM_THREADS) 1

    # Extract the test cell and read the wiring on the path
    deadtime::say "extracting nonoverlap_ring"
    file delete [file join $root build extracted nonoverlap_ring.spice]
    lassign [deadtime::signoff extract extract $config nonoverlap_ring] code output
    if {$code != 0} {
        error "deadtime: signoff extract failed: [string range $output end-1500 end]"
    }
    set path [file join $root build extracted nonoverlap_ring.spice]
    if {![file isfile $path]} {
        error "deadtime: signoff extract wrote no $path"
    }
    set channel [open $path r]
    set wiring [deadtime::wiring [read $channel] $path_nets]
    close $channel
    deadtime::say "wiring in fF: [dict map {net value} $wiring {format %.2f $value}]"

    # Time each stage on the leaf schematics with that wiring as its load
    set deck [deadtime::write_deck [deadtime::loads $wiring]]
    deadtime::say "running the hand deck"
    lassign [support::run $scratch ngspice -b $deck] code output
    if {$code != 0} {
        error "deadtime: ngspice did not finish cleanly: [string range $output end-1500 end]"
    }
    set delays [deadtime::stage_delays $output]

    # Measure the dead times of the extracted test cell
    deadtime::say "running the nonoverlap bench at tt"
    lassign [deadtime::signoff bench sim $config nonoverlap --corner tt] code output
    if {$code != 0} {
        error "deadtime: signoff sim failed: [string range $output end-1500 end]"
    }
    set figures [deadtime::figures $output]
    deadtime::say "bench: $figures"
    return [dict create wiring $wiring delays $delays figures $figures]
}

namespace eval deadtime {

    foreach name {good bench netlist delays} {
        variable $name
    }
    set good "Circuit: * stage delays\nWarning: Pscbe2 = -3.3e-09 is not positive.\nstage p1b = 1.70\nstage a2 = 2.14\nstage p2 = 2.68\nstage p2b = 1.45\nstage a1 = 3.26\nstage p1 = 3.22\n"
    set bench "nonoverlap tt: clk_rise=5.0005e-06, p2_fall=5.0037e-06, dead_rise_ns=22.411, dead_fall_ns=21.449, iin_na=25.553\nNot a sign-off. Extracted netlists; runs in build/signoff/leaves.sim.nonoverlap/spec\n"
    set netlist "* nonoverlap_ring, extracted by Magic\n.subckt nonoverlap_ring CLK P1 VSS\nX0 f1 d1 x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25\nCw0 CLK P1 1e-16\nCw1 f1 VSS 2.5e-15\nCw2 P1 f1 5e-16\n.ends nonoverlap_ring\n"

    # Read the hand deck's output

    test deadtime-stages-1 {stage delays of a clean run} -body {
        stage_delays $good
    } -result {p1b 1.70 a2 2.14 p2 2.68 p2b 1.45 a1 3.26 p1 3.22}

    test deadtime-stages-2 {a missing stage line fails} -body {
        stage_delays [string map {"stage a1 = 3.26\n" ""} $good]
    } -returnCodes error -result {deadtime: 0 lines for stage a1, not one}

    test deadtime-stages-3 {a nan delay fails} -body {
        stage_delays [string map {"stage p2 = 2.68" "stage p2 = nan"} $good]
    } -returnCodes error -result {deadtime: unread delay 'nan' for stage p2}

    test deadtime-stages-4 {an empty delay fails} -body {
        stage_delays [string map {"stage a1 = 3.26" "stage a1 = "} $good]
    } -returnCodes error -result {deadtime: unread delay '' for stage a1}

    test deadtime-stages-5 {a delay in text fails} -body {
        stage_delays [string map {"stage p1 = 3.22" "stage p1 = p1_rise"} $good]
    } -returnCodes error -result {deadtime: unread delay 'p1_rise' for stage p1}

    test deadtime-stages-6 {a negative delay fails} -body {
        stage_delays [string map {"stage a2 = 2.14" "stage a2 = -2.14"} $good]
    } -returnCodes error -result {deadtime: unread delay '-2.14' for stage a2}

    test deadtime-stages-7 {an ngspice error fails even when every delay follows} -body {
        stage_delays "Error: no such vector a1_fall\n$good"
    } -returnCodes error -result {deadtime: ngspice reported an error: Error: no such vector a1_fall}

    test deadtime-stages-8 {a failed measurement fails} -body {
        stage_delays "meas tran a1_fall when v(a1r)=0.5 fall=1 td=600n failed!\n$good"
    } -returnCodes error -match glob -result {deadtime: ngspice reported an error: meas tran a1_fall*}

    test deadtime-stages-9 {a repeated stage line fails} -body {
        stage_delays "${good}stage p2b = 3.5\n"
    } -returnCodes error -result {deadtime: 2 lines for stage p2b, not one}

    # Add up the hand dead times

    test deadtime-hand-1 {each edge takes its own phase's stages} -body {
        set delays [stage_delays $good]
        list [format %.2f [hand $delays fall]] [format %.2f [hand $delays rise]]
    } -result {6.52 7.93}

    test deadtime-hand-2 {an unknown edge fails} -body {
        hand [stage_delays $good] both
    } -returnCodes error -result {deadtime: an edge is rise or fall, not both}

    # Read the bench's figures

    test deadtime-figures-1 {dead times of a clean run} -body {
        figures $bench
    } -result {dead_rise_ns 22.411 dead_fall_ns 21.449}

    test deadtime-figures-2 {a missing figures line fails} -body {
        figures "Not a sign-off. Extracted netlists\n"
    } -returnCodes error -result {deadtime: 0 lines of nonoverlap figures at tt, not one}

    test deadtime-figures-3 {a missing dead time fails} -body {
        figures "nonoverlap tt: dead_rise_ns=22.411, iin_na=25.553\n"
    } -returnCodes error -result {deadtime: signoff printed no dead_fall_ns}

    test deadtime-figures-4 {a nan dead time fails} -body {
        figures "nonoverlap tt: dead_rise_ns=nan, dead_fall_ns=21.449\n"
    } -returnCodes error -result {deadtime: unread figure dead_rise_ns 'nan'}

    test deadtime-figures-5 {an empty dead time fails} -body {
        figures "nonoverlap tt: dead_rise_ns=22.411, dead_fall_ns=\n"
    } -returnCodes error -result {deadtime: unread figure dead_fall_ns ''}

    test deadtime-figures-6 {a dead time in text fails} -body {
        figures "nonoverlap tt: dead_rise_ns=twenty, dead_fall_ns=21.449\n"
    } -returnCodes error -result {deadtime: unread figure dead_rise_ns 'twenty'}

    test deadtime-figures-7 {an ngspice error in place of the figures fails} -body {
        figures "nonoverlap tt: ngspice: measure  p1_rise  when(WHEN) : no such vector as 'v(nope)'; see run.log\n"
    } -returnCodes error -match glob -result {deadtime: unread figure 'ngspice: measure*}

    test deadtime-figures-8 {a row that signoff could not measure fails} -body {
        figures "${bench}row nonoverlap_dead_rise, not measured: 1 of 1 runs gave no value\n"
    } -returnCodes error -match glob -result {deadtime: signoff measured no figure: row nonoverlap_dead_rise*}

    test deadtime-figures-9 {figures of two runs fail} -body {
        figures "$bench$bench"
    } -returnCodes error -result {deadtime: 2 lines of nonoverlap figures at tt, not one}

    # Read the extracted wiring

    test deadtime-wiring-1 {capacitance on each net, coupling included} -body {
        dict map {net value} [wiring $netlist {f1 p1}] {format %.2f $value}
    } -result {f1 3.00 p1 0.60}

    test deadtime-wiring-2 {a net with no capacitance fails} -body {
        wiring $netlist {f1 a1}
    } -returnCodes error -result {deadtime: the extracted netlist holds no capacitance on a1}

    test deadtime-wiring-3 {a garbled capacitance fails} -body {
        wiring [string map {2.5e-15 2.5f} $netlist] {f1}
    } -returnCodes error -result {deadtime: unread capacitance in 'Cw1 f1 VSS 2.5f'}

    test deadtime-wiring-4 {every stage takes its own net's wiring} -body {
        set wiring {a1 15.0 a2 2.4 p1 2.0 p1b 2.8 p2 2.1 p2b 2.9}
        loads $wiring
    } -result {WIRE_A1 15.000f WIRE_A2 2.400f WIRE_P1 2.000f WIRE_P1B 2.800f WIRE_P2 2.100f WIRE_P2B 2.900f}

    test deadtime-deck-1 {the hand deck is filled in} -body {
        set channel [open [write_deck [loads {a1 15 a2 2 p1 2 p1b 3 p2 2 p2b 3}]] r]
        set text [read $channel]
        close $channel
        list [string match {\* ?*} [lindex [split $text \n] 0]] \
            [regexp -line {^\.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt$} $text] \
            [llength [regexp -all -line -inline {w=1 l=0.25 ad=\{dpa\} pd=\{dpp\}} $text]] \
            [regexp -line {^CA1R a1r 0 15.000f$} $text] \
            [regexp -line {^set num_threads=1$} $text]
    } -result {1 1 19 1 1}

    # Judge the window

    test deadtime-window-1 {just inside the lower limit} -body {
        agrees 0.7501 1.0
    } -result 1

    test deadtime-window-2 {just past the lower limit} -body {
        agrees 0.7499 1.0
    } -result 0

    test deadtime-window-3 {just inside the upper limit} -body {
        agrees 1.3299 1.0
    } -result 1

    test deadtime-window-4 {just past the upper limit} -body {
        agrees 1.3301 1.0
    } -result 0

    test deadtime-window-5 {a factor of 2 either way fails} -body {
        list [agrees 40.0 20.0] [agrees 10.0 20.0]
    } -result {0 0}

    test deadtime-window-6 {a dead time taken from the wrong edges fails} -body {
        list [agrees [expr {2000 - 22.4}] 21.6] [agrees -22.4 21.6]
    } -result {0 0}

    test deadtime-window-7 {a garbled value cannot be compared} -body {
        list [catch {agrees nan 20.0} message] $message [catch {agrees 20.0 ""} message] $message
    } -result {1 {deadtime: cannot compare 'nan' with '20.0'} 1 {deadtime: cannot compare '20.0' with ''}}

    # Compare the hand dead times with the bench

    test deadtime-measure-1 {every stage on the path has a positive delay} -body {
        set delays [dict get [measure] delays]
        dict for {stage value} $delays {
            say [format "%-4s %.3f ns" $stage $value]
        }
        dict keys $delays
    } -result {p1b a2 p2 p2b a1 p1}

    foreach {edge name} {fall dead_fall_ns rise dead_rise_ns} {
        test deadtime-edge-$edge "the $edge dead time agrees with the sum of its stages" -body {
            set result [measure]
            set hand [hand [dict get $result delays] $edge]
            set value [dict get $result figures $name]
            say [format "%s edge: %.2f ns by hand, %.2f ns measured, ratio %.3f" $edge $hand $value [expr {$value / $hand}]]
            agrees $value $hand
        } -result 1
    }

    # Keep the decks and logs only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "deadtime runs kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$deadtime::failures > 0}]
}
