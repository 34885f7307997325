current_design bloquad_logic

set reference_period 8.0
set logic_period [expr {2 * $reference_period}]
set fb_period 7.0
set io_share 0.2

# a renamed register must stop the flow rather than leave a clock or an exception on nothing
proc register_pins {pattern count} {
    set pins [get_pins $pattern]
    if {[llength $pins] != $count} {
        error "$pattern matches [llength $pins] pins, not $count"
    }
    return $pins
}

# clocks
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
set divider_output [register_pins divider.clk_logic*/Q 1]
create_generated_clock -name clk_logic -source [get_ports clk_ref] -divide_by 2 $divider_output

# the apb master runs on the clk_logic port, so its transfers count from the clock as it leaves
create_generated_clock -name clk_logic_out -source $divider_output -divide_by 1 [get_ports clk_logic]

# fb at the fastest band-search frequency, band 7 at the fast corner (about 142 MHz)
create_clock -name fb -period $fb_period [get_ports fb]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ports
set apb_inputs [get_ports {paddr* pwdata* psel penable pwrite}]
set apb_outputs [get_ports {prdata* pready pslverr}]
set analog_outputs [get_ports {en_bias en_vco rst_div preset clk_en band* icp* lock fault}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $apb_inputs [get_ports {pwin order rst_n}]]
set_load 0.02 [all_outputs]

set_input_delay [expr {$logic_period * $io_share}] -clock clk_logic_out $apb_inputs
set_output_delay [expr {$logic_period * $io_share}] -clock clk_logic_out $apb_outputs
set_output_delay [expr {$logic_period * $io_share}] -clock clk_logic $analog_outputs

# pwin changes just after a reference edge and holds for the cycle
set_input_delay [expr {$reference_period * $io_share}] -clock clk_ref [get_ports pwin]

# fb crossings
# the fb count leaves fb as a Gray code and the watchdog reads armed and a slow heartbeat, each through two flops,
# so these paths have no hold check and are bounded to one fb period, which keeps the bits of a count together
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks clk_logic]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk_logic] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks fb]

# pwin count synchroniser
# the count crosses from clk_ref as a Gray code into two flops, which take either of two neighbouring codes,
# so the hold check against the late tree of clk_logic is dropped rather than padded, and the bits are kept together
set pwin_first_stage [register_pins pwin_counter.gray_crossing.first*/D 12]
set_max_delay -ignore_clock_latency $reference_period -from [get_clocks clk_ref] -to $pwin_first_stage
set_false_path -hold -to $pwin_first_stage

# order synchroniser
# order comes from the detector on the tanks with no clock, and only the synchroniser's first flop reads it
set order_first_stage [register_pins order_synchroniser.first*/D 1]
set_max_delay -ignore_clock_latency $logic_period -from [get_ports order] -to $order_first_stage
set_false_path -hold -from [get_ports order]

# reset
# rst_n falls at any time, and each domain releases it through its own reset synchroniser
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
