odepix chain: collected pulse, bipolar transient, strobes

.param qfc_collected=20 qfc_bipolar=20
.param tp_rest={vdd/2}
.param dv1={qfc_collected*1e-15/ctest} dv2={qfc_bipolar*1e-15/ctest}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_rig.inc

* SCHEDULE
* Electrons into IN are a falling step on TP. The bipolar transient is the same
* step taken back after 300 ns.
vtp tp_source 0 pwl(0 {tp_rest} 3u {tp_rest} 3.005u {tp_rest-dv1}
+ 10.5u {tp_rest-dv1} 10.505u {tp_rest-dv1-dv2} 10.8u {tp_rest-dv1-dv2} 10.805u {tp_rest-dv1})
vrstn rstn_source 0 pwl(0 0 1u 0 1.001u {vddd})
vstrobe strobe_source 0 pwl(0 0 9.4u 0 9.401u {vddd} 9.5u {vddd} 9.501u 0
+ 17.4u 0 17.401u {vddd} 17.5u {vddd} 17.501u 0)

.control
* The operating-point table takes the run's temperature from optemp.
alterparam optemp = $temp
reset
* Newton from the nodesets alone. Where it fails, gmin and source stepping and the
* transient fallback would spend many minutes to leave a latched state, so the run ends.
optran 1 0 0 1n 2n 0
* A failed operating point can fall back to a latched state with IN near ground. The run is
* stopped there instead of simulated to its end, and its post finds no events.
stop when v(in) < 1.5
save v(tp_source) i(vsense) v(qtp) v(in) v(xchan.out) v(vbl) v(holdp) v(holdn) v(flagp) v(flagn)
+ v(strobe) v(rst_n) i(vdd) i(vddin) i(vddd) v(vdd) v(vddin) v(vddd)
tran 10n 17.8u
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(tp_source) i(vsense) v(qtp) v(xchan.out) v(vbl) v(holdp) v(holdn) v(flagp) v(flagn) v(strobe) v(rst_n) i(vdd) i(vddin) i(vddd) v(vdd) v(vddin) v(vddd)
.endc
.end
