hasp_ring band sweep, V-to-I gains and ring power
.options method=trap bypass=0

.param band=8 dvint=0 dvprop=0

* supplies, the buffer supply kept apart so the ring power is its own
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* hasp_bias feeds the ring; vint and vprop offset from vmid and vpref through 1 kohm
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
eint int_ref 0 vmid 0 1
vdint int_src int_ref {dvint}
rint int_src vint 1k
eprop prop_ref 0 vpref 0 1
vdprop prop_src prop_ref {dvprop}
rprop prop_src vprop 1k

* static codes through 50 ohm
vb0 b0 0 {vdd*(band - 2*int(band/2))}
vb1 b1 0 {vdd*(int(band/2) - 2*int(band/4))}
vb2 b2 0 {vdd*(int(band/4) - 2*int(band/8))}
vb3 b3 0 {vdd*int(band/8)}
vrun runs 0 {vdd}
rb0 b0 band0 50
rb1 b1 band1 50
rb2 b2 band2 50
rb3 b3 band3 50
rrun runs run 50

xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* every phase drives one output buffer with its 50 fF, and the top-level wire
.subckt phase_load ph vddd vss
xbuf vddd vss ph ck tap hasp_outbuf
cck ck vss 50f
ctap tap vss 4f
cw ph vss 8f
.ends
xl0 ph0 vddd vss phase_load
xl1 ph1 vddd vss phase_load
xl2 ph2 vddd vss phase_load
xl3 ph3 vddd vss phase_load
xl4 ph4 vddd vss phase_load
xl5 ph5 vddd vss phase_load
xl6 ph6 vddd vss phase_load
xl7 ph7 vddd vss phase_load

* kick the ring off its symmetric point
.ic v(ph0)=0 v(ph4)={vdd}

.control
set num_threads=1
setplot const
let nb = 16
let fband = vector(nb)
let pband = vector(nb)
let sband = vector(nb)
let fkvco = vector(4)
let best = 0
let idx = 0

while idx < nb + 4
  * choose the setting: 16 bands at vmid, then vint and vprop 0.1 V each side
  let bandnow = idx
  let dvi = 0
  let dvp = 0
  if idx >= nb
    let bandnow = best
  end
  if idx = nb
    let dvi = 0.1
  end
  if idx = nb + 1
    let dvi = -0.1
  end
  if idx = nb + 2
    let dvp = 0.1
  end
  if idx = nb + 3
    let dvp = -0.1
  end
  alterparam band = $&bandnow
  alterparam dvint = $&dvi
  alterparam dvprop = $&dvp

  * find the period on a short coarse run
  reset
  tran 20p 40n 0 20p
  meas tran ta when v(ph0)=0.9 rise=1 td=12n
  meas tran tb when v(ph0)=0.9 rise=4 td=12n
  let tmax = (tb - ta)/150
  set tmax = "$&tmax"
  destroy all

  * fixed 80 ns run at 50 steps a cycle, eight cycles measured
  reset
  tran $tmax 80n 0 $tmax
  meas tran vsup avg v(vdda) from=15n to=80n
  let half = vsup/2
  meas tran t1 when v(ph0)=$&half rise=1 td=15n
  meas tran t2 when v(ph0)=$&half rise=9 td=15n
  meas tran iavg avg i(vdda) from=t1 to=t2
  let per = (t2 - t1)/8
  let fnow = 1/per
  let pnow = -iavg*vsup

  * phase of every output against ph0
  let tfrom = t1 - per/16
  let worst = 0
  let k = 0
  while k < 8
    meas tran tk when v(ph$&k)=$&half rise=1 td=$&tfrom
    let err = abs(360*(tk - t1)/per - 45*k)
    if err > worst
      let worst = err
    end
    let k = k + 1
  end
  set fnow = "$&fnow"
  set pnow = "$&pnow"
  set worst = "$&worst"
  destroy all

  if idx < nb
    let fband[idx] = $fnow
    let pband[idx] = $pnow
    let sband[idx] = $worst
    echo "band $&idx: $fnow Hz, $pnow W, worst phase error $worst deg"
  else
    let fkvco[idx - nb] = $fnow
    echo "band $&bandnow, vint-vmid $&dvi V, vprop-vpref $&dvp V: $fnow Hz"
  end

  * after the sweep, the band nearest 800 MHz
  if idx = nb - 1
    let dmin = 1e12
    let b = 0
    while b < nb
      if abs(fband[b] - 800e6) < dmin
        let dmin = abs(fband[b] - 800e6)
        let best = b
      end
      let b = b + 1
    end
  end
  let idx = idx + 1
end

* results
let f0 = fband[0]/1e6
let f15 = fband[nb - 1]/1e6
let fbest = fband[best]/1e6
let pbest = pband[best]*1e3
let sbest = sband[best]
let kvco_i = (fkvco[0] - fkvco[1])/0.2/1e6
let kvco_p = (fkvco[2] - fkvco[3])/0.2/1e6
echo "band0_mhz = $&f0"
echo "band15_mhz = $&f15"
set bestname = "$&best"
echo "band{$bestname}_mhz = $&fbest"
echo "kvco_i_mhz_per_v = $&kvco_i"
echo "kvco_p_mhz_per_v = $&kvco_p"
echo "ring_power_mw = $&pbest"
echo "phase_error_deg = $&sbest"
.endc
.end
