Odepix shaper loop margins, pole fit and pulse response

* blh_pm runs without a stage; stage 1 is then the default
.param stage=1
.include blocks/odepix_shaper.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibn vdd nb 5u
xdn nb nb 0 0 sg13_hv_nmos w=2u l=2u
ibp pb 0 5u
xdp pb pb vdd vdd sg13_hv_pmos w=4u l=2u
vblsrc blsrc 0 {vdd/2}
rbl blsrc vbl 100
vref1 vref1 0 1.9
vstage stage 0 {stage}
vfast fast 0 0

* TRIM CODES
* Gain code 4. The peaking-time code starts at its nominal 5, and the control section
* searches it as a calibration at test would.
.param ptrim=5
rg2 vdd gt2 1k
rg1 gt1 0 1k
rg0 gt0 0 1k
vpt3 pt3s 0 {vdd*(floor(ptrim/8)-2*floor(ptrim/16))}
vpt2 pt2s 0 {vdd*(floor(ptrim/4)-2*floor(ptrim/8))}
vpt1 pt1s 0 {vdd*(floor(ptrim/2)-2*floor(ptrim/4))}
vpt0 pt0s 0 {vdd*(ptrim-2*floor(ptrim/2))}
rpt3 pt3s pt3 1k
rpt2 pt2s pt2 1k
rpt1 pt1s pt1 1k
rpt0 pt0s pt0 1k

* PULSE PATH
* G steps by 33.3 mV (10 fC at 3.33 mV/fC) at 2 us and by 0.27 V (80 fC) at 20 us
vg g 0 dc 1.9 ac 0 pwl(0 1.9 2u 1.9 2.02u 1.9333 20u 1.9333 20.02u 2.2033)
xc1 g pz cap_cmim w=63.2u l=63.2u                      ; the charge amplifier's 6 pF
xdut vdd 0 pz vref1 out vbl gt2 gt1 gt0 pt3 pt2 pt1 pt0 nb pb fast odepix_shaper
cload out 0 2p                                         ; both peak detectors
cdisc out 0 100f                                       ; both discriminators

* LOOP PATH
* A second shaper, built from the same core with each amplifier output and the ref2 line
* opened by a zero-volt source and a zero-ampere source for the Tian injection.
vgl gl 0 1.9
xc1l gl pzl cap_cmim w=63.2u l=63.2u
xloop vdd 0 pzl vref1 outl vbl gt2 gt1 gt0 pt3 pt2 pt1 pt0 nb pb fast a1 f1 a2 f2 a3 a4 f4
+ odepix_shaper_core
cloadl outl 0 2p
cdiscl outl 0 100f
vi1 f1 a1 dc 0 ac 0
ii1 0 a1 dc 0 ac 0
vi2 f2 a2 dc 0 ac 0
ii2 0 a2 dc 0 ac 0
vi3 outl a3 dc 0 ac 0
ii3 0 a3 dc 0 ac 0
vi4 f4 a4 dc 0 ac 0
ii4 0 a4 dc 0 ac 0

.control

* PEAKING-TIME SEARCH
* The peak moves up with the code, so a bisection on 10 fC pulses finds the two codes around
* 1.0 us, and the nearer one is kept for every analysis below. A peak time below zero marks a
* code not yet run or a failed measure, and such a code is run again or loses.
let lo = 0
let hi = 15
let tlo = -1
let thi = -1
let code = 0
let best = -1
let tpc = 0
let crise = 0
let cfall = 0
while hi - lo > 1
  let code = floor((lo + hi)/2)
  alterparam ptrim = $&code
  reset
  tran 20n 7u
  let crise = 0
  let cfall = 0
  meas tran ctop max v(out) from=2u to=7u
  meas tran crise when v(out)=ctop-2u rise=1 from=2u to=7u
  meas tran cfall when v(out)=ctop-2u fall=1 from=2u to=7u
  let tpc = (crise + cfall)/2 - 2.01u
  destroy
  if tpc < 1u
    let lo = code
    let tlo = tpc
  else
    let hi = code
    let thi = tpc
  end
end
if tlo < 0
  let code = lo
  alterparam ptrim = $&code
  reset
  tran 20n 7u
  let crise = 0
  let cfall = 0
  meas tran ctop max v(out) from=2u to=7u
  meas tran crise when v(out)=ctop-2u rise=1 from=2u to=7u
  meas tran cfall when v(out)=ctop-2u fall=1 from=2u to=7u
  let tpc = (crise + cfall)/2 - 2.01u
  destroy
  let tlo = tpc
end
if thi < 0
  let code = hi
  alterparam ptrim = $&code
  reset
  tran 20n 7u
  let crise = 0
  let cfall = 0
  meas tran ctop max v(out) from=2u to=7u
  meas tran crise when v(out)=ctop-2u rise=1 from=2u to=7u
  meas tran cfall when v(out)=ctop-2u fall=1 from=2u to=7u
  let tpc = (crise + cfall)/2 - 2.01u
  destroy
  let thi = tpc
end
let best = hi
if abs(tlo - 1u) < abs(thi - 1u)
  let best = lo
end
alterparam ptrim = $&best
reset

op
let stg = v(stage)
set stg = "$&stg"
let baseline_mv = 1000*(v(out) - v(vbl))
let idd_ua = 1e6*(-i(vdd))
print baseline_mv idd_ua v(xdut.ref2) v(xdut.o1) v(xdut.o2)

* STAGE LOOP, TIAN INJECTION
* Plots ac1 and ac2 hold the voltage and the current injection.
alter @vi{$stg}[acmag] = 1
ac dec 40 1k 1g
alter @vi{$stg}[acmag] = 0
alter @ii{$stg}[acmag] = 1
ac dec 40 1k 1g
alter @ii{$stg}[acmag] = 0
if $stg = 3
  let tv = -ac1.v(a3)/ac1.v(outl)
else
  let tv = -ac1.v(a{$stg})/ac1.v(f{$stg})
end
let iy = -i(vi{$stg})
let ti = 1/iy - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc when loop_db=0 cross=1
meas ac ph_fc find loop_ph at=fc
let pm_deg = 180 + ph_fc
print loop_db[0] fc

* BASELINE HOLDER LOOP
* Plots ac3 and ac4, broken at ref2.
alter @vi4[acmag] = 1
ac dec 20 0.1 100meg
alter @vi4[acmag] = 0
alter @ii4[acmag] = 1
ac dec 20 0.1 100meg
alter @ii4[acmag] = 0
let tv = -ac3.v(a4)/ac3.v(f4)
let iy = -i(vi4)
let ti = 1/iy - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_blh when loop_db=0 cross=1
meas ac ph_blh find loop_ph at=fc_blh
let blh_pm_deg = 180 + ph_blh
print loop_db[0] loop_ph[0] fc_blh

* POLE FIT
* Plot ac5 carries G to OUT. Each section's 1/H (times s for the CR) is fitted over 50 kHz to
* 3 MHz by least squares as a quadratic in s, so that the amplifier's own pole takes the
* second root: tau1 from G to o1, tau2 from o1 to the T node, tau3 from the T node to o2
* and tau4 from o2 to the stage 3 input.
alter @vg[acmag] = 1
ac dec 40 10k 10meg
alter @vg[acmag] = 0
let w = 2*pi*real(frequency)
let x = w*w
let band = (real(frequency) ge 5e4) and (real(frequency) le 3e6)
let mb = mean(band)
let mx = mean(band*x)/mb
let vx = mean(band*x*x)/mb - mx*mx
let y = v(g)/v(xdut.o1)
let y = j(w)*y
let rr = real(y)
let ri = imag(y)/w
let c2 = (mean(band*x*rr)/mb - mx*mean(band*rr)/mb)/vx
let c0 = mean(band*rr)/mb - c2*mx
let c3 = (mean(band*x*ri)/mb - mx*mean(band*ri)/mb)/vx
let c1 = mean(band*ri)/mb - c3*mx
let sum = c1/c0
let prod = -c2/c0
let tau1_ns = 1e9*(sum + sqrt(abs(sum*sum - 4*prod)))/2
let y = v(xdut.o1)/v(xdut.xcore.tee)
let rr = real(y)
let ri = imag(y)/w
let c2 = (mean(band*x*rr)/mb - mx*mean(band*rr)/mb)/vx
let c0 = mean(band*rr)/mb - c2*mx
let c3 = (mean(band*x*ri)/mb - mx*mean(band*ri)/mb)/vx
let c1 = mean(band*ri)/mb - c3*mx
let sum = c1/c0
let prod = -c2/c0
let tau2_ns = 1e9*(sum + sqrt(abs(sum*sum - 4*prod)))/2
let y = v(xdut.xcore.tee)/v(xdut.o2)
let rr = real(y)
let ri = imag(y)/w
let c2 = (mean(band*x*rr)/mb - mx*mean(band*rr)/mb)/vx
let c0 = mean(band*rr)/mb - c2*mx
let c3 = (mean(band*x*ri)/mb - mx*mean(band*ri)/mb)/vx
let c1 = mean(band*ri)/mb - c3*mx
let sum = c1/c0
let prod = -c2/c0
let tau3_ns = 1e9*(sum + sqrt(abs(sum*sum - 4*prod)))/2
let y = v(xdut.o2)/v(xdut.xcore.s3p)
let rr = real(y)
let ri = imag(y)/w
let c2 = (mean(band*x*rr)/mb - mx*mean(band*rr)/mb)/vx
let c0 = mean(band*rr)/mb - c2*mx
let c3 = (mean(band*x*ri)/mb - mx*mean(band*ri)/mb)/vx
let c1 = mean(band*ri)/mb - c3*mx
let sum = c1/c0
let prod = -c2/c0
let tau4_ns = 1e9*(sum + sqrt(abs(sum*sum - 4*prod)))/2
let y = v(xdut.xcore.s3p)/v(out)
let rr = real(y)
let ri = imag(y)/w
let c2 = (mean(band*x*rr)/mb - mx*mean(band*rr)/mb)/vx
let c0 = mean(band*rr)/mb - c2*mx
let c3 = (mean(band*x*ri)/mb - mx*mean(band*ri)/mb)/vx
let c1 = mean(band*ri)/mb - c3*mx
let sum = c1/c0
let prod = -c2/c0
let tau_s3_ns = 1e9*(sum + sqrt(abs(sum*sum - 4*prod)))/2

* PULSE
tran 5n 40u
meas tran base0 avg v(out) from=1.5u to=2u
meas tran top10 max v(out) from=2u to=10u
meas tran rise10 when v(out)=top10-2u rise=1 from=2u to=10u
meas tran fall10 when v(out)=top10-2u fall=1 from=2u to=10u
meas tran base1 avg v(out) from=19.5u to=20u
meas tran top80 max v(out) from=20u to=28u
meas tran base2 avg v(out) from=38u to=40u
let tpeak_ns = 1e9*((rise10 + fall10)/2 - 2.01u)
let gain_vv = (top10 - base0)/0.0333
let gain80_vv = (top80 - base1)/0.27
let shift_mv = 1000*(base2 - base1)
let shift_pct = 100*(base2 - base1)/(top80 - base1)

* FIGURES
echo "pm_deg = $&ac2.pm_deg"
echo "blh_pm_deg = $&ac4.blh_pm_deg"
echo "tau1_ns = $&ac5.tau1_ns"
echo "tau2_ns = $&ac5.tau2_ns"
echo "tau3_ns = $&ac5.tau3_ns"
echo "tau4_ns = $&ac5.tau4_ns"
echo "tau_s3_ns = $&ac5.tau_s3_ns"
echo "tpeak_ns = $&tpeak_ns"
echo "ptrim_code = $&best"
echo "gain_vv = $&gain_vv"
echo "gain80_vv = $&gain80_vv"
echo "baseline_mv = $&op1.baseline_mv"
echo "shift_mv = $&shift_mv"
echo "shift_pct = $&shift_pct"

* BASELINE HOLDER LOOP IN FAST SETTLE
* Plots ac6 and ac7, with RST_N low
let supply = @vdd[dc]
alter @vfast[dc] = $&supply
alter @vi4[acmag] = 1
ac dec 20 0.1 100meg
alter @vi4[acmag] = 0
alter @ii4[acmag] = 1
ac dec 20 0.1 100meg
alter @ii4[acmag] = 0
let tv = -ac6.v(a4)/ac6.v(f4)
let iy = -i(vi4)
let ti = 1/iy - 1
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_fast when loop_db=0 cross=1
meas ac ph_fast find loop_ph at=fc_fast
let blh_fast_pm_deg = 180 + ph_fast
print loop_db[0] fc_fast
echo "blh_fast_pm_deg = $&blh_fast_pm_deg"
.endc
.end
