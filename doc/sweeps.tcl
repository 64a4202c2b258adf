#!/usr/bin/env tclsh
# Datasheet sweeps
set here [file dirname [file normalize [info script]]]
source [file join $here .. model rout.tcl]
source [file join $here .. studies corner.tcl]

namespace eval sweeps {
    variable root [file dirname $::here]
    variable script doc/sweeps.tcl
    variable config signoff/converter_2to1.toml
    variable netlist build/extracted/converter_2to1.spice
    variable folder build/sweeps
    variable data doc/data

    # Every run is at VBB 1.0 V
    variable vbb 1.0
    variable limit 0.46
    variable nominal 100e3
    variable jobs 2

    # Loads in amperes at each clock
    variable loads {
        100e3 {0 100e-9 200e-9 300e-9 400e-9 500e-9 600e-9 700e-9 800e-9 1e-6}
        1e6 {0 100e-9 200e-9 500e-9 1e-6 2e-6 3e-6 4e-6 5e-6}
    }
    variable clocks {25e3 50e3 100e3 200e3 400e3 700e3 1e6 2e6}
    variable clock_load 200e-9

    # A block started cold above this clock never lifts VBOOST at ss_cold, so it is started at the nominal clock
    variable cold_limit 200e3

    variable startup_corners {ss_cold ff_hot}
    variable startup_load 200e-9
    variable startup_periods 50
    variable startup_points 8

    # Process, resistor corner, capacitor corner and temperature
    variable corners {
        tt {tt nom nom 27}
        ss_cold {ss low low -40}
        ff_hot {ff low low 85}
    }

    # Switch resistances and dead time of the tt rout run, held fixed at every clock
    variable model_inputs {cfly 14.228e-12 cout 6.514e-12 cbot 162.2e-15
        r1 3.624e3 r2 1.300e3 r3 1.300e3 r4 0.820e3 tdead 14.55e-9}
}

proc sweeps::say {text} {
    puts "sweeps: $text"
    flush stdout
}

# Read a plain finite number
proc sweeps::number {text {what value}} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || [scan $text %f value] != 1
            || abs($value) == Inf} {
        error "sweeps: $what is not a plain finite number: '$text'"
    }
    return $value
}

# Read the "name = value" lines of an ngspice log
# Any error line or failed measurement makes the whole run fail.
proc sweeps::figures {text names} {
    foreach pattern {{(?n)^\s*(Error|ERROR|Fatal).*$} {(?n)^.*failed.*$}} {
        if {[regexp $pattern $text line]} {
            error "sweeps: ngspice reported an error: [string trim $line]"
        }
    }
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (.*)$} $text] {
        dict set found $name [string trim $value]
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "sweeps: the log has no $name"
        }
        dict set figures $name [sweeps::number [dict get $found $name] $name]
    }
    return $figures
}

# Read a wrdata table written with wr_singlescale and wr_vecnames into rows of numbers
proc sweeps::waveform {text names} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "sweeps: the waveform has fewer than two rows"
    }
    set heading [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$heading ne [concat time $names]} {
        error "sweeps: the waveform has columns {$heading}, not {[concat time $names]}"
    }
    set rows {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $heading]} {
            error "sweeps: waveform line $index has [llength $words] values, not [llength $heading]"
        }
        set row [lmap word $words {sweeps::number $word "waveform line $index"}]
        if {[llength $rows] > 0 && [lindex $row 0] < [lindex $rows end 0]} {
            error "sweeps: waveform time runs back at line $index"
        }
        lappend rows $row
    }
    return $rows
}

# Sample the rows at the given times by linear interpolation
# A time within a billionth of the span past either end is taken at that end, because
# the run's stop time is rounded when it is written into the deck.
proc sweeps::resample {rows times} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set slack [expr {1e-9 * ($last - $first)}]
    set index 0
    set count [llength $rows]
    set samples {}
    set previous -Inf
    foreach time $times {
        if {$time < $first - $slack || $time > $last + $slack} {
            error [format "sweeps: time %g s lies outside the waveform (%g to %g s)" $time $first $last]
        }
        if {$time < $previous} {
            error [format "sweeps: sample times must rise, and %g s follows %g s" $time $previous]
        }
        set previous $time
        set at [expr {min(max($time, $first), $last)}]
        while {$index < $count - 2 && [lindex $rows $index+1 0] < $at} {
            incr index
        }
        set left [lindex $rows $index]
        set right [lindex $rows $index+1]
        set span [expr {[lindex $right 0] - [lindex $left 0]}]
        set share [expr {$span > 0 ? ($at - [lindex $left 0]) / $span : 0.0}]
        set sample [list $time]
        foreach a [lrange $left 1 end] b [lrange $right 1 end] {
            lappend sample [expr {$a + $share * ($b - $a)}]
        }
        lappend samples $sample
    }
    return $samples
}

# Give the lowest and highest value of one column, with the first time at which each occurs
proc sweeps::extremes {rows column} {
    if {[llength $rows] == 0} {
        error "sweeps: no rows to search"
    }
    lassign [list [lindex $rows 0 $column] [lindex $rows 0 0]] low low_time
    lassign [list $low $low_time] high high_time
    foreach row $rows {
        set value [lindex $row $column]
        if {$value eq ""} {
            error "sweeps: a row has no column $column"
        }
        if {$value < $low} {
            lassign [list $value [lindex $row 0]] low low_time
        }
        if {$value > $high} {
            lassign [list $value [lindex $row 0]] high high_time
        }
    }
    return [dict create min $low min_time $low_time max $high max_time $high_time]
}

# Find the load at which VOUT first falls to the limit, interpolating between the points either side
# Points are {load vout} pairs in any order. A sweep that never reaches the limit has no such load.
proc sweeps::crossing {points limit} {
    set limit [sweeps::number $limit limit]
    set checked {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "sweeps: a point is a load and a VOUT, not {$point}"
        }
        lassign $point load vout
        lappend checked [list [sweeps::number $load load] [sweeps::number $vout vout]]
    }
    if {[llength $checked] < 2} {
        error "sweeps: a crossing needs at least two points"
    }
    set sorted [lsort -real -index 0 $checked]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {[lindex $a 0] == [lindex $b 0]} {
            error [format "sweeps: the load %g A appears twice" [lindex $a 0]]
        }
    }
    lassign [lindex $sorted 0] load vout
    if {$vout <= $limit} {
        error [format "sweeps: VOUT is %g V at the lightest load %g A, already at or below %g V" $vout $load $limit]
    }
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        lassign $a load_a vout_a
        lassign $b load_b vout_b
        if {$vout_b <= $limit} {
            return [expr {$load_a + ($vout_a - $limit) / ($vout_a - $vout_b) * ($load_b - $load_a)}]
        }
    }
    lassign [lindex $sorted end] load vout
    error [format "sweeps: VOUT never falls to %g V, and is %g V at the heaviest load %g A" $limit $vout $load]
}

# Give the efficiency in percent from the output and the two input powers
proc sweeps::efficiency {vout iload pvbb pclk} {
    set input [expr {$pvbb + $pclk}]
    if {$input <= 0} {
        error "sweeps: the input power is $input W, not above zero"
    }
    return [expr {100.0 * $vout * $iload / $input}]
}

# Give the output resistance from a reference voltage, the loaded VOUT and the load
proc sweeps::resistance {reference vout iload} {
    if {$iload <= 0} {
        error "sweeps: an output resistance needs a load above zero, not $iload"
    }
    return [expr {($reference - $vout) / $iload}]
}

# Write a CSV file that names its generator and commit on its first line
proc sweeps::write_csv {path commit columns rows} {
    variable script
    set channel [open $path w]
    puts $channel "# generated by $script at commit $commit"
    puts $channel [join $columns ,]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $channel
            error "sweeps: a row of $path has [llength $row] values, not [llength $columns]"
        }
        set cells {}
        foreach value $row {
            if {[string is double -strict $value]} {
                lappend cells [format %.6g $value]
            } elseif {[regexp {^[A-Za-z][\w.]*$} $value]} {
                lappend cells $value
            } else {
                close $channel
                error "sweeps: '$value' in a row of $path is neither a number nor a plain name"
            }
        }
        puts $channel [join $cells ,]
    }
    close $channel
}

# Name the commit, marking a work tree whose sources differ from it
proc sweeps::commit {} {
    variable root
    set hash [exec git -C $root rev-parse --short=12 HEAD]
    set changes [exec git -C $root status --porcelain -- . :!doc/data :!doc/plots/*.svg :!doc/plots/*.png]
    if {$changes ne ""} {
        append hash -dirty
    }
    return $hash
}

# Write the corner's model header, as signoff writes it
proc sweeps::header {corner} {
    variable corners
    variable vbb
    if {![dict exists $corners $corner]} {
        error "sweeps: unknown corner $corner"
    }
    lassign [dict get $corners $corner] process res cap temp
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "sweeps: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    return "[corner::header $kit $process $res $cap $temp $vbb]\n"
}

# Write a number for a deck
proc sweeps::g {value} {
    return [format %.6g $value]
}

# Name a run after its corner, clock, load and start
proc sweeps::run_name {corner fclk iload {suffix ""}} {
    return [format "%s_%gk_%gn%s" $corner [expr {$fclk / 1e3}] [expr {$iload / 1e-9}] $suffix]
}

# Write a deck that starts cold at its own clock, ramps the load in over periods 5 to 15
# and averages periods 40 to 50, as the loaded bench does
proc sweeps::cold_deck {corner fclk iload {wave ""}} {
    variable netlist
    variable root
    set period [expr {1.0 / $fclk}]
    set on [sweeps::g [expr {2e-6 + 5 * $period}]]
    set full [sweeps::g [expr {2e-6 + 15 * $period}]]
    set t0 [sweeps::g [expr {2e-6 + 40 * $period}]]
    set t1 [sweeps::g [expr {2e-6 + 50 * $period}]]
    set deck "* 2:1 converter at [sweeps::g [expr {$iload / 1e-9}]] nA and [sweeps::g [expr {$fclk / 1e3}]] kHz, started cold\n[sweeps::header $corner]"
    append deck ".include [file join $root $netlist]\n"
    append deck "xdut vbb 0 clk vout converter_2to1\n"
    append deck "vbb vbb 0 pwl(0 0 2u {vdd})\n"
    append deck "vclk clk 0 pulse(0 {vdd} 2u 2n 2n [sweeps::g [expr {$period / 2 - 2e-9}]] [sweeps::g $period])\n"
    append deck "iload vout 0 pwl(0 0 $on 0 $full $iload)\n"
    append deck ".control\nset num_threads=1\ntran [sweeps::g [expr {$period / 80}]] $t1 0 uic\n"
    append deck [sweeps::measures $t0 $t1 vclk]
    if {$wave ne ""} {
        append deck "set wr_singlescale\nset wr_vecnames\nwrdata $wave v(vout) v(xdut.vboost)\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Write a deck that starts at the nominal clock, raises it after five periods,
# ramps the load in over raised periods 5 to 15 and averages periods 40 to 60, as the heavy bench does
proc sweeps::raised_deck {corner fclk iload} {
    variable netlist
    variable root
    variable nominal
    set period [expr {1.0 / $fclk}]
    set raise [sweeps::g [expr {2e-6 + 5 / $nominal}]]
    set on [sweeps::g [expr {$raise + 5 * $period}]]
    set full [sweeps::g [expr {$raise + 15 * $period}]]
    set t0 [sweeps::g [expr {$raise + 40 * $period}]]
    set t1 [sweeps::g [expr {$raise + 60 * $period}]]
    set deck "* 2:1 converter at [sweeps::g [expr {$iload / 1e-9}]] nA and [sweeps::g [expr {$fclk / 1e3}]] kHz, raised from [sweeps::g [expr {$nominal / 1e3}]] kHz\n[sweeps::header $corner]"
    append deck ".include [file join $root $netlist]\n"
    append deck "xdut vbb 0 clk vout converter_2to1\n"
    append deck "vbb vbb 0 pwl(0 0 2u {vdd})\n"
    append deck "vslow slow 0 pulse(0 {vdd} 2u 2n 2n [sweeps::g [expr {0.5 / $nominal - 2e-9}]] [sweeps::g [expr {1.0 / $nominal}]])\n"
    append deck "vfast fast 0 pulse(0 {vdd} $raise 2n 2n [sweeps::g [expr {$period / 2 - 2e-9}]] [sweeps::g $period])\n"
    append deck "bclk clk 0 v = time < $raise ? v(slow) : v(fast)\n"
    append deck "iload vout 0 pwl(0 0 $on 0 $full $iload)\n"
    append deck ".control\nset num_threads=1\ntran [sweeps::g [expr {$period / 200}]] $t1 0 uic\n"
    append deck [sweeps::measures $t0 $t1 bclk]
    append deck ".endc\n.end\n"
    return $deck
}

# Measure the window's means and print them
proc sweeps::measures {t0 t1 clock} {
    return [string map [list @t0 $t0 @t1 $t1 @clock $clock] {let pvbb_w = -v(vbb)*i(vbb)
let pclk_w = -v(clk)*i(@clock)
meas tran vout_avg avg v(vout) from=@t0 to=@t1
meas tran pvbb avg pvbb_w from=@t0 to=@t1
meas tran pclk avg pclk_w from=@t0 to=@t1
meas tran vboost_avg avg v(xdut.vboost) from=@t0 to=@t1
echo "vout_v = $&vout_avg"
echo "pvbb_w = $&pvbb"
echo "pclk_w = $&pclk"
echo "vboost_v = $&vboost_avg"
}]
}

# Write the deck of one operating point, started cold or raised by its clock
proc sweeps::point_deck {corner fclk iload} {
    variable cold_limit
    if {$fclk <= $cold_limit} {
        return [sweeps::cold_deck $corner $fclk $iload]
    }
    return [sweeps::raised_deck $corner $fclk $iload]
}

# Run decks, at most jobs at a time, and give each run's log
proc sweeps::run_all {runs} {
    variable root
    variable folder
    variable jobs
    variable pending
    variable logs
    set directory [file join $root $folder]
    file mkdir $directory
    set pending [dict create]
    set logs [dict create]
    set queue [dict keys $runs]
    set total [llength $queue]
    set started 0
    set here [pwd]
    cd $directory
    try {
        while {[llength $queue] > 0 || [dict size $pending] > 0} {
            while {[llength $queue] > 0 && [dict size $pending] < $jobs} {
                set name [lindex $queue 0]
                set queue [lrange $queue 1 end]
                set channel [open $name.sp w]
                puts -nonewline $channel [dict get $runs $name]
                close $channel
                file delete -force $name.wave
                sweeps::say "run [incr started] of $total: $name"
                set pipe [open [list | env OMP_NUM_THREADS=1 ngspice -b $name.sp 2>@1] r]
                fconfigure $pipe -blocking 0
                dict set pending $name {}
                fileevent $pipe readable [list sweeps::collect $name $pipe]
            }
            vwait sweeps::logs
        }
    } finally {
        cd $here
    }
    return $logs
}

# Gather one run's output, and keep its log and status when it ends
proc sweeps::collect {name pipe} {
    variable pending
    variable logs
    dict append pending $name [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set text [dict get $pending $name]
    dict unset pending $name
    set channel [open $name.log w]
    puts -nonewline $channel $text
    close $channel
    if {$failed} {
        append text "\nERROR: ngspice exited abnormally: $message\n"
    }
    dict set logs $name $text
}

# Read a finished run's figures, naming its log on failure
proc sweeps::result {logs name names} {
    variable folder
    if {[catch {sweeps::figures [dict get $logs $name] $names} figures]} {
        error "$figures (see [file join $folder $name.log])"
    }
    return $figures
}

# Plan the operating points of the load and clock sweeps
proc sweeps::plan {which} {
    variable loads
    variable clocks
    variable clock_load
    set points {}
    if {"load" in $which} {
        dict for {fclk list} $loads {
            foreach iload $list {
                lappend points [list $fclk $iload]
            }
        }
    }
    if {"frequency" in $which} {
        foreach fclk $clocks {
            lappend points [list $fclk $clock_load] [list $fclk 0]
        }
    }
    return $points
}

# Fetch one operating point's figures with its efficiency
proc sweeps::point {logs fclk iload} {
    set figures [sweeps::result $logs [sweeps::run_name tt $fclk $iload] {vout_v pvbb_w pclk_w vboost_v}]
    set efficiency 0.0
    if {$iload > 0} {
        set efficiency [sweeps::efficiency [dict get $figures vout_v] $iload \
            [dict get $figures pvbb_w] [dict get $figures pclk_w]]
    }
    dict set figures efficiency_pct $efficiency
    return $figures
}

# Write the load sweeps and their limit loads
proc sweeps::load_tables {logs commit} {
    variable loads
    variable vbb
    variable limit
    variable data
    variable root
    set limits {}
    set failures {}
    dict for {fclk list} $loads {
        set rows {}
        set points {}
        foreach iload $list {
            set figures [sweeps::point $logs $fclk $iload]
            lassign [lmap name {vout_v efficiency_pct vboost_v pvbb_w pclk_w} {dict get $figures $name}] \
                vout efficiency vboost pvbb pclk
            lappend rows [list [expr {$iload / 1e-6}] $vout $efficiency $vboost [expr {$pvbb / $vbb / 1e-9}] [expr {$pclk / 1e-9}]]
            lappend points [list $iload $vout]
        }
        set name [format load_%gkhz.csv [expr {$fclk / 1e3}]]
        sweeps::write_csv [file join $root $data $name] $commit {iload_ua vout_v efficiency_pct vboost_v iin_na pclk_nw} $rows
        sweeps::say "wrote $data/$name"
        foreach row $rows {
            sweeps::say [format "  %g kHz, %6.3f uA: VOUT %.4f V, efficiency %5.1f %%" [expr {$fclk / 1e3}] {*}[lrange $row 0 2]]
        }
        if {[catch {sweeps::crossing $points $limit} load]} {
            lappend failures "[expr {$fclk / 1e3}] kHz: $load"
            continue
        }
        sweeps::say [format "VOUT reaches %.2f V at %.4f uA at %g kHz" $limit [expr {$load / 1e-6}] [expr {$fclk / 1e3}]]
        lappend limits [list [expr {$fclk / 1e3}] [expr {$load / 1e-6}]]
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    sweeps::write_csv [file join $root $data load_limit.csv] $commit {fclk_khz iload_ua} $limits
    sweeps::say "wrote $data/load_limit.csv"
}

# Write the clock sweep with the hand model beside it
proc sweeps::frequency_table {logs commit} {
    variable clocks
    variable clock_load
    variable model_inputs
    variable vbb
    variable data
    variable root
    set rows {}
    foreach fclk $clocks {
        set loaded [sweeps::point $logs $fclk $clock_load]
        set noload [sweeps::point $logs $fclk 0]
        set vout_noload [dict get $noload vout_v]
        set vout [dict get $loaded vout_v]
        set half [sweeps::resistance [expr {$vbb / 2}] $vout $clock_load]
        set step [sweeps::resistance $vout_noload $vout $clock_load]
        set model [rout::model [dict merge $model_inputs [dict create fclk $fclk]]]
        lappend rows [list [expr {$fclk / 1e3}] $vout [dict get $loaded efficiency_pct] [dict get $loaded vboost_v] \
            $vout_noload [expr {[dict get $noload pvbb_w] / $vbb / 1e-9}] \
            [expr {$half / 1e3}] [expr {$step / 1e3}] [expr {[dict get $model total] / 1e3}] [dict get $model slow_share]]
        sweeps::say [format "%7g kHz: VOUT %.4f V, efficiency %5.1f %%, R %.2f kohm from VBB/2, %.2f kohm from no load, model %.2f kohm" \
            [expr {$fclk / 1e3}] $vout [dict get $loaded efficiency_pct] [expr {$half / 1e3}] [expr {$step / 1e3}] [expr {[dict get $model total] / 1e3}]]
    }
    sweeps::write_csv [file join $root $data frequency.csv] $commit \
        {fclk_khz vout_v efficiency_pct vboost_v vout_noload_v iin_noload_na rout_half_kohm rout_noload_kohm model_kohm model_slow_share} $rows
    sweeps::say "wrote $data/frequency.csv"
}

# Write each start-up waveform, sampled at fixed phases of the clock
proc sweeps::startup_tables {logs commit} {
    variable startup_corners
    variable startup_load
    variable startup_periods
    variable startup_points
    variable nominal
    variable folder
    variable data
    variable root
    set period [expr {1.0 / $nominal}]
    set times {}
    for {set index 0} {$index <= $startup_periods * $startup_points} {incr index} {
        lappend times [expr {2e-6 + $index * $period / $startup_points}]
    }
    set summary {}
    foreach corner $startup_corners {
        set name [sweeps::run_name $corner $nominal $startup_load _startup]
        set figures [sweeps::result $logs $name {vout_v pvbb_w pclk_w vboost_v}]
        set path [file join $root $folder $name.wave]
        if {![file isfile $path]} {
            error "sweeps: $name wrote no waveform ($folder/$name.wave)"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set wave [sweeps::waveform $text {v(vout) v(xdut.vboost)}]
        set rows [sweeps::resample $wave $times]
        set rows [lmap row $rows {lreplace $row 0 0 [expr {[lindex $row 0] / 1e-6}]}]
        sweeps::write_csv [file join $root $data startup_$corner.csv] $commit {time_us vout_v vboost_v} $rows
        sweeps::say "wrote $data/startup_$corner.csv"

        # Take the extremes from every simulated point, which the sampled table can miss
        set vout [sweeps::extremes $wave 1]
        set vboost [sweeps::extremes $wave 2]
        set efficiency [sweeps::efficiency [dict get $figures vout_v] $startup_load [dict get $figures pvbb_w] [dict get $figures pclk_w]]
        lappend summary [list $corner [dict get $vout min] [expr {[dict get $vout min_time] / 1e-6}] \
            [dict get $vout max] [expr {[dict get $vout max_time] / 1e-6}] \
            [dict get $vboost max] [expr {[dict get $vboost max_time] / 1e-6}] \
            [dict get $figures vout_v] [dict get $figures vboost_v] $efficiency]
        sweeps::say [format "%s: VOUT from %.4f V at %.2f us to %.4f V at %.2f us, VBOOST up to %.4f V at %.2f us, mean VOUT %.4f V" \
            {*}[lrange [lindex $summary end] 0 7]]
    }
    sweeps::write_csv [file join $root $data startup_summary.csv] $commit \
        {corner vout_min_v vout_min_us vout_max_v vout_max_us vboost_max_v vboost_max_us vout_v vboost_v efficiency_pct} $summary
    sweeps::say "wrote $data/startup_summary.csv"
}

proc sweeps::main {which} {
    variable root
    variable config
    variable netlist
    variable startup_corners
    variable startup_load
    variable nominal
    variable data
    foreach name $which {
        if {$name ni {load frequency startup}} {
            error "sweeps: unknown sweep $name, give load, frequency or startup"
        }
    }

    # Extract the block
    if {![file isfile [file join $root build gds converter_2to1.gds]]} {
        error "sweeps: build/gds/converter_2to1.gds is missing, run make -s all first"
    }
    set here [pwd]
    cd $root
    try {
        sweeps::say "extracting converter_2to1"
        exec signoff extract $config converter_2to1 >@ stdout 2>@ stderr
    } finally {
        cd $here
    }
    if {![file isfile [file join $root $netlist]]} {
        error "sweeps: signoff extract wrote no $netlist"
    }
    set commit [sweeps::commit]
    sweeps::say "commit $commit"

    # Plan the runs, each operating point once
    set runs [dict create]
    foreach point [sweeps::plan $which] {
        lassign $point fclk iload
        dict set runs [sweeps::run_name tt $fclk $iload] [sweeps::point_deck tt $fclk $iload]
    }
    if {"startup" in $which} {
        foreach corner $startup_corners {
            set name [sweeps::run_name $corner $nominal $startup_load _startup]
            dict set runs $name [sweeps::cold_deck $corner $nominal $startup_load $name.wave]
        }
    }
    set logs [sweeps::run_all $runs]

    # Write the tables
    file mkdir [file join $root $data]
    if {"load" in $which} {
        sweeps::load_tables $logs $commit
    }
    if {"frequency" in $which} {
        sweeps::frequency_table $logs $commit
    }
    if {"startup" in $which} {
        sweeps::startup_tables $logs $commit
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set which [expr {[llength $argv] > 0 ? $argv : {load frequency startup}}]
    if {[catch {sweeps::main $which} message]} {
        puts stderr "sweeps: error: $message"
        exit 1
    }
}
