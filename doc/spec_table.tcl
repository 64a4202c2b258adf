#!/usr/bin/env tclsh
# Specification table
package require csv

namespace eval spec_table {
    variable corners {tt ss_cold ff_hot sf_hot fs_hot}
    variable typical tt
    variable statistics {worst mean sigma sigma/mean 3sigma}
    variable tolerance 1e-5
    variable dash \u2013
}

# Accept plain decimal numbers only
proc spec_table::number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Skip spaces from an index
proc spec_table::blank {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Read one TOML value at an index, giving its type, its value and the index after it
# Arrays hold {type value} pairs, and inline tables map each key to such a pair.
proc spec_table::value {text index} {
    set index [blank $text $index]
    set rest [string range $text $index end]
    switch -- [string index $rest 0] {
        "\"" {
            if {[string match {"""*} $rest]} {
                error "multi-line strings are not read"
            }
            set result ""
            set position 1
            while {1} {
                set char [string index $rest $position]
                if {$char eq ""} {
                    error "a string is not closed"
                }
                if {$char eq "\""} {
                    return [list string $result [expr {$index + $position + 1}]]
                }
                if {$char eq "\\"} {
                    set code [string index $rest [incr position]]
                    switch -- $code {
                        b { append result \b }
                        t { append result \t }
                        n { append result \n }
                        f { append result \f }
                        r { append result \r }
                        "\"" { append result "\"" }
                        "\\" { append result "\\" }
                        u - U {
                            set length [expr {$code eq "u" ? 4 : 8}]
                            set hex [string range $rest [expr {$position + 1}] [expr {$position + $length}]]
                            if {![regexp "^\[0-9a-fA-F\]{$length}\$" $hex]} {
                                error "a \\$code escape needs $length hex digits"
                            }
                            append result [format %c 0x$hex]
                            incr position $length
                        }
                        default { error "a string holds the unknown escape \\$code" }
                    }
                } else {
                    append result $char
                }
                incr position
            }
        }
        ' {
            if {[string match '''* $rest]} {
                error "multi-line strings are not read"
            }
            set end [string first ' $rest 1]
            if {$end < 0} {
                error "a string is not closed"
            }
            return [list string [string range $rest 1 [expr {$end - 1}]] [expr {$index + $end + 1}]]
        }
        "\[" {
            set items {}
            incr index
            while {1} {
                set index [blank $text $index]
                if {[string index $text $index] eq "\]"} {
                    return [list array $items [incr index]]
                }
                lassign [value $text $index] type item index
                lappend items [list $type $item]
                set index [blank $text $index]
                switch -- [string index $text $index] {
                    , { incr index }
                    "\]" {}
                    default { error "an array is not closed" }
                }
            }
        }
        "\{" {
            set table [dict create]
            set index [blank $text [incr index]]
            if {[string index $text $index] eq "\}"} {
                return [list table $table [incr index]]
            }
            while {1} {
                set index [blank $text $index]
                if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} {
                    error "an inline table holds no key at '[string range $text $index [expr {$index + 20}]]'"
                }
                lassign [value $text [expr {$index + [string length $match]}]] type item index
                if {[dict exists $table $key]} {
                    error "an inline table gives $key twice"
                }
                dict set table $key [list $type $item]
                set index [blank $text $index]
                switch -- [string index $text $index] {
                    , { incr index }
                    "\}" { return [list table $table [incr index]] }
                    default { error "an inline table is not closed" }
                }
            }
        }
    }
    if {[regexp {^(true|false)(?![\w.])} $rest word]} {
        return [list boolean [expr {$word eq "true"}] [expr {$index + [string length $word]}]]
    }
    if {[regexp {^[-+]?\d[\d_]*(\.\d[\d_]*)?([eE][-+]?\d[\d_]*)?(?![\w.:-])} $rest word]} {
        return [list number [string map {_ ""} $word] [expr {$index + [string length $word]}]]
    }
    error "no value at '[string range $rest 0 20]'"
}

# Strip the types from a value that has passed its checks
proc spec_table::plain {type item} {
    switch -- $type {
        array {
            set result {}
            foreach pair $item {
                lappend result [plain {*}$pair]
            }
            return $result
        }
        table {
            set result [dict create]
            dict for {key pair} $item {
                dict set result $key [plain {*}$pair]
            }
            return $result
        }
        default { return $item }
    }
}

# Check one key of a [[spec]] block against its type
proc spec_table::setting {key type item} {
    variable corners
    switch -- $key {
        name - figure - unit - reason - about - statistic - cell {
            set wanted string
        }
        min - max {
            set wanted number
        }
        stretch {
            set wanted boolean
        }
        samples {
            if {$type ne "number" || ![string is integer -strict $item]} {
                return "gives samples as something other than a whole number"
            }
            return ""
        }
        corners {
            if {$type ne "array" || [llength $item] == 0} {
                return "gives corners as something other than a list of corners"
            }
            foreach pair $item {
                lassign $pair inner name
                if {$inner ne "string" || $name ni $corners} {
                    return "names '$name' among its corners, which is not one of $corners"
                }
            }
            return ""
        }
        at {
            if {$type ne "table" || [dict size $item] == 0} {
                return "gives at as something other than an inline table of conditions"
            }
            dict for {name pair} $item {
                lassign $pair inner condition
                if {$inner eq "array"} {
                    if {[llength $condition] == 0} {
                        return "gives at.$name an empty list"
                    }
                    set kinds [lmap element $condition {lindex $element 0}]
                } else {
                    set kinds [list $inner]
                }
                foreach kind $kinds {
                    if {$kind ni {number string}} {
                        return "gives at.$name something other than numbers or strings"
                    }
                }
            }
            return ""
        }
        out_of_reach {
            set wanted array
        }
        default {
            return "holds the unknown key $key"
        }
    }
    if {$type ne $wanted} {
        return "gives $key as a $type, not a $wanted"
    }
    return ""
}

# Close one [[spec]] block into a row, or refuse it
proc spec_table::close_row {block file start} {
    variable statistics
    set row [dict merge [dict create name "" figure "" min "" max "" unit "" stretch 0 corners {} \
        reason "" at {} samples 0 about "" statistic worst] $block]
    dict set row file $file
    dict set row line $start
    set name [dict get $row name]
    set where "the \[\[spec\]\] at line $start of $file"
    if {$name eq ""} {
        error "spec_table: $where has no name"
    }
    if {![regexp {^\w[\w.+-]*$} $name]} {
        error "spec_table: $where is named '$name', which is not a row name"
    }
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low eq "" && $high eq "" && ![dict get $row stretch]} {
        error "spec_table: row $name in $file has neither min nor max"
    }
    if {$low ne "" && $high ne "" && $low > $high} {
        error "spec_table: row $name in $file has min above max"
    }
    if {[dict get $row statistic] ni $statistics} {
        error "spec_table: row $name in $file takes the statistic '[dict get $row statistic]', not one of $statistics"
    }
    if {([dict exists $block samples] || [dict get $row statistic] ne "worst") && [dict get $row samples] < 2} {
        error "spec_table: row $name in $file needs samples, 2 or more"
    }

    # Match conditions as signoff prints them, in lower case
    set conditions [dict create]
    dict for {key values} [dict get $row at] {
        dict set conditions [string tolower $key] $values
    }
    dict set row at $conditions
    return $row
}

# Read the [[spec]] rows of some TOML files, in their order
# Other tables are skipped whole, since only the rows bear on the table.
proc spec_table::read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        if {![file isfile $path]} {
            error "spec_table: no configuration at $path"
        }
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel

        set block ""
        set start 0
        set number 0
        foreach line [concat $lines [list {[[end]]}]] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }

            # Start or end a block at a table header
            if {[regexp {^\[(\[?)\s*([A-Za-z0-9_.-]+)\s*(\]?)\]\s*(#.*)?$} $line -> open table close] && [string length $open] == [string length $close]} {
                if {$start > 0} {
                    set row [close_row $block $path $start]
                    set name [dict get $row name]
                    if {[dict exists $rows $name]} {
                        error "spec_table: row $name is defined in [dict get $rows $name file] and again at line $start of $path"
                    }
                    dict set rows $name $row
                }
                set block ""
                set start [expr {$open eq "\[" && $table eq "spec" ? $number : 0}]
                continue
            }
            if {$start == 0} {
                if {[regexp {^\[+\s*[A-Za-z_]} $line]} {
                    error "spec_table: line $number of $path is a table header that cannot be read"
                }
                continue
            }

            # Read one key of a [[spec]] block
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
                error "spec_table: line $number of $path cannot be read inside a \[\[spec\]\] block: $line"
            }
            if {[catch {value $text 0} parsed]} {
                error "spec_table: line $number of $path cannot be read ($parsed): $line"
            }
            lassign $parsed type item index
            set index [blank $text $index]
            if {$index < [string length $text] && [string index $text $index] ne "#"} {
                error "spec_table: line $number of $path cannot be read (text after the value): $line"
            }
            if {[dict exists $block $key]} {
                error "spec_table: line $number of $path gives $key a second time"
            }
            set wrong [setting $key $type $item]
            if {$wrong ne ""} {
                error "spec_table: line $number of $path $wrong"
            }
            dict set block $key [plain $type $item]
        }
    }
    if {[dict size $rows] == 0} {
        error "spec_table: [join $paths { and }] define no \[\[spec\]\] rows"
    }
    return $rows
}

# Split a where into its corner, conditions, sample and statistic
proc spec_table::place {where} {
    variable corners
    if {[regexp {^([^\s,]+)((?: [^\s=,]+=[^\s,]+)*)(?: sample ([1-9]\d*))?$} $where -> corner conditions sample]} {
        set statistic ""
        set count ""
    } elseif {[regexp {^([^\s,]+)((?: [^\s=,]+=[^\s,]+)*), (\S+) of (\d+) samples$} $where -> corner conditions statistic count]} {
        set sample ""
    } else {
        return ""
    }
    if {$corner ni $corners} {
        return ""
    }
    return [dict create corner $corner conditions [string trim $conditions] sample $sample statistic $statistic count $count]
}

# Check that a where's conditions are one combination of the row's own
proc spec_table::fits {row conditions} {
    set wanted [dict get $row at]
    set seen {}
    foreach pair $conditions {
        if {![regexp {^([^=]+)=(.*)$} $pair -> name value] || ![dict exists $wanted $name] || $name in $seen} {
            return 0
        }
        lappend seen $name
        set found 0
        foreach allowed [dict get $wanted $name] {
            if {([number $allowed] && [number $value]) ? $allowed == $value : $allowed eq $value} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return [expr {[llength $seen] == [dict size $wanted]}]
}

# Give the corners where a row is expected
proc spec_table::expected {row} {
    variable corners
    variable typical
    if {[llength [dict get $row corners]] > 0} {
        return [dict get $row corners]
    }
    if {[dict get $row samples] > 0} {
        return [list $typical]
    }
    return $corners
}

# Check whether a value agrees with any of a list, as two printings of one value do
proc spec_table::matches {values value} {
    variable tolerance
    foreach other $values {
        if {abs($other - $value) <= $tolerance * max(abs($other), abs($value))} {
            return 1
        }
    }
    return 0
}

# Read signoff's values table into a netlist kind and row -> conditions -> place -> values
# A place is a corner and a sample number, the latter empty outside the mismatch samples.
proc spec_table::read_values {path rows} {
    if {![file isfile $path]} {
        error "spec_table: no values table at $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "spec_table: $path does not begin with signoff's header row,where,value,unit,netlist"
    }

    set kind ""
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set at "line $number of $path"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "spec_table: $at does not hold 5 fields: $line"
        }
        lassign $fields name where value unit netlist

        # Check each field alone
        if {![regexp {^\w[\w.+-]*$} $name]} {
            error "spec_table: $at names no row"
        }
        set point [place $where]
        if {$point eq "" && [regexp {^the bounding box of (\S+)$} $where -> cell]} {
            set point box
        } elseif {$point eq ""} {
            error "spec_table: $at is at '$where', which is neither a corner nor a corner's sample"
        }
        if {![number $value]} {
            error "spec_table: $at holds '$value' for $name at $where"
        }
        if {$netlist ni {schematic layout}} {
            error "spec_table: $at comes from the '$netlist' netlist, which is neither schematic nor layout"
        }
        if {$kind eq ""} {
            set kind $netlist
        } elseif {$netlist ne $kind} {
            error "spec_table: $at comes from the $netlist netlist, and the lines above it from the $kind netlist"
        }

        # Check the line against its row
        if {![dict exists $rows $name]} {
            error "spec_table: $at gives $name, which no \[\[spec\]\] row defines"
        }
        set row [dict get $rows $name]
        if {$unit ne [dict get $row unit]} {
            error "spec_table: $at gives $name in '$unit', and its row is in '[dict get $row unit]'"
        }

        # Give a cell's bounding box, which holds at every corner, to each corner of its row
        if {$point eq "box"} {
            if {[dict get $row figure] ne "$cell.area_um2"} {
                error "spec_table: $at gives $name for the bounding box of $cell, and the row's figure is [dict get $row figure]"
            }
            foreach corner [expected $row] {
                dict set table $name {} [list $corner {}] [list $value]
            }
            continue
        }
        dict with point {}
        set samples [dict get $row samples]
        set statistic_of_row [dict get $row statistic]
        if {$statistic ne ""} {
            if {$statistic ne $statistic_of_row || $count != $samples} {
                error "spec_table: $at gives the $statistic of $count samples of $name, which takes the $statistic_of_row of $samples"
            }
        } elseif {$sample ne ""} {
            if {$samples == 0 || $statistic_of_row ne "worst"} {
                error "spec_table: $at gives a sample of $name, which is not judged sample by sample"
            }
            if {$sample > $samples} {
                error "spec_table: $at gives sample $sample of $name, which has $samples samples"
            }
        } elseif {$samples > 0} {
            error "spec_table: $at gives $name at $corner alone, and the row has $samples samples"
        }
        if {$corner ni [expected $row]} {
            error "spec_table: $at puts $name at $corner, which is not among its corners ([expected $row])"
        }
        if {![fits $row $conditions]} {
            error "spec_table: $at is at '$where', which is not one of the conditions of $name"
        }

        # Accept a repeat that agrees, and at a 3sigma row both mean - 3 sigma and mean + 3 sigma
        set key [list $corner $sample]
        set distinct {}
        set known {}
        if {[dict exists $table $name $conditions $key]} {
            set known [dict get $table $name $conditions $key]
        }
        foreach earlier $known {
            if {![matches $distinct $earlier]} {
                lappend distinct $earlier
            }
        }
        set allowed [expr {$statistic_of_row eq "3sigma" ? 2 : 1}]
        if {![matches $distinct $value] && [llength $distinct] >= $allowed} {
            error "spec_table: $at gives $name at $where as $value, which disagrees with [lindex $distinct 0] above it"
        }
        dict set table $name $conditions $key [concat $known [list $value]]
    }
    if {$number == 1} {
        error "spec_table: $path holds no values"
    }
    return [dict create netlist $kind values $table]
}

# Give a value's margin to the nearer limit, or "" for a row without limits
proc spec_table::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Pick the value with the least margin from a list, the first on a tie
proc spec_table::worst {row values} {
    set chosen [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set margin [margin $row $value]
        if {$margin ne "" && $margin < [margin $row $chosen]} {
            set chosen $value
        }
    }
    return $chosen
}

# Write a value and its margin to 4 digits
proc spec_table::cell {row value} {
    set margin [margin $row $value]
    if {$margin eq ""} {
        return [format %.4g $value]
    }
    return [format "%.4g (%.4g)" $value $margin]
}

# Write a row's limits in words
proc spec_table::limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return [format "%.7g to %.7g" $low $high]
    }
    if {$low ne ""} {
        return [format "at least %.7g" $low]
    }
    if {$high ne ""} {
        return [format "at most %.7g" $high]
    }
    return none
}

# Name a row's line in the table
proc spec_table::label {row conditions} {
    set text "``[dict get $row name]``"
    if {$conditions ne ""} {
        append text " at $conditions"
    }
    if {[dict get $row statistic] ne "worst"} {
        append text " ([dict get $row statistic] of [dict get $row samples] samples)"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Give the conditions of each line of a row, from its values or else from its own at
proc spec_table::conditions_of {row values} {
    set name [dict get $row name]
    if {[dict exists $values $name]} {
        return [dict keys [dict get $values $name]]
    }
    set conditions {}
    dict for {key allowed} [dict get $row at] {
        lappend conditions $key=[join $allowed ,]
    }
    return [list [join [lsort $conditions] " "]]
}

# Check whether a row goes into the samples table
proc spec_table::sampled {row} {
    return [expr {[dict get $row samples] > 0 && [dict get $row statistic] eq "worst"}]
}

# Give one line per row: its worst place, value and margin
proc spec_table::summary {rows values} {
    set result {}
    dict for {name row} $rows {
        set unit [dict get $row unit]
        if {![dict exists $values $name]} {
            lappend result "$name not measured"
            continue
        }
        set chosen ""
        dict for {conditions places} [dict get $values $name] {
            dict for {key found} $places {
                lassign $key corner sample
                set value [worst $row $found]
                set margin [margin $row $value]
                if {$chosen eq "" || ($margin ne "" && $margin < [lindex $chosen 0])} {
                    set where [join [concat $corner $conditions [expr {$sample eq "" ? "" : "sample $sample"}]] " "]
                    set chosen [list $margin $value $where]
                }
            }
        }
        lassign $chosen margin value where
        set text "$name worst at $where, [string trim "[format %.4g $value] $unit"]"
        if {$margin eq ""} {
            append text ", no limit"
        } else {
            append text ", margin [string trim "[format %.4g $margin] $unit"]"
        }
        if {[dict get $row stretch]} {
            append text " (stretch)"
        }
        lappend result $text
    }
    return $result
}

# Write both tables as reStructuredText, rows in the order of the configurations
proc spec_table::render {rows table source run configs} {
    variable corners
    variable dash
    set values [dict get $table values]
    set netlist [expr {[dict get $table netlist] eq "layout" ? "extracted layout" : "schematic netlist"}]
    set text ".. Generated by doc/spec_table.tcl from $source, the values table of ``$run``, with the rows of [join $configs { and }], on the $netlist. Do not edit.\n\n"
    append text "Figures from the $netlist. Each figure is followed by its margin to the nearer limit, in the row's unit, which is negative where the limit is missed.\n\n"

    # Write the corners table
    append text ".. list-table:: Corners\n   :header-rows: 1\n\n   * - Row\n     - Limit\n     - Unit\n"
    foreach corner $corners {
        append text "     - $corner\n"
    }
    dict for {name row} $rows {
        if {[sampled $row]} {
            continue
        }
        set unit [dict get $row unit]
        foreach conditions [conditions_of $row $values] {
            append text "   * - [label $row $conditions]\n     - [limit $row]\n     - [expr {$unit eq "" ? "ratio" : $unit}]\n"
            foreach corner $corners {
                if {![dict exists $values $name]} {
                    set entry [expr {$corner in [expected $row] ? "not measured" : $dash}]
                } elseif {[dict exists $values $name $conditions [list $corner {}]]} {
                    set entry [cell $row [worst $row [dict get $values $name $conditions [list $corner {}]]]]
                } else {
                    set entry $dash
                }
                append text "     - $entry\n"
            }
        }
    }

    # Write the samples table, when any row has samples
    set count 0
    dict for {name row} $rows {
        if {[sampled $row]} {
            set count [expr {max($count, [dict get $row samples])}]
        }
    }
    if {$count == 0} {
        return $text
    }
    append text "\n.. list-table:: Mismatch samples\n   :header-rows: 1\n\n   * - Row\n     - Corner\n     - Limit\n     - Unit\n"
    for {set sample 1} {$sample <= $count} {incr sample} {
        append text "     - sample $sample\n"
    }
    append text "     - Worst\n"
    dict for {name row} $rows {
        if {![sampled $row]} {
            continue
        }
        set unit [dict get $row unit]
        foreach conditions [conditions_of $row $values] {
            foreach corner [expected $row] {
                append text "   * - [label $row $conditions]\n     - $corner\n     - [limit $row]\n     - [expr {$unit eq "" ? "ratio" : $unit}]\n"
                set found {}
                for {set sample 1} {$sample <= $count} {incr sample} {
                    if {![dict exists $values $name]} {
                        set entry [expr {$sample <= [dict get $row samples] ? "not measured" : $dash}]
                    } elseif {[dict exists $values $name $conditions [list $corner $sample]]} {
                        set value [worst $row [dict get $values $name $conditions [list $corner $sample]]]
                        lappend found [list $value $sample]
                        set entry [cell $row $value]
                    } else {
                        set entry $dash
                    }
                    append text "     - $entry\n"
                }

                # Pick the worst sample, the first on a tie
                set chosen ""
                foreach pair $found {
                    lassign $pair value sample
                    set margin [margin $row $value]
                    if {$margin eq ""} {
                        continue
                    }
                    if {$chosen eq "" || $margin < [margin $row [lindex $chosen 0]]} {
                        set chosen $pair
                    }
                }
                if {![dict exists $values $name]} {
                    set entry "not measured"
                } elseif {$chosen eq ""} {
                    set entry $dash
                } else {
                    set entry "[cell $row [lindex $chosen 0]] in sample [lindex $chosen 1]"
                }
                append text "     - $entry\n"
            }
        }
    }
    return $text
}

# Convert one values table into one reStructuredText file
proc spec_table::main {source target run args} {
    foreach config $args {
        puts "spec_table: reading rows from $config"
    }
    set rows [spec_table::read_rows $args]
    puts "spec_table: reading $source"
    set table [spec_table::read_values $source $rows]
    foreach line [spec_table::summary $rows [dict get $table values]] {
        puts "spec_table: $line"
    }
    set text [spec_table::render $rows $table $source $run $args]
    set channel [open $target w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    puts "spec_table: wrote $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: doc/spec_table.tcl VALUES.csv OUTPUT.rst 'RUN COMMAND' LIMITS.toml \[CONFIG.toml ...\]"
        exit 2
    }
    if {[catch {spec_table::main {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
