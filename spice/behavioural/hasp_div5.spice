* hasp_div5 behavioural view

.subckt hasp_div5 vddd vss fs ref strobe_early strobe_late

* sample fs and count on its falling edge, 000 100 110 011 001
Ain [fs] [fs_d] div5_adc
Aclk fs_d clk div5_inv
Anext [q1 q2] d0 div5_nor
Af0 d0 clk NULL NULL q0 q0b div5_ff
Af1 q0 clk NULL NULL q1 q1b div5_ff
Af2 q1 clk NULL NULL q2 q2b div5_ff

* decode the three outputs
Aearly [q0 q1b] early_d div5_and
Aref [q0 q1] ref_d div5_and
Alate [q1 q2] late_d div5_and
Aout [early_d ref_d late_d] [early_n ref_n late_n] div5_dac

* scale to the supply
Bearly strobe_early vss V = v(vddd, vss) * v(early_n)
Bref ref vss V = v(vddd, vss) * v(ref_n)
Blate strobe_late vss V = v(vddd, vss) * v(late_n)

.model div5_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
.model div5_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.model div5_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div5_nor d_nor(rise_delay=1p fall_delay=1p)
.model div5_and d_and(rise_delay=1p fall_delay=1p)
.model div5_ff d_dff(clk_delay=200p set_delay=200p reset_delay=200p rise_delay=50p fall_delay=50p ic=0)
.ends hasp_div5
