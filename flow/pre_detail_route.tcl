# Pin access from global routing, checked

# The detailed router reuses the access points that global routing stored (-no_pin_access). A pin
# that lost them, such as one of a cell that timing repair resized, gets them afresh here.
set stale 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        if {[llength [$iterm getPrefAccessPoints]] == 0} {
            incr stale
        }
    }
}
if {$stale} {
    puts "$stale connected pins have no access point, running pin access again"
    pin_access -min_access_points 1
}
