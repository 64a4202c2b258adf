# Common-centroid test leaves

set here [file dirname [file normalize [info script]]]

# Finger slot width and track height
set pitch 1.2
set track 0.3

# Paint a rectangle given in microns
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Label a port, with a font when one is given so that Magic writes an flabel
proc pin {name layer x1 y1 x2 y2 {font ""}} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$font eq ""} {
        label $name c $layer
    } else {
        label $name $font 0.1um 0 0 0 c $layer
    }
    port make
}

# Run a metal1 riser up past every track, with a via to one track
# The via is wider than the riser, as in the project's leaves, so the riser's metal1
# runs on only through the via.
proc riser {x1 x2 bottom top tracks net} {
    rect metal1 $x1 $bottom $x2 $top
    set y [dict get $tracks $net]
    set middle [expr {($x1 + $x2) / 2}]
    rect via1 [expr {$middle - 0.13}] [expr {$y + 0.02}] [expr {$middle + 0.13}] [expr {$y + 0.28}]
}

# Draw metal2 tracks across the row and return their heights
proc tracks {nets left right base} {
    global track
    set tracks [dict create]
    set y $base
    foreach net $nets {
        rect metal2 $left $y $right [expr {$y + $track}]
        dict set tracks $net $y
        set y [expr {$y + 2 * $track}]
    }
    return $tracks
}

# Open an empty cell
proc start {name} {
    cellname create $name
    load $name -silent
}

# Save a leaf with its box
# The time stamp is zeroed so that a redraw gives the same file, and the checkpaint rects
# are dropped, as the project's views carry none.
proc finish {name x1 y1 x2 y2} {
    global here
    select top cell
    property FIXED_BBOX "[expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]"
    property generator tests/cases/centroid/draw.tcl
    set path [file join $here $name.mag]
    save $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    regsub {<< checkpaint >>\n(rect [^\n]*\n)*} $text {} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "drew $name"
}

# One mirror finger with current in y, the gate poly across it, source below and drain above
# A stack of two draws two devices in series, with bare diffusion between their gates.
proc mirror_finger {x0 y0 kind gate drain tracks top stack} {
    lassign [expr {$kind eq "n" ? {ndiff nmos ndiffc} : {pdiff pmoslvt pdiffc}}] diff channel contact
    set height [expr {$y0 + 0.4 + 0.6 * $stack}]
    rect $diff [expr {$x0 + 0.35}] $y0 [expr {$x0 + 0.85}] $height
    for {set level 0} {$level < $stack} {incr level} {
        set y [expr {$y0 + 0.6 * $level}]
        rect poly [expr {$x0 + 0.05}] [expr {$y + 0.35}] [expr {$x0 + 1.15}] [expr {$y + 0.65}]
        rect $channel [expr {$x0 + 0.35}] [expr {$y + 0.35}] [expr {$x0 + 0.85}] [expr {$y + 0.65}]
        rect polycont [expr {$x0 + 0.10}] [expr {$y + 0.415}] [expr {$x0 + 0.27}] [expr {$y + 0.585}]
    }

    # Gate pads joined in li up beside the diffusion, and a riser
    rect li [expr {$x0 + 0.07}] [expr {$y0 + 0.38}] [expr {$x0 + 0.30}] [expr {$height + 0.05}]
    rect mcon [expr {$x0 + 0.10}] [expr {$height - 0.15}] [expr {$x0 + 0.27}] [expr {$height + 0.02}]
    riser [expr {$x0 + 0.07}] [expr {$x0 + 0.30}] [expr {$height - 0.18}] $top $tracks $gate

    # Source down to the rail, with the mcon stacked on the diffusion contact
    rect $contact [expr {$x0 + 0.42}] [expr {$y0 + 0.09}] [expr {$x0 + 0.59}] [expr {$y0 + 0.26}]
    rect mcon [expr {$x0 + 0.42}] [expr {$y0 + 0.09}] [expr {$x0 + 0.59}] [expr {$y0 + 0.26}]
    rect metal1 [expr {$x0 + 0.39}] [expr {$y0 - 0.2}] [expr {$x0 + 0.62}] [expr {$y0 + 0.29}]

    # Drain up a riser
    rect $contact [expr {$x0 + 0.61}] [expr {$height - 0.26}] [expr {$x0 + 0.78}] [expr {$height - 0.09}]
    rect li [expr {$x0 + 0.58}] [expr {$height - 0.29}] [expr {$x0 + 0.81}] [expr {$height - 0.06}]
    rect mcon [expr {$x0 + 0.61}] [expr {$height - 0.26}] [expr {$x0 + 0.78}] [expr {$height - 0.09}]
    riser [expr {$x0 + 0.58}] [expr {$x0 + 0.81}] [expr {$height - 0.29}] $top $tracks $drain
}

# A current mirror: A is the input device (drain on IN), B the output device (drain on OUT)
# Shifts move single fingers by {dx dy} microns, keyed by their place in the row.
proc mirror {name kind order {shifts {}} {stack 1}} {
    global pitch track
    start $name
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set width [expr {[llength $order] * $pitch}]
    set rise [expr {0.6 * ($stack - 1)}]
    set tracks [tracks [list $rail IN OUT] -0.5 [expr {$width + 0.1}] [expr {1.3 + $rise}]]
    set top [expr {[lindex [dict values $tracks] end] + $track + 0.3}]
    rect metal1 -0.5 -0.4 $width -0.1
    if {$kind eq "p"} {
        rect nwell -0.6 -0.2 [expr {$width + 0.1}] [expr {1.2 + $rise}]
    }

    # Join the rail's track to the rail at the left end
    riser -0.4 -0.17 -0.4 $top $tracks $rail
    foreach letter $order place [lsearch -all $order *] {
        lassign [expr {[dict exists $shifts $place] ? [dict get $shifts $place] : {0 0}}] dx dy
        set x0 [expr {$place * $pitch + $dx}]
        switch -- $letter {
            A { mirror_finger $x0 $dy $kind IN IN $tracks $top $stack }
            B { mirror_finger $x0 $dy $kind IN OUT $tracks $top $stack }
            D { mirror_finger $x0 $dy $kind $rail $rail $tracks $top $stack }
        }
    }
    pin $rail metal1 -0.5 -0.4 0 -0.1
    pin IN metal2 -0.5 [dict get $tracks IN] 0 [expr {[dict get $tracks IN] + $track}]
    pin OUT metal2 -0.5 [dict get $tracks OUT] 0 [expr {[dict get $tracks OUT] + $track}]
    finish $name -0.6 -0.4 [expr {$width + 0.1}] [expr {$top + 0.1}]
}

# One pair finger with current in x, the gate poly up through it, source left and drain right
proc pair_finger {x0 gate drain source tracks top} {
    rect ndiff [expr {$x0 + 0.1}] 0 [expr {$x0 + 1.1}] 0.6
    rect poly [expr {$x0 + 0.45}] -0.15 [expr {$x0 + 0.75}] 1.1
    rect nmos [expr {$x0 + 0.45}] 0 [expr {$x0 + 0.75}] 0.6

    # Gate pad with its mcon stacked on the poly contact
    rect polycont [expr {$x0 + 0.515}] 0.85 [expr {$x0 + 0.685}] 1.02
    rect li [expr {$x0 + 0.485}] 0.82 [expr {$x0 + 0.715}] 1.05
    rect mcon [expr {$x0 + 0.515}] 0.85 [expr {$x0 + 0.685}] 1.02
    riser [expr {$x0 + 0.485}] [expr {$x0 + 0.715}] 0.82 $top $tracks $gate

    # Source and drain risers
    # The source has no li beyond its contacts, so Magic stores its mcon straight over the ndiffc.
    foreach net [list $source $drain] x [list [expr {$x0 + 0.19}] [expr {$x0 + 0.84}]] {
        rect ndiffc $x 0.21 [expr {$x + 0.17}] 0.38
        if {$net eq $drain} {
            rect li [expr {$x - 0.03}] 0.18 [expr {$x + 0.20}] 0.41
        }
        rect mcon $x 0.21 [expr {$x + 0.17}] 0.38
        riser [expr {$x - 0.03}] [expr {$x + 0.20}] 0.18 $top $tracks $net
    }
}

# A differential pair: A is the side on G1 and D1, B the side on G2 and D2, C a third device
proc pair {name order} {
    global pitch track
    start $name
    set width [expr {[llength $order] * $pitch}]
    set nets {S G1 G2 D1 D2}
    if {"C" in $order} {
        lappend nets G3 D3
    }
    set tracks [tracks $nets 0 [expr {$width + 0.5}] 1.3]
    set top [expr {[lindex [dict values $tracks] end] + $track + 0.3}]
    foreach letter $order place [lsearch -all $order *] {
        set x0 [expr {$place * $pitch}]
        switch -- $letter {
            A { pair_finger $x0 G1 D1 S $tracks $top }
            B { pair_finger $x0 G2 D2 S $tracks $top }
            C { pair_finger $x0 G3 D3 S $tracks $top }
            D { pair_finger $x0 S S S $tracks $top }
        }
    }

    # Label the tracks at the right end, D2 on a via1 of its own there
    foreach net $nets {
        set y [dict get $tracks $net]
        if {$net eq "D2"} {
            riser [expr {$width + 0.1}] [expr {$width + 0.33}] [expr {$y - 0.05}] [expr {$y + $track + 0.05}] $tracks D2
            pin D2 via1 [expr {$width + 0.2}] [expr {$y + 0.1}] [expr {$width + 0.2}] [expr {$y + 0.1}]
        } else {
            pin $net metal2 $width $y [expr {$width + 0.5}] [expr {$y + $track}] FreeSans
        }
    }
    finish $name 0 -0.15 [expr {$width + 0.5}] [expr {$top + 0.1}]
}

# Draw the leaves
# Run this from the project folder with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/centroid/draw.tcl
# A row is given by letters, D for a dummy and A, B and C for the devices.

# Passing leaves
mirror mirror_n n {D A B B A D}
pair pair_n {D A B B A D}
mirror mirror_p_ten p {D A B B A A B B A D}
mirror mirror_ratio n {D A B A D}
mirror mirror_stack p {D A B B A D} {} 2

# Off-centre and unequal rows
mirror left n {D A A B B D}
mirror right n {D B B A A D}
mirror unequal n {D A B B A A D}
pair three {D A B C B A D}

# One finger of A moved so that its centroid moves by one and by two grid steps
mirror step_x_one n {D A B B A D} {4 {0.01 0}}
mirror step_x_two n {D A B B A D} {4 {0.02 0}}
mirror step_y_one n {D A B B A D} {4 {0 0.01}}
mirror step_y_two n {D A B B A D} {4 {0 0.02}}

quit -noprompt
