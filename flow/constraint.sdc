# Timing constraints of the PUFFIN-LADDER band and trim decoder (flow/config.mk).
#
# The decoder has no clock: its pins are static, written by the host when a band is chosen and
# at production trim, and then left alone.  What matters is how long a pin change takes to reach
# the switches.  A virtual clock gives that delay a bound, so that the flow sizes the paths and
# OpenSTA can time them: the host's register launches the pins on one edge, and every switch
# gate must have moved by the next one, less the budgets on either side.
#   period 10 ns, input delay 2 ns (host register and its wires), output delay 2 ns (the switch
#   and its bank segment settling behind the gate): 6 ns from pin to switch gate, against the
#   4.5 ns (tt) and 6.1 ns (slow_cold) settling of benches/blocks/decoder_dc.sp, which reads the
#   settled level rather than the half-swing that Liberty times.
# Hold: the host may change a pin right at its edge and nothing samples the outputs (both min
# delays 0); the hold check then asks only that no output moves before the edge that changed
# its pin, and its slack is the shortest pin-to-switch delay.
# Loads as in benches/blocks/decoder_dc.sp: 0.5 pF on the slice enables (sl, slb), 0.3 pF on
# every other output; the pins are driven by a sg13g2_buf_1.
# Derate: 5% on every cell and net delay, late paths slower and early paths faster.

current_design decoder

set clk_period 10.0
create_clock -name vclk -period $clk_period

set in_max  2.0
set out_max 2.0

set_input_delay  -max $in_max  -clock vclk [all_inputs]
set_input_delay  -min 0.0      -clock vclk [all_inputs]
set_output_delay -max $out_max -clock vclk [all_outputs]
set_output_delay -min 0.0      -clock vclk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.3 [all_outputs]
set_load 0.5 [get_ports {sl[*] slb[*]}]

set_timing_derate -late  1.05
set_timing_derate -early 0.95
