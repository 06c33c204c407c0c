odepix overload: 500 fC collected, then a 20 fC pulse

.param tp_rest={vdd/2}
.param dv_overload={500e-15/ctest} dv_probe={20e-15/ctest}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.include benches/channel_codes.inc
.include benches/channel_analog.inc
.include benches/channel_nodeset.inc

* SCHEDULE
* The 500 fC step needs 2.5 V on 200 fF, so TP starts high.
vtp tp_source 0 pwl(0 {vdd-0.2} 2u {vdd-0.2} 2.005u {vdd-0.2-dv_overload}
+ 42u {vdd-0.2-dv_overload} 42.005u {vdd-0.2-dv_overload-dv_probe})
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
save v(tp_source) i(vsense) v(qtp) v(in) v(xchan.out) v(vbl)
tran 20n 46u
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(tp_source) i(vsense) v(qtp) v(xchan.out) v(vbl)
.endc
.end
