#!/usr/bin/env tclsh
# =============================================================================
# seqflow.tcl : sequencer through ORFS, timed and checked after routing
# =============================================================================

set script   [file normalize [info script]]
set flow_dir [file dirname $script]
set root     [file dirname $flow_dir]
set threads  2

# ---------------------------------------------------------------- timing session
# Run by openroad once for each corner, with that corner's Liberty alone
proc time_corner {} {
    global env
    set corner $env(SEQFLOW_CORNER)
    set work   $env(SEQFLOW_WORK)

    read_db      $env(SEQFLOW_ODB)
    read_liberty $env(SEQFLOW_LIBERTY)
    read_sdc     $env(SEQFLOW_SDC)
    set_propagated_clock [all_clocks]

    # on-chip variation
    set_timing_derate -late  1.05 -cell_delay -net_delay
    set_timing_derate -early 0.95 -cell_delay -net_delay

    # parasitics
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $env(SEQFLOW_RULES)
    write_spef $work/$corner.spef
    read_spef  $work/$corner.spef

    # reports
    report_parasitic_annotation -report_unannotated > $work/$corner.annotation
    report_checks -path_delay min_max -group_path_count 5 \
        -format full_clock_expanded > $work/$corner.paths
    report_check_types -max_slew -max_capacitance -max_fanout -violators \
        > $work/$corner.checks

    # results
    puts "seqflow-result registers [llength [all_registers -clock_pins]]"
    puts "seqflow-result setup [worst_slack -max]"
    puts "seqflow-result hold [worst_slack -min]"
    puts "seqflow-result slew [sta::max_slew_violation_count]"
    puts "seqflow-result capacitance [sta::max_capacitance_violation_count]"
    puts "seqflow-result fanout [sta::max_fanout_violation_count]"
    puts "seqflow-result antenna [check_antennas]"
}

if {[info exists env(SEQFLOW_CORNER)]} {
    time_corner
    exit 0
}

# ---------------------------------------------------------------- driver
proc fail {message} {
    puts stderr "seqflow: $message"
    exit 1
}

# Every tool runs under a time-out, with its output in a log of its own
proc run {seconds log args} {
    if {[catch {exec timeout $seconds {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} { fail "time-out after $seconds s, see $log" }
        fail "[lindex $args 0] failed ($code), see $log"
    }
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a number after KEY in TEXT, exactly once
proc number_after {text key source} {
    set pattern "${key}\[ :\"\]+(\[-+0-9.eE\]+)"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "no single value for $key in $source"
    }
    return [lindex $found 1]
}

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set pdk_tech $env(PDK_ROOT)/sky130A/libs.tech

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)/flow]
} else {
    set work $root/build/flow
}
file delete -force $work
file mkdir $work/timing

set make [list make -C $flow_home DESIGN_CONFIG=$flow_dir/config.mk \
              WORK_HOME=$work NUM_CORES=$threads]

# ---------------------------------------------------------------- stock flow
set start [clock seconds]
run 900 $work/flow.log {*}$make
run 60 $work/variables.log {*}$make -s print-RESULTS_DIR print-LOG_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES
set variables [read_text $work/variables.log]
foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (\\S+)\$" $variables -> value]} {
        fail "ORFS gave no single $name"
    }
    set setting($name) $value
}
set results $setting(RESULTS_DIR)
set odb     $results/6_final.odb
set gds     $results/6_final.gds
foreach path [list $odb $gds] {
    if {![file exists $path]} { fail "the flow left no [file tail $path]" }
}

# ---------------------------------------------------------------- routing DRC
set route_metrics $setting(LOG_DIR)/5_2_route.json
set route_drc [number_after [read_text $route_metrics] \
                   detailedroute__route__drc_errors $route_metrics]

# ---------------------------------------------------------------- cells and area
set final_metrics $setting(LOG_DIR)/6_report.json
set final [read_text $final_metrics]
foreach {name key} {
    cells     finish__design__instance__count__stdcell
    cell_area finish__design__instance__area__stdcell
    die_area  finish__design__die__area
} {
    set design($name) [number_after $final $key $final_metrics]
}

# ---------------------------------------------------------------- layout DRC
# The flow's own deck checks only the metal layers and runs on four threads,
# so the kit's full deck runs here instead, on one thread.
set drc_report $work/drc.lyrdb
run 300 $work/drc.log klayout -b -rd input=$gds -rd top_cell=sequencer \
    -rd report=$drc_report -rd feol=1 -rd beol=1 -rd thr=1 \
    -r $pdk_tech/klayout/drc/sky130A_mr.drc
set layout_drc [regexp -all {<item>} [read_text $drc_report]]

# ---------------------------------------------------------------- corners
# slow with maximum RC, fast with minimum RC
set env(SEQFLOW_ODB)  $odb
set env(SEQFLOW_SDC)  $flow_dir/sequencer.sdc
set env(SEQFLOW_WORK) $work/timing
set rules $pdk_tech/openlane/rules.openrcx.sky130A
set checks {registers setup hold slew capacitance fanout antenna}

foreach {corner liberty extremes} [list \
        slow $setting(SLOW_LIB_FILES) max \
        fast $setting(FAST_LIB_FILES) min] {
    set env(SEQFLOW_CORNER)  $corner
    set env(SEQFLOW_LIBERTY) $liberty
    set env(SEQFLOW_RULES)   $rules.$extremes.calibre
    set log $work/timing/$corner.log
    cd $work/timing
    run 300 $log openroad -exit -no_init -threads $threads $script
    cd $root
    set text [read_text $log]
    if {[regexp -line {^\[ERROR} $text]} { fail "openroad reported an error, see $log" }
    foreach check $checks {
        set result($corner,$check) [number_after $text "seqflow-result $check" $log]
    }
    if {$result($corner,registers) == 0} { fail "no register is timed at $corner" }
    foreach check {setup hold} {
        if {abs($result($corner,$check)) > 1e6} { fail "no constrained $check path at $corner" }
    }
}
unset env(SEQFLOW_CORNER)

# ---------------------------------------------------------------- figures
set slack {}
set electrical 0
foreach corner {slow fast} {
    lappend slack $result($corner,setup) $result($corner,hold)
    foreach check {slew capacitance fanout} {
        incr electrical [expr {int($result($corner,$check))}]
    }
}
set antenna [expr {int(max($result(slow,antenna), $result(fast,antenna)))}]
set violations [expr {int($route_drc) + $layout_drc + $antenna + $electrical}]

set summary [open $work/summary.txt w]
puts $summary [format "%-22s %s" "wall time (s)" [expr {[clock seconds] - $start}]]
puts $summary [format "%-22s %d" "cells with taps" $design(cells)]
puts $summary [format "%-22s %.0f" "cell area (um2)" $design(cell_area)]
puts $summary [format "%-22s %.0f" "die area (um2)" $design(die_area)]
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts $summary [format "%-22s %.3f" "$corner $check slack (ns)" $result($corner,$check)]
    }
}
puts $summary [format "%-22s %d" "routing DRC" $route_drc]
puts $summary [format "%-22s %d" "layout DRC" $layout_drc]
puts $summary [format "%-22s %d" "antenna nets" $antenna]
puts $summary [format "%-22s %d" "slew, cap, fanout" $electrical]
close $summary

puts [format "slack_ns = %.4f" [tcl::mathfunc::min {*}$slack]]
puts "violations = $violations"
