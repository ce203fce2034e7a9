# ----------------------------------------------------------------------------
# figures.tcl: slack, DRC, antenna and open nets of the routed design
# ----------------------------------------------------------------------------

# One corner a run: the Liberty, RC corner and SDC are loaded alone, so a
# generated clock's latency never mixes the corners.
set results $::env(LLAPSO_RESULTS)
set corner  $::env(LLAPSO_CORNER)

read_db     $results/6_final.odb
read_liberty $::env(LLAPSO_LIBERTY)
set ::clock_tree_built 1
read_sdc    $::env(LLAPSO_SDC)
set_propagated_clock [all_clocks]
read_spef   $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Slack
# ============================================================================

foreach clock {cal_clk ref_clk divide_2 divide_4 divide_8 divide_16} {
    if {[llength [get_clocks -quiet $clock]] == 0} {
        puts stderr "figures: clock $clock is missing at $corner"
        exit 1
    }
}

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "figures: no constrained path at $corner (slack $value)"
        exit 1
    }
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Pulse width and period of every clock pin. The Liberty gives no
# minimum_period, so the pulse width checks hold the 0.8 ns CAL_CLK.
set pulse_report $results/pulse_width_$corner.rpt
report_check_types -min_pulse_width -min_period -digits 4 > $pulse_report
set handle [open $pulse_report]
set pulse_text [read $handle]
close $handle
puts $pulse_text
set pulse ""
foreach line [split $pulse_text "\n"] {
    if {[regexp {\s(-?[0-9.]+) \((MET|VIOLATED)\)\s*$} $line -> value]} {
        if {$pulse eq "" || $value < $pulse} { set pulse $value }
    }
}
if {$pulse eq ""} {
    puts stderr "figures: no pulse width check at $corner"
    exit 1
}

puts "setup_slack_ns $corner = [format %.4f $setup]"
puts "hold_slack_ns $corner = [format %.4f $hold]"
puts "pulse_width_slack_ns $corner = [format %.4f $pulse]"

if {$corner ne "slow"} { exit 0 }

# ============================================================================
# Antenna and open nets, on the slow run only
# ============================================================================

set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    puts stderr "figures: check_antennas returned '$antenna'"
    exit 1
}

set open 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "open net: [$net getName]"
        incr open
    }
}

puts "antenna_nets = $antenna"
puts "open_nets = $open"
