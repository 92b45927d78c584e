* reference-loss stand-ins

.model standin_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model standin_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=2e-10 t_fall=2e-10)
.model standin_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_div d_fdiv(div_factor=5 high_cycles=1 i_count=0 rise_delay=2e-9 fall_delay=2e-9)
.model standin_dff d_dff(clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 rise_delay=1e-10 fall_delay=1e-10)
.model standin_and d_and(rise_delay=1e-10 fall_delay=1e-10)
.model standin_or d_or(rise_delay=1e-10 fall_delay=1e-10)
.model standin_one d_pullup(load=1e-12)

* divide on the falling fs edges, 2 ns late
* The divider also passes fs on to the detector on strobe_early, so that the
* detector can time its cuts from the last fs edge exactly.
.subckt hasp_div5 vddd vss fs ref strobe_early strobe_late
Afs [fs] [fs_d] standin_adc
Afall fs_d fall_d standin_inv
Adiv fall_d ref_d standin_div
Aref [ref_d] [ref_raw] standin_dac
Bref ref vss V = v(ref_raw, vss)*ref_on
Bfs strobe_early vss V = v(fs, vss)
Rlate strobe_late vss 1k

* give the bench's .ic nodes somewhere to land
Rf0m f0_m vss 1k
Rf1m f1_m vss 1k
Rf2m f2_m vss 1k
Rf0s f0_s vss 1k
Rf1s f1_s vss 1k
Rf2s f2_s vss 1k
.ends

.subckt hasp_detector vddd vss ref fb swap pd_en strobe_early strobe_late up upb dn dnb wide ref_lost

* detect phase and frequency, cleared while pd_en is low
Ain [ref fb pd_en] [ref_d fb_d en_d] standin_adc
Aone one standin_one
Aup one ref_d null rst up_d up_n standin_dff
Adn one fb_d null rst dn_d dn_n standin_dff
Aboth [up_d dn_d] both standin_and
Aoff en_d off standin_inv
Arst [both off] rst standin_or
Aout [up_d dn_d] [up_raw dn_raw] standin_dac

* count 1 mV a nanosecond from the last falling fs edge
.func high(x) {0.5*(1 + tanh((x - 0.9)/0.01))}
.func past(x, delay) {0.5*(1 + tanh((x - delay*1e6)/1e-5))}
Ctimer timer vss 1p
Btimer vss timer I = 1e-6*(1 - high(v(strobe_early, vss))) - 0.1*v(timer, vss)*high(v(strobe_early, vss))

* raise ref_lost after t_lost and cut up and dn after t_up and t_dn
* ref_lost drops again for dip_width from dip_at, and lost_stuck = 1 holds it
* high from the start. A cut leaves the fraction rest of the drive on.
.func lost(x) {past(x, t_lost) - past(x, dip_at) + past(x, dip_at + dip_width)}
Blost ref_lost vss V = 1.8*max(lost(v(timer, vss)), lost_stuck)
Bup up vss V = v(up_raw, vss)*(1 - (1 - rest)*past(v(timer, vss), t_up))
Bdn dn vss V = v(dn_raw, vss)*(1 - (1 - rest)*past(v(timer, vss), t_dn))
Bupb upb vss V = 1.8 - v(up, vss)
Bdnb dnb vss V = 1.8 - v(dn, vss)
Rwide wide vss 1k
.ends

* hold the references, the bench holds ib_ring
.subckt hasp_bias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal
Vpref vpref vss 0.9
Vmid vmid vss 0.9
Rring ib_ring vss 1meg
Rpp ib_pp vss 1meg
Rpi ib_pi vss 1meg
Rcal ib_cal vss 1meg
.ends

* follow up - dn through a first-order lag, so that a pump falls to 1 % of
* its on current tau*ln(100) after its cut
.subckt hasp_pump_p vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref
Bset set vss V = (v(up, vss) - v(dn, vss))/1.8
Rlag set lag 1k
Clag lag vss {tau_p/1k}
Bout vss vprop I = polarity*ip*v(lag, vss)
.ends

.subckt hasp_pump_i vdda vss up upb dn dnb gi0 gi1 gi2 cal cal_up cal_dn preset pi_en ref_lost ib_pi vmid vint
+ band0 band1 band2 band3 ib_cal
Bset set vss V = (v(up, vss) - v(dn, vss))/1.8
Rlag set lag 1k
Clag lag vss {tau_i/1k}
Bout vss vint I = polarity*ii*v(lag, vss)
.ends
