# Output resistance against the hand model
set here [file dirname [file normalize [info script]]]
source [file join $here .. model rout.tcl]

namespace eval routbench {
    variable root [file dirname $::here]

    # Clocks and load steps of the two runs
    variable slow_fclk 25e3
    variable slow_steps {50e-9 100e-9}
    variable fast_steps {1e-6 3e-6}
    # The lowest is the heavy bench's clock, ten times the nominal clock
    variable fast_choices {1e6 1.25e6 1.6e6 2e6 2.5e6 3.15e6 4e6 5e6 6.3e6 8e6 10e6}
    variable fast_share [expr {1.0 / 3}]
    variable slow_share 0.9

    # Steps in whole periods of at least 0.4 us: load in from the fifth, first mean over 20 to 30,
    # step at 30, second mean over 40 to 50
    # A load drawn before VOUT has risen pulls it below ground, where VBOOST can no longer wake.
    variable steps {5 10 20 30 31 40 50}
    variable shortest_step 0.4e-6

    # Lowest mean VOUT, as a share of VBB, of a block that still converts
    variable running 0.25

    # Warm-up at the loaded bench's clock, long enough for VBOOST to settle at ss_cold
    # A block started cold at a few MHz never lifts VBOOST at ss_cold.
    variable nominal_fclk 100e3
    variable warm_periods 10
}

proc routbench::say {text} {
    puts stderr "rout: $text"
}

proc routbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Read a SPICE number with an optional scale factor and unit, such as 10p, 2.3fF or 1meg
proc routbench::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$} $text -> mantissa scale unit]} {
        error "not a number: \"$text\""
    }

    # Read the mantissa with scan, because expr takes a leading zero as octal
    scan $mantissa %f value
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Read the subcircuits of a netlist: name to {ports body}
# Continuation lines are joined, comments dropped, and any other dot line but the subcircuit's own is refused.
proc routbench::subcircuits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: a continuation line comes first"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    set circuits [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$path: subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            set body {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "$path: .ends outside a subcircuit"
            }
            dict set circuits $current [list $ports $body]
            set current ""
        } elseif {[string index $first 0] eq "."} {
            if {$first ni {.end}} {
                error "$path: unread line \"$line\""
            }
        } elseif {$current ne ""} {
            lappend body $words
        } else {
            error "$path: element outside a subcircuit \"$line\""
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    return $circuits
}

# Flatten one subcircuit into devices: {kind model nets params}
# Kinds are x (a kit device), c and r. Top-level nets keep their names, inner ones get their path.
proc routbench::flatten {circuits top {map {}} {path ""}} {
    if {![dict exists $circuits $top]} {
        error "no subcircuit $top in the netlist"
    }
    lassign [dict get $circuits $top] ports body
    if {$path eq ""} {
        foreach port $ports {
            dict set map $port $port
        }
    }
    set devices {}
    foreach words $body {
        set name [lindex $words 0]
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set local {}
        foreach net $nets {
            lappend local [expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}]
        }
        switch -- [string index $name 0] {
            x {
                set model [lindex $nets end]
                set pins [lrange $local 0 end-1]
                if {[dict exists $circuits $model]} {
                    set inner [lindex [dict get $circuits $model] 0]
                    if {[llength $inner] != [llength $pins]} {
                        error "$name gives [llength $pins] nets to $model, which has [llength $inner] ports"
                    }
                    set submap [dict create]
                    foreach port $inner pin $pins {
                        dict set submap $port $pin
                    }
                    lappend devices {*}[routbench::flatten $circuits $model $submap "$path$name/"]
                } else {
                    lappend devices [list x $model $pins $params]
                }
            }
            c - r {
                if {[llength $nets] != 3} {
                    error "unread element \"$words\""
                }
                lappend devices [list [string index $name 0] "" [lrange $local 0 1] [dict create value [routbench::number [lindex $nets 2]]]]
            }
            default {
                error "unread element \"$words\""
            }
        }
    }
    return $devices
}

# Test whether a two-terminal element joins nets a and b, in either order
proc routbench::joins {nets a b} {
    lassign $nets first second
    return [expr {($first eq $a && $second eq $b) || ($first eq $b && $second eq $a)}]
}

# Gather the flying, output and booster MIM devices, the parasitic capacitance and the switch fingers
proc routbench::survey {devices} {
    set survey [dict create cfly {} cout {} boost1 {} boost2 {} cfly_wire 0.0 cout_wire 0.0 \
        boost1_wire 0.0 boost2_wire 0.0 cbot 0.0 s1 {} s2 {} s3 {} s4 {}]
    foreach device $devices {
        lassign $device kind model nets params
        if {$kind eq "c"} {
            set value [dict get $params value]
            foreach {part a b} {cfly_wire top bot cout_wire vout vss boost1_wire n1 pa boost2_wire n2 pb} {
                if {[routbench::joins $nets $a $b]} {
                    dict set survey $part [expr {[dict get $survey $part] + $value}]
                }
            }
            if {[routbench::joins $nets top vss] || [routbench::joins $nets bot vss]} {
                dict set survey cbot [expr {[dict get $survey cbot] + $value}]
            }
            continue
        }
        if {$kind ne "x"} {
            continue
        }
        switch -- $model {
            sky130_fd_pr__cap_mim_m3_1 {
                set size [routbench::size $params]
                foreach {part a b} {cfly top bot cout vout vss boost1 n1 pa boost2 n2 pb} {
                    if {[routbench::joins $nets $a $b]} {
                        dict lappend survey $part $size
                    }
                }
            }
            sky130_fd_pr__pfet_01v8_lvt {
                lassign $nets drain gate source
                if {[routbench::joins [list $drain $source] vbb top]} {
                    dict lappend survey s1 [routbench::size $params]
                }
            }
            sky130_fd_pr__nfet_01v8_lvt {
                lassign $nets drain gate source
                foreach {switch a b} {s2 bot vout s3 top vout s4 bot vss} {
                    if {[routbench::joins [list $drain $source] $a $b]} {
                        dict lappend survey $switch [routbench::size $params]
                    }
                }
            }
        }
    }
    foreach part {cfly cout s1 s2 s3 s4} {
        if {[llength [dict get $survey $part]] == 0} {
            error "the netlist holds no $part"
        }
    }
    return $survey
}

# Read w and l of a device, with its multiplier
proc routbench::size {params} {
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "a device has no $key"
        }
    }
    set count 1
    foreach key {m mult} {
        if {[dict exists $params $key]} {
            set count [expr {$count * [routbench::number [dict get $params $key]]}]
        }
    }
    return [list [routbench::number [dict get $params w]] [routbench::number [dict get $params l]] $count]
}

# Run one deck in the run folder and read its "name = number" lines
proc routbench::ngspice {name deck} {
    set folder [routbench::env SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $name.sp: $message"
    }
    foreach pattern {{(?n)^Error} {(?n)^ERROR} {(?n)^Fatal} {failed}} {
        if {[regexp $pattern $text]} {
            error "ngspice reported an error on $name.sp, see $log"
        }
    }
    set figures [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $key [routbench::number $value]
    }
    return $figures
}

# Fetch figures that a deck must have printed
proc routbench::figures {figures names deck} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$deck printed no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# Measure the plate-to-plate capacitance of each MIM size at the corner
# A side with no units, such as a booster left out of a netlist, gives no capacitance and runs nothing.
proc routbench::mim_capacitance {sizes} {
    if {[llength $sizes] == 0} {
        return 0.0
    }
    set header [routbench::env SIGNOFF_HEADER]
    set deck "* MIM capacitance at the corner\n.include \"$header\"\n"
    set distinct [lsort -unique [lmap size $sizes {lrange $size 0 1}]]
    set index 0
    foreach size $distinct {
        lassign $size w l
        incr index
        append deck "xc$index n$index 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
        append deck "vc$index n$index 0 dc 0 ac 1\n"
    }
    append deck ".control\nac lin 1 1meg 1meg\n"
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let c$i = abs(imag(i(vc$i)))/(2*pi*1e6)\necho \"c$i = \$&c$i\"\n"
    }
    append deck ".endc\n.end"
    set figures [routbench::ngspice mim $deck]

    set unit [dict create]
    set index 0
    foreach size $distinct {
        incr index
        dict set unit $size [lindex [routbench::figures $figures c$index mim] 0]
    }
    set total 0.0
    foreach size $sizes {
        lassign $size w l count
        set total [expr {$total + $count * [dict get $unit [list $w $l]]}]
    }
    return $total
}

# Append one clock period to a PWL point list, returning its end
proc routbench::clock_period {name time period edge vdd} {
    upvar 1 $name points
    set high [expr {$period / 2}]
    lappend points $time 0 [expr {$time + $edge}] $vdd [expr {$time + $high}] $vdd [expr {$time + $high + $edge}] 0
    return [expr {$time + $period}]
}

# Run the block at one clock with a load step and read VOUT at both loads, VBOOST and the dead time
proc routbench::transient {name fclk loads} {
    variable steps
    variable shortest_step
    variable running
    variable nominal_fclk
    variable warm_periods
    set header [routbench::env SIGNOFF_HEADER]
    set netlist [routbench::env SIGNOFF_NETLIST]
    set vdd [routbench::number [routbench::env SIGNOFF_VDD]]
    set period [expr {1.0 / $fclk}]
    lassign $loads first second

    # Start at the nominal clock, then switch to this run's clock
    set edge [expr {min(2e-9, $period / 100)}]
    set points {0 0}
    set time 2e-6
    for {set i 0} {$i < $warm_periods} {incr i} {
        set time [routbench::clock_period points $time [expr {1.0 / $nominal_fclk}] 2e-9 $vdd]
    }
    set start $time
    set periods [expr {max(1, int(ceil($shortest_step / $period - 1e-9)))}]
    lassign [lmap count $steps {expr {$start + $count * $periods * $period}}] on full mean1 step stepped mean2 end
    while {$time < $end + $period / 2} {
        set time [routbench::clock_period points $time $period $edge $vdd]
    }
    set clock [join $points " "]
    set maxstep [expr {$period / 40}]
    set last [expr {$end - $period}]
    set deck [string map [list @header $header @netlist $netlist @clock $clock \
        @on $on @full $full @firstend $step @secondload $stepped @first $first @second $second \
        @mean1 $mean1 @mean2 $mean2 @end $end @maxstep $maxstep @last $last @fall [expr {$last + $period / 2}]] {* Block transient with a load step
.include "@header"
.include "@netlist"
xdut vbb 0 clk vout converter_2to1
vbb vbb 0 pwl(0 0 2u {vdd})
vclk clk 0 pwl(@clock)
iload vout 0 pwl(0 0 @on 0 @full @first @firstend @first @secondload @second)
.control
set num_threads=1
tran @maxstep @end 0 uic
meas tran vout_first avg v(vout) from=@mean1 to=@firstend
meas tran vout_second avg v(vout) from=@mean2 to=@end
meas tran vout_mean avg v(vout) from=@mean1 to=@end
meas tran vboost_mean avg v(xdut.vboost) from=@mean1 to=@end
let half = v(vbb)[length(v(vbb))-1]/2
meas tran p2_fall when v(xdut.p2)=$&half fall=1 td=@last
meas tran p1_rise when v(xdut.p1)=$&half rise=1 td=@last
meas tran p1_fall when v(xdut.p1)=$&half fall=1 td=@fall
meas tran p2_rise when v(xdut.p2)=$&half rise=1 td=@fall
let dead = ((p1_rise - p2_fall) + (p2_rise - p1_fall))/2
echo "vout_first = $&vout_first"
echo "vout_second = $&vout_second"
echo "vout_mean = $&vout_mean"
echo "vboost_mean = $&vboost_mean"
echo "dead = $&dead"
.endc
.end}]
    set figures [routbench::ngspice $name $deck]
    lassign [routbench::figures $figures {vout_first vout_second vout_mean vboost_mean dead} $name] v1 v2 vout vboost dead
    foreach level [list $v1 $v2] {
        if {$level < $running * $::env(SIGNOFF_VDD)} {
            error "$name: the block is not converting (VOUT $level V)"
        }
    }
    if {$dead <= 0} {
        error "$name: the phases overlap (dead time [expr {$dead / 1e-9}] ns)"
    }
    return [dict create rout [expr {($v1 - $v2) / ($second - $first)}] vout $vout vboost $vboost dead $dead]
}

# Bias each switch's leaf schematic in its on state and read its resistance
# S1 passes VBB with its gate at VSS, S2 and S3 pass VOUT with their gates at VBOOST,
# and S4 passes VSS with its gate at VBB.
proc routbench::resistances {name survey vout vboost} {
    variable root
    set header [routbench::env SIGNOFF_HEADER]
    set leaves {switch_p_finger s1 switch_n_finger s2 switch_n_finger s3 switch_n_finger s4}
    set deck "* Switch on-resistance at the corner\n.include \"$header\"\n"
    foreach leaf {switch_n_finger switch_p_finger} {
        append deck ".include \"[file join $root leaves $leaf.spice]\"\n"
    }

    # Read each leaf's own finger size
    set widths [dict create]
    foreach leaf {switch_n_finger switch_p_finger} {
        set path [file join $root leaves $leaf.spice]
        set inner [routbench::flatten [routbench::subcircuits $path] $leaf]
        if {[llength $inner] != 1} {
            error "$path holds [llength $inner] devices, not one finger"
        }
        dict set widths $leaf [lrange [routbench::size [lindex $inner 0 3]] 0 1]
    }
    set bias [dict create \
        s1 [list vdd 0 vdd vdd] \
        s2 [list $vout $vboost $vout 0] \
        s3 [list $vout $vboost $vout 0] \
        s4 [list 0 vdd 0 0]]
    foreach {leaf switch} $leaves {
        set fingers 0
        foreach size [dict get $survey $switch] {
            lassign $size w l count
            lassign [dict get $widths $leaf] leaf_w leaf_l
            if {abs($w - $leaf_w) > 1e-6 || abs($l - $leaf_l) > 1e-6} {
                error "$switch has a $w by $l um finger, which is not a $leaf"
            }
            incr fingers [expr {int($count)}]
        }
        lassign [dict get $bias $switch] source gate drain well
        append deck "v${switch}s ${switch}s 0 {$source}\n"
        append deck "v${switch}d ${switch}d 0 {$drain+1m}\n"
        append deck "v${switch}g ${switch}g 0 {$gate}\n"
        append deck "v${switch}w ${switch}w 0 {$well}\n"
        for {set i 1} {$i <= $fingers} {incr i} {
            append deck "x${switch}f$i ${switch}s ${switch}g ${switch}d ${switch}w $leaf\n"
        }
    }
    append deck ".control\nop\n"
    foreach switch {s1 s2 s3 s4} {
        append deck "let r_$switch = 1m/abs(i(v${switch}d))\necho \"r_$switch = \$&r_$switch\"\n"
    }
    append deck ".endc\n.end"
    set figures [routbench::ngspice $name $deck]
    return [routbench::figures $figures {r_s1 r_s2 r_s3 r_s4} $name]
}

# Output capacitance that the stage sees, with the booster's flying capacitors
# The booster resets the low flying node to VOUT, so in each half period one of
# its two capacitors stands on VOUT beside COUT and shares the output's ripple.
proc routbench::output_capacitance {cout boost1 boost2} {
    foreach value [list $cout $boost1 $boost2] {
        if {![string is double -strict $value] || $value < 0} {
            error "a capacitance is a number of zero or more, not \"$value\""
        }
    }
    return [expr {$cout + ($boost1 + $boost2) / 2.0}]
}

# Evaluate the model for one run
proc routbench::model {capacitance resistances run fclk} {
    lassign $capacitance cfly cout cbot
    lassign $resistances r1 r2 r3 r4
    return [rout::model [dict create cfly $cfly cout $cout cbot $cbot \
        r1 $r1 r2 $r2 r3 $r3 r4 $r4 tdead [dict get $run dead] fclk $fclk]]
}

proc routbench::main {} {
    variable slow_fclk
    variable slow_steps
    variable fast_steps
    variable fast_choices
    variable fast_share
    variable slow_share

    # Read the capacitors and switches from the netlist
    set netlist [routbench::env SIGNOFF_NETLIST]
    set devices [routbench::flatten [routbench::subcircuits $netlist] converter_2to1]
    set survey [routbench::survey $devices]
    set cfly [expr {[routbench::mim_capacitance [dict get $survey cfly]] + [dict get $survey cfly_wire]}]
    set cout [expr {[routbench::mim_capacitance [dict get $survey cout]] + [dict get $survey cout_wire]}]
    set boost {}
    foreach side {boost1 boost2} {
        lappend boost [expr {[routbench::mim_capacitance [dict get $survey $side]] + [dict get $survey ${side}_wire]}]
    }
    set cout_seen [routbench::output_capacitance $cout {*}$boost]
    set capacitance [list $cfly $cout_seen [dict get $survey cbot]]
    routbench::say [format "CFLY %.3f pF, COUT %.3f pF, booster capacitors %.3f and %.3f pF, flying-node parasitics %.1f fF" \
        [expr {$cfly / 1e-12}] [expr {$cout / 1e-12}] [expr {[lindex $boost 0] / 1e-12}] [expr {[lindex $boost 1] / 1e-12}] \
        [expr {[dict get $survey cbot] / 1e-15}]]
    routbench::say [format "COUT as the stage sees it %.3f pF" [expr {$cout_seen / 1e-12}]]

    # Slow clock
    routbench::say "block at [expr {$slow_fclk / 1e3}] kHz"
    set slow [routbench::transient slow $slow_fclk $slow_steps]
    set slow_r [routbench::resistances slow_switches $survey [dict get $slow vout] [dict get $slow vboost]]
    set slow_model [routbench::model $capacitance $slow_r $slow $slow_fclk]
    if {[dict get $slow_model slow_share] < $slow_share} {
        error "the slow run is not slow-switching dominated (share [dict get $slow_model slow_share])"
    }

    # Try the fast clocks from the lowest where the slow run's switches put the slow part under a third
    # The fast run's own VBOOST and dead time move the share, so a clock that misses it gives way to the next.
    set fast_model ""
    foreach choice $fast_choices {
        if {$choice * [dict get $slow dead] >= 0.45} {
            break
        }
        set trial [routbench::model $capacitance $slow_r $slow $choice]
        if {[dict get $trial slow_share] >= $fast_share} {
            continue
        }
        routbench::say "block at [expr {$choice / 1e6}] MHz"
        set fast [routbench::transient fast $choice $fast_steps]
        set fast_r [routbench::resistances fast_switches $survey [dict get $fast vout] [dict get $fast vboost]]
        set trial [routbench::model $capacitance $fast_r $fast $choice]
        if {[dict get $trial slow_share] < $fast_share} {
            set fast_model $trial
            set fast_fclk $choice
            break
        }
        routbench::say [format "slow part %.3f of the total at %g MHz, over a third" [dict get $trial slow_share] [expr {$choice / 1e6}]]
    }
    if {$fast_model eq ""} {
        error "no clock in $fast_choices puts the slow part under a third at this corner"
    }

    # Report
    foreach {label value scale} [list \
        r1_kohm [lindex $fast_r 0] 1e3 r2_kohm [lindex $fast_r 1] 1e3 r3_kohm [lindex $fast_r 2] 1e3 r4_kohm [lindex $fast_r 3] 1e3 \
        dead_ns [dict get $fast dead] 1e-9 fast_fclk_mhz $fast_fclk 1e6 slow_share_fast [dict get $fast_model slow_share] 1 \
        rout_slow_kohm [dict get $slow rout] 1e3 model_slow_kohm [dict get $slow_model total] 1e3 \
        rout_fast_kohm [dict get $fast rout] 1e3 model_fast_kohm [dict get $fast_model total] 1e3] {
        puts [format "%s = %.6g" $label [expr {$value / $scale}]]
    }
    puts [format "ssl_ratio = %.6g" [expr {[dict get $slow rout] / [dict get $slow_model total]}]]
    puts [format "fsl_ratio = %.6g" [expr {[dict get $fast rout] / [dict get $fast_model total]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch routbench::main message]} {
        puts stderr "rout: error: $message"
        exit 1
    }
}
