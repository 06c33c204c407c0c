odepix afterpulse: 10 fC event 300 us after an 80 fC one

.param tp_rest={vdd/2}
.param dv_large={80e-15/ctest} dv_small={10e-15/ctest}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_analog.inc
.include benches/channel_nodeset.inc

vtp tp_source 0 pwl(0 {tp_rest} 2u {tp_rest} 2.005u {tp_rest-dv_large}
+ 302u {tp_rest-dv_large} 302.005u {tp_rest-dv_large-dv_small})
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
* A failed operating point can fall back to a latched state with IN near ground. The run is
* stopped there instead of simulated to its end, and its post finds no data.
stop when v(in) < 1.5
save v(tp_source) v(in) v(xchan.out) v(vbl) v(xchan.vref1)
tran 50n 306u
set wr_singlescale
set wr_vecnames
wrdata afterpulse.dat v(tp_source) v(xchan.out) v(vbl) v(xchan.vref1)
.endc
.end
