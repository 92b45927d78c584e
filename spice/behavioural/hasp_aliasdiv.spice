* hasp_aliasdiv behavioural view

.subckt hasp_aliasdiv vddd vss alias div2 fb

* toggle on rising alias, or follow it
Ain [alias div2] [alias_d div2_d] aliasdiv_adc
Atoggle one alias_d NULL NULL q qb aliasdiv_tff
Aone one aliasdiv_one
Adelay alias_d follow aliasdiv_buf
Apick [div2_d q] pick_div aliasdiv_and
Asel div2_d div2_b aliasdiv_inv
Aone_pick [div2_b follow] pick_one aliasdiv_and
Aor [pick_div pick_one] fb_d aliasdiv_or
Aout [fb_d] [fb_n] aliasdiv_dac
Bfb fb vss V = v(vddd, vss) * v(fb_n)

.model aliasdiv_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
.model aliasdiv_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.model aliasdiv_one d_pullup
.model aliasdiv_tff d_tff(clk_delay=200p set_delay=200p reset_delay=200p rise_delay=50p fall_delay=50p ic=0)
.model aliasdiv_buf d_buffer(rise_delay=250p fall_delay=250p)
.model aliasdiv_inv d_inverter(rise_delay=1p fall_delay=1p)
.model aliasdiv_and d_and(rise_delay=1p fall_delay=1p)
.model aliasdiv_or d_or(rise_delay=1p fall_delay=1p)
.ends hasp_aliasdiv
