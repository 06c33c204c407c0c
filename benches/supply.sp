odepix supply: OUT's disturbance for a 10 mV step on VDD

.param tp_rest={vdd/2}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_analog.inc
.include benches/channel_nodeset.inc

* QUIET INPUTS
* Both detectors armed with their input switches closed, as in the enc bench.
vtp tp_source 0 {tp_rest}
vph2p ph2p 0 0
vrstp rstp 0 {vddd}
vph2n ph2n 0 0
vrstn rstn 0 {vddd}
vrst_n rst_n 0 {vddd}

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
alterparam supply_step = 10m
alterparam step_time = 15u
reset
save v(xchan.out) v(vdd) v(vdd_source) v(vbl) v(vthp) v(vthn)
tran 10n 35u
wrdata supply.dat v(xchan.out) v(vdd) v(vdd_source) v(vbl) v(vthp) v(vthn)
.endc
.end
