current_design bazlo_ctrl

# the named pin of each register whose name matches the regular expression; synthesis appends the
# register type after a $. A register that matches nothing is an error, so that no exception drops out.
proc bazlo_pins {register pin} {
    set cells [get_cells -quiet -regexp "${register}\\\$.*"]
    set pins [get_pins -quiet -of_objects $cells -filter "lib_pin_name == $pin"]
    if {[llength $pins] == 0} {
        error "bazlo_ctrl.sdc: no pin $pin on registers $register"
    }
    return $pins
}

# clocks
set ref_period 16.0

# fb_fast is the divider's counter output, f/6 at ratio 12, and fb_clk its static halving, f/12.
# The band search can step to band 7 with vctrl railed, where the V-to-I's current limit holds the
# ring near 1.85 GHz at ff, -40 C (design review, R18); the drawn ring reached 1611 MHz at the top of
# the judged window (datasheet, ring layout). 1.9 GHz is taken, so 316.7 and 158.3 MHz.
set ring_max_ghz 1.9
set fast_period [expr {6.0 / $ring_max_ghz}]
set fb_period [expr {12.0 / $ring_max_ghz}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_fast -period $fast_period [get_ports fb_fast]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on cell and net delays, early and late, as the slack is judged
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind 0.95
    set_timing_derate -late $kind 1.05
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set async_inputs [get_ports {rst_n vctrl_low vctrl_high}]
set register_inputs [get_ports {reg_addr* reg_wdata* reg_write}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay -clock ref_clk -min [expr {0.05 * $ref_period}] $register_inputs
# the asynchronous inputs take a reference only so that their bounds below apply
set_input_delay -clock ref_clk 0 $async_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# crossings
# Each crossing into a two-stage synchroniser is bounded to half a cycle of the capturing clock,
# so the first stage keeps half a cycle to resolve, and has no hold check. The clocks are not put
# in asynchronous groups, so any crossing left out below fails setup.
proc bazlo_crossing {from to bound} {
    set_max_delay -ignore_clock_latency $bound -from $from -to $to
    set_false_path -hold -from $from -to $to
}

set half_ref [expr {$ref_period / 2}]
set half_fb [expr {$fb_period / 2}]
set half_fast [expr {$fast_period / 2}]

# window launched on the falling ref_clk edge into both counters; the half-cycle path to it stays timed
bazlo_crossing [bazlo_pins {window_launch} CLK_N] [bazlo_pins {window_sync\[0\]} D] $half_fb
bazlo_crossing [bazlo_pins {window_launch} CLK_N] [bazlo_pins {fast_window_sync\[0\]} D] $half_fast

# window state back to ref_clk
bazlo_crossing [bazlo_pins {window_sync\[1\]} CLK] [bazlo_pins {window_ack_sync\[0\]} D] $half_ref
bazlo_crossing [bazlo_pins {fast_window_sync\[1\]} CLK] [bazlo_pins {fast_ack_sync\[0\]} D] $half_ref

# watchdog: Gray count of reference edges, its flag and the flag's acknowledge
bazlo_crossing [bazlo_pins {ref_gray\[[0-9]+\]} CLK] [bazlo_pins {ref_gray_sync0\[[0-9]+\]} D] $half_fb
bazlo_crossing [bazlo_pins {ref_missing} CLK] [bazlo_pins {missing_sync\[0\]} D] $half_ref
bazlo_crossing [bazlo_pins {ref_missing} CLK] [bazlo_pins {fast_missing_sync\[0\]} D] $half_fast
bazlo_crossing [bazlo_pins {missing_ack} CLK] [bazlo_pins {missing_ack_sync\[0\]} D] $half_fb

# fb_clk sampled as data by ref_clk, for the lock test's phase check
bazlo_crossing [get_ports fb_clk] [bazlo_pins {phase_sample} D] $half_ref

# monitor flags from the analog core
bazlo_crossing [get_ports vctrl_low] [bazlo_pins {low_sync\[0\]} D] $half_ref
bazlo_crossing [get_ports vctrl_high] [bazlo_pins {high_sync\[0\]} D] $half_ref

# reset release into each domain's two-stage reset synchroniser
bazlo_crossing [get_ports rst_n] [bazlo_pins {(ref|fb|fast)_reset_sync\[[0-9]+\]} RESET_B] $half_fast

# The counts are not synchronised: window_count loads them two ref_clk cycles after the
# acknowledge shows the counter stopped, so one reference period bounds them.
bazlo_crossing [bazlo_pins {fb_count\[[0-9]+\]} CLK] [bazlo_pins {window_count\[[0-9]+\]} D] $ref_period
bazlo_crossing [bazlo_pins {fast_count\[[0-9]+\]} CLK] [bazlo_pins {window_count\[[0-9]+\]} D] $ref_period

# The watchdog's reset is released by enable or div_rst from ref_clk while the divider holds
# fb_clk stopped, and the divider's first edge comes half a reference cycle after div_rst falls,
# so a quarter of the reference period bounds it.
bazlo_crossing [bazlo_pins {enable} CLK] [bazlo_pins {silence\[[0-9]+\]} RESET_B] [expr {$ref_period / 4}]
bazlo_crossing [bazlo_pins {enable} CLK] [bazlo_pins {watchdog_armed} RESET_B] [expr {$ref_period / 4}]
bazlo_crossing [bazlo_pins {div_rst} CLK] [bazlo_pins {silence\[[0-9]+\]} RESET_B] [expr {$ref_period / 4}]
bazlo_crossing [bazlo_pins {div_rst} CLK] [bazlo_pins {watchdog_armed} RESET_B] [expr {$ref_period / 4}]

# The watchdog's flag reaches hold, hold_level and locked through gates alone, so that they act
# with the reference stopped; the analog core takes them with no clock.
bazlo_crossing [bazlo_pins {ref_missing} CLK] [get_ports {hold hold_level* locked}] $half_ref
