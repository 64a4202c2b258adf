# Common-centroid check

namespace eval centroid {
    variable usage "usage: tclsh checks/centroid.tcl FILE.mag ..."

    # Connection rules, besides every layer with itself
    # Stacked contacts are joined too, because Magic stores a contact over a contact
    # without the layer that they share.
    variable joins {
        ndiff ndiffc  pdiff pdiffc
        mvndiff mvndiffc  mvpdiff mvpdiffc
        psubdiff psubdiffcont  nsubdiff nsubdiffcont
        ndiffc locali  pdiffc locali  polycont locali
        mvndiffc locali  mvpdiffc locali
        psubdiffcont locali  nsubdiffcont locali
        poly polycont
        locali viali  viali metal1
        metal1 via1  via1 metal2
        metal2 via2  via2 metal3
        ndiffc viali  pdiffc viali  polycont viali
        mvndiffc viali  mvpdiffc viali
        psubdiffcont viali  nsubdiffcont viali
        viali via1  via1 via2
    }
    variable diffusions {ndiff pdiff mvndiff mvpdiff}
    variable aliases {li locali li1 locali mcon viali m1 metal1 m2 metal2 m3 metal3 v1 via1 v2 via2}

    # Grid step in um, the unit of every coordinate once read
    variable step 0.005
}

# Match channel layers
proc centroid::channel {layer} {
    return [expr {[string match *mos $layer] || [string match *moslvt $layer] || [string match *moshvt $layer]}]
}

# Resolve layer aliases
proc centroid::layer {name} {
    variable aliases
    if {[dict exists $aliases $name]} {
        return [dict get $aliases $name]
    }
    return $name
}

# Test whether two layers connect
proc centroid::joined {a b} {
    variable pairs
    if {![info exists pairs]} {
        variable joins
        set pairs [dict create]
        foreach {x y} $joins {
            dict set pairs "$x $y" 1
            dict set pairs "$y $x" 1
        }
    }
    if {$a eq $b || [dict exists $pairs "$a $b"]} {
        return 1
    }

    # Join a channel to its gate poly, which runs on through the channel
    return [expr {($a eq "poly" && [channel $b]) || ($b eq "poly" && [channel $a])}]
}

# Test for overlap or a shared edge of positive length
proc centroid::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox >= 0 && $oy >= 0 && $ox + $oy > 0}]
}

# Test whether a label box meets a box
proc centroid::meets {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) >= max($ax1, $bx1) && min($ay2, $by2) >= max($ay1, $by1)}]
}

# Read a .mag view into rects and labels
# A rect is {layer x1 y1 x2 y2 line}, a label {layer x1 y1 x2 y2 text line}.
proc centroid::load {path} {
    if {![file exists $path]} {
        error "no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "not a readable file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [join $lines ""]] eq ""} {
        error "the file is empty"
    }
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "line 1 is not the magic header"
    }

    set rects {}
    set labels {}
    set section header
    set scale 2
    set tech ""
    set labelled 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$section eq "end"} {
            error "line $number follows << end >>: $line"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$tech eq ""} {
                error "line $number: a section starts before the tech line"
            }
            set section $name
            set labelled 0
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $section {
            header {
                if {$key eq "tech" && [llength $words] == 2} {
                    if {![string match sky130* [lindex $words 1]]} {
                        error "line $number: tech [lindex $words 1] is not a SKY130 kit"
                    }
                    set tech [lindex $words 1]
                } elseif {$key eq "magscale" && [regexp {^magscale (\d+) (\d+)$} $line -> above below]} {
                    # Scale to 5 nm steps, as Magic's lambda is 10 nm in the SKY130 kits
                    if {$below == 0 || (2 * $above) % $below != 0} {
                        error "line $number: magscale $above $below is off the 5 nm grid"
                    }
                    set scale [expr {2 * $above / $below}]
                } elseif {$key ne "timestamp" || ![regexp {^timestamp \d+$} $line]} {
                    error "line $number is unknown in the header: $line"
                }
            }
            labels {
                if {$key in {rlabel flabel}} {
                    lassign [centroid::label $words $number] layer box text
                    lappend labels [list $layer {*}[lmap value $box {expr {$value * $scale}}] $text $number]
                    set labelled 1
                } elseif {$key eq "port" && $labelled} {
                    continue
                } else {
                    error "line $number is misplaced in the labels: $line"
                }
            }
            properties {
                if {$key ne "string"} {
                    error "line $number is misplaced in the properties: $line"
                }
            }
            default {
                if {$key ne "rect"} {
                    error "line $number is misplaced in the $section section: $line"
                }
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "line $number: a rect needs four integers: $line"
                }
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "line $number: a rect has no area: $line"
                }
                lappend rects [list [layer $section] {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}] $number]
            }
        }
    }
    if {$section ne "end"} {
        error "the file stops before << end >>"
    }
    return [dict create rects $rects labels $labels scale $scale]
}

# Split a label line into layer, box and text
proc centroid::label {words number} {
    set layer [layer [lindex $words 1]]
    set rest [lrange $words 2 end]
    if {[lindex $rest 0] eq "s"} {
        set rest [lrange $rest 1 end]
    }
    set fields [expr {[lindex $words 0] eq "rlabel" ? 5 : 10}]
    set box [lrange $rest 0 3]
    if {[llength $rest] <= $fields || [llength [lsearch -all -regexp $box {^-?\d+$}]] != 4} {
        error "line $number: a label needs a layer, four integers and its fields before the text: $words"
    }
    return [list $layer $box [join [lrange $rest $fields end]]]
}

# Find a set's root, halving the path
proc centroid::find {index} {
    variable parent
    while {[lindex $parent $index] != $index} {
        set up [lindex $parent [lindex $parent $index]]
        lset parent $index $up
        set index $up
    }
    return $index
}

# Merge two sets
proc centroid::union {a b} {
    variable parent
    set a [find $a]
    set b [find $b]
    if {$a != $b} {
        lset parent [expr {max($a, $b)}] [expr {min($a, $b)}]
    }
}

# Join rects into nets
# A net is named by its lowest rect index. The rects are swept by left edge, so only
# rects that meet in x are compared.
proc centroid::nets {rects} {
    variable parent
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -integer -index 1 -indices $rects]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        set a [lindex $rects $i]
        set right [lindex $a 3]
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            set b [lindex $rects $j]
            if {[lindex $b 1] > $right} {
                break
            }
            if {[joined [lindex $a 0] [lindex $b 0]] && [touch [lrange $a 1 4] [lrange $b 1 4]]} {
                union $i $j
            }
        }
    }
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nets [find $i]
    }
    return $nets
}

# Name nets from labels
proc centroid::names {rects nets labels} {
    set names [dict create]
    set faults {}
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 text number
        set box [list $x1 $y1 $x2 $y2]

        # Try the label's own layer, then the layers that join it
        set found {}
        foreach own {1 0} {
            foreach rect $rects net $nets {
                set other [lindex $rect 0]
                if {($own ? $other eq $layer : $other ne $layer && [joined $other $layer]) && [meets $box [lrange $rect 1 4]]} {
                    lappend found $net
                }
            }
            if {[llength $found] > 0} {
                break
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] == 0} {
            lappend faults "line $number: label $text on $layer sits on no $layer paint"
        } elseif {[llength $found] > 1} {
            lappend faults "line $number: label $text on $layer touches [llength $found] nets"
        } elseif {![dict exists $names $found] || $text ni [dict get $names $found]} {
            dict lappend names $found $text
        }
    }
    dict for {net texts} $names {
        dict set names $net [join [lsort $texts] ,]
    }
    return [list $names $faults]
}

# Find fingers and their terminals
proc centroid::fingers {rects nets} {
    variable diffusions
    set channels {}
    set beside {}
    set index -1
    foreach rect $rects {
        incr index
        set layer [lindex $rect 0]
        if {[channel $layer]} {
            lappend channels $index
        } elseif {$layer eq "poly" || $layer in $diffusions} {
            lappend beside $index
        }
    }
    if {[llength $channels] == 0} {
        error "no channel rect (nmos, pmos or another *mos layer)"
    }

    # Group touching channel rects
    set groups {}
    foreach index $channels {
        set rect [lindex $rects $index]
        set joined {}
        set rest {}
        foreach group $groups {
            set meets 0
            foreach other $group {
                set was [lindex $rects $other]
                if {[lindex $was 0] eq [lindex $rect 0] && [touch [lrange $was 1 4] [lrange $rect 1 4]]} {
                    set meets 1
                    break
                }
            }
            if {$meets} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end [linsert $joined end $index]]
    }

    set fingers {}
    set faults {}
    foreach group $groups {
        set area 0
        set xmoment 0
        set ymoment 0
        set box {}
        foreach index $group {
            lassign [lindex $rects $index] layer x1 y1 x2 y2
            set size [expr {($x2 - $x1) * ($y2 - $y1)}]
            incr area $size
            incr xmoment [expr {$size * ($x1 + $x2)}]
            incr ymoment [expr {$size * ($y1 + $y2)}]
            set box [grow $box [list $x1 $y1 $x2 $y2]]
        }
        set where [place $xmoment $ymoment $area]

        # Sort diffusion by side
        set sides [dict create left {} right {} below {} above {}]
        set span $box
        set gated 0
        foreach near $beside {
            lassign [lindex $rects $near] other dx1 dy1 dx2 dy2
            set net [lindex $nets $near]
            foreach index $group {
                lassign [lindex $rects $index] - x1 y1 x2 y2
                if {![touch [list $x1 $y1 $x2 $y2] [list $dx1 $dy1 $dx2 $dy2]]} {
                    continue
                }
                if {$other eq "poly"} {
                    set gated 1
                    continue
                }
                if {$dx2 <= $x1} {
                    dict lappend sides left $net
                } elseif {$dx1 >= $x2} {
                    dict lappend sides right $net
                } elseif {$dy2 <= $y1} {
                    dict lappend sides below $net
                } elseif {$dy1 >= $y2} {
                    dict lappend sides above $net
                } else {
                    lappend faults "$where: $other overlaps the channel"
                }
                set span [grow $span [list $dx1 $dy1 $dx2 $dy2]]
            }
        }

        # Take terminals from opposite sides
        set used {}
        dict for {side found} $sides {
            dict set sides $side [lsort -unique $found]
            if {[llength $found] > 0} {
                lappend used $side
            }
        }
        set counts [lmap found [dict values $sides] {llength $found}]
        if {!$gated} {
            lappend faults "$where: no gate poly"
        } elseif {[tcl::mathfunc::max {*}$counts] > 1} {
            lappend faults "$where: diffusion of two nets on one side"
        } elseif {$used ni {{left right} {below above}}} {
            set found [expr {$used eq "" ? "no side" : [join $used " and "]}]
            lappend faults "$where: diffusion on $found, not on two opposite sides"
        } else {
            set terminals [lmap side $used {dict get $sides $side}]
            lappend fingers [dict create box $box span $span area $area xmoment $xmoment ymoment $ymoment axis [lindex $used 0] \
                gate [lindex $nets [lindex $group 0]] terminals $terminals rects $group where $where]
        }
    }
    return [list [series $rects $nets $fingers] $faults]
}

# Merge series stacks
# A long device may be drawn as channels in series on one gate, joined by diffusion
# that carries no contact. Such a stack is read as one finger with its outer terminals.
proc centroid::series {rects nets fingers} {
    variable diffusions
    set contacted [dict create]
    foreach rect $rects net $nets {
        if {[lindex $rect 0] ni $diffusions} {
            dict set contacted $net 1
        }
    }
    set joined 1
    while {$joined} {
        set joined 0
        set users [dict create]
        set index -1
        foreach finger $fingers {
            incr index
            foreach net [dict get $finger terminals] {
                dict lappend users $net $index
            }
        }
        dict for {net pair} $users {
            lassign $pair a b
            if {[dict exists $contacted $net] || [llength $pair] != 2 || $a == $b} {
                continue
            }
            set lower [lindex $fingers $a]
            set upper [lindex $fingers $b]
            if {[lindex [dict get $lower terminals] 1] ne $net} {
                lassign [list $upper $lower] lower upper
            }
            if {[dict get $lower axis] ne [dict get $upper axis] || [dict get $lower gate] ne [dict get $upper gate]
                    || [lindex [dict get $lower terminals] 1] ne $net || [lindex [dict get $upper terminals] 0] ne $net} {
                continue
            }
            foreach key {area xmoment ymoment} {
                dict incr lower $key [dict get $upper $key]
            }
            dict set lower box [grow [dict get $lower box] [dict get $upper box]]
            dict set lower span [grow [dict get $lower span] [dict get $upper span]]
            dict lappend lower rects {*}[dict get $upper rects]
            dict set lower terminals [list [lindex [dict get $lower terminals] 0] [lindex [dict get $upper terminals] 1]]
            dict set lower where [place [dict get $lower xmoment] [dict get $lower ymoment] [dict get $lower area]]
            set fingers [lreplace $fingers [expr {max($a, $b)}] [expr {max($a, $b)}]]
            set fingers [lreplace $fingers [expr {min($a, $b)}] [expr {min($a, $b)}] $lower]
            set joined 1
            break
        }
    }
    return $fingers
}

# Describe a finger by its centre
proc centroid::place {xmoment ymoment area} {
    return [format "finger at %.3f %.3f um" [um [expr {double($xmoment) / $area / 2}]] [um [expr {double($ymoment) / $area / 2}]]]
}

# Grow a box to cover another
proc centroid::grow {box more} {
    if {$box eq ""} {
        return $more
    }
    lassign $box x1 y1 x2 y2
    lassign $more a1 b1 a2 b2
    return [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# Convert grid steps to um
proc centroid::um {value} {
    variable step
    return [expr {$value * $step}]
}

# Sort a view's fingers into devices and rows
# Parse errors are raised, and other faults are listed in the result.
proc centroid::survey {path} {
    set view [load $path]
    set rects [dict get $view rects]
    set nets [nets $rects]
    lassign [names $rects $nets [dict get $view labels]] names faults
    lassign [fingers $rects $nets] fingers more
    lappend faults {*}$more

    # Number unlabelled nets
    set made 0
    foreach finger $fingers {
        foreach net [list [dict get $finger gate] {*}[dict get $finger terminals]] {
            if {![dict exists $names $net]} {
                dict set names $net "net[incr made]"
            }
        }
    }

    # Group active fingers into devices
    set devices [dict create]
    set index -1
    foreach finger $fingers {
        incr index
        lassign [dict get $finger terminals] low high
        if {$low eq $high} {
            continue
        }
        set key [list [dict get $finger gate] {*}[lsort [list $low $high]]]
        dict lappend devices $key $index
    }

    # Name devices by unshared terminals
    set keys [dict keys $devices]
    set titles [dict create]
    foreach key $keys {
        set kept {}
        set gate [lindex $key 0]
        if {[llength [lsearch -all -index 0 -exact $keys $gate]] < [llength $keys]} {
            lappend kept $gate
        }
        foreach net [lrange $key 1 2] {
            set shared 1
            foreach other $keys {
                if {$net ni [lrange $other 1 2]} {
                    set shared 0
                }
            }
            if {!$shared} {
                lappend kept $net
            }
        }
        if {$kept eq ""} {
            set kept $key
        }
        set words {}
        foreach net $kept {
            if {[dict get $names $net] ni $words} {
                lappend words [dict get $names $net]
            }
        }
        dict set titles $key [join $words /]
    }

    # Sum areas and moments
    set summary {}
    foreach key $keys {
        set area 0
        set xmoment 0
        set ymoment 0
        foreach index [dict get $devices $key] {
            set finger [lindex $fingers $index]
            incr area [dict get $finger area]
            incr xmoment [dict get $finger xmoment]
            incr ymoment [dict get $finger ymoment]
        }
        lappend summary [dict create name [dict get $titles $key] fingers [dict get $devices $key] area $area xmoment $xmoment ymoment $ymoment]
    }

    # Mark each finger's device
    set index -1
    foreach finger $fingers {
        incr index
        dict set finger device dummy
        dict for {key members} $devices {
            if {$index in $members} {
                dict set finger device [dict get $titles $key]
            }
        }
        lset fingers $index $finger
    }

    # Gather rows from the bottom up
    set rows {}
    set top ""
    foreach index [lsort -integer -indices [lmap finger $fingers {lindex [dict get $finger box] 1}]] {
        lassign [dict get [lindex $fingers $index] box] - y1 - y2
        if {$top ne "" && $y1 < $top} {
            lset rows end [linsert [lindex $rows end] end $index]
            set top [expr {max($top, $y2)}]
        } else {
            lappend rows [list $index]
            set top $y2
        }
    }

    # Order rows by x
    set rows [lmap row $rows {
        set centres [lmap index $row {
            lassign [dict get [lindex $fingers $index] box] x1 - x2
            list $index [expr {$x1 + $x2}]
        }]
        lmap pair [lsort -integer -index 1 $centres] {lindex $pair 0}
    }]
    return [dict create fingers $fingers devices $summary rows $rows faults $faults rects $rects scale [dict get $view scale]]
}

# List a surveyed view's faults
proc centroid::judge {survey} {
    variable step
    set faults [dict get $survey faults]
    set fingers [dict get $survey fingers]
    set devices [dict get $survey devices]

    # Check the row ends
    set number 0
    foreach row [dict get $survey rows] {
        incr number
        foreach end {first last} index [list [lindex $row 0] [lindex $row end]] {
            set name [dict get [lindex $fingers $index] device]
            if {$name ne "dummy"} {
                lappend faults "row $number has $name, not a dummy, as its $end finger"
            }
        }
    }

    # Count devices
    if {[llength $devices] != 2} {
        set names [lmap device $devices {dict get $device name}]
        lappend faults "[llength $devices] devices ([join $names {, }]), not 2"
        return $faults
    }

    # Compare centroids
    # Twice a centre in grid steps is a ratio of integers, so the test is exact.
    lassign $devices one two
    foreach axis {x y} moment {xmoment ymoment} {
        set a [dict get $one area]
        set b [dict get $two area]
        set apart [expr {abs([dict get $one $moment] * $b - [dict get $two $moment] * $a)}]
        if {$apart > 2 * $a * $b} {
            lappend faults [format "centroids of %s and %s lie %.4f um apart in %s, more than %s um" \
                [dict get $one name] [dict get $two name] [expr {$apart * $step / (2.0 * $a * $b)}] $axis $step]
        }
    }
    return $faults
}

# Check one view
proc centroid::check {path} {
    puts "reading $path"
    if {[catch {survey $path} survey]} {
        puts "FAIL $path: $survey"
        return 0
    }
    set fingers [dict get $survey fingers]
    set number 0
    foreach row [dict get $survey rows] {
        puts "row [incr number]: [lmap index $row {dict get [lindex $fingers $index] device}]"
    }
    foreach device [dict get $survey devices] {
        set twice [expr {2.0 * [dict get $device area]}]
        puts [format "device %s: centroid at x %.4f um, y %.4f um, fingers %d" [dict get $device name] \
            [um [expr {[dict get $device xmoment] / $twice}]] [um [expr {[dict get $device ymoment] / $twice}]] [llength [dict get $device fingers]]]
    }
    set faults [judge $survey]
    foreach fault $faults {
        puts "FAIL $path: $fault"
    }
    if {[llength $faults] == 0} {
        puts "PASS $path"
    }
    return [expr {[llength $faults] == 0}]
}

# Check the named views
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 0} {
        puts stderr $centroid::usage
        exit 1
    }
    set passed 0
    foreach path $::argv {
        incr passed [centroid::check $path]
    }
    puts "centroid: $passed of [llength $::argv] views pass"
    exit [expr {$passed != [llength $::argv]}]
}
