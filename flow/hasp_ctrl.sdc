# hasp_ctrl constraints

current_design hasp_ctrl

# clocks
# clk_ref is fs/5, 25 MHz. hasp_div5 makes it the AND of two state bits that are both high in one
# state of five, so it is high for one fs period, the first 8 ns of its 40.
create_clock -name clk_ref -period 40.0 -waveform {0.0 8.0} [get_ports clk_ref]

# clk_pre is the ring divided by 16 in the prescaler, taken at the highest ring frequency a
# calibration count can see: 1471 MHz, the ring bench's band 15 at the top of the integral
# window on the drawn ring at the fast corner (clean-clone run of the CI at commit 46aae82).
# 1471 MHz / 16 is 91.94 MHz.
create_clock -name clk_pre -period 10.877 [get_ports clk_pre]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# detector inputs
# Alias edges land on rising fs edges and reference edges on falling ones, and the wide flag
# flops are clocked by the divider's strobes, so fb and wide hold still for 4 ns either side
# of each rising clk_ref edge at the blocks. 1 ns of that is left to the difference between
# the dividers' own delays, so both are stable from 35 ns to 3 ns after the edge.
set detector_inputs [get_ports {fb wide}]
set_input_delay -clock clk_ref -max 35.0 $detector_inputs
set_input_delay -clock clk_ref -min 3.0 $detector_inputs

# ref_lost rises while clk_ref is stopped, and falls when the first returning rising ref edge
# discharges the timer. The budget for that release is 10 ns after the edge.
set_input_delay -clock clk_ref -max 10.0 [get_ports ref_lost]
set_input_delay -clock clk_ref -min 0.0 [get_ports ref_lost]

# Drop removal on the set pins of ref_flag and ref_lost_sticky. At the edge that releases
# ref_lost both flops hold their set value (1), so a release close to the edge leaves them set.
set_false_path -hold -from [get_ports ref_lost] -to [get_cells {ref_flag* ref_lost_sticky*}]

# analog outputs
# Band, gears, swap, div2, run, calibration controls and locked change on the rising edge,
# and the blocks get the second half of each reference cycle to settle.
set analog_outputs [get_ports {band[*] swap div2 gear_p[*] gear_i[*] run cal cal_up cal_dn preset locked}]
set_output_delay -clock clk_ref -max 20.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs

# cal_up and cal_dn rise on the rising edge, and the cut of a calibration pulse lowers them on
# the falling edge, 8 ns in. That fall must reach the pump at least 4 ns before the next rising
# edge, as the enables do: 28 ns from the falling edge. OpenSTA times a max_delay path from its
# own launch edge and takes the port's 20 ns output delay off the bound, so the bound is 48 ns.
set_max_delay 48.0 -fall_from [get_clocks clk_ref] -to [get_ports {cal_up cal_dn}]

# The enables change on the falling edge, 8 ns after the rising one, and must reach the detector
# and pumps at least 4 ns before the next rising edge.
set enable_outputs [get_ports {pd_en pp_en pi_en}]
set_output_delay -clock clk_ref -max 4.0 $enable_outputs
set_output_delay -clock clk_ref -min 0.0 $enable_outputs

# register port
# reg_req comes from any SoC clock and enters the two-flop synchroniser req_sync1, req_sync2.
# reg_we, reg_addr and reg_wdata are held from before reg_req rises until reg_ack, and they
# are read only once reg_req has passed both flops, two reference cycles later. The port's
# inputs therefore have no clock. The input delay of 0 only starts their paths, which are
# bounded to half a reference cycle in place of the clock's check and have no hold check.
set port_inputs [get_ports {reg_req reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref 0.0 $port_inputs
set_max_delay -ignore_clock_latency 20.0 -from $port_inputs
set_false_path -hold -from $port_inputs

# The SoC reads reg_ack through its own synchroniser and takes reg_rdata once it sees it. The
# bound keeps reg_rdata within half a reference cycle of reg_ack.
set port_outputs [get_ports {reg_ack reg_rdata[*]}]
set_output_delay -clock clk_ref -max 20.0 $port_outputs
set_output_delay -clock clk_ref -min 0.0 $port_outputs

# reset
# rst_n comes from the SoC without a clock. Its release is safe anywhere in the cycle because
# reset clears enable, so for the first reference cycles after it every register's input is
# its reset value, apart from the synchroniser and detector sample flops, which resample.
# clk_pre is held low while cal is low. As for the port, the paths are bounded to half a
# reference cycle and have no removal check.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# counter hand-over
# The counter counts both edges of clk_pre. The gate count_gate enters the rising-edge flops
# through gate_rise1, gate_rise2 and the falling-edge flops through gate_fall1, gate_fall2. The
# two halves share no path, so every clk_pre path is timed over a whole period of its own edge.
# The bound of one clk_pre period gives both ends of the gate the same delay to within an edge.
set_max_delay -ignore_clock_latency 10.877 -from [get_cells count_gate*] -to [get_clocks clk_pre]
set_false_path -hold -from [get_cells count_gate*] -to [get_clocks clk_pre]

# count_rise stops one clk_pre edge and count_fall half an edge to one and a half edges before
# done_pre rises, and done_pre passes the two-flop synchroniser done_ref1, done_ref2 before the
# sequencer reads their sum, so both counts hold still for at least one reference cycle before
# they are used. The bound is one reference cycle.
set_max_delay -ignore_clock_latency 40.0 -from [get_cells {count_rise* count_fall* done_pre*}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_cells {count_rise* count_fall* done_pre*}] -to [get_clocks clk_ref]
