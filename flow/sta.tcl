# ============================================================================
# sta.tcl    routed timing of the logic at one library and RC corner
# ============================================================================
# Environment: FLOW_LIB, FLOW_ODB, FLOW_RCX_RULES, FLOW_SDC, FLOW_REPORTS.

# ----------------------------------------------------------------------------
# Parasitic annotation
# ----------------------------------------------------------------------------
# Each scene gets a section: every unannotated driver with its load count, then
# the count of partially unannotated drivers. An unannotated driver without a
# load (an unread input, a dummy clock load, an open tie output) is harmless, so
# the flow bench counts the loaded ones only.
proc load_count {pin} {
    set loads 0
    set pins [$pin connected_pin_iterator]
    while {[$pins has_next]} {
        set other [$pins next]
        if {$other ne $pin && [$other is_load]} {
            incr loads
        }
    }
    $pins finish
    return $loads
}

proc report_annotation {path} {
    set lines {}
    set current [sta::cmd_scene]
    foreach scene [sta::scenes] {
        sta::set_cmd_scene $scene
        sta::redirect_string_begin
        report_parasitic_annotation -report_unannotated
        set text [sta::redirect_string_end]

        # OpenSTA lists unannotated drivers with one leading space, and the
        # unannotated loads of a partially annotated driver with two.
        set drivers {}
        set expected -1
        set partial -1
        foreach line [split $text "\n"] {
            if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
                set expected $count
            } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
                set partial $count
            } elseif {$expected >= 0 && $partial < 0 && [regexp {^ (\S+)$} $line -> name]} {
                lappend drivers $name
            }
        }
        if {$expected < 0 || $partial < 0 || [llength $drivers] != $expected} {
            error "scene $scene: unreadable report_parasitic_annotation output"
        }

        lappend lines "scene $scene" "unannotated drivers $expected"
        foreach name $drivers {
            set pin [sta::find_pin $name]
            if {$pin eq "NULL"} {
                error "scene $scene: unannotated driver $name not found"
            }
            lappend lines [format "%6d %s" [load_count $pin] $name]
        }
        lappend lines "partially unannotated drivers $partial"
    }
    sta::set_cmd_scene $current
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# ----------------------------------------------------------------------------
# Extraction and timing
# ----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# extraction
set reports $::env(FLOW_REPORTS)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $reports/routed.spef

read_sdc $::env(FLOW_SDC)
read_spef $reports/routed.spef
set_propagated_clock [all_clocks]

# reports
write_sdc -no_timestamp -digits 4 $reports/constraints.sdc
report_annotation $reports/annotation.rpt
check_setup -verbose > $reports/check_setup.rpt

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew capacitance} \
    > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 -fields {slew capacitance} \
    > $reports/hold.rpt
report_worst_slack -max -digits 4 > $reports/worst_setup.rpt
report_worst_slack -min -digits 4 > $reports/worst_hold.rpt
