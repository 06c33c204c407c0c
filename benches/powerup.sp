odepix power-up: supplies ramped from zero, no operating point

.param ctest_nominal=200f tp_rest={vdd/2}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.param rst_release=2m
.include benches/channel_codes.inc
.include benches/channel_analog.inc
* No nodeset table here. Under uic ngspice loads nodesets as the initial voltages of every
* capacitor, which would start the ramp with the channel charged to its operating point.

vtp tp_source 0 {tp_rest}
vph2p ph2p 0 0
vrstp rstp 0 {vddd}
vph2n ph2n 0 0
vrstn rstn 0 {vddd}
* RST_N is held low from power-up for the time that the datasheet asks
vrst_n rst_n 0 pwl(0 0 {rst_release} 0 {rst_release+1n} {vddd})

.control
save v(xchan.out) v(vbl) v(in) v(xchan.vref1) v(rst_n) v(xchan.xshaper.ref2)
alterparam supply_start = 0
reset
tran 1u 20m uic
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(xchan.out) v(vbl) v(in) v(xchan.vref1) v(rst_n) v(xchan.xshaper.ref2)
.endc
.end
