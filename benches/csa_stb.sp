Charge amplifier and leakage-compensation loop stability

* SUPPLIES AND BIAS LINES
vsup vdd 0 {vdd}
vcsa vddcsa 0 {vdd}
inb vdd nb 5u
xdnb nb nb 0 0 sg13_hv_nmos w=2u l=2u
ipb pb 0 5u
xdpb pb pb vdd vdd sg13_hv_pmos w=4u l=2u

* PIXEL AND TEST INPUT
cdet in 0 {cdet_pf*1p}
ileak in 0 dc 1n
vtp tpsource 0 dc 0 pwl(0 0 1u 0 1.005u -50m)    ; 10 fC of electrons at 1 us
rtp tpsource tp 50

* FIRST SHAPER STAGE
* G sees C1 into the first stage's virtual ground, which holds only up to that amplifier's
* bandwidth, so the stage is here as in odepix_shaper. Its load is the next stage's input.
.include blocks/odepix_samp.spice
xs1 vdd 0 vref1 pz s1out nb pb odepix_samp
xr2 s1out pz 0 rhigh w=0.5u l=51.48u
xc2 s1out pz cap_cmim w=36.5u l=36.5u
cw_pz pz 0 10f
xrt1 s1out tee 0 rhigh w=0.5u l=9.17u
xct tee 0 cap_cmim w=120.9u l=120.9u

xcsa vddcsa vddcsa 0 in tp pz vref1 nb pb odepix_csa

* LOOP INJECTION
* Shunt currents at both ends of a series resistor in each loop. A pair of opposite currents
* equals a voltage source in series with the resistor, a single one a shunt current source,
* so two runs give Tian's voltage and current injections.
icsa_a 0 xcsa.g dc 0 ac 0
icsa_b 0 xcsa.fg dc 0 ac 0
ilc_a 0 xcsa.ctl dc 0 ac 0
ilc_b 0 xcsa.ctlg dc 0 ac 0

* The high-gain leakage loop needs more Newton iterations and a start near its solution,
* taken at this corner's process and temperature by benches/operating_point.py.
.option itl1=1000
.include benches/csa_nodeset.inc

.control
* The operating-point table takes the run's temperature from optemp.
alterparam optemp = $temp
reset

* OPERATING POINT AT 1 NA
op
let csa_ua = -i(vcsa)*1e6
let mf_vds_mv = (v(xcsa.out)-v(in))*1000
let mpz_vds_mv = (v(xcsa.g)-v(pz))*1000
echo "csa_ua = $&csa_ua"
echo "mf_vds_mv = $&mf_vds_mv"
echo "mpz_vds_mv = $&mpz_vds_mv"

* MF VDS OVER LEAKAGE
* Both sweeps start from the converged point at 1 nA. The lowest point is 100 pA. At zero the
* compensation current has no solution Newton can reach, and on the extracted core at ff and
* 85 C the sweep stopped at 20 pA with no solution.
dc ileak 1n 6n 0.25n
let vds_abs = abs(v(xcsa.out)-v(in))*1000
meas dc vds_high max vds_abs
set vds_high_value = "$&vds_high"
dc ileak 1n 100p -50p
let vds_abs = abs(v(xcsa.out)-v(in))*1000
meas dc vds_low max vds_abs
let vds_high = $vds_high_value
let mf_vds_max_mv = (vds_high+vds_low)/2+abs(vds_high-vds_low)/2
echo "mf_vds_max_mv = $&mf_vds_max_mv"

* CSA LOOP
alter @icsa_a[acmag]=-1
alter @icsa_b[acmag]=1
ac dec 20 1k 1g
set vplot = $curplot
alter @icsa_a[acmag]=1
alter @icsa_b[acmag]=0
ac dec 20 1k 1g
alter @icsa_a[acmag]=0
let rb = real({$vplot}.xcsa.fg[0]-{$vplot}.xcsa.g[0])
let tv = -{$vplot}.xcsa.g/({$vplot}.xcsa.g+rb)
let iy = (xcsa.g-xcsa.fg)/rb
let ti = -(iy-1)/iy
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac csa_fc when tmag=1 fall=last
meas ac csa_ph find tph at=csa_fc
let pm_deg = 180+csa_ph
echo "csa_fc_hz = $&csa_fc"
echo "pm_deg = $&pm_deg"

* STEP RESPONSE
* The rise is read on OUT. The pole-zero tail is S1's output 4 us after the step, when the
* CR's own pulse has fallen to 1e-5 of its peak and what is left is Mpz's mismatch to Mf.
* The VREF1 replica's loop has no series element to break for an injection, so its stability
* is read as the swing of its gate in the last microsecond, where a settled loop is still.
tran 1n 5u
meas tran out_before avg v(xcsa.out) from=0.5u to=1u
meas tran out_after avg v(xcsa.out) from=1.45u to=1.5u
let out_10 = out_before+0.1*(out_after-out_before)
let out_90 = out_before+0.9*(out_after-out_before)
meas tran t10 when v(xcsa.out)=out_10 cross=1 from=1u
meas tran t90 when v(xcsa.out)=out_90 cross=1 from=1u
let csa_rise_ns = (t90-t10)*1e9
let csa_step_mv = (out_after-out_before)*1000
meas tran s1_before avg v(s1out) from=0.5u to=1u
meas tran s1_max max v(s1out) from=1u to=3u
meas tran s1_min min v(s1out) from=1u to=3u
meas tran s1_tail avg v(s1out) from=4.9u to=5u
let s1_peak = s1_max-s1_before
if abs(s1_min-s1_before) > abs(s1_peak)
  let s1_peak = s1_min-s1_before
end
let pz_tail_pct = 100*(s1_tail-s1_before)/s1_peak
echo "csa_step_mv = $&csa_step_mv"
echo "csa_rise_ns = $&csa_rise_ns"
meas tran rgate_max max v(xcsa.rgate) from=4u to=5u
meas tran rgate_min min v(xcsa.rgate) from=4u to=5u
let replica_swing_mv = (rgate_max-rgate_min)*1000
echo "pz_tail_pct = $&pz_tail_pct"
echo "replica_swing_mv = $&replica_swing_mv"

* LEAKAGE LOOP AT 1 NA
alter @ilc_a[acmag]=-1
alter @ilc_b[acmag]=1
ac dec 20 0.01 100k
set vplot = $curplot
alter @ilc_a[acmag]=1
alter @ilc_b[acmag]=0
ac dec 20 0.01 100k
let rb = real({$vplot}.xcsa.ctlg[0]-{$vplot}.xcsa.ctl[0])
let tv = -{$vplot}.xcsa.ctl/({$vplot}.xcsa.ctl+rb)
let iy = (xcsa.ctl-xcsa.ctlg)/rb
let ti = -(iy-1)/iy
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac lc1_fc when tmag=1 fall=last
meas ac lc1_ph find tph at=lc1_fc
let lc1_pm = 180+lc1_ph
echo "lc1_fc_hz = $&lc1_fc"
echo "lc1_pm_deg = $&lc1_pm"
set lc1_pm_value = "$&lc1_pm"

* LEAKAGE LOOP AT 5 NA
alter ileak dc=5n
alter @ilc_a[acmag]=-1
alter @ilc_b[acmag]=1
ac dec 20 0.01 100k
set vplot = $curplot
alter @ilc_a[acmag]=1
alter @ilc_b[acmag]=0
ac dec 20 0.01 100k
let rb = real({$vplot}.xcsa.ctlg[0]-{$vplot}.xcsa.ctl[0])
let tv = -{$vplot}.xcsa.ctl/({$vplot}.xcsa.ctl+rb)
let iy = (xcsa.ctl-xcsa.ctlg)/rb
let ti = -(iy-1)/iy
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac lc5_fc when tmag=1 fall=last
meas ac lc5_ph find tph at=lc5_fc
let lc5_pm = 180+lc5_ph
echo "lc5_fc_hz = $&lc5_fc"
echo "lc5_pm_deg = $&lc5_pm"
let lc1_pm = $lc1_pm_value
let lc_pm_deg = (lc1_pm+lc5_pm)/2-abs(lc1_pm-lc5_pm)/2
echo "lc_pm_deg = $&lc_pm_deg"
.endc

.end
