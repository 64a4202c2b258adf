# Riser and bus tests
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval routetest {
    namespace path ::support
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [exec mktemp -d -t route_test.XXXXXX]
    variable cases [file join $root tests cases route]
    variable checks {}
}

proc routetest::say {text} {
    puts "    route: $text"
    flush stdout
}

# Show an empty list as none in progress lines
proc routetest::shown {items} {
    return [expr {[llength $items] == 0 ? "none" : $items}]
}

proc routetest::um {value} {
    return [expr {round($value * 200.0)}]
}

# Make a folder for one case with a copy of the tiler
# Only the parts that risers need go along, since tiler.tcl loads every part beside it.
proc routetest::folder {name} {
    variable root
    variable scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder tiler] [file join $folder build leaves]
    foreach part {tiler.tcl run.tcl route.tcl} {
        file copy -force [file join $root tiler $part] [file join $folder tiler]
    }
    return $folder
}

# Run a case script that must finish, giving its output
proc routetest::succeed {folder script args} {
    lassign [magic $folder $script {*}$args] status output
    if {$status != 0} {
        error "[file tail $script] stopped with status $status in $folder: [string range $output end-2000 end]"
    }
    return $output
}

# Run every listed check in one Magic the first time one is asked for
proc routetest::outcome {name} {
    variable checks
    variable cases
    variable outcomes
    variable check_folder
    if {![info exists outcomes]} {
        set check_folder [folder checks]
        set output [succeed $check_folder [file join $cases checks.tcl] {*}$checks]
        set outcomes [dict create]
        foreach {- check result text} [regexp -all -inline -line {^check (\S+) (ok|refused) ?(.*)$} $output] {
            dict set outcomes $check [list $result $text]
        }
    }
    if {![dict exists $outcomes $name]} {
        error "check $name printed no line"
    }
    lassign [dict get $outcomes $name] result text
    say "$name: $result $text"
    return [list $result $text]
}

# Read the rectangles of some layers in a cell saved by a check, in internal units
# Magic writes lambda (two internal units) unless a coordinate is odd, and then
# internal units under "magscale 1 2". A via is saved in place of the metals it
# joins, so a check of metal coverage must list the vias too.
proc routetest::rects {check layers} {
    variable check_folder
    set path [file join $check_folder build mag route_$check.mag]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 2
    set found [lsearch -inline -regexp $lines {^magscale }]
    if {$found ne ""} {
        if {![regexp {^magscale (\d+) (\d+)$} $found -> numerator denominator] || 2 * $numerator % $denominator != 0} {
            error "unread scale \"$found\" in $path"
        }
        set scale [expr {2 * $numerator / $denominator}]
    }
    set result {}
    set current ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend result [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $result
}

# Bounding box of some rectangles
proc routetest::extent {rects} {
    if {[llength $rects] == 0} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]] \
        [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]] \
        [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]] \
        [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]]
}

# Find the stretches from low to high that no rectangle covers
# The line runs along x at height at, or along y at x = at.
proc routetest::gaps {rects axis at low high} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$axis eq "x" && $y1 <= $at && $at < $y2} {
            lappend spans [list $x1 $x2]
        } elseif {$axis eq "y" && $x1 <= $at && $at < $x2} {
            lappend spans [list $y1 $y2]
        }
    }
    set result {}
    set reached $low
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span start end
        if {$start > $reached} {
            lappend result [list $reached [expr {min($start, $high)}]]
        }
        set reached [expr {max($reached, $end)}]
        if {$reached >= $high} {
            break
        }
    }
    if {$reached < $high} {
        lappend result [list $reached $high]
    }
    return [lsearch -all -inline -not -regexp $result {^(-?\d+) \1$}]
}

# Build the bus cells once and run the full rules over them in a second Magic, giving {cell {count rules}}
proc routetest::drc {} {
    variable cases
    variable drc_results
    if {![info exists drc_results]} {
        set folder [folder drc]
        set output [succeed $folder [file join $cases build.tcl]]
        set built [lmap {- name} [regexp -all -inline -line {^built (\S+)$} $output] {set name}]
        variable refused [lmap {- name} [regexp -all -inline -line {^refused (\S+):} $output] {set name}]
        say "built [join $built {, }]"
        set output [succeed $folder [file join $cases drc.tcl] {*}$built]
        set drc_results [dict create]
        foreach {- name count rules} [regexp -all -inline -line {^drc (\S+) (\d+) ?(.*)$} $output] {
            dict set drc_results $name [list $count $rules]
        }
    }
    return $drc_results
}

proc routetest::errors {cell} {
    set results [drc]
    if {![dict exists $results $cell]} {
        error "no rule check of $cell"
    }
    lassign [dict get $results $cell] count rules
    say "$cell: $count errors[expr {$rules eq "" ? "" : " ($rules)"}]"
    return $count
}

namespace eval routetest {

    # Keep the cases' own variables in this namespace, whatever the other test files left behind
    foreach name {name net distance low high heights wanted order first second check level result text metal via \
            cell index call case status output message written} {
        variable $name
    }

    # List the checks that run together in one Magic
    # Every pair puts VOUT at x 0 from 0 to 10 um and the other riser beside it, in both orders.
    # The pitch pair starts its second pin 1 um higher, clear of the first pin's via stack.
    foreach {name net distance low high} {
        pitch VFLY 0.66 200 2000
        close VFLY 0.64 0 2000
        clear VFLY 0.64 3000 5000
        level VFLY 0.70 0 2000
        same VOUT 0.20 0 2000
    } {
        set first {riser VOUT 0 0 metal1 2000}
        set second [list riser $net [um $distance] $low metal1 $high]
        lappend checks [list ${name}_low_first $first $second] [list ${name}_high_first $second $first]
    }
    lappend checks {level {riser VOUT 0 1000 metal1 1000}} \
        {down {riser VOUT 0 4000 metal1 1000}} \
        {up {riser VOUT 0 1000 metal1 4000}} \
        {one_pin {bus VOUT {{0 0 metal1}} 2000}} \
        {reach_right {bus VOUT {{0 0 metal1}} 2000 3000}} \
        {reach_left {bus VOUT {{3000 0 metal1}} 2000 0}}

    # Space risers of two nets

    set index 0
    foreach {name net distance heights wanted} {
        pitch VFLY 0.66 {over the same heights} ok
        close VFLY 0.64 {over the same heights} refused
        clear VFLY 0.64 {over other heights} ok
        level VFLY 0.70 {from a pin at its height} refused
        same VOUT 0.20 {from a pin at its height} refused
    } {
        foreach order {low_first high_first} {
            test route-1.[incr index] "a riser of $net $distance um from one of VOUT $heights, [string map {_ { }} $order], is $wanted" -body {
                lassign [outcome ${name}_$order] result text

                # Name both nets in a refusal
                if {$result eq "refused" && !([regexp {closer than 0\.66 um|within 0\.8 um} $text] \
                        && [regexp {\mVOUT\M} $text] && [regexp "\\m$net\\M" $text])} {
                    set result "refused without naming VOUT and $net: $text"
                }
                set result
            } -result $wanted
        }
    }

    # Refuse a flat riser and draw one down and one up

    test route-2.1 {a riser whose level is its own height is refused} -body {
        lassign [outcome level] result text
        list $result [regexp {no height to climb} $text]
    } -result {refused 1}

    foreach {index check level} {2 down 1000 3 up 4000} {
        test route-2.$index "a riser going $check is covered by metal4 from 5 to 20 um, with its via3 at the level" -body {
            lassign [outcome $check] result text
            set metal [rects $check {metal4 via3}]
            set via [gaps [rects $check via3] y 0 [expr {$level - 32}] [expr {$level + 32}]]
            say "$check: metal4 extent [extent $metal], gaps [shown [gaps $metal y 0 1000 4000]], via3 gaps at the level [shown $via]"
            list $result [gaps $metal y 0 1000 4000] [extent $metal] $via
        } -result {ok {} {-33 967 33 4033} {}}
    }

    # Run a trunk from one pin

    test route-3.1 {a bus of one pin and no reach is refused} -body {
        lassign [outcome one_pin] result text
        list $result [regexp {needs two ends or more} $text]
    } -result {refused 1}

    foreach {index check} {2 reach_right 3 reach_left} {
        test route-3.$index "a bus of one pin and one reach ([string map {_ { }} $check]) runs its trunk from 0 to 15 um" -body {
            lassign [outcome $check] result text
            set metal [rects $check {metal3 via2 via3}]
            say "$check: metal3 extent [extent $metal], gaps at 10 um [shown [gaps $metal x 2000 0 3000]]"
            list $result [lindex $text 0] [gaps $metal x 2000 0 3000]
        } -result {ok {0 3000} {}}
    }

    # Check a bus with close risers against the full rules
    # At 0.3 um the two metal4 straps abut and leave no gap even without the fill,
    # so the cell without fill puts its close pin 0.45 um away.

    test route-4.1 {a bus with two pins 0.3 um apart at different heights passes DRC} -body {
        errors bus_030
    } -result 0

    test route-4.2 {a bus with two pins 0.45 um apart at different heights passes DRC} -body {
        errors bus_045
    } -result 0

    test route-4.3 {the same pins 0.45 um apart without the fill break the metal3 or metal4 spacing} -body {
        set result [errors bare_045]
        lassign [dict get [drc] bare_045] - text
        list [expr {$result > 0}] [regexp {met[34]\.2} $text]
    } -result {1 1}

    # Pins of one net at one height whose via stacks would leave a notch are refused instead
    test route-4.4 {a bus with two pins at one height 0.3, 0.45 and 0.6 um apart is refused} -body {
        drc
        say "refused cells: $routetest::refused"
        lmap cell {level_030 level_045 level_060} {expr {$cell in $routetest::refused}}
    } -result {1 1 1}

    # Refuse missing and garbled input, writing nothing

    set index 0
    foreach call {
        {bus VOUT {{0 0} {2000 0 metal1}} 2000}
        {bus VOUT {{abc 0 metal1} {2000 0 metal1}} 2000}
        {bus VOUT {{0 0 metal1} {abc 0 metal1}} 2000}
        {bus VOUT {{0 0 metal1}} 2000 abc}
        {riser VOUT abc 0 metal4 2000}
    } {
        test route-5.[incr index] "the tiler fails on \"$call\" and writes nothing" -body {
            set case [folder garbled_$index]
            lassign [magic $case [file join $root tests cases tiler_call.tcl] route_garbled $call] status output
            set message [lsearch -inline -regexp [split $output \n] {^error:}]
            set written [glob -nocomplain -directory [file join $case build] -types f mag/* gds/*]
            say "garbled_$index: $message"
            list $status [expr {$message ne ""}] $written
        } -result {1 1 {}}
    }

    # Check risers of two nets at the least pitch against the full rules
    # The via stacks carry a 0.5 um metal3 square, so pins at one height are the hard case.

    test route-6.1 {risers of two nets at the least pitch with pins at different heights pass DRC} -body {
        errors nets_apart
    } -result 0

    test route-6.2 {risers of two nets at the least pitch with pins at one height are refused} -body {
        drc
        expr {"nets_level" in $routetest::refused}
    } -result 1

    # Keep the scratch folder only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "route cases kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$routetest::failures > 0}]
}
