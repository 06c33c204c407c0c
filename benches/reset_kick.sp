odepix reset_kick: strobe of a detector holding 80 fC while the other is armed, then 2 fC

.param qfc=80 qfc_small=2 tp_rest={vdd/2}
.param dv={pol*qfc*1e-15/ctest} dv_small={pol*qfc_small*1e-15/ctest}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_rig.inc

* SCHEDULE
* The strobe comes 8 us after the event, when the shaper's own tail at OUT is below 10 uV.
* A 2 fC lobe of the same polarity follows 4 us after the strobe, into the detector just reset.
vtp tp_source 0 pwl(0 {tp_rest} 2u {tp_rest} 2.005u {tp_rest-dv} 14u {tp_rest-dv} 14.005u {tp_rest-dv-dv_small})
vrstn rstn_source 0 pwl(0 0 1u 0 1.001u {vddd})
vstrobe strobe_source 0 pwl(0 0 10u 0 10.001u {vddd} 10.1u {vddd} 10.101u 0)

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
save v(tp_source) i(vsense) v(qtp) v(in) v(xchan.out) v(xchan.xpdp.hold) v(xchan.xpdn.hold) v(vbl) v(holdp) v(holdn) v(flagp) v(flagn)
+ v(strobe) v(rst_n) v(vddd) v(discp) v(discn) v(rstp) v(rstn) v(ph2p) v(ph2n)
tran 10n 20.6u
set wr_singlescale
set wr_vecnames
wrdata reset_kick.dat v(tp_source) i(vsense) v(qtp) v(xchan.out) v(xchan.xpdp.hold) v(xchan.xpdn.hold) v(vbl) v(holdp) v(holdn) v(flagp) v(flagn)
+ v(strobe) v(rst_n) v(vddd) v(discp) v(discn) v(rstp) v(rstn) v(ph2p) v(ph2n)
.endc
.end
