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
# because only the first stage of each synchroniser can see D differ from
# its reset value. The bound keeps the clear net short and buffered.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

#------------------------------------------------------------------ analog ok
# ANALOG_OK comes from the VDDA domain at any time. With EN it clears the
# reading's flops (ok_sync, count, ready) asynchronously, and the clear is
# released only while ANALOG_OK is high, when each of them but ok_sync[0]
# has D equal to its reset value. The release therefore needs no removal
# check and the input no hold check. The 10 ns bound holds the clear net up
# to the flops' RESET_B pins, so READY falls within it and one clear-to-Q
# delay of ANALOG_OK.
set_input_delay -clock clk 0 [get_ports analog_ok]
set_max_delay 10 -ignore_clock_latency -from [get_ports analog_ok]
set_false_path -hold -from [get_ports analog_ok]
