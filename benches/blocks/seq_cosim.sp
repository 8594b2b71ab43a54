Wake-up sequencer in Icarus through d_cosim, with 1.2 V output buffers
*----------------------------------------------------------------------
* seq_cosim.sp  sequencer co-simulation with real output gates
*----------------------------------------------------------------------

*------------------------------------------------------------------ set-up for hand runs
.include /tmp/mvx/common/hdr_tt.sp
.temp 27
.param vdd=3.3 vdd_dig=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*------------------------------------------------------------------ supply
vdd vdd 0 {vdd_dig}                                     $ sequencer supply

*------------------------------------------------------------------ EN and CLK
* EN rises 200 ns before a CLK edge, so edge 1 is at 2.5 us
ven  en_source  0 pwl(0 0 2.3u 0 2.305u {vdd_dig})      $ 5 ns edge
ren  en_source  en  1k                                  $ driver's source impedance
vclk clk_source 0 pulse(0 {vdd_dig} 0.5u 5n 5n 495n 1u) $ 1 MHz, 5 ns edges
rclk clk_source clk 1k                                  $ driver's source impedance

*------------------------------------------------------------------ sequencer
* The d_cosim vectors follow the module's port order (clk en, then
* sensor_release start ready). The input thresholds are equal because an
* input between them would reach the Verilog as x, and 0 to x to 1 counts
* there as two rising edges. The bridges and the co-simulation carry a
* receiver's and a flop's delays in place of XSPICE's 1 ns default.
ainputs [clk en] [clk_d en_d] pin_in
aseq    [clk_d en_d] [release_d start_d ready_d] seq_logic
aflops  [release_d start_d ready_d] [release_q start_q ready_q] flop_out

.model pin_in    adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["build/rtl/mvx_seq.vvp"] delay=250p
.model flop_out  dac_bridge out_low=0 out_high={vdd_dig} t_rise=100p t_fall=100p

*------------------------------------------------------------------ output buffers and loads
xrelease release release_q vdd 0 sg13g2_buf_1           $ smallest buffer, light load
xstart   start   start_q   vdd 0 sg13g2_buf_1           $ smallest buffer, light load
xready   ready   ready_q   vdd 0 sg13g2_buf_1           $ smallest buffer, light load
crelease release 0 10f                                  $ level shifter input and wire
cstart   start   0 10f                                  $ level shifter input and wire
cready   ready   0 10f                                  $ level shifter input and wire

*------------------------------------------------------------------ figures
.csparam threshold='vdd_dig/2'

*------------------------------------------------------------------ run
* ngspice lowers the case of sim_args and expands no variable in it, so the
* path is relative and the run first moves to the project root, which ROOT
* must name.
.control
cd $ROOT
tran 10n 60u

meas tran release_rise when v(release)=$&threshold rise=1
meas tran start_rise   when v(start)=$&threshold   rise=1
meas tran start_fall   when v(start)=$&threshold   fall=1
meas tran ready_rise   when v(ready)=$&threshold   rise=1

let t_release_us   = release_rise * 1e6
let t_start_us     = start_rise * 1e6
let start_width_us = (start_fall - start_rise) * 1e6
let t_ready_us     = ready_rise * 1e6
print t_release_us t_start_us start_width_us t_ready_us
.endc

.end
