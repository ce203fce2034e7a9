# ----------------------------------------------------------------------------
# constraint.sdc: clocks and crossings of llapso_cal
# ----------------------------------------------------------------------------

current_design llapso_cal

# ============================================================================
# Clocks
# ============================================================================

# CAL_CLK at 0.8 ns is the fastest LO that the search visits, with margin
create_clock -name cal_clk -period 0.8      [get_ports CAL_CLK]
create_clock -name ref_clk -period 30517.58 [get_ports REF_CLK]

# CAL_CLK comes from a 2u/1u inverter of the buffer driving one counter
# input. Its edge is taken as 0.12 ns at every corner, half as slow again
# as the 50 to 80 ps expected at typical. The first prescaler register's
# pulse width check fails at 0.8 ns once the edge passes about 0.16 ns.
set_input_transition 0.12 [get_ports CAL_CLK]

# Ripple prescaler: each stage is clocked by the one before. The clocks are
# created once the tree is built (post_cts.tcl and the timing of the routed
# design), because the tree builder stops on a clock at a register output.
set lo_clocks [get_clocks cal_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    # Each stage takes the one before as its source: with the register's own
    # clock pin as the source, OpenSTA does not return.
    set source [get_ports CAL_CLK]
    foreach stage {divide_2 divide_4 divide_8 divide_16} {
        set output [get_pins -of_objects [get_cells "${stage}?_DFF*"] -filter "name == Q"]
        create_generated_clock -name $stage -divide_by 2 -source $source $output
        lappend lo_clocks [get_clocks $stage]
        set source $output
    }
}

# ============================================================================
# Crossings and ports
# ============================================================================

# The gate and the acknowledge cross through two-register synchronisers, and
# the count is read a whole reference period after its window closes, when
# it no longer moves. The LO domain's reset is released only while CAL_EN
# is low, when CAL_CLK is held low.
set_clock_groups -asynchronous -group $lo_clocks -group [get_clocks ref_clk]

# RST_N and START are asynchronous and synchronised on REF_CLK
set_false_path -from [get_ports {RST_N START}]

set_output_delay 3000 -clock ref_clk [all_outputs]
set_load 0.01 [all_outputs]
