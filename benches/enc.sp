odepix enc: output noise of the channel and a 1 fC transient

.param tp_rest={vdd/2} dv={1e-15/ctest}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_analog.inc
.include benches/channel_nodeset.inc

* TEST PULSE, AC SOURCE FOR THE NOISE RUN
* The detectors' input switches are closed, as when an event arrives. Their reset is held,
* because a tracking detector with no pulse has no DC state: Ch then rests on leakage.
vtp tp_source 0 pwl(0 {tp_rest} 20u {tp_rest} 20.005u {tp_rest-dv}) ac 1
vph2p ph2p 0 0
vrstp rstp 0 {vddd}
vph2n ph2n 0 0
vrstn rstn 0 {vddd}
vrst_n rst_n 0 {vddd}

* DETECTOR LEAKAGE SHOT NOISE
* The 1 nA leakage source is silent in .noise. A resistor of 2kT/(qI) has the current noise
* 2qI of 1 nA, and tc1 = 1/Tnom keeps that true at every temperature. Its short-circuit
* current is copied into IN. It carries no current in the transient.
rshot shot 0 51.73meg tc1=3.3317e-3
vshot shot 0 0
fshot 0 in vshot 1

.control
* The operating-point table takes the run's temperature from optemp.
alterparam optemp = $temp
reset
* Newton from the nodesets alone. Where it fails, gmin and source stepping and the
* transient fallback would spend many minutes to leave a latched state, so the run ends.
optran 1 0 0 1n 2n 0
* OPERATING POINT GUARD
* A failed operating point becomes a transient one that can leave the CSA latched. Such a
* run is stopped here, before the long transient, and its post finds no data. The test
* passes only on levels in range, so a level left undefined by a failed solve stops it too.
op
let op_in_margin = v(vddin)-v(in)
let op_out_offset = abs(v(xchan.out)-v(vbl))
if (op_in_margin <= 1.2) & (op_in_margin >= 0.3) & (op_out_offset <= 0.05)
  echo "operating point in range"
else
  echo "operating point out of range: vddin - in = $&op_in_margin V, out - vbl = $&op_out_offset V"
  quit
end
destroy all
set wr_singlescale
set wr_vecnames
noise v(xchan.out) vtp dec 20 10 1g 1
setplot noise1
write enc_noise.raw
destroy all
tran 5n 24u
wrdata enc_tran.dat v(tp_source) i(vsense) v(qtp) v(xchan.out)
.endc
.end
