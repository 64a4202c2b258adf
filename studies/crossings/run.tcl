#!/usr/bin/env tclsh
# Converter crossing study
package require csv
set here [file dirname [file normalize [info script]]]
source [file join $here judge.tcl]

namespace eval study {
    variable root [file dirname [file dirname $::here]]
    variable netlist [file join $root build extracted converter_2to1.spice]
    variable layout [file join $root build gds converter_2to1.gds]
    variable work [file join $root build crossings]
    variable results studies/crossings/results.csv
    variable table doc/crossings_figures.rst
    variable jobs 2
    variable command "tclsh studies/crossings/run.tcl"

    # Case, kind, bench, fet corner, temperature, VBB, res corner, cap corner
    # A probe looks into a failing crossing, the ss_cold start-up at VBB 0.9 V.
    variable cases {
        ss_cold_0v9          crossing loaded   ss -40 0.9  low low
        ss_cold_1v1          crossing loaded   ss -40 1.1  low low
        ff_hot_0v9           crossing loaded   ff  85 0.9  low low
        ff_hot_1v1           crossing loaded   ff  85 1.1  low low
        fs_hot_0v9           crossing loaded   fs  85 0.9  nom nom
        fs_hot_1v1           crossing loaded   fs  85 1.1  nom nom
        ss_cold_mim_high     crossing loaded   ss -40 1.0  low high
        ff_hot_mim_high      crossing loaded   ff  85 1.0  low high
        fs_hot_unloaded_1v1  crossing unloaded fs  85 1.1  nom nom
        ss_cold_unloaded_0v9 probe    unloaded ss -40 0.9  low low
        ss_cold_0v95         probe    loaded   ss -40 0.95 low low
        ss_cold_1v0          probe    loaded   ss -40 1.0  low low
    }
    variable fields {case kind bench fet temp_c vbb_v res cap}
    variable waves {
        v(vbb) v(clk) v(vout) v(xdut.vboost) v(xdut.p1) v(xdut.p2) v(xdut.top) v(xdut.bot)
        v(xdut.n1) v(xdut.n2) v(xdut.pa) v(xdut.pb) v(xdut.l2) v(xdut.l3) v(xdut.g2) v(xdut.g3)
        v(xdut.x2) v(xdut.x2b) v(xdut.x3) v(xdut.x3b)
    }

    variable queue {}
    variable running 0
    variable finished 0
    variable rows [dict create]
    variable save_waves 0
}

proc study::say {text} {
    puts "crossings: $text"
    flush stdout
}

proc study::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc study::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Name the commit the study runs at, and say if tracked files differ from it
# The study's own outputs are left out, because a second run rewrites them.
proc study::commit {} {
    variable root
    variable results
    variable table
    set hash [exec git -C $root rev-parse --short=12 HEAD]
    set changed {}
    foreach line [split [exec git -C $root status --porcelain --untracked-files=no] \n] {
        set path [string range $line 3 end]
        if {$path ne "" && $path ni [list $results $table]} {
            lappend changed $path
        }
    }
    if {[llength $changed] > 0} {
        say "warning: tracked files differ from $hash: [join $changed {, }]"
        append hash " with local changes"
    }
    return $hash
}

# Refuse a missing or stale extraction
proc study::check_netlist {} {
    variable netlist
    variable layout
    foreach path [list $layout $netlist] {
        if {![file isfile $path]} {
            error "[file tail $path] is missing: run make -s all, then signoff extract signoff/converter_2to1.toml converter_2to1"
        }
    }
    if {[file mtime $netlist] < [file mtime $layout]} {
        error "the extracted netlist is older than the layout: run signoff extract signoff/converter_2to1.toml converter_2to1"
    }
    if {![regexp -nocase -line {^\.subckt converter_2to1 VBB VSS CLK VOUT\s*$} [slurp $netlist]]} {
        error "$netlist holds no subcircuit converter_2to1 VBB VSS CLK VOUT"
    }
}

# Write one case's deck into its folder
proc study::write_deck {setting} {
    variable root
    variable work
    variable netlist
    variable waves
    variable save_waves
    dict with setting {}
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set header [corner::header $kit $fet $res $cap $temp_c $vbb_v]
    set text [slurp [file join $root benches converter_$bench.sp]]

    # Take the VBOOST peak over the whole run, start-up included
    set extras [list \
        {meas tran vboost_peak max v(xdut.vboost)} \
        {echo "vboost_max_v = $&vboost_peak"}]
    if {$save_waves} {
        lappend extras {set filetype=ascii} "write run.raw [join $waves]"
    }
    set deck [crossings::deck "crossing $case, $bench bench" $header $netlist $text $extras]
    set folder [file join $work $case]
    file delete -force $folder
    spill [file join $folder run.sp] $deck

    # Start ngspice as signoff does, in the compatibility mode that the kit's models need
    spill [file join $folder .spiceinit] [join $crossings::init \n]\n
    return $folder
}

# Start the next queued case
proc study::start {} {
    variable queue
    variable running
    set queue [lassign $queue setting]
    set folder [write_deck $setting]

    # Keep ngspice's output line-buffered, or a warning on stderr can land inside a figure line
    set here [pwd]
    cd $folder
    set pipe [open |[list env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder stdbuf -oL ngspice -b run.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    incr running
    fileevent $pipe readable [list study::collect $pipe $setting $folder]
    dict with setting {
        say "$case: started at $fet, $temp_c C, VBB $vbb_v V, res $res, cap $cap ($bench bench)"
    }
}

# Gather a run's output, and judge it once ngspice has ended
proc study::collect {pipe setting folder} {
    variable output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set text $output($pipe)
    unset output($pipe)
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message options]
    spill [file join $folder run.log] $text

    set parsed [crossings::read_log $text]
    if {$failed} {
        dict lappend parsed errors "ngspice ended with [dict get $options -errorcode]"
    }

    # Record a judging error as a failed case, because an error here would stall the loop
    if {[catch {crossings::judge [dict get $setting bench] [dict get $setting vbb_v] $parsed} judged]} {
        set judged [dict create ratio "" verdict fail misses [list $judged]]
    }
    finish [crossings::row $setting $parsed $judged]
}

# Give a result row as a dict of its columns
proc study::values {row} {
    set values [dict create]
    foreach name $crossings::columns value $row {
        dict set values $name $value
    }
    return $values
}

# Record a case and start another
proc study::finish {row} {
    variable rows
    variable running
    variable finished
    variable queue
    variable jobs
    set values [values $row]
    dict set rows [dict get $values case] $row
    set figures {}
    foreach {name label unit} {
        vout_v VOUT V ratio ratio "" efficiency_pct efficiency % iin_na IVBB nA vboost_v VBOOST V
        vboost_max_v peak V
    } {
        if {[dict get $values $name] ne ""} {
            lappend figures [string trim "$label [dict get $values $name] $unit"]
        }
    }
    set verdict [dict get $values verdict]
    if {$verdict ne "pass"} {
        append verdict " ([dict get $values misses])"
    }
    say "[dict get $values case]: [join $figures {, }]: $verdict"
    incr running -1
    incr finished
    while {$running < $jobs && [llength $queue] > 0} {
        start
    }
}

proc study::table_row {cells} {
    set lines [list "   * - [lindex $cells 0]"]
    foreach cell [lrange $cells 1 end] {
        lappend lines "     - $cell"
    }
    return $lines
}

# Write one list-table of the cases of a kind
proc study::table_of {kind caption order} {
    variable rows
    set heads {
        Case FET {Temp (C)} {VBB (V)} MIM {VOUT (V)} VOUT/(VBB/2) {Efficiency (%)}
        {VBB current (nA)} {VBOOST mean (V)} {VBOOST peak (V)} Verdict
    }
    set names {case fet temp_c vbb_v cap vout_v ratio efficiency_pct iin_na vboost_v vboost_max_v verdict}
    set lines [list ".. list-table:: $caption" "   :header-rows: 1" ""]
    lappend lines {*}[table_row $heads]
    foreach case $order {
        set values [values [dict get $rows $case]]
        if {[dict get $values kind] ne $kind} {
            continue
        }
        set cells {}
        foreach name $names {
            set value [dict get $values $name]
            if {$name eq "case"} {
                set value "``$value``"
            } elseif {$name eq "verdict" && $value ne "pass"} {
                set value "fail: [dict get $values misses]"
            } elseif {$value eq ""} {
                set value \u2013
            }
            lappend cells $value
        }
        lappend lines {*}[table_row $cells]
    }
    return $lines
}

# Write the figure tables that the user guide includes
proc study::write_table {order commit} {
    variable root
    variable table
    variable results
    variable command
    set lines [list \
        ".. Generated by studies/crossings/run.tcl, which also writes $results. Do not edit." \
        "" \
        "Figures from ``$command`` at commit $commit, on the extracted netlist." \
        ""]
    lappend lines {*}[table_of crossing "Crossings" $order] ""
    lappend lines {*}[table_of probe "Probes of the ss_cold start-up" $order]
    spill [file join $root $table] [join $lines \n]\n
}

# Write the results table
proc study::write_results {order commit} {
    variable root
    variable results
    variable command
    variable rows
    set lines [list \
        "# Generated by $command at commit $commit, on build/extracted/converter_2to1.spice. Do not edit." \
        [csv::join $crossings::columns]]
    foreach case $order {
        lappend lines [csv::join [dict get $rows $case]]
    }
    spill [file join $root $results] [join $lines \n]\n
}

proc study::main {arguments} {
    variable cases
    variable fields
    variable queue
    variable jobs
    variable finished
    variable rows
    variable save_waves
    variable work
    variable root

    # Read the options and the chosen cases
    set chosen {}
    foreach argument $arguments {
        if {$argument eq "--waves"} {
            set save_waves 1
        } elseif {[string match -* $argument]} {
            error "unknown option $argument; usage: $study::command ?--waves? ?CASE ...?"
        } else {
            lappend chosen $argument
        }
    }
    set known [dict create]
    foreach $fields $cases {
        set setting [dict create]
        foreach field $fields {
            dict set setting $field [set $field]
        }
        dict set known $case $setting
    }
    foreach case $chosen {
        if {![dict exists $known $case]} {
            error "unknown case $case; the cases are [join [dict keys $known] {, }]"
        }
    }
    set order [expr {[llength $chosen] > 0 ? $chosen : [dict keys $known]}]
    foreach case $order {
        lappend queue [dict get $known $case]
    }

    # Check the kit, the netlist and the commit before any run
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    cd $root
    check_netlist
    set commit [commit]
    say "running [llength $order] cases at commit $commit, $jobs at a time, in $work"

    # Run the cases, at most jobs at once
    while {$study::running < $jobs && [llength $queue] > 0} {
        start
    }
    while {$finished < [llength $order]} {
        vwait study::finished
    }

    # Write the committed results only after a run of every case
    if {[llength $chosen] == 0} {
        write_results $order $commit
        write_table $order $commit
        say "wrote $study::results and $study::table"
    }
    set failed {}
    foreach case $order {
        if {[dict get [values [dict get $rows $case]] verdict] ne "pass"} {
            lappend failed $case
        }
    }
    say "[expr {[llength $order] - [llength $failed]}] of [llength $order] cases pass"
    return [expr {[llength $failed] > 0}]
}

# Stop on an error inside a run's callback, which would otherwise leave the loop waiting
proc study::abort {message options} {
    puts stderr "crossings: $message"
    exit 2
}
interp bgerror {} study::abort

if {[catch {study::main $argv} status]} {
    puts stderr "crossings: $status"
    exit 2
}
exit $status
