hasp_pump_p bench: gear currents, up/dn match and the charge of one pulse
.options method=trap
.csparam vsup={vdd}

* feed the supplies
vdda vdda 0 {vdd}
vss vss 0 0

* bias the pulse copy from the bias block and leave vprop free
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_ring ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
xpump vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref hasp_pump_p

* load vprop and vpref with V-to-I input gates
xlp vss vprop vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 mult=1 m=1
xlr vss vpref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 mult=1 m=1

* drive a 4 ns up pulse at 20 ns and a 4 ns dn pulse at 80 ns, 150 ps edges through 50 ohm
vup ups 0 pulse(0 {vdd} 20n 150p 150p 3.85n 1u)
rup ups up 50
vupb upbs 0 pulse({vdd} 0 20n 150p 150p 3.85n 1u)
rupb upbs upb 50
vdn dns 0 pulse(0 {vdd} 80n 150p 150p 3.85n 1u)
rdn dns dn 50
vdnb dnbs 0 pulse({vdd} 0 80n 150p 150p 3.85n 1u)
rdnb dnbs dnb 50

* hold the gear and enables
vgp0 gp0 0 0
vgp1 gp1 0 0
vgp2 gp2 0 0
ven pp_en 0 {vdd}
vrl ref_lost 0 0

* hold vprop and vpref of the DC copy from the bench, with vprop's source as the ammeter
xbiasd vdda vss ib_ringd ib_ppd ib_pid vmidd vprefd_open ib_cald_open hasp_bias
xdd_ring ib_ringd ib_ringd vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
xdd_pi ib_pid ib_pid vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
xpumpd vdda vss upd upbd dnd dnbd gd0 gd1 gd2 end rld ib_ppd vpropd vprefd hasp_pump_p
vend end 0 {vdd}
vrld rld 0 0
vrefd vprefd 0 {vdd/2}
vforce vpropd 0 {vdd/2}
vupd upd 0 0
vupbd upbd 0 {vdd}
vdnd dnd 0 0
vdnbd dnbd 0 {vdd}
vgd0 gd0 0 0
vgd1 gd1 0 0
vgd2 gd2 0 0

.control
set num_threads=1
let vh = vsup/2

* measure each gear at three vprop offsets
echo "pump_p: DC currents with vprop held"
foreach gear 0 5
  if $gear = 0
    alter vgd0 dc = 0
    alter vgd2 dc = 0
    set tag = x1
  else
    alter vgd0 dc = $&vsup
    alter vgd2 dc = $&vsup
    set tag = x32
  end
  foreach side 0 1 2
    if $side = 0
      let vp = vh
      set where = mid
    end
    if $side = 1
      let vp = vh + 0.26
      set where = hi
    end
    if $side = 2
      let vp = vh - 0.26
      set where = lo
    end
    alter vforce dc = $&vp
    alter vupd dc = 0
    alter vupbd dc = $&vsup
    alter vdnd dc = 0
    alter vdnbd dc = $&vsup
    op
    let i0 = vforce#branch
    set i0s = $&i0
    alter vupd dc = $&vsup
    alter vupbd dc = 0
    op
    let iu = (vforce#branch - $i0s)*1e6
    set ius = $&iu
    alter vupd dc = 0
    alter vupbd dc = $&vsup
    alter vdnd dc = $&vsup
    alter vdnbd dc = 0
    op
    let id = ($i0s - vforce#branch)*1e6
    let mis = 200*($ius - id)/($ius + id)
    echo "iup_{$tag}_{$where}_ua = $ius"
    echo "idn_{$tag}_{$where}_ua = $&id"
    echo "mismatch_{$tag}_{$where}_pct = $&mis"
    if $side = 1
      let r = -0.26/$i0s
      set r_ohm = $&r
    end
  end
end
alter vforce dc = $&vh
alter vdnd dc = 0
alter vdnbd dc = $&vsup
echo "pump_p: filter resistor from the idle offset, R = $r_ohm ohm"

* check that pp_en = 0 and ref_lost = 1 each stop an up and a dn
alter vupd dc = $&vsup
alter vupbd dc = 0
alter vdnd dc = 0
alter vdnbd dc = $&vsup
alter vforce dc = $&vh
alter vend dc = 0
op
let ioff = abs(vforce#branch)*1e6
set ioffs = $&ioff
alter vend dc = $&vsup
alter vrld dc = $&vsup
op
let ioff = abs(vforce#branch)*1e6
echo "ioff_up_ppen_ua = $ioffs"
echo "ioff_up_reflost_ua = $&ioff"
alter vupd dc = 0
alter vupbd dc = $&vsup
alter vdnd dc = $&vsup
alter vdnbd dc = 0
op
let ioff = abs(vforce#branch)*1e6
echo "ioff_dn_reflost_ua = $&ioff"
alter vrld dc = 0
alter vend dc = 0
op
let ioff = abs(vforce#branch)*1e6
echo "ioff_dn_ppen_ua = $&ioff"

* pulse once at x1
echo "pump_p: 4 ns pulses at x1"
tran 5p 140n 0 10p
let vd = v(vprop) - v(vpref)
meas tran vd0 avg vd from=10n to=19n
let vdd_rel = vd - vd0
meas tran up_peak max vdd_rel from=19n to=40n
meas tran dn_peak min vdd_rel from=79n to=100n
meas tran up_area integ vdd_rel from=19n to=75n
meas tran dn_area integ vdd_rel from=79n to=135n
meas tran vpref0 avg v(vpref) from=10n to=19n
meas tran vpref_max max v(vpref) from=19n to=75n
let vpref_bump_mv = (vpref_max - vpref0)*1e3
let up_step_mv = up_peak*1e3
let dn_step_mv = dn_peak*1e3
let q_up_fc = up_area/$r_ohm*1e15
let q_dn_fc = dn_area/$r_ohm*1e15
print up_step_mv dn_step_mv q_up_fc q_dn_fc vpref_bump_mv

* repeat the pulses at x32
echo "pump_p: 4 ns pulses at x32"
alter vgp0 dc = $&vsup
alter vgp2 dc = $&vsup
tran 5p 140n 0 10p
let vd = v(vprop) - v(vpref)
meas tran vd0 avg vd from=10n to=19n
let vdd_rel = vd - vd0
meas tran up_peak max vdd_rel from=19n to=40n
meas tran dn_peak min vdd_rel from=79n to=100n
meas tran up_area integ vdd_rel from=19n to=75n
meas tran dn_area integ vdd_rel from=79n to=135n
meas tran vpref0 avg v(vpref) from=10n to=19n
meas tran vpref_max max v(vpref) from=19n to=75n
let vpref_bump_x32_mv = (vpref_max - vpref0)*1e3
let up_step_x32_mv = up_peak*1e3
let dn_step_x32_mv = dn_peak*1e3
let q_up_x32_fc = up_area/$r_ohm*1e15
let q_dn_x32_fc = dn_area/$r_ohm*1e15
print up_step_x32_mv dn_step_x32_mv q_up_x32_fc q_dn_x32_fc vpref_bump_x32_mv
.endc
.end
