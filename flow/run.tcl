# vm_encoder through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build flow]
set config [file join $root flow config.mk]
set sdc [file join $root flow vm_encoder.sdc]
set corners {slow fast}

proc say {text} {
    puts stderr "flow: $text"
}

proc quit {text} {
    puts stderr "flow: FAILED: $text"
    exit 1
}

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# check the tools
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    quit "FLOW_HOME does not name the flow's folder"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { quit "$tool is not on PATH" }
}
set make [list make -C $env(FLOW_HOME) --no-print-directory DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]

# clear the last run
foreach folder {logs objects reports results hooks timing} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work hooks] [file join $work timing]

# The platform's tracks miss the cells' pin grid of 0.48 by 0.42 um, and pin
# access took four times as long on them.
set out [open [file join $work hooks tracks.tcl] w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $out "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}
puts $out "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
puts $out "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
close $out

# Global routing keeps 30% of each layer free, and half of Metal2, where the
# pins are reached, so detailed routing meets fewer conflicts there.
set out [open [file join $work hooks fastroute.tcl] w]
puts $out {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
puts $out {set_global_routing_layer_adjustment Metal2 0.5}
puts $out {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
close $out

# Port delays follow the built tree, so the constraints are read again before
# timing repair, and the parasitics are estimated after their loads.
set out [open [file join $work hooks post_cts.tcl] w]
puts $out {set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement}
close $out

# run the flow to its final report
set results [file join $work results ihp-sg13g2 vm_encoder base]
set reports [file join $work reports ihp-sg13g2 vm_encoder base]
set logs [file join $work logs ihp-sg13g2 vm_encoder base]
say "running the stock flow in $work"
set start [clock seconds]
if {[catch {exec {*}$make $logs/6_report.log >@ stderr 2>@ stderr} message]} {
    quit "make: $message"
}
say "flow done in [expr {[clock seconds] - $start}] s"
foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt $logs/5_2_route.json] {
    if {![file exists $file]} { quit "missing [file tail $file]" }
}

# count the routing violations
set violations [regexp -all -line {^violation type:} [slurp $reports/5_route_drc.rpt]]
if {![regexp {"detailedroute__route__drc_errors": *(\d+)} [slurp $logs/5_2_route.json] -> counted]} {
    quit "no violation count in 5_2_route.json"
}
if {$counted != $violations} {
    quit "5_route_drc.rpt lists $violations violations, 5_2_route.json counts $counted"
}
say "route violations: $violations"

# find each corner's Liberty
foreach corner $corners {
    set key [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$key 2>@ stderr} printed] || ![regexp -line "^$key: (.+)$" $printed -> files]} {
        quit "can't read $key from the platform"
    }
    set libs($corner) [string trim $files]
}

# Each corner is timed in a session of its own, with the constraints read as
# after the tree (derates included) and then the SPEF that the flow's OpenRCX
# extracted from the final database. The SPEF comes last because a load set
# after it is timed wrongly.
foreach corner $corners {
    set script [file join $work timing $corner.tcl]
    set out [open $script w]
    foreach lib $libs($corner) { puts $out [list read_liberty $lib] }
    puts $out [list read_db $results/6_final.odb]
    puts $out "set ::clock_tree_built 1"
    puts $out [list read_sdc $sdc]
    puts $out [list read_spef $results/6_final.spef]
    puts $out {
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_parasitic_annotation
puts "figure setup [sta::worst_slack -max]"
puts "figure hold [sta::worst_slack -min]"

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells }
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "figure cells $cells"
puts "figure core [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"}
    close $out

    say "timing the $corner corner"
    set log [file join $work timing $corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script > $log 2>@ stderr} message]} {
        quit "openroad at $corner: $message (see $log)"
    }
    set text [slurp $log]
    if {![regexp {Found 0 unannotated drivers} $text] || ![regexp {Found 0 partially unannotated drivers} $text]} {
        quit "the SPEF leaves drivers unannotated at $corner (see $log)"
    }
    foreach name {setup hold cells core} {
        if {![regexp -line "^figure $name (\\S+)$" $text -> value]
            || ![string is double -strict $value] || [string match -nocase *nan* $value] || abs($value) > 1e6} {
            quit "no $name figure at $corner (see $log)"
        }
        set found($corner,$name) $value
    }
}

# print the figures
set figures [list route_violations $violations]
lappend figures setup_slack_ns [expr {min($found(slow,setup), $found(fast,setup))}]
lappend figures hold_slack_ns [expr {min($found(slow,hold), $found(fast,hold))}]
foreach corner $corners {
    lappend figures setup_slack_${corner}_ns $found($corner,setup)
}
foreach corner $corners {
    lappend figures hold_slack_${corner}_ns $found($corner,hold)
}
lappend figures cell_count $found(slow,cells)
lappend figures core_area_um2 [format %.1f $found(slow,core)]
foreach {name value} $figures {
    puts "$name = $value"
}
