# Output resistance hand model

namespace eval rout {
    variable names {cfly cout cbot r1 r2 r3 r4 tdead fclk}
}

# Read a plain finite number
# scan reads a leading zero as decimal, where expr would take 010 as octal.
proc rout::number {name text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || [scan $text %f value] != 1
            || abs($value) == Inf} {
        error "rout: $name is not a plain finite number: '$text'"
    }
    return $value
}

# Read a number above zero
proc rout::positive {name text} {
    set value [rout::number $name $text]
    if {$value <= 0} {
        error "rout: $name must be above zero, not $text"
    }
    return $value
}

# Read a number of zero or above
proc rout::nonnegative {name text} {
    set value [rout::number $name $text]
    if {$value < 0} {
        error "rout: $name must be zero or above, not $text"
    }
    return $value
}

# Work out the slow-switching limit with a finite COUT
# The form Co / (C (C + Co)) equals 1/C - 1/(C + Co) and avoids cancellation when COUT is small.
proc rout::slow {cfly cout fclk} {
    set cfly [rout::positive cfly $cfly]
    set cout [rout::positive cout $cout]
    set fclk [rout::positive fclk $fclk]
    set slow [expr {$cout / ($cfly * ($cfly + $cout)) / (4.0 * $fclk)}]
    if {$slow == Inf} {
        error "rout: cfly $cfly and cout $cout give no finite slow-switching limit"
    }
    return $slow
}

# Read a dead time, which must leave each phase some of its half period
proc rout::dead_time {fclk tdead} {
    set dead [rout::nonnegative tdead $tdead]
    if {$dead >= 0.5 / $fclk || 0.5 - $fclk * $dead <= 0} {
        error "rout: tdead must be below 1/(2 fclk) = [expr {0.5 / $fclk}], not $tdead"
    }
    return $dead
}

# Work out the droop of COUT alone while both phases are open
# During each dead time CFLY floats and the load drains COUT only. With the switches
# ideal, charge balance over a period gives (2 C td + Co T)^2 / (4 C Co T (C + Co)) in all,
# which is the slow-switching limit plus td (C td f + Co) / (Co (C + Co)).
proc rout::dead {cfly cout fclk tdead} {
    set cfly [rout::positive cfly $cfly]
    set cout [rout::positive cout $cout]
    set fclk [rout::positive fclk $fclk]
    set dead [rout::dead_time $fclk $tdead]
    set droop [expr {$dead * ($cfly * $dead * $fclk + $cout) / ($cout * ($cfly + $cout))}]
    if {$droop == Inf} {
        error "rout: cfly $cfly and cout $cout give no finite dead-time droop"
    }
    return $droop
}

# Work out the fast-switching limit with each phase shortened by the dead time
# Every switch carries half of the output charge in its own phase.
proc rout::fast {r1 r2 r3 r4 fclk tdead} {
    set fclk [rout::positive fclk $fclk]
    set dead [rout::dead_time $fclk $tdead]
    set duty [expr {0.5 - $fclk * $dead}]

    set total 0.0
    foreach name {r1 r2 r3 r4} {
        set resistance [rout::positive $name [set $name]]
        set total [expr {$total + $resistance * 0.5 ** 2 / $duty}]
    }
    if {$total == Inf} {
        error "rout: the switch resistances give no finite fast-switching limit"
    }
    return $total
}

# Combine both limits and the bottom-plate load into one output resistance
proc rout::model {inputs} {
    variable names
    if {[catch {dict size $inputs}]} {
        error "rout: the inputs must be a dict of names and values, not {$inputs}"
    }
    dict for {name text} $inputs {
        if {$name ni $names} {
            error "rout: unknown input $name"
        }
    }
    foreach name $names {
        if {![dict exists $inputs $name]} {
            error "rout: the inputs lack $name"
        }
        set $name [dict get $inputs $name]
    }

    # Check every input before any arithmetic
    foreach name $names {
        rout::number $name [set $name]
    }
    set cbot [rout::nonnegative cbot $cbot]

    set slow [rout::slow $cfly $cout $fclk]
    set dead [rout::dead $cfly $cout $fclk $tdead]
    set fast [rout::fast $r1 $r2 $r3 $r4 $fclk $tdead]
    # Add the two limits and the droop
    # With COUT equal to CFLY the exact periodic solution of the ideal-switch circuit lies between
    # the sum of the limits and the root of the sum of their squares, nearer the sum.
    set combined [expr {$slow + $dead + $fast}]

    # Fold in the bottom-plate charge, cbot f VOUT, as a shunt of 1/(cbot f)
    set fclk [rout::number fclk $fclk]
    set total [expr {$combined / (1.0 + $combined * $cbot * $fclk)}]

    return [dict create slow $slow dead $dead fast $fast total $total slow_share [expr {$slow / $combined}]]
}
