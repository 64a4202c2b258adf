# Riser and bus checks

# Run each check, given as {name call ...}, in a cell of its own and print one line for it
# Clear the riser list before each check, because the tiler keeps it for the whole Magic run.
foreach check $argv {
    set name [lindex $check 0]
    set tiler::risers {}
    tiler::begin route_$name
    set results {}
    set refused [catch {
        foreach call [lrange $check 1 end] {
            lappend results [{*}[lreplace $call 0 0 tiler::[lindex $call 0]]]
        }
    } message]

    # Leave a refused cell unsaved
    if {$refused} {
        puts "check $name refused $message"
        continue
    }
    tiler::finish tests/cases/route/checks.tcl
    puts "check $name ok $results"
}
