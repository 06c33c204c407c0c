odepix power-up: supplies ramped from zero, no operating point

.param tp_rest={vdd/2}
.param trimp_code=16 trimn_code=16 vth_offset=15m
.param rst_release=2m
.include benches/channel_codes.inc
.include benches/channel_analog.inc
* No nodeset table here. Under uic ngspice loads nodesets as the initial voltages of every
* capacitor, which would start the ramp with the channel charged to its operating point.

vtp tp_source 0 {tp_rest}
* The sequencer's outputs in reset: the rst lines are high, so they rise with VDDD. Held at
* their final level from time zero, they drove the level shifters' inputs above a dead logic
* supply, and the run stopped where those latches flipped.
vph2p ph2p 0 0
erstp rstp 0 vddd 0 1
vph2n ph2n 0 0
erstn rstn 0 vddd 0 1
* TIME GRID THROUGH THE RAMP
* The detectors' internal gates flip within a nanosecond as the supply passes about 1.6 V. With
* the run's 1 us steps Newton lost them and the run stopped at node vdd, so a dummy source
* sets a breakpoint every 10 ns until 12 us.
vgrid grid 0 pulse(0 1 0 10n 10n 0 20n 600)
rgrid grid 0 1meg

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
