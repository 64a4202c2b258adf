# Converter specification table
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root doc spec_table.tcl]

namespace eval spectest {
    variable root $support::root
    variable script [file join $support::root doc spec_table.tcl]
    variable scratch [exec mktemp -d -t spec_table_test.XXXXXX]
    variable header "row,where,value,unit,netlist"
    variable count 0
    variable dash \u2013

    # Copied from build/signoff/converter_2to1/spec/values.csv as signoff last wrote it on
    # the schematic netlist, so that the real rows are read even where nothing has been run.
    variable fixture [file join $support::root tests cases spec_table values.csv]
    variable values [file join $support::root build signoff converter_2to1 spec values.csv]
    variable configs [list [file join $support::root signoff converter_2to1.limits.toml] \
        [file join $support::root signoff converter_2to1.toml]]
}

proc spectest::say {text} {
    puts "    spec_table: $text"
    flush stdout
}

# Write a scratch file
proc spectest::write {name text} {
    variable scratch
    variable count
    set path [file join $scratch [incr count]_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a values table from its lines, header first
proc spectest::table {lines} {
    variable header
    return [write values.csv [join [concat [list $header] $lines] \n]\n]
}

# Give one row at every corner, with - leaving a corner out
proc spectest::row {name unit values {netlist schematic}} {
    set lines {}
    foreach corner {tt ss_cold ff_hot sf_hot fs_hot} value $values {
        if {$value ne "-"} {
            lappend lines "$name,$corner,$value,$unit,$netlist"
        }
    }
    return $lines
}

# Give the samples of one row at one corner
proc spectest::samples {name unit corner values} {
    set lines {}
    set sample 0
    foreach value $values {
        lappend lines "$name,$corner sample [incr sample],$value,$unit,schematic"
    }
    return $lines
}

# Read rows and values, and render them
proc spectest::render {config lines} {
    set rows [spec_table::read_rows [list [write rows.toml $config]]]
    set table [spec_table::read_values [table $lines] $rows]
    return [spec_table::render $rows $table values.csv run [list rows.toml]]
}

# Give the cells of every table line whose first cell begins with a row's name
proc spectest::cells {text name} {
    set found {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            if {$current ne ""} {
                lappend found $current
            }
            set current [expr {[string match "``$name``*" $first] ? [list $first] : ""}]
        } elseif {$current ne "" && [regexp {^     - (.*)$} $line -> next]} {
            lappend current $next
        }
    }
    if {$current ne ""} {
        lappend found $current
    }
    return $found
}

# Run the script as a program, giving its exit status, its output and its errors
proc spectest::program {args} {
    variable script
    set failed [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "spec_table did not run to its end ($code): $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# Give the name of every [[spec]] row of a TOML file, read apart from the script
proc spectest::names {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[spec\]\]} $line]
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

namespace eval spectest {

    variable hand {
# Hand rows
[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "floor"
min = 0.46
unit = "V"

[[spec]]
name = "ceiling"  # a comment after a value
max = 150
unit = "nA"
about = "a # inside a string is no comment"

[[spec]]
name = "window"
min = 0.49
max = 0.51
unit = "V"
}

    # Margins worked by hand
    #   floor   0.5 - 0.46 = 0.04, 0.4599 - 0.46 = -0.0001, 0.46 - 0.46 = 0
    #   ceiling 150 - 32.5 = 117.5, 150 - 150 = 0, 150 - 150.5 = -0.5
    #   window  0.5 sits 0.01 from both, 0.495 is 0.005 above min, 0.508 is 0.002 below max,
    #           0.515 is 0.005 above max, 0.485 is 0.005 below min
    variable handvalues [concat \
        [row floor V {0.5 0.4599 0.46 0.47 0.48}] \
        [row ceiling nA {32.5 150 150.5 100 149}] \
        [row window V {0.5 0.495 0.508 0.515 0.485}]]

    test spec_table-hand-1 {a min-only row gives value less min, negative past it and zero at it} -body {
        set text [render $hand $handvalues]
        say "floor: [lindex [cells $text floor] 0]"
        cells $text floor
    } -result {{``floor`` {at least 0.46} V {0.5 (0.04)} {0.4599 (-0.0001)} {0.46 (0)} {0.47 (0.01)} {0.48 (0.02)}}}

    test spec_table-hand-2 {a max-only row gives max less value, zero at it and negative past it} -body {
        set text [render $hand $handvalues]
        say "ceiling: [lindex [cells $text ceiling] 0]"
        cells $text ceiling
    } -result {{``ceiling`` {at most 150} nA {32.5 (117.5)} {150 (0)} {150.5 (-0.5)} {100 (50)} {149 (1)}}}

    test spec_table-hand-3 {a min/max row gives the margin to the nearer bound} -body {
        set text [render $hand $handvalues]
        say "window: [lindex [cells $text window] 0]"
        cells $text window
    } -result {{``window`` {0.49 to 0.51} V {0.5 (0.01)} {0.495 (0.005)} {0.508 (0.002)} {0.515 (-0.005)} {0.485 (-0.005)}}}

    test spec_table-hand-4 {the summary names each row's worst corner and margin} -body {
        set rows [spec_table::read_rows [list [write rows.toml $hand]]]
        set table [spec_table::read_values [table $handvalues] $rows]
        set lines [spec_table::summary $rows [dict get $table values]]
        foreach line $lines {
            say $line
        }
        set lines
    } -result {{floor worst at ss_cold, 0.4599 V, margin -0.0001 V} {ceiling worst at ff_hot, 150.5 nA, margin -0.5 nA} {window worst at sf_hot, 0.515 V, margin -0.005 V}}

    test spec_table-hand-5 {the file names its source, run and netlist, and says it is generated} -body {
        set text [render $hand $handvalues]
        list [string match {.. Generated by doc/spec_table.tcl from values.csv, the values table of ``run``, with the rows of rows.toml, on the schematic netlist. Do not edit.*} $text] \
            [regexp {\nFigures from the schematic netlist\.} $text] \
            [regexp {Mismatch samples} $text]
    } -result {1 1 0}

    test spec_table-hand-6 {a layout table says so} -body {
        set text [render $hand [concat [row floor V {0.5 0.5 0.5 0.5 0.5} layout]]]
        list [regexp {on the extracted layout\. Do not edit\.} $text] [regexp {\nFigures from the extracted layout\.} $text]
    } -result {1 1}

    # Worst sample

    variable sampled {
[[spec]]
name = "low"
min = 1
unit = "V"
samples = 3

[[spec]]
name = "high"
max = 2
unit = "V"
samples = 3
}

    test spec_table-sample-1 {the lowest sample of a min row is worst when it comes first} -body {
        set text [render $sampled [concat [samples low V tt {1.1 1.5 1.3}] [samples high V tt {1.5 1.6 1.7}]]]
        lindex [cells $text low] 0 end
    } -result {1.1 (0.1) in sample 1}

    test spec_table-sample-2 {the lowest sample of a min row is worst when it comes last} -body {
        set text [render $sampled [concat [samples low V tt {1.5 1.3 1.1}] [samples high V tt {1.5 1.6 1.7}]]]
        lindex [cells $text low] 0 end
    } -result {1.1 (0.1) in sample 3}

    test spec_table-sample-3 {the highest sample of a max row is worst when it comes first} -body {
        set text [render $sampled [concat [samples low V tt {1.5 1.5 1.6}] [samples high V tt {1.9 1.5 1.7}]]]
        lindex [cells $text high] 0 end
    } -result {1.9 (0.1) in sample 1}

    test spec_table-sample-4 {the highest sample of a max row is worst when it comes last} -body {
        set text [render $sampled [concat [samples low V tt {1.5 1.5 1.6}] [samples high V tt {1.5 1.7 1.9}]]]
        lindex [cells $text high] 0 end
    } -result {1.9 (0.1) in sample 3}

    test spec_table-sample-5 {a samples row has its own table at the typical corner, and the summary names the sample} -body {
        set lines [concat [samples low V tt {1.2 1.05 1.3}] [samples high V tt {1.5 1.6 1.7}]]
        set text [render $sampled $lines]
        set rows [spec_table::read_rows [list [write rows.toml $sampled]]]
        set summary [spec_table::summary $rows [dict get [spec_table::read_values [table $lines] $rows] values]]
        say [lindex $summary 0]
        list [lindex [cells $text low] 0] [regexp {\.\. list-table:: Mismatch samples} $text] [lindex $summary 0]
    } -result {{``low`` tt {at least 1} V {1.2 (0.2)} {1.05 (0.05)} {1.3 (0.3)} {1.05 (0.05) in sample 2}} 1 {low worst at tt sample 2, 1.05 V, margin 0.05 V}}

    # Corners, stretch rows and rows not measured

    variable partial {
[[spec]]
name = "typical_only"
min = 55
unit = "%"
corners = ["tt"]
reason = "the limit applies at the typical corner only"

[[spec]]
name = "extremes"
min = 45
unit = "%"
corners = ["ss_cold", "fs_hot"]
reason = "the limit applies at the extremes"

[[spec]]
name = "ripple"
max = 20
unit = "mV"
stretch = true

[[spec]]
name = "area"
figure = "converter_2to1.area_um2"
max = 25000
unit = "um2"

[[spec]]
name = "stopped"
max = 1.0
corners = ["fs_hot", "ff_hot"]
reason = "leakage matters only when hot"
at = {vdd = 1.1}
samples = 2
}
    variable partialvalues [concat \
        [row typical_only % {73.5 - - - -}] \
        [row extremes % {- 61.75 - - 50}] \
        [row ripple mV {19.8 24.25 24.1 19.9 22.6}]]

    test spec_table-partial-1 {a row at some corners has an en dash at the others} -body {
        set text [render $partial $partialvalues]
        list [cells $text typical_only] [cells $text extremes]
    } -result [list [list [list ``typical_only`` {at least 55} % {73.5 (18.5)} $dash $dash $dash $dash]] \
        [list [list ``extremes`` {at least 45} % $dash {61.75 (16.75)} $dash $dash {50 (5)}]]]

    test spec_table-partial-2 {a stretch row is marked after its name} -body {
        set text [render $partial $partialvalues]
        lindex [cells $text ripple] 0
    } -result {{``ripple`` (stretch)} {at most 20} mV {19.8 (0.2)} {24.25 (-4.25)} {24.1 (-4.1)} {19.9 (0.1)} {22.6 (-2.6)}}

    test spec_table-partial-3 {a row without values is listed as not measured} -body {
        set text [render $partial $partialvalues]
        cells $text area
    } -result {{``area`` {at most 25000} um2 {not measured} {not measured} {not measured} {not measured} {not measured}}}

    test spec_table-partial-4 {a samples row without values is listed as not measured at each of its corners} -body {
        set text [render $partial $partialvalues]
        cells $text stopped
    } -result {{{``stopped`` at vdd=1.1} fs_hot {at most 1} ratio {not measured} {not measured} {not measured}} {{``stopped`` at vdd=1.1} ff_hot {at most 1} ratio {not measured} {not measured} {not measured}}}

    test spec_table-partial-5 {the summary says which rows were not measured} -body {
        set rows [spec_table::read_rows [list [write rows.toml $partial]]]
        set summary [spec_table::summary $rows [dict get [spec_table::read_values [table $partialvalues] $rows] values]]
        lrange $summary 2 end
    } -result {{ripple worst at ss_cold, 24.25 mV, margin -4.25 mV (stretch)} {area not measured} {stopped not measured}}

    test spec_table-partial-6 {samples under a condition are read as signoff writes them} -body {
        set lines [concat $partialvalues [list \
            {stopped,fs_hot vdd=1.1 sample 1,0.4,,schematic} \
            {stopped,fs_hot vdd=1.1 sample 2,0.45,,schematic} \
            {stopped,ff_hot vdd=1.1 sample 1,0.42,,schematic}]]
        set text [render $partial $lines]
        cells $text stopped
    } -result [list [list {``stopped`` at vdd=1.1} fs_hot {at most 1} ratio {0.4 (0.6)} {0.45 (0.55)} {0.45 (0.55) in sample 2}] \
        [list {``stopped`` at vdd=1.1} ff_hot {at most 1} ratio {0.42 (0.58)} $dash {0.42 (0.58) in sample 1}]]

    test spec_table-partial-7 {a row judged on the mean of its samples goes into the corners table} -body {
        set text [render {
[[spec]]
name = "offset"
max = 2
unit = "mV"
samples = 30
statistic = "mean"
} [list {offset,"tt, mean of 30 samples",1.25,mV,schematic}]]
        cells $text offset
    } -result [list [list {``offset`` (mean of 30 samples)} {at most 2} mV {1.25 (0.75)} $dash $dash $dash $dash]]

    test spec_table-partial-8 {a 3sigma row shows the worse of its two bounds, and a third value fails} -body {
        set config {
[[spec]]
name = "offset"
min = -2
max = 2
unit = "mV"
samples = 30
statistic = "3sigma"
}
        set bounds [list {offset,"tt, 3sigma of 30 samples",-1.5,mV,schematic} {offset,"tt, 3sigma of 30 samples",1.75,mV,schematic}]
        set text [render $config $bounds]
        list [lindex [cells $text offset] 0 3] \
            [catch {render $config [concat $bounds [list {offset,"tt, 3sigma of 30 samples",0.5,mV,schematic}]]} message] $message
    } -match glob -result {{1.75 (0.25)} 1 {*gives offset at tt, 3sigma of 30 samples as 0.5, which disagrees with -1.5 above it}}

    # Repeated values

    test spec_table-repeat-1 {a value printed twice at two precisions is taken once} -body {
        set text [render $hand [concat [row floor V {0.4995521 0.5 0.5 0.5 0.5}] {floor,tt,0.499552,V,schematic}]]
        lindex [cells $text floor] 0 3
    } -result {0.4996 (0.03955)}

    test spec_table-repeat-2 {a repeat that differs by 2e-5 relative fails} -body {
        render $hand [concat [row floor V {1 0.5 0.5 0.5 0.5}] {floor,tt,1.00002,V,schematic}]
    } -returnCodes error -match glob -result {spec_table: line 7 of * gives floor at tt as 1.00002, which disagrees with 1 above it}

    test spec_table-repeat-3 {a repeated sample that disagrees fails} -body {
        render $sampled [concat [samples low V tt {1.5 1.3 1.1}] {{low,tt sample 2,1.31,V,schematic}}]
    } -returnCodes error -match glob -result {*gives low at tt sample 2 as 1.31, which disagrees with 1.3 above it}

    # Broken values tables

    test spec_table-values-1 {a missing values table fails} -body {
        set rows [spec_table::read_rows [list [write rows.toml $hand]]]
        spec_table::read_values [file join $scratch nothing.csv] $rows
    } -returnCodes error -match glob -result {spec_table: no values table at *nothing.csv}

    test spec_table-values-2 {a missing configuration fails} -body {
        spec_table::read_rows [list [write rows.toml $hand] [file join $scratch nothing.toml]]
    } -returnCodes error -match glob -result {spec_table: no configuration at *nothing.toml}

    test spec_table-values-3 {a table without signoff's header fails} -body {
        set rows [spec_table::read_rows [list [write rows.toml $hand]]]
        spec_table::read_values [write values.csv "row,where,value,unit\nfloor,tt,0.5,V\n"] $rows
    } -returnCodes error -match glob -result {spec_table: * does not begin with signoff's header*}

    test spec_table-values-4 {a garbled value fails} -body {
        render $hand [row floor V {0.5 0.5 0.4x9 0.5 0.5}]
    } -returnCodes error -match glob -result {spec_table: line 4 of * holds '0.4x9' for floor at ff_hot}

    test spec_table-values-5 {a nan fails} -body {
        render $hand [row floor V {0.5 nan 0.5 0.5 0.5}]
    } -returnCodes error -match glob -result {*holds 'nan' for floor at ss_cold}

    test spec_table-values-6 {an empty value fails} -body {
        render $hand [row floor V {0.5 0.5 0.5 0.5 {}}]
    } -returnCodes error -match glob -result {*holds '' for floor at fs_hot}

    test spec_table-values-7 {a where that is not a corner fails} -body {
        render $hand {floor,tt_hot,0.5,V,schematic}
    } -returnCodes error -match glob -result {spec_table: line 2 of * is at 'tt_hot', which is neither a corner nor a corner's sample}

    test spec_table-values-8 {a sample without its number fails} -body {
        render $sampled {{low,tt sample,1.5,V,schematic}}
    } -returnCodes error -match glob -result {*is at 'tt sample', which is neither a corner nor a corner's sample}

    test spec_table-values-9 {a condition that the row does not set fails} -body {
        render $hand {{floor,ss_cold vdd=0.9,0.5,V,schematic}}
    } -returnCodes error -match glob -result {*is at 'ss_cold vdd=0.9', which is not one of the conditions of floor}

    test spec_table-values-10 {a netlist that is neither schematic nor layout fails} -body {
        render $hand [row floor V {0.5 0.5 0.5 0.5 0.5} configured]
    } -returnCodes error -match glob -result {spec_table: line 2 of * comes from the 'configured' netlist, which is neither schematic nor layout}

    test spec_table-values-11 {schematic and layout values in one table fail} -body {
        render $hand [concat [row floor V {0.5 0.5 0.5 0.5 0.5}] [row ceiling nA {1 1 1 1 1} layout]]
    } -returnCodes error -match glob -result {spec_table: line 7 of * comes from the layout netlist, and the lines above it from the schematic netlist}

    test spec_table-values-12 {a row that no configuration defines fails} -body {
        render $hand [concat [row floor V {0.5 0.5 0.5 0.5 0.5}] [row vout_nowhere V {0.5 0.5 0.5 0.5 0.5}]]
    } -returnCodes error -match glob -result {spec_table: line 7 of * gives vout_nowhere, which no \[\[spec\]\] row defines}

    test spec_table-values-13 {a line with a field missing fails} -body {
        render $hand {floor,tt,0.5,V}
    } -returnCodes error -match glob -result {spec_table: line 2 of * does not hold 5 fields: floor,tt,0.5,V}

    test spec_table-values-14 {a value in another unit than its row fails} -body {
        render $hand {floor,tt,500,mV,schematic}
    } -returnCodes error -match glob -result {*gives floor in 'mV', and its row is in 'V'}

    test spec_table-values-15 {a value at a corner outside the row's corners fails} -body {
        render $partial {typical_only,ss_cold,60,%,schematic}
    } -returnCodes error -match glob -result {*puts typical_only at ss_cold, which is not among its corners (tt)}

    test spec_table-values-16 {a sample beyond the row's count fails} -body {
        render $sampled {{low,tt sample 4,1.5,V,schematic}}
    } -returnCodes error -match glob -result {*gives sample 4 of low, which has 3 samples}

    test spec_table-values-17 {a sample of a row without samples fails, and so does a corner of a row with them} -body {
        list [catch {render $hand {{floor,tt sample 1,0.5,V,schematic}}} first] $first \
            [catch {render $sampled {low,tt,1.5,V,schematic}} second] $second
    } -match glob -result {1 {*gives a sample of floor, which is not judged sample by sample} 1 {*gives low at tt alone, and the row has 3 samples}}

    test spec_table-values-18 {a table with no values fails} -body {
        render $hand {}
    } -returnCodes error -match glob -result {spec_table: * holds no values}

    # Broken configurations

    test spec_table-rows-1 {a [[spec]] without a name fails} -body {
        spec_table::read_rows [list [write rows.toml "\[\[spec\]\]\nname = \"floor\"\nmin = 1\n\n\[\[spec\]\]\nfigure = \"loaded.vout_v\"\nmin = 0.46\n"]]
    } -returnCodes error -match glob -result {spec_table: the \[\[spec\]\] at line 5 of * has no name}

    test spec_table-rows-2 {an unreadable line in a [[spec]] block fails} -body {
        spec_table::read_rows [list [write rows.toml "\[\[spec\]\]\nname = \"floor\"\nmin = 0.46 0.47\n"]]
    } -returnCodes error -match glob -result {spec_table: line 3 of * cannot be read (text after the value): min = 0.46 0.47}

    test spec_table-rows-3 {a line without a key in a [[spec]] block fails} -body {
        spec_table::read_rows [list [write rows.toml "\[\[spec\]\]\nname = \"floor\"\nmin 0.46\n"]]
    } -returnCodes error -match glob -result {spec_table: line 3 of * cannot be read inside a \[\[spec\]\] block: min 0.46}

    test spec_table-rows-4 {an unclosed list in a [[spec]] block fails} -body {
        spec_table::read_rows [list [write rows.toml "\[\[spec\]\]\nname = \"floor\"\nmin = 1\ncorners = \[\"tt\"\n"]]
    } -returnCodes error -match glob -result {spec_table: line 4 of * cannot be read (an array is not closed)*}

    test spec_table-rows-5 {an unknown key, a wrong type and an unknown corner each fail} -body {
        set results {}
        foreach line {{limit = 1} {min = "0.46"} {corners = ["tt", "hot"]}} {
            catch {spec_table::read_rows [list [write rows.toml "\[\[spec\]\]\nname = \"floor\"\nmax = 2\n$line\n"]]} message
            lappend results $message
        }
        set results
    } -match glob -result {{*line 4 of * holds the unknown key limit} {*line 4 of * gives min as a string, not a number} {*line 4 of * names 'hot' among its corners, which is not one of *}}

    test spec_table-rows-6 {a row with no limit, or defined twice, fails} -body {
        list [catch {spec_table::read_rows [list [write rows.toml "\[\[spec\]\]\nname = \"floor\"\nunit = \"V\"\n"]]} first] $first \
            [catch {spec_table::read_rows [list [write rows.toml $hand] [write rows.toml $hand]]} second] $second
    } -match glob -result {1 {spec_table: row floor in * has neither min nor max} 1 {spec_table: row floor is defined in * and again at line 7 of *}}

    test spec_table-rows-7 {other tables are skipped whole, and every [[spec]] key is read} -body {
        set rows [spec_table::read_rows [list [write rows.toml {
kind = "analog"
include = "signoff/converter_2to1.limits.toml"

[[corner]]
name = "odd"
params = {vddio = 3.0}

[[bench]]
name = "stopped"
values = [
    "not, a row",
]

[[spec]]
name = "stopped_output"
figure = 'stopped.vout_stop_ratio'
max = 1_0.0  # underscores are allowed in numbers
corners = ["fs_hot", "ff_hot",]
reason = "S1 leaks into \"VOUT\" only when hot"
at = { vdd = 1.1, cload = ["1p", "4p"] }
samples = 8
stretch = false
statistic = "worst"
about = "highest VOUT over VBB/2"

[[fault]]
name = "switch_width_tenth"
fails = "spec:vout_heavy"
}]]]
        set row [dict get $rows stopped_output]
        list [dict keys $rows] [dict get $row max] [dict get $row corners] [dict get $row reason] [dict get $row at] [dict get $row samples]
    } -result {stopped_output 10.0 {fs_hot ff_hot} {S1 leaks into "VOUT" only when hot} {vdd 1.1 cload {1p 4p}} 8}

    # The program

    test spec_table-program-1 {too few arguments give the usage and exit 2} -body {
        lassign [program values.csv out.rst run] status output
        list $status $output
    } -result {2 {usage: doc/spec_table.tcl VALUES.csv OUTPUT.rst 'RUN COMMAND' LIMITS.toml [CONFIG.toml ...]}}

    test spec_table-program-2 {an error exits 1, names its cause and writes nothing} -body {
        set target [file join $scratch broken.rst]
        lassign [program [table {floor,tt_hot,0.5,V,schematic}] $target run [write rows.toml $hand]] status output
        list $status [regexp {\nerror: spec_table: line 2 of \S+ is at 'tt_hot'} $output] [file exists $target]
    } -result {1 1 0}

    test spec_table-program-3 {a clean run writes the file and a line per row} -body {
        set target [file join $scratch hand.rst]
        lassign [program [table $handvalues] $target run [write rows.toml $hand]] status output
        foreach line [split $output \n] {
            puts "    $line"
        }
        list $status [regexp {spec_table: ceiling worst at ff_hot, 150.5 nA, margin -0.5 nA} $output] [file size $target]
    } -match glob -result {0 1 [1-9]*}

    # The real rows

    # A cell's bounding box holds at every corner
    variable boxrows {
[[spec]]
name = "area"
figure = "converter_2to1.area_um2"
max = 25000
unit = "um2"
}

    test spec_table-box-1 {a bounding box reaches every corner with its margin} -body {
        set text [render $boxrows [list "area,the bounding box of converter_2to1,22983.66,um2,layout"]]
        say "area: [lindex [cells $text area] 0]"
        cells $text area
    } -result {{``area`` {at most 25000} um2 {2.298e+04 (2016)} {2.298e+04 (2016)} {2.298e+04 (2016)} {2.298e+04 (2016)} {2.298e+04 (2016)}}}

    test spec_table-box-2 {a bounding box of another cell than the row's figure fails} -body {
        render $boxrows [list "area,the bounding box of nocell,22983.66,um2,layout"]
    } -returnCodes error -match glob -result {*bounding box of nocell*converter_2to1.area_um2*}

    test spec_table-real-1 {the copied values table with the project's configurations names every row} -body {
        set target [file join $scratch fixture.rst]
        lassign [program $fixture $target {signoff run signoff/converter_2to1.toml} {*}$configs] status output
        if {$status != 0} {
            error $output
        }
        set channel [open $target r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        set missing {}
        set names {}
        foreach config $configs {
            foreach name [names $config] {
                lappend names $name
                if {[llength [cells $text $name]] == 0} {
                    lappend missing $name
                }
            }
        }
        say "[llength $names] rows in the configurations, missing from the table: [expr {$missing eq "" ? "none" : $missing}]"
        list [expr {[llength $names] > 0}] $missing [regexp {\nFigures from the schematic netlist\.} $text]
    } -result {1 {} 1}

    test spec_table-real-2 {the current values table, or the copy where there is none, names every row} -body {
        set source $values
        if {![file isfile $source]} {
            say "no values table at $values, so the copy is read"
            set source $fixture
        }
        set target [file join $scratch current.rst]
        lassign [program $source $target {signoff run signoff/converter_2to1.toml} {*}$configs] status output
        if {$status != 0} {
            error $output
        }
        set channel [open $target r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        set missing {}
        foreach config $configs {
            foreach name [names $config] {
                if {[llength [cells $text $name]] == 0} {
                    lappend missing $name
                }
            }
        }
        say "read $source, missing from the table: [expr {$missing eq "" ? "none" : $missing}]"
        set missing
    } -result {}

    file delete -force $scratch
}

cleanupTests
