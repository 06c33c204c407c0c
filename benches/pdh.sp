odepix pdh: one event through the whole channel

.param tp_rest={vdd/2}
.param dv={pol*qfc*1e-15/ctest}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_rig.inc

* SCHEDULE
* Electrons into IN (pol 1) are a falling step on TP.
vtp tp_source 0 pwl(0 {tp_rest} 2u {tp_rest} 2.005u {tp_rest-dv})
vrstn rstn_source 0 pwl(0 0 1u 0 1.001u {vddd})
vstrobe strobe_source 0 0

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
tran 10n 9.5u
set wr_singlescale
set wr_vecnames
wrdata pdh.dat v(tp_source) i(vsense) v(qtp) v(xchan.out) v(vbl) v(holdp) v(holdn) v(flagp) v(flagn) v(strobe) v(rst_n) i(vdd) i(vddin) i(vddd) v(vdd) v(vddin) v(vddd)
.endc
.end
