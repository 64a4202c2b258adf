# Common-centroid check tests
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval centroidtest {
    namespace path ::support
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [exec mktemp -d -t centroid_test.XXXXXX]
    variable cases [file join $root tests cases centroid]
    variable leaves {current_mirror_n current_mirror_p differential_pair_n differential_pair_p}
}

# Load the check's procedures, which the transforms use to find fingers
source [file join $centroidtest::root checks centroid.tcl]

# Run the check on views, giving its exit status and output
proc centroidtest::run {args} {
    variable root
    variable scratch
    return [support::run $scratch [info nameofexecutable] [file join $root checks centroid.tcl] {*}$args]
}

# Check one view, giving pass, fail when a fault matches the pattern, or else what was seen
proc centroidtest::judge {path {pattern ""}} {
    lassign [run $path] status output
    set faults [lmap line [lsearch -all -inline [split $output \n] "FAIL *"] {
        regsub {^FAIL [^:]*: } $line {}
    }]
    set name [file tail $path]
    if {[llength $faults] == 0} {
        puts "    centroid: $name: [lindex [lsearch -inline [split $output \n] {PASS *}] 0]"
    }
    foreach fault $faults {
        puts "    centroid: $name: $fault"
    }
    if {$status == 0 && [regexp -line {^PASS } $output] && [llength $faults] == 0} {
        return pass
    }
    if {$status == 1 && $pattern ne "" && [llength [lsearch -all -regexp $faults $pattern]] > 0} {
        return fail
    }
    return "status $status: [join $faults {, }]"
}

proc centroidtest::lines {path} {
    variable root
    if {![file isfile $path]} {
        error "[string map [list $root/ {}] $path] is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc centroidtest::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Give a scratch path for a copy of a view
proc centroidtest::target {source suffix} {
    variable scratch
    return [file join $scratch "[file rootname [file tail $source]]_$suffix.mag"]
}

# Mirror a view in x within its box, reordering rect and label corners
proc centroidtest::reverse {source} {
    set lines [lines $source]
    set xs {}
    set box {}
    foreach line $lines {
        if {[regexp {^string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> left right]} {
            set box [list $left $right]
        }
        if {[regexp {^rect (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> x1 x2]} {
            lappend xs $x1 $x2
        }
    }
    if {$box eq ""} {
        set box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set sum [expr [join $box +]]
    set flipped {}
    foreach line $lines {
        if {[regexp {^(rect |[rf]label \S+ (?:s )?|string FIXED_BBOX )(-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $line -> head x1 y1 x2 y2 tail]} {
            set line "$head[expr {$sum - $x2}] $y1 [expr {$sum - $x1}] $y2$tail"
        }
        lappend flipped $line
    }
    return [write [target $source reversed] $flipped]
}

# Give the via1 cuts over a finger, each as its rects and box, ordered by y and then x
proc centroidtest::cuts {survey finger} {
    set rects [dict get $survey rects]
    set via1 [lsearch -all -index 0 -exact $rects via1]
    set cuts {}
    while {[llength $via1] > 0} {
        set cut [list [lindex $via1 0]]
        set via1 [lrange $via1 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            foreach index $via1 {
                foreach member $cut {
                    if {[centroid::touch [lrange [lindex $rects $index] 1 4] [lrange [lindex $rects $member] 1 4]]} {
                        lappend cut $index
                        set via1 [lsearch -all -inline -exact -not $via1 $index]
                        set grown 1
                        break
                    }
                }
            }
        }
        set box {}
        foreach index $cut {
            set box [centroid::grow $box [lrange [lindex $rects $index] 1 4]]
        }
        lassign $box x1 y1 x2 y2
        lassign [dict get $finger span] left - right -
        if {$x1 + $x2 >= 2 * $left && $x1 + $x2 <= 2 * $right} {
            lappend cuts [list $cut $box]
        }
    }
    return [lsort -integer -index {1 1} [lsort -integer -index {1 0} $cuts]]
}

# Swap the first two neighbouring active fingers of different devices by exchanging their via1 cuts
# Each cut keeps its x and takes the y of its partner in the other finger. Metal1 and metal2 are
# painted where a cut was, because a riser narrower than its via runs on only through the via.
proc centroidtest::swap {source} {
    set lines [lines $source]
    set survey [centroid::survey $source]
    set fingers [dict get $survey fingers]
    set pair {}
    foreach row [dict get $survey rows] {
        foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
            set one [dict get [lindex $fingers $a] device]
            set two [dict get [lindex $fingers $b] device]
            if {$one ne "dummy" && $two ne "dummy" && $one ne $two} {
                set pair [list $a $b]
                break
            }
        }
        if {$pair ne ""} {
            break
        }
    }
    if {$pair eq ""} {
        error "[file tail $source] has no two neighbouring fingers of different devices"
    }
    lassign [lmap index $pair {lindex $fingers $index}] one two
    set first [cuts $survey $one]
    set second [cuts $survey $two]
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "[file tail $source]: the fingers to swap hold [llength $first] and [llength $second] via1 cuts"
    }
    set named [lmap finger [list $one $two] {format "%s (%s)" [dict get $finger where] [dict get $finger device]}]
    puts "    centroid: [file tail $source]: swapping [join $named { and }], moving [expr {2 * [llength $first]}] via1 cuts"

    # Move each cut to its partner's height, in the file's own units
    set rects [dict get $survey rects]
    set scale [dict get $survey scale]
    set filled {}
    foreach mine $first theirs $second {
        set rise [expr {([lindex $theirs 1 1] - [lindex $mine 1 1]) / $scale}]
        foreach cut [list [lindex $mine 0] [lindex $theirs 0]] shift [list $rise [expr {-$rise}]] {
            foreach index $cut {
                set number [lindex $rects $index end]
                lassign [lindex $lines [expr {$number - 1}]] - x1 y1 x2 y2
                lappend filled "rect $x1 $y1 $x2 $y2"
                lset lines [expr {$number - 1}] "rect $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]"
            }
        }
    }

    # Fill the old cut places
    foreach layer {metal1 metal2} {
        set header [lsearch -exact $lines "<< $layer >>"]
        if {$header < 0} {
            error "[file tail $source] has no $layer"
        }
        set lines [linsert $lines [expr {$header + 1}] {*}$filled]
    }
    return [write [target $source swapped] $lines]
}

# Remove the channel of the first or last finger of every row
proc centroidtest::strip {source end} {
    set lines [lines $source]
    set survey [centroid::survey $source]
    set rects [dict get $survey rects]
    set dropped {}
    foreach row [dict get $survey rows] {
        set finger [lindex [dict get $survey fingers] [lindex $row [expr {$end eq "first" ? 0 : "end"}]]]
        foreach index [dict get $finger rects] {
            lappend dropped [expr {[lindex $rects $index end] - 1}]
        }
    }
    foreach number [lsort -integer -decreasing $dropped] {
        set lines [lreplace $lines $number $number]
    }
    return [write [target $source no_$end] $lines]
}

# Edit the text of a copy of a view
proc centroidtest::edit {source suffix script} {
    set lines [lines $source]
    set lines [apply [list lines $script] $lines]
    return [write [target $source $suffix] $lines]
}

namespace eval centroidtest {

    # Keep the cases' own variables in this namespace, whatever the other test files left behind
    foreach name {case index leaf path source status output pattern end copy} {
        variable $name
    }

    # Synthetic leaves and their reversed copies
    set index 0
    foreach case {mirror_n pair_n mirror_p_ten mirror_ratio mirror_stack} {
        set path [file join $cases $case.mag]
        test centroid-1.[incr index] "$case passes" -body {
            judge $path
        } -result pass
        test centroid-1.[incr index] "$case passes reversed end to end" -body {
            judge [reverse $path]
        } -result pass
    }

    test centroid-1.[incr index] {a mirror's devices are named by their drains} -body {
        lassign [run [file join $cases mirror_n.mag]] status output
        puts "    centroid: mirror_n.mag: [lsearch -inline [split $output \n] {row 1:*}]"
        regexp -line -inline {^row 1: .*$} $output
    } -result {{row 1: dummy IN OUT OUT IN dummy}}

    test centroid-1.[incr index] {a pair's devices are named by their gates and drains} -body {
        lassign [run [file join $cases pair_n.mag]] status output
        puts "    centroid: pair_n.mag: [lsearch -inline [split $output \n] {row 1:*}]"
        regexp -line -inline {^row 1: .*$} $output
    } -result {{row 1: dummy G1/D1 G2/D2 G2/D2 G1/D1 dummy}}

    # Swapped fingers and missing end dummies
    set index 0
    foreach case {mirror_n pair_n mirror_p_ten mirror_stack} {
        set path [file join $cases $case.mag]
        test centroid-2.[incr index] "$case fails with two fingers swapped" -body {
            judge [swap $path] {^centroids of }
        } -result fail
        foreach end {first last} {
            test centroid-2.[incr index] "$case fails without its $end dummy" -body {
                judge [strip $path $end] "not a dummy, as its $end finger"
            } -result fail
        }
    }

    # Placements off the centre, and the limit of one grid step
    set index 0
    foreach {case pattern} {
        left {^centroids of IN and OUT lie 2.4000 um apart in x}
        right {^centroids of OUT and IN lie 2.4000 um apart in x}
        unequal {^centroids of IN and OUT lie 1.0000 um apart in x}
        step_x_two {^centroids of IN and OUT lie 0.0100 um apart in x}
        step_y_two {^centroids of IN and OUT lie 0.0100 um apart in y}
    } {
        test centroid-3.[incr index] "$case fails" -body {
            judge [file join $cases $case.mag] $pattern
        } -result fail
        test centroid-3.[incr index] "$case fails reversed end to end" -body {
            judge [reverse [file join $cases $case.mag]] $pattern
        } -result fail
    }
    foreach case {step_x_one step_y_one} {
        test centroid-3.[incr index] "$case passes" -body {
            judge [file join $cases $case.mag]
        } -result pass
    }

    # Views that the check can't read, or that hold the wrong devices
    set source [file join $cases mirror_n.mag]
    set index 0
    foreach {case pattern} {
        missing {^no such file$}
        folder {^not a readable file$}
        empty {^the file is empty$}
        header {^line 1 is not the magic header$}
        decimal {^line \d+: a rect needs four integers}
        unknown {^line \d+ is misplaced in the nmos section}
        truncated {^the file stops before << end >>$}
        no_channel {^no channel rect}
        stray_label {^line \d+: label STRAY on metal1 sits on no metal1 paint$}
        loose_label {^line \d+: label LOOSE on space sits on no space paint$}
        three {^3 devices \(G1/D1, G2/D2, G3/D3\), not 2$}
    } {
        test centroid-4.[incr index] "a view fails when $case" -body {
            switch -- $case {
                missing { set path [file join $scratch missing.mag] }
                folder { set path [file join $scratch folder.mag]; file mkdir $path }
                empty { set path [write [file join $scratch empty.mag] {}] }
                header { set path [edit $source header {lrange $lines 1 end}] }
                decimal { set path [edit $source decimal {lreplace $lines 5 5 "rect 10 20.5 30 40"}] }
                unknown { set path [edit $source unknown {linsert $lines 5 "wobble 1 2"}] }
                truncated { set path [edit $source truncated {lrange $lines 0 end-1}] }
                no_channel { set path [edit $source no_channel {lsearch -all -inline -not -regexp $lines {^(<< nmos >>|rect \d+ 70 \d+ 130)$}}] }
                stray_label { set path [edit $source stray_label {linsert $lines [lsearch $lines "<< labels >>"]+1 "rlabel metal1 -900 -900 -900 -900 0 STRAY"}] }
                loose_label { set path [edit $source loose_label {linsert $lines [lsearch $lines "<< labels >>"]+1 "rlabel space 10 10 10 10 0 LOOSE"}] }
                three { set path [file join $cases three.mag] }
            }
            judge $path $pattern
        } -result fail
    }

    test centroid-4.[incr index] {a label on a layer that joins no other still names its net} -body {
        judge [edit [file join $cases mirror_p_ten.mag] well_label {
            linsert $lines [lsearch $lines "<< labels >>"]+1 "flabel nwell s 0 0 100 100 0 FreeSans 160 0 0 0 WELL"
        }]
    } -result pass

    test centroid-4.[incr index] {the check fails with no views given} -body {
        lassign [run] status output
        puts "    centroid: no views: $output"
        list $status $output
    } -result [list 1 $centroid::usage]

    test centroid-4.[incr index] {the check fails when any one of its views fails} -body {
        lassign [run [file join $cases mirror_n.mag] [file join $cases left.mag] [file join $cases pair_n.mag]] status output
        puts "    centroid: three views: [lindex [split $output \n] end]"
        list $status [lindex [split $output \n] end]
    } -result {1 {centroid: 2 of 3 views pass}}

    # The project's leaves
    # A missing view fails its cases, and is never skipped.
    set index 0
    foreach leaf $leaves {
        set path [file join $root leaves $leaf.mag]
        test centroid-5.[incr index] "$leaf passes" -body {
            judge $path
        } -result pass
        test centroid-5.[incr index] "$leaf passes reversed end to end" -body {
            if {[catch {reverse $path} copy]} {
                return $copy
            }
            judge $copy
        } -result pass
        test centroid-5.[incr index] "$leaf fails with two fingers swapped" -body {
            if {[catch {swap $path} copy]} {
                return $copy
            }
            judge $copy {^centroids of }
        } -result fail
        foreach end {first last} {
            test centroid-5.[incr index] "$leaf fails without its $end dummy" -body {
                if {[catch {strip $path $end} copy]} {
                    return $copy
                }
                judge $copy "not a dummy, as its $end finger"
            } -result fail
        }
    }

    # Keep the scratch folder only when a case failed
    variable failures $::tcltest::numTests(Failed)
    if {$failures == 0} {
        file delete -force $scratch
    } else {
        puts "centroid cases kept in $scratch"
    }
}

cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {$centroidtest::failures > 0}]
}
