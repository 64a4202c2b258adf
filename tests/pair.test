# Split-leaf pair tests
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval pairtest {
    namespace path ::support
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [exec mktemp -d -t pair_test.XXXXXX]
    variable parts {tiler.tcl run.tcl route.tcl ring.tcl switch.tcl pair.tcl}
    variable leaves {switch_driver_n switch_driver_p guard_ptap guard_ptap_corner guard_ntap guard_ntap_corner}
}

proc pairtest::say {text} {
    puts "    pair: $text"
    flush stdout
}

# Make a folder for one case with a copy of the tiler and, when asked, the drawn leaves
# Only the tiler parts that a pair uses go along, since tiler.tcl loads every part beside it.
proc pairtest::folder {name {drawn 1}} {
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
                error "pair: leaf $leaf was not drawn"
            }
            file copy $view [file join $folder build leaves]
        }
    }
    return $folder
}

# Make one pair call in a fresh cell, giving the exit status, the error line and the cells written
proc pairtest::attempt {folder call} {
    variable root
    lassign [magic $folder [file join $root tests cases tiler_call.tcl] pair_case $call] status output
    set message [lsearch -inline -regexp [split $output \n] {^error:}]
    set written [glob -nocomplain -directory [file join $folder build] -types f mag/* gds/*]
    return [list $status $message $written]
}

namespace eval pairtest {

    # Keep the cases' own variables in this namespace, whatever the other test files left behind
    foreach name {drawing status output case index call wanted result} {
        variable $name
    }

    test pair-0.1 {the driver and guard leaves draw from their scripts} -body {
        set drawing [folder leaves 0]
        copy $drawing [concat Makefile [lmap leaf $leaves {string cat leaves/ $leaf .tcl}]]
        say "drawing [join $leaves {, }] with make"
        lassign [run $drawing make {*}[lmap leaf $leaves {string cat build/leaves/ $leaf .mag}]] status output
        if {$status != 0} {
            error "make failed: [string range $output end-2000 end]"
        }
        llength [glob -directory [file join $drawing build leaves] *.mag]
    } -result 6

    # Place a row of three inverters with both rings tied, and with the lower ring left untied
    foreach {index rail} {1 VSS 2 {}} {
        test pair-1.$index "three driver halves pair up with the lower rail \"$rail\"" -body {
            set case [folder row_$index]
            set result [attempt $case [list pair switch_driver_n switch_driver_p 0 0 $rail VDRV 3]]
            say "row with rail \"$rail\": status [lindex $result 0], [llength [lindex $result 2]] files written"
            list [lindex $result 0] [llength [lindex $result 2]]
        } -result {0 2}
    }

    # Refuse counts of none, below none and not whole, and a rail that the leaf lacks
    set index 0
    foreach {call wanted} {
        {pair switch_driver_n switch_driver_p 0 0 VSS VDRV 0} {tiler: a pair needs a count of one or more, not 0}
        {pair switch_driver_n switch_driver_p 0 0 VSS VDRV -1} {tiler: a pair needs a count of one or more, not -1}
        {pair switch_driver_n switch_driver_p 0 0 VSS VDRV 1.5} {tiler: a pair needs a count of one or more, not 1.5}
        {pair switch_driver_n switch_driver_p 0 0 VOUT VDRV 2} {tiler: leaf switch_driver_n has no port VOUT}
    } {
        test pair-2.[incr index] "the tiler refuses \"$call\" and writes nothing" -body {
            set case [folder reject_$index]
            set result [attempt $case $call]
            say "reject_$index: [lindex $result 1]"
            set result
        } -result [list 1 "error: $wanted" {}]
    }

    # Keep the scratch folder only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "pair cases kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$pairtest::failures > 0}]
}
