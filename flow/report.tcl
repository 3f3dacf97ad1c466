# one corner per session, so that no latency mixes the corners
read_liberty $::env(XO_LIB)
read_db $::env(XO_ODB)
set ::clock_tree_built 1
source $::env(XO_SDC)
read_spef $::env(XO_SPEF)

set counts [dict create setup 0 hold 0 recovery 0 removal 0 gating_setup 0 gating_hold 0]
set negative [dict create setup 0 hold 0 recovery 0 removal 0 gating_setup 0 gating_hold 0]
set worst [dict create]
foreach path [find_timing_paths -path_delay min_max -group_path_count 100000 -endpoint_path_count 1] {
    set role [$path check_role]
    set pin [get_property $path endpoint]

    # a latch-based clock gate's enable is checked as setup and hold by its Liberty
    set cell ""
    catch {set cell [get_property [get_lib_cells -of_objects [get_cells -of_objects $pin]] name]}
    set gating [regexp {__s?dlclkp_} $cell]
    switch -glob -- $role {
        "*gating*setup*" { set kind gating_setup }
        "*gating*hold*" { set kind gating_hold }
        default {
            set kind $role
            if {$gating} { set kind gating_$role }
        }
    }
    if {![dict exists $counts $kind]} {
        puts "unknown check $role at [get_full_name $pin]"
        exit 1
    }
    dict incr counts $kind
    set slack [get_property $path slack]
    if {$slack < 0} { dict incr negative $kind }
    if {![dict exists $worst $kind] || $slack < [dict get $worst $kind]} {
        dict set worst $kind $slack
    }
}

foreach kind [dict keys $counts] {
    set value none
    if {[dict exists $worst $kind]} { set value [dict get $worst $kind] }
    puts "check $kind [dict get $counts $kind] [dict get $negative $kind] $value"
}
puts "electrical slew [sta::max_slew_violation_count]"
puts "electrical capacitance [sta::max_capacitance_violation_count]"
puts "antenna [check_antennas]"
puts "end of report"
