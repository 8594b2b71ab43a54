#----------------------------------------------------------------------
# constraint.sdc  timing constraints of the wake-up sequencer
#----------------------------------------------------------------------

#------------------------------------------------------------------ clock
set clk_period 1000

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

#------------------------------------------------------------------ drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

#------------------------------------------------------------------ outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0                          [all_outputs]

#------------------------------------------------------------------ enable
# EN clears every flop asynchronously and its release needs no timing,
# because only the first synchroniser stage can see D differ from its
# reset value. The bound keeps the clear net short and buffered.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

#------------------------------------------------------------------ analog ok
# ANALOG_OK comes from the VDDA domain at any time and feeds only the first
# stage of its own synchroniser, so it needs no hold check. Its wire gets
# the same 10 ns bound as EN's clear.
set_input_delay -clock clk 0 [get_ports analog_ok]
set_max_delay 10 -ignore_clock_latency -from [get_ports analog_ok]
set_false_path -hold -from [get_ports analog_ok]
