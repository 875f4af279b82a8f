# ---------------------------------------------------------------------------
# sta.tcl  Routed sequencer timed at one Liberty corner
# ---------------------------------------------------------------------------

foreach name {STA_CORNER STA_LIB STA_ODB STA_SPEF STA_SDC STA_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(STA_CORNER)

# OpenSTA skips the clear-to-Q arcs by default. They are enabled so that the
# PD bound also covers the outputs that PD clears without the clock.
set sta_preset_clear_arcs_enabled 1

# ---------------------------------------------------------------------------
# Design, one Liberty view and the flow's parasitics
# ---------------------------------------------------------------------------

read_db      $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again here because the
# figures must carry them whatever the SDC becomes.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

set reports $::env(STA_REPORTS)
report_checks -path_delay max -group_path_count 5 -digits 3 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $reports/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_electrical.rpt

# A design with no constrained path gives an infinite slack, which must not
# pass as a figure.
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "sta.tcl: no constrained path at $corner (slack $slack)"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# Logic cells, without taps and fillers
# ---------------------------------------------------------------------------

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} {
        incr cells
    }
}

puts [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
puts "cells $cells"
