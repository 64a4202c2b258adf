# Crossing study decks and verdicts
source [file join [file dirname [file dirname [file normalize [info script]]]] corner.tcl]

namespace eval crossings {
    variable ratio_min 0.92
    variable ratio_unloaded {0.98 1.02}
    variable efficiency_min 45
    variable iin_max 150
    variable vboost_max 1.65

    # Let a figure that sits exactly on a limit meet it, whatever the rounding of VBB/2
    variable slack 1e-9

    variable needs {
        loaded {vout_v efficiency_pct iin_na vboost_v vboost_max_v}
        unloaded {vout_v iin_na vboost_v vboost_max_v}
    }
    variable init {
        {set ngbehavior=hsa} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set num_threads=1}
    }
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\M} {^\s*error:} {failed!\s*$} {simulation\(s\) aborted}
        {interrupted due to error} {[Tt]imestep too small} {no such command} {Unable to open input file}
        {^\s*Undefined parameter}
    }
    variable columns {
        case kind bench fet temp_c vbb_v res cap vout_v ratio efficiency_pct iin_na
        vboost_v vboost_max_v ripple_mv dead_rise_ns dead_fall_ns verdict misses
    }
}

# Accept plain finite decimal numbers only
proc crossings::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return 0
    }
    return [expr {abs([value $text]) <= 1.7976931348623157e308}]
}

# Read a value with scan, because expr takes a leading zero as octal
proc crossings::value {text} {
    scan $text %f value
    return $value
}

# Read the figure lines and error lines of an ngspice log
# A figure is a line "name = value", as the benches echo it. Measure lines pad the name
# with several spaces, so they are not taken.
proc crossings::read_log {text} {
    variable errors
    set figures [dict create]
    set garbled [dict create]
    set faults {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^([a-z][a-z0-9_]*) =(.*)$} $line -> name rest]} {
            set rest [string trim $rest]
            if {[number $rest]} {
                dict set figures $name [value $rest]
                dict unset garbled $name
            } else {
                dict set garbled $name $rest
                dict unset figures $name
            }
            continue
        }
        foreach pattern $errors {
            if {[regexp $pattern $line]} {
                lappend faults $line
                break
            }
        }
    }
    return [dict create figures $figures garbled $garbled errors $faults]
}

# Judge one run of a bench at its VBB, giving the ratio, the verdict and every miss
# A figure that is missing or garbled is a miss, never a pass.
proc crossings::judge {bench vbb parsed} {
    variable needs
    variable ratio_min
    variable ratio_unloaded
    variable efficiency_min
    variable iin_max
    variable vboost_max
    variable slack
    if {![dict exists $needs $bench]} {
        error "crossings: unknown bench $bench"
    }
    if {![number $vbb] || [value $vbb] <= 0} {
        error "crossings: VBB must be a plain number above zero, not '$vbb'"
    }
    set vbb [value $vbb]
    set figures [dict get $parsed figures]
    set garbled [dict get $parsed garbled]
    set misses {}

    # Report ngspice's own errors first
    foreach line [dict get $parsed errors] {
        lappend misses "ngspice: $line"
    }

    # Require every figure the bench is judged on
    foreach name [dict get $needs $bench] {
        if {[dict exists $garbled $name]} {
            lappend misses "garbled $name '[dict get $garbled $name]'"
        } elseif {![dict exists $figures $name]} {
            lappend misses "no $name"
        }
    }

    # Compare VOUT with half of VBB
    set ratio ""
    if {[dict exists $figures vout_v]} {
        set ratio [expr {[dict get $figures vout_v] / ($vbb / 2.0)}]
        if {$bench eq "loaded"} {
            if {$ratio < $ratio_min - $slack} {
                lappend misses [format "VOUT/(VBB/2) %.4f below %s" $ratio $ratio_min]
            }
        } else {
            lassign $ratio_unloaded low high
            if {$ratio < $low - $slack || $ratio > $high + $slack} {
                lappend misses [format "VOUT/(VBB/2) %.4f outside %s to %s" $ratio $low $high]
            }
        }
    }

    # Hold the loaded efficiency and the no-load current to their limits
    if {$bench eq "loaded" && [dict exists $figures efficiency_pct]} {
        set efficiency [dict get $figures efficiency_pct]
        if {$efficiency < $efficiency_min} {
            lappend misses [format "efficiency %.2f %% below %s %%" $efficiency $efficiency_min]
        }
    }
    if {$bench eq "unloaded" && [dict exists $figures iin_na]} {
        set iin [dict get $figures iin_na]
        if {$iin > $iin_max} {
            lappend misses [format "VBB current %.1f nA above %s nA" $iin $iin_max]
        }
    }

    # Hold the VBOOST peak, which is never below its mean
    if {[dict exists $figures vboost_max_v]} {
        set peak [dict get $figures vboost_max_v]
        if {$peak > $vboost_max} {
            lappend misses [format "VBOOST peak %.4f V above %s V" $peak $vboost_max]
        }
    }

    set verdict [expr {[llength $misses] == 0 ? "pass" : "fail"}]
    return [dict create ratio $ratio verdict $verdict misses $misses]
}

# Put a bench's body under a header and the netlist, with extra control lines before its .endc
# The bench's title line is dropped, and a bench that includes files of its own is refused,
# so that the extracted netlist is the only view of the block.
proc crossings::deck {title header netlist bench extras} {
    set lines [split [string trimright $bench \n] \n]
    set body [lrange $lines 1 end]
    foreach line $body {
        if {[regexp -nocase {^\s*\.(include|lib)\M} $line]} {
            error "crossings: the bench includes a file of its own: $line"
        }
    }
    set ends [lsearch -all -regexp $body {^\s*\.endc\s*$}]
    if {[llength $ends] != 1} {
        error "crossings: the bench needs exactly one .endc, not [llength $ends]"
    }
    set body [linsert $body [lindex $ends 0] {*}$extras]
    return [join [concat [list "* $title" $header ".include $netlist"] $body] \n]\n
}

# Format a figure for the table, leaving a missing one empty
proc crossings::cell {value format} {
    if {$value eq ""} {
        return ""
    }
    return [format $format $value]
}

# Give one result row in the order of the columns, from a case's setting and its figures
proc crossings::row {setting parsed judged} {
    variable columns
    set figures [dict get $parsed figures]
    set row $setting
    foreach {name format} {
        vout_v %.4f efficiency_pct %.2f iin_na %.1f vboost_v %.4f vboost_max_v %.4f
        ripple_mv %.1f dead_rise_ns %.1f dead_fall_ns %.1f
    } {
        set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
        dict set row $name [cell $value $format]
    }
    dict set row ratio [cell [dict get $judged ratio] %.4f]
    dict set row verdict [dict get $judged verdict]
    dict set row misses [join [dict get $judged misses] "; "]
    foreach column $columns {
        if {![dict exists $row $column]} {
            error "crossings: the row lacks $column"
        }
    }
    return [lmap column $columns {dict get $row $column}]
}
