# MIM array tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

namespace eval mimtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mim_test_[pid]]
    variable config tests/cases/mim_signoff.toml
    variable copied {
        Makefile tiler/tiler.tcl tiler/run.tcl tiler/mim.tcl
        leaves/mim_unit.tcl leaves/mim_unit.spice leaves/mim_dummy.tcl leaves/mim_dummy.spice
        cells/mim_array.tcl cells/mim_array.spice benches/mim.sp
        signoff/leaves.limits.toml tests/cases/mim_signoff.toml tests/cases/mim_reject.tcl
    }
}

proc mimtest::say {text} {
    puts "    mim: $text"
    flush stdout
}

# Copy the files that the MIM array needs into a folder of its own
# Only the tiler parts that the array uses go along, since tiler.tcl loads every part beside it.
proc mimtest::copy {folder} {
    variable copied
    file delete -force $folder
    return [support::copy $folder $copied]
}

# Build the test array in a copy, with a patch applied when given
proc mimtest::build {folder {patch ""}} {
    variable root
    mimtest::copy $folder
    if {$patch ne ""} {
        mimtest::say "applying [file tail $patch]"
        lassign [support::run $folder patch -p1 -i [file join $root $patch]] code output
        if {$code != 0} {
            error "mim: the patch did not apply: $output"
        }
    }
    mimtest::say "building mim_array in $folder"
    lassign [support::run $folder make build/mag/mim_array.mag] code output
    if {$code != 0} {
        error "mim: make failed: [string range $output end-2000 end]"
    }
    return $folder
}

# Copies shared by the tests below, built on first use
proc mimtest::clean {} {
    variable scratch
    set folder [file join $scratch clean]
    if {![file exists [file join $folder build/mag/mim_array.mag]]} {
        mimtest::build $folder
    }
    return $folder
}

proc mimtest::faulty {} {
    variable scratch
    set folder [file join $scratch fault]
    if {![file exists [file join $folder build/mag/mim_array.mag]]} {
        mimtest::build $folder tests/faults/mim_row_unstrapped.patch
    }
    return $folder
}

# Read the element lines of a SPICE netlist
# Returns one {name nodes model parameters} for each X line. Any line that is
# not a comment, a control card, an X, C or R element fails, as does a netlist
# without its .subckt and .ends.
proc mimtest::devices {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "mim: no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set devices {}
    set opened 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt { incr opened }
            .ends { incr closed }
            .global {}
            [CR]* {
                if {[llength $words] < 4} {
                    error "mim: unread line in $path: $line"
                }
            }
            X* {
                set parameters [dict create]
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                        if {![support::number $value]} {
                            error "mim: unread value in $path: $line"
                        }
                        dict set parameters $key $value
                    } elseif {[dict size $parameters] > 0} {
                        error "mim: unread line in $path: $line"
                    } else {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} {
                    error "mim: unread line in $path: $line"
                }
                lappend devices [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
            }
            default {
                error "mim: unread line in $path: $line"
            }
        }
    }
    if {$opened != 1 || $closed != 1} {
        error "mim: $path holds $opened .subckt and $closed .ends lines, not one of each"
    }
    return $devices
}

# Capacitors of a netlist as {top bottom w l}
proc mimtest::capacitors {devices} {
    set found {}
    foreach device $devices {
        lassign $device name nodes model parameters
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        if {[llength $nodes] != 2 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "mim: capacitor $name has no two plates, w and l"
        }
        lappend found [list {*}$nodes [dict get $parameters w] [dict get $parameters l]]
    }
    return $found
}

# Count capacitors by their plate nets and size: {top bottom w l} count ...
proc mimtest::tally {capacitors} {
    set counts [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor top bottom w l
        dict incr counts [list $top $bottom [expr {max($w, $l)}] [expr {min($w, $l)}]]
    }
    return $counts
}

# Nets of capacitors that sit off the labelled nets, and the devices that reach them
# Returns {floating pairs, each with its count} and {nets of those pairs that
# any other device also reaches}.
proc mimtest::floating {devices labelled} {
    set pairs [dict create]
    foreach device $devices {
        lassign $device name nodes model parameters
        if {$model eq "sky130_fd_pr__cap_mim_m3_1" && [lindex $nodes 0] ni $labelled && [lindex $nodes 1] ni $labelled} {
            dict incr pairs $nodes
        }
    }
    set reached {}
    foreach device $devices {
        lassign $device name nodes model parameters
        if {[dict exists $pairs $nodes]} {
            continue
        }
        foreach node $nodes {
            foreach pair [dict keys $pairs] {
                if {$node in $pair && $node ni $reached} {
                    lappend reached $node
                }
            }
        }
    }
    return [list $pairs $reached]
}

# Figures of one bench run from what signoff sim prints
# signoff prints a line like "mim tt: cpp_ff=1941.5, cbot_ff=19.993".
proc mimtest::figures {text bench corner names} {
    set line ""
    foreach candidate [split $text \n] {
        if {[string match "$bench $corner: *" $candidate]} {
            set line [string range $candidate [string length "$bench $corner: "] end]
        }
    }
    if {$line eq ""} {
        error "mim: no figures of $bench at $corner in the output"
    }
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![support::number $value]} {
            error "mim: unread figure '[string trim $pair]' of $bench at $corner"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "mim: $bench printed no $name at $corner"
        }
    }
    return $figures
}

# Hand values for the 3 by 3 test array at tt
# Plate to plate, from the kit's cap_mim_m3_1 model at tt: 2.00 fF/um2 over
# the drawn 10 um by 10 um grown by its 0.15 um of dw, which stands for the
# perimeter.
# Bottom plate, from Magic's sky130A metal3 to substrate: 12.37 aF/um2 and
# 40.99 aF/um over the whole BOT metal3, which is three rows of 32.52 um by
# 10.28 um, a 1.34 um strap to each, and a 1.2 um by 33.24 um spine.
proc mimtest::hand {} {
    set side [expr {10 + 0.15}]
    set unit [expr {2.00 * $side * $side}]
    set cpp [expr {9 * $unit}]

    set rowlength [expr {1.34 + 3 * 10.84}]
    set area [expr {3 * $rowlength * 10.28 + 1.2 * 33.24}]
    set outline [expr {33.24 + 2 * (1.2 + $rowlength) + 3 * 10.28 + 2 * (2 * $rowlength + 1.2)}]
    set cbot [expr {($area * 12.37 + $outline * 40.99) / 1000.0}]
    return [dict create cpp_ff $cpp cbot_ff $cbot bottom_plate_pct [expr {100.0 * $cbot / $cpp}] \
        area_um2 $area outline_um $outline]
}

# Whether a simulated value lies within a factor of 1.5 of its hand value
# A window this wide passes what the hand model leaves out (fringe shielded by
# the next row, coupling to the dummies) and still catches a factor of 2.
proc mimtest::agrees {value hand} {
    if {![support::number $value] || ![support::number $hand] || $hand <= 0} {
        error "mim: cannot compare '$value' with '$hand'"
    }
    set ratio [expr {$value / $hand}]
    return [expr {$ratio >= 2.0 / 3.0 && $ratio <= 1.5}]
}

# Hand model

test mim-hand-1 {hand values of the test array} -body {
    set hand [mimtest::hand]
    mimtest::say "hand: [dict map {key value} $hand {format %.4g $value}]"
    list [format %.1f [dict get $hand cpp_ff]] [format %.2f [dict get $hand cbot_ff]] \
        [format %.3f [dict get $hand bottom_plate_pct]]
} -result {1854.4 24.56 1.325}

test mim-agree-1 {just inside the lower bound} -body {
    mimtest::agrees 0.67 1.0
} -result 1

test mim-agree-2 {just past the lower bound} -body {
    mimtest::agrees 0.66 1.0
} -result 0

test mim-agree-3 {just inside the upper bound} -body {
    mimtest::agrees 1.49 1.0
} -result 1

test mim-agree-4 {just past the upper bound} -body {
    mimtest::agrees 1.51 1.0
} -result 0

test mim-agree-5 {a factor of 2 either way fails} -body {
    list [mimtest::agrees 2.0 1.0] [mimtest::agrees 1.0 2.0]
} -result {0 0}

test mim-agree-6 {a garbled value fails} -body {
    mimtest::agrees nan 1.0
} -returnCodes error -match glob -result {mim: cannot compare*}

# Reading the bench's figures

test mim-figures-1 {figures of one corner} -body {
    mimtest::figures "mim ss_cold: cpp_ff=1.5\nmim tt: cpp_ff=1941.5, cbot_ff=19.993, bottom_plate_pct=1.0298\nrow met" \
        mim tt {cpp_ff cbot_ff bottom_plate_pct}
} -result {cpp_ff 1941.5 cbot_ff 19.993 bottom_plate_pct 1.0298}

test mim-figures-2 {a missing figure fails} -body {
    mimtest::figures "mim tt: cpp_ff=1941.5, cbot_ff=19.993" mim tt {cpp_ff cbot_ff bottom_plate_pct}
} -returnCodes error -result {mim: mim printed no bottom_plate_pct at tt}

test mim-figures-3 {a garbled figure fails} -body {
    mimtest::figures "mim tt: cpp_ff=1941.5, cbot_ff=n/a" mim tt {cpp_ff cbot_ff}
} -returnCodes error -result {mim: unread figure 'cbot_ff=n/a' of mim at tt}

test mim-figures-4 {no figures at the corner fails} -body {
    mimtest::figures "mim ss_cold: cpp_ff=1.5" mim tt {cpp_ff}
} -returnCodes error -result {mim: no figures of mim at tt in the output}

# Reading netlists

proc mimtest::netlist {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test mim-netlist-1 {capacitors of a small netlist} -body {
    set path [mimtest::netlist small "* small\n.subckt small A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 l=10\n+ w=10\nCw0 A B 1e-15 \$ **FLOATING\n.ends small\n"]
    mimtest::capacitors [mimtest::devices $path]
} -result {{A B 10 10}}

test mim-netlist-2 {a missing netlist fails} -body {
    mimtest::devices [file join $mimtest::scratch nothing.spice]
} -returnCodes error -match glob -result {mim: no netlist at *}

test mim-netlist-3 {an element with no model fails} -body {
    mimtest::devices [mimtest::netlist short "* short\n.subckt short A B\nX0 A\n.ends short\n"]
} -returnCodes error -match glob -result {mim: unread line in *}

test mim-netlist-4 {a size that is no number fails} -body {
    mimtest::devices [mimtest::netlist size "* size\n.subckt size A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=ten l=10\n.ends size\n"]
} -returnCodes error -match glob -result {mim: unread value in *}

test mim-netlist-5 {a cut-off netlist fails} -body {
    mimtest::devices [mimtest::netlist cut "* cut\n.subckt cut A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"]
} -returnCodes error -match glob -result {mim: * holds 1 .subckt and 0 .ends lines*}

test mim-netlist-6 {an unknown line fails} -body {
    mimtest::devices [mimtest::netlist odd "* odd\n.subckt odd A B\nQ1 A B A npn\n.ends odd\n"]
} -returnCodes error -match glob -result {mim: unread line in *}

test mim-netlist-7 {a floating pair that reaches nothing else} -body {
    set devices {
        {X0 {T B} sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}}
        {X1 {f1 f2} sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}}
        {X2 {f1 f2} sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}}
    }
    mimtest::floating $devices {T B V}
} -result {{{f1 f2} 2} {}}

test mim-netlist-8 {a floating pair that another device reaches} -body {
    set devices {
        {X0 {T f2} sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}}
        {X1 {f1 f2} sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}}
    }
    mimtest::floating $devices {T B V}
} -result {{{f1 f2} 1} f2}

# Tiler requests

test mim-tiler-1 {the tiler refuses bad requests and places nothing} -body {
    set folder [mimtest::clean]
    mimtest::say "trying bad requests in Magic"
    lassign [support::run $folder magic -dnull -noconsole \
        -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        tiler/run.tcl tests/cases/mim_reject.tcl] code output
    if {$code != 0 || ![regexp -line {^EMPTY (.*)$} $output -> empty]} {
        error "mim: the request script failed: [string range $output end-1000 end]"
    }
    set wrong {}
    set seen 0
    foreach {- name placed box outcome} [regexp -all -line -inline {^CASE (\S+) \| (\d+) \| ([^|]*) \| (.*)$} $output] {
        incr seen
        set box [string trim $box]
        if {$name eq "valid"} {
            if {$outcome ne "built" || $placed == 0 || $box eq $empty} {
                lappend wrong "$name: $placed placed, $outcome"
            }
        } elseif {![string match "refused: tiler: *" $outcome] || $placed != 0 || $box ne $empty} {
            lappend wrong "$name: $placed placed, box $box, $outcome"
        }
    }
    list $seen $wrong
} -result {14 {}}

# Extraction of the clean array

test mim-clean-1 {the clean array has nine units between TOP and BOT} -body {
    set folder [mimtest::clean]
    mimtest::say "extracting the clean array"
    file delete [file join $folder build/extracted/mim_array.spice]
    lassign [support::run $folder signoff extract $mimtest::config mim_array] code output
    mimtest::say [string trim $output]
    if {$code != 0} {
        error "mim: signoff extract failed: $output"
    }
    set path [file join $folder build/extracted/mim_array.spice]
    set counts [mimtest::tally [mimtest::capacitors [mimtest::devices $path]]]
    lsort -stride 2 -index 0 $counts
} -result {{TOP BOT 10 10} 9 {VSS VSS 4.58 1} 32}

# Bench against the hand model

test mim-bench-1 {bottom plate share agrees with the hand value} -body {
    set folder [mimtest::clean]
    mimtest::say "running the mim bench at tt"
    lassign [support::run $folder signoff sim $mimtest::config mim --corner tt] code output
    mimtest::say [string trim $output]
    if {$code != 0} {
        error "mim: signoff sim failed: $output"
    }
    set figures [mimtest::figures $output mim tt {cpp_ff cbot_ff bottom_plate_pct}]
    set hand [mimtest::hand]
    set result {}
    foreach name {cpp_ff cbot_ff bottom_plate_pct} {
        set value [dict get $figures $name]
        mimtest::say [format "%s simulated %.4g, by hand %.4g" $name $value [dict get $hand $name]]
        lappend result $name [mimtest::agrees $value [dict get $hand $name]]
    }

    # Hold plate to plate closer, since both sides use the same model
    set ratio [expr {[dict get $figures cpp_ff] / [dict get $hand cpp_ff]}]
    lappend result cpp_within_10_pct [expr {abs($ratio - 1) <= 0.1}]
    lappend result under_limit [expr {[dict get $figures bottom_plate_pct] <= 2}]
} -result {cpp_ff 1 cbot_ff 1 bottom_plate_pct 1 cpp_within_10_pct 1 under_limit 1}

# Design review row 10: an unstrapped row floats

test mim-fault-1 {an unstrapped row extracts onto floating nets of its own} -body {
    set folder [mimtest::faulty]
    mimtest::say "extracting the array with its middle row unstrapped"
    set work [file join $folder build/signoff/mim_signoff.extract.mim_array/cells/mim_array]
    file delete -force $work
    lassign [support::run $folder signoff extract $mimtest::config mim_array] code output
    mimtest::say [string trim $output]

    # Signoff refuses the netlist and names the floating plates
    set result [list exit $code]
    lappend result top_plate [regexp {unmatched nets of the layout:.*net@\S+ \(\d+ cap_mim_m3_1 top plate\)} $output]
    lappend result bottom_plate [regexp {unmatched nets of the layout:.*net@\S+ \(\d+ cap_mim_m3_1 bottom plate\)} $output]

    # Magic's own netlist shows the row on two nets that reach nothing else
    # signoff names each labelled net there labelNx, and only TOP, BOT and VSS
    # are labelled in the test array.
    set devices [mimtest::devices [file join $work flat.spice]]
    set labelled {}
    foreach device $devices {
        foreach node [lindex $device 1] {
            if {[regexp {^label\d+x$} $node] && $node ni $labelled} {
                lappend labelled $node
            }
        }
    }
    lassign [mimtest::floating $devices $labelled] pairs reached
    set units 0
    foreach {pair count} [mimtest::tally [mimtest::capacitors $devices]] {
        if {[lrange $pair 2 3] eq {10 10} && [lindex $pair 0] in $labelled} {
            incr units $count
        }
    }
    lappend result labelled [llength $labelled] floating [dict values $pairs] reached $reached strapped $units
} -result {exit 1 top_plate 1 bottom_plate 1 labelled 3 floating 3 reached {} strapped 6}

# Remove the copies
file delete -force $mimtest::scratch
cleanupTests
