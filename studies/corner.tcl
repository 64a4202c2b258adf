# Corner headers in signoff's form

namespace eval corner {}

# Accept a plain finite decimal number
proc corner::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return 0
    }
    scan $text %f value
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

# Give the kit's model files for a fet, res and cap corner
# The nominal parameter files are named nom, and their rescap file typical.
proc corner::models {kit fet res cap} {
    foreach {kind name choices} [list fet $fet {tt ss ff sf fs} res $res {low high nom} cap $cap {low high nom}] {
        if {$name ni $choices} {
            error "corner: $kind corner must be one of [join $choices {, }], not '$name'"
        }
    }
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set files [list \
        continuous/parameters_fet_$fet.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$fet.spice \
        corners/$fet/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]
    set paths {}
    foreach file $files {
        set path [file join $kit $file]
        if {![file isfile $path]} {
            error "corner: the kit has no $file"
        }
        lappend paths $path
    }
    return $paths
}

# Write the corner header in the form that signoff gives its decks
proc corner::header {kit fet res cap temp vbb} {
    foreach {name text} [list temperature $temp VBB $vbb] {
        if {![number $text]} {
            error "corner: $name must be a plain number, not '$text'"
        }
    }
    set lines [list "* run at $fet, $vbb V, $temp C, res $res, cap $cap"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach path [models $kit $fet $res $cap] {
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vbb"
    return [join $lines \n]
}
