# MIM route tests
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval platestest {
    namespace path ::support
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [exec mktemp -d -t plates_test.XXXXXX]
    variable parts {tiler.tcl run.tcl route.tcl mim.tcl plates.tcl}
    variable leaves {mim_unit mim_dummy}
}

proc platestest::say {text} {
    puts "    plates: $text"
    flush stdout
}

# Make a folder for one case with a copy of the tiler and, when asked, the drawn MIM leaves
# Only the tiler parts that these cells use go along, since tiler.tcl loads every part beside it.
proc platestest::folder {name {drawn 1}} {
    variable root
    variable scratch
    variable parts
    variable leaves
    set folder [file join $scratch $name]
    file mkdir [file join $folder tiler] [file join $folder build leaves]
    foreach part $parts {
        file copy [file join $root tiler $part] [file join $folder tiler]
    }
    if {$drawn} {
        foreach leaf $leaves {
            set view [file join $scratch leaves build leaves $leaf.mag]
            if {![file isfile $view]} {
                error "plates: leaf $leaf was not drawn"
            }
            file copy $view [file join $folder build leaves]
        }
    }
    return $folder
}

# Count the MIM capacitors of a flat netlist by their plate nets: {top bottom} count ...
proc platestest::plates {path} {
    if {![file isfile $path]} {
        error "plates: no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict incr counts [lrange $words 1 2]
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

namespace eval platestest {

    # Keep the cases' own variables in this namespace, whatever the other test files left behind
    foreach name {drawing leaf status output case index call wanted message report counts written} {
        variable $name
    }

    test plates-0.1 {the MIM leaves draw from their scripts} -body {
        set drawing [folder leaves 0]
        copy $drawing [concat Makefile [lmap leaf $leaves {string cat leaves/ $leaf .tcl}]]
        say "drawing [join $leaves {, }] with make"
        lassign [run $drawing make {*}[lmap leaf $leaves {string cat build/leaves/ $leaf .mag}]] status output
        if {$status != 0} {
            error "make failed: [string range $output end-2000 end]"
        }
        lsort [lmap path [glob -directory [file join $drawing build leaves] *.mag] {file tail $path}]
    } -result {mim_dummy.mag mim_unit.mag}

    # Reach every spine and tie the ring, then check the rules and what the plates join

    test plates-1.1 {routes from beside the ring reach each spine and the ring, clean in Magic's full rules} -body {
        set case [folder build]
        lassign [magic $case [file join $root tests cases plates_build.tcl]] status output
        if {$status != 0 || ![regexp -line {^built plates_build$} $output]} {
            error "plates_build stopped with status $status: [string range $output end-2000 end]"
        }
        regexp -line {^drc (\d+)$} $output -> count
        set counts [plates [file join $case build plates_build.spice]]
        say "drc $count, capacitors by plates: $counts"
        list $count $counts
    } -result {0 {{PTA PBA} 1 {PTB PBB} 1 {PV PV} 20}}

    # Refuse each wrong request with its error, writing no cell
    set index 0
    foreach {call wanted} {
        {tiler::mim_reach $array NOPE [expr {$x1 - 400}] $middle}
            {tiler: the MIM array has no bottom-plate spine of net NOPE}
        {tiler::mim_reach $array BA [expr {$x2 + $clearance}] $middle}
            {tiler: the MIM array has no top-plate spine of net BA}
        {tiler::mim_reach $array TA [expr {$x2 + $clearance - 20}] $middle}
            {tiler: a via stack at x * um is 1.83 um from the MIM ring, closer than 1.93 um}
        {tiler::mim_reach $array TA [expr {($x1 + $x2) / 2}] $middle}
            {tiler: a point at x * um lies above, below or over the MIM ring, not beside it}
        {tiler::mim_reach $array BA [expr {$x1 - 400}] $middle metal3}
            {tiler: a MIM route starts on li, metal1 or metal2, not metal3}
        {tiler::mim_reach [dict remove $array spines] BA [expr {$x1 - 400}] $middle}
            {tiler: not a MIM array record with a box and spines}
        {tiler::mim_reach [string range $array 0 40] BA [expr {$x1 - 400}] $middle}
            {tiler: not a MIM array record with a box and spines}
        {tiler::mim_reach [dict replace $array box {0 0 wide 100}] BA -400 50}
            {tiler: not a MIM array record with a box and spines}
        {tiler::mim_tie $array [expr {$x1 - $clearance}] [expr {$y2 + 100}]}
            {tiler: a tie at y * um misses the side of the MIM ring}
        {tiler::mim_tie $array [expr {$x1 - $clearance + 10}] $middle}
            {tiler: a via stack at x * um is 1.88 um from the MIM ring, closer than 1.93 um}
        {tiler::stack metal3 metal2 0 0}
            {tiler: no via stack from metal3 up to metal2}
        {tiler::stack metal2 metal6 0 0}
            {tiler: no via stack from metal2 up to metal6}
        {tiler::via metal5 0 0}
            {tiler: no via from metal5}
    } {
        test plates-2.[incr index] "the tiler refuses \"$call\"" -body {
            set case [folder reject_$index]
            lassign [magic $case [file join $root tests cases plates_reject.tcl] $call] status output
            set message [lsearch -inline -regexp [split $output \n] {^error:}]
            set written [glob -nocomplain -directory [file join $case build] -types f mag/* gds/*]
            say "reject_$index: $message"
            list $status [string match "error: $wanted" $message] $written
        } -result {1 1 {}}
    }

    # Keep the scratch folder only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "plates cases kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$platestest::failures > 0}]
}
