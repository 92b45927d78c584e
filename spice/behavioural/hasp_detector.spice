* hasp_detector behavioural view

.subckt hasp_detector vddd vss ref fb swap pd_en strobe_early strobe_late up upb dn dnb wide ref_lost

* digital inputs
Ain [ref fb swap pd_en strobe_early strobe_late] [ref_d fb_d swap_d en_d early_d late_d] det_adc
Aone one det_one

* phase-frequency flops with delayed reset
Aref one ref_d NULL rst lead_ref lead_ref_b det_ff
Afb one fb_d NULL rst lead_fb lead_fb_b det_ff
Aboth [lead_ref lead_fb] both det_reset_and
Aen en_d en_b det_inv
Arst [both en_b] rst det_or

* swap
Aswap_b swap_d swap_b det_inv
Aup_a [lead_ref swap_b] up_a det_and
Aup_b [lead_fb swap_d] up_b det_and
Aup [up_a up_b] up_d det_or
Adn_a [lead_fb swap_b] dn_a det_and
Adn_b [lead_ref swap_d] dn_b det_and
Adn [dn_a dn_b] dn_d det_or

* wide flags
Awl lead_ref late_d NULL NULL wide_late wide_late_b det_ff
Awe lead_fb early_d NULL NULL wide_early wide_early_b det_ff
Awide [wide_late wide_early] wide_d det_or

* clear pulse on each rising ref edge
Aref_late ref_d ref_late_b det_pulse_inv
Aclear [ref_d ref_late_b] clear_d det_and
Aout [up_d dn_d wide_d clear_d] [up_n dn_n wide_n clear_n] det_dac

* reference-loss timer, RC 290 ns from the supply
Rtimer vddd timer 290k
Ctimer timer vss 1p
Sclear timer vss clear_n vss det_switch
Blost lost_n vss V = 0.5 * (1 + tanh((v(timer, vss) - 0.5 * v(vddd, vss)) / 0.02))

* outputs, cut by ref_lost
Bup up vss V = v(vddd, vss) * v(up_n) * (1 - v(lost_n))
Bupb upb vss V = v(vddd, vss) * (1 - v(up_n) * (1 - v(lost_n)))
Bdn dn vss V = v(vddd, vss) * v(dn_n) * (1 - v(lost_n))
Bdnb dnb vss V = v(vddd, vss) * (1 - v(dn_n) * (1 - v(lost_n)))
Bwide wide vss V = v(vddd, vss) * v(wide_n)
Blost_out ref_lost vss V = v(vddd, vss) * v(lost_n)

.model det_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
.model det_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.model det_one d_pullup
.model det_ff d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=50p fall_delay=50p ic=0)
.model det_reset_and d_and(rise_delay=450p fall_delay=450p)
.model det_and d_and(rise_delay=1p fall_delay=1p)
.model det_or d_or(rise_delay=1p fall_delay=1p)
.model det_inv d_inverter(rise_delay=1p fall_delay=1p)
.model det_pulse_inv d_inverter(rise_delay=1n fall_delay=1n)
.model det_switch sw(vt=0.5 vh=0.1 ron=200 roff=1e12)
.ends hasp_detector
