hasp_sampler bench: alias decisions, clock-to-alias delay and decision offset
.options method=trap bypass=0
.csparam vsup={vdd}
.csparam fring={fring}
.param fring=800.8e6 amp=0.85

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* fs at 125 MHz, 150 ps edges through 50 ohm
vfs fss 0 pulse(0 {vdd} 2n 150p 150p 3.85n 8n)
rfs fss fs 50

* taps 0 and 4 as opposite sines around mid-supply, through 50 ohm and their 4 fF routes
vcm cm 0 {vdd/2}
vs0 s0 cm sin(0 {amp} {fring} 0 0 0)
vs4 s4 cm sin(0 {amp} {fring} 0 0 -180)

* differential ramp on the taps, idle in the first run
vr0 r0 s0 pwl(0 0 1 0)
vr4 r4 s4 pwl(0 0 1 0)
rp0 r0 inp 50
rp4 r4 inn 50
cw0 inp 0 4f
cw4 inn 0 4f

xs vdda vss fs inp inn alias hasp_sampler

* next stage: a static flip-flop input
cload alias 0 5f

.control
set num_threads=1
let vh = vsup/2
let nsamp = 125

* run the walk: 125 rising fs edges across the whole ring cycle
echo "sampler: walk run, 125 samples of an 800.8 MHz phase pair"
tran 5p 1.01u 0 5p
rusage time
let vdiff = v(inp) - v(inn)
let k = 1
let tckv = vector(nsamp)*0
let decv = vector(nsamp)*0
let delv = vector(nsamp)*0
let notheld = 0
while k le nsamp
  meas tran tfs when v(fs)=$&vh rise=$&k
  meas tran tck when v(xs.clk)=$&vh rise=$&k
  let t15 = tfs + 1.5e-9
  let t79 = tfs + 7.9e-9
  meas tran a15 find v(alias) at=$&t15
  meas tran a79 find v(alias) at=$&t79
  meas tran a0 find v(alias) at=$&tfs
  let tckv[k-1] = tck
  let decv[k-1] = a15 gt vh
  if (a0 gt vh) ne (a79 gt vh)
    meas tran tx when v(alias)=$&vh cross=1 from=$&tfs to=$&t79
    let delv[k-1] = tx - tfs
  end
  if (a79 gt vh) ne (a15 gt vh)
    let notheld = notheld + 1
  end
  let k = k + 1
end

* find the sampling instants after the clk edge that explain every decision
let nfit = 0
let tfirst = 1
let tlast = -1
let tau = -50e-12
while tau le 200e-12
  let pred = sin(2*3.14159265*fring*(tckv + tau)) gt 0
  let miss = mean(pred ne decv)
  if miss eq 0
    let nfit = nfit + 1
    if tfirst gt tau
      let tfirst = tau
    end
    let tlast = tau
  end
  let tau = tau + 1e-12
end
let toggles = mean(delv gt 0)*nsamp
let dmax_ps = vecmax(delv)*1e12
let dmean_ps = mean(delv)*nsamp/toggles*1e12
meas tran tclk trig v(fs) val=$&vh rise=10 targ v(xs.clk) val=$&vh rise=10
let tclk_ps = tclk*1e12
echo "sampler: fs to internal clock $&tclk_ps ps"
if nfit eq 0
  echo "sampler: FAIL, no single sampling instant explains all $&nsamp decisions"
else
  let ta_ps = (tfirst + tlast)/2*1e12
  let tw_ps = (tlast - tfirst)*1e12
  echo "sampler: all $&nsamp decisions agree with sampling $&ta_ps ps after the internal clock edge (window $&tw_ps ps)"
end
echo "sampler: $&toggles alias changes, $&notheld decisions not held to the next edge"
echo "sampler: fs to alias delay worst $&dmax_ps ps, mean $&dmean_ps ps"
let decisions_fit = nfit gt 0
echo decisions_fit = $&decisions_fit
echo not_held = $&notheld
echo delay_worst_ps = $&dmax_ps

* power of the sampler and its fs buffer
meas tran iavg avg i(vdda) from=0.2u to=1u
let pwr_uw = -iavg*vsup*1e6
echo "sampler: vdda power $&pwr_uw uW"
echo power_uw = $&pwr_uw
rusage time

* ramp run: +-8 mV differential up over 80 samples and back down
echo "sampler: offset run, differential ramp of 0.2 mV a sample"
alter @vs0[sin] = [ 0 0 800.8e6 0 0 0 ]
alter @vs4[sin] = [ 0 0 800.8e6 0 0 0 ]
alter @vr0[pwl] = [ 0 -4e-3 0.642e-6 4e-3 1.282e-6 -4e-3 ]
alter @vr4[pwl] = [ 0 4e-3 0.642e-6 -4e-3 1.282e-6 4e-3 ]
tran 5p 1.29u 0 5p
let vdiff = v(inp) - v(inn)
let tu = -1
let td = -1
meas tran tu when v(alias)=$&vh rise=1
meas tran td when v(alias)=$&vh fall=1 from=0.65u
let ku = floor((tu - 2e-9)/8e-9) + 1
let kd = floor((td - 2e-9)/8e-9) + 1
meas tran tcu when v(xs.clk)=$&vh rise=$&ku
meas tran tcd when v(xs.clk)=$&vh rise=$&kd
meas tran du find vdiff at=$&tcu
meas tran dd find vdiff at=$&tcd
meas tran tfu when v(fs)=$&vh rise=$&ku
meas tran tfd when v(fs)=$&vh rise=$&kd
let dly_ps = (tu - tfu)*1e12
let dly2_ps = (td - tfd)*1e12
let offset_mv = (du + dd)/2*1e3
let hyst_mv = (du - dd)*1e3
let slope = 2*2*3.14159265*800.8e6*0.85
let offset_ps = (du + dd)/2/slope*1e12
if (tu lt 0) or (td lt 0)
  echo "sampler: FAIL, offset not found inside +-8 mV"
else
  echo "sampler: decision offset $&offset_mv mV ($&offset_ps ps at 800.8 MHz), hysteresis $&hyst_mv mV"
  echo "sampler: fs to alias delay at the threshold $&dly_ps ps rising, $&dly2_ps ps falling"
  echo offset_mv = $&offset_mv
  echo hysteresis_mv = $&hyst_mv
  echo delay_threshold_ps = $&dly_ps
end
.endc
.end
