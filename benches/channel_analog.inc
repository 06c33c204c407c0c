* Analog rig around the channel. The including deck drives tp_source and the
* four logic inputs, and sets vth_offset and the trim, gain and peaking-time codes.

.include blocks/odepix_shaper.spice
.include blocks/odepix.spice

* SUPPLIES AND REFERENCE CURRENT
* supply_start = 0 ramps the supplies up from zero over 10 us (power-up run), and
* supply_step steps VDD at step_time with 100 ns edges. Each supply has 1 ohm of source
* impedance, and VDDIN, the input device's own supply, stays quiet.
.param supply_start=1 supply_step=0 step_time=1
vdd vdd_source 0 dc {vdd} pwl(0 {vdd*supply_start} 10u {vdd} {step_time} {vdd} {step_time+100n} {vdd+supply_step})
rvdd vdd_source vdd 1
vddin vddin_source 0 dc {vdd} pwl(0 {vdd*supply_start} 10u {vdd})
rvddin vddin_source vddin 1
vddd vddd 0 dc {vddd} pwl(0 {vddd*supply_start} 10u {vddd})
iref vdd iref 10u
rref vdd iref 20meg

* PIXEL
cdet in 0 1.5p
ileak in 0 1n
rtp tp_source tp_feed 50
vsense tp_feed tp 0

* TEST CHARGE
* Ctest is two 100 fF cmim units at the corner's capacitance (the kit's area and perimeter terms)
* and the 2.3 fF of tp to in wiring in the extracted core. The including deck sets its test
* step from ctest, so a named charge is the charge delivered into IN at every corner.
* v(qtp) is the charge through Ctest alone, in coulombs. The tp pin also drives about 15 fF of
* wiring to g, out, pz and the supplies, so the integral of i(vsense) read up to 7 % more than
* reached IN.
.param ctest_unit={8.165*8.165*cap_carea + 4*8.165*40e-18}
.param ctest={2*ctest_unit + 2.3f}
bqtp qtp 0 v={ctest}*(v(tp)-v(in))

* THRESHOLD AND CODE PINS
* The thresholds come from DAC outputs at vdd/2 plus or minus the threshold, through 1 kOhm.
vthp_set vthp_set 0 {vdd/2+vth_offset}
rthp vthp_set vthp 1k
vthn_set vthn_set 0 {vdd/2-vth_offset}
rthn vthn_set vthn 1k
vtrimp4 trimp4 0 {vdd*(floor(trimp_code/16)-2*floor(trimp_code/32))}
vtrimp3 trimp3 0 {vdd*(floor(trimp_code/8)-2*floor(trimp_code/16))}
vtrimp2 trimp2 0 {vdd*(floor(trimp_code/4)-2*floor(trimp_code/8))}
vtrimp1 trimp1 0 {vdd*(floor(trimp_code/2)-2*floor(trimp_code/4))}
vtrimp0 trimp0 0 {vdd*(trimp_code-2*floor(trimp_code/2))}
vtrimn4 trimn4 0 {vdd*(floor(trimn_code/16)-2*floor(trimn_code/32))}
vtrimn3 trimn3 0 {vdd*(floor(trimn_code/8)-2*floor(trimn_code/16))}
vtrimn2 trimn2 0 {vdd*(floor(trimn_code/4)-2*floor(trimn_code/8))}
vtrimn1 trimn1 0 {vdd*(floor(trimn_code/2)-2*floor(trimn_code/4))}
vtrimn0 trimn0 0 {vdd*(trimn_code-2*floor(trimn_code/2))}
vgtrim2 gtrim2 0 {vdd*(floor(gtrim_code/4)-2*floor(gtrim_code/8))}
vgtrim1 gtrim1 0 {vdd*(floor(gtrim_code/2)-2*floor(gtrim_code/4))}
vgtrim0 gtrim0 0 {vdd*(gtrim_code-2*floor(gtrim_code/2))}
vptrim3 ptrim3 0 {vdd*(floor(ptrim_code/8)-2*floor(ptrim_code/16))}
vptrim2 ptrim2 0 {vdd*(floor(ptrim_code/4)-2*floor(ptrim_code/8))}
vptrim1 ptrim1 0 {vdd*(floor(ptrim_code/2)-2*floor(ptrim_code/4))}
vptrim0 ptrim0 0 {vdd*(ptrim_code-2*floor(ptrim_code/2))}

* OPERATING POINT AIDS
* Newton does not find the CSA's leakage loop and picoampere replicas from the default
* guess. Every node starts from the operating point of the bench's corner, which the
* including deck takes from channel_nodeset.inc (detectors reset by their own inputs) or
* the rig with the sequencer from sequenced_nodeset.inc (RST_N low).
.option itl1=1000

* CHANNEL
xchan vdd vddin vddd 0 in tp iref vthp vthn
+ trimp4 trimp3 trimp2 trimp1 trimp0 trimn4 trimn3 trimn2 trimn1 trimn0 gtrim2 gtrim1 gtrim0
+ ptrim3 ptrim2 ptrim1 ptrim0 holdp holdn vbl rst_n ph2p rstp ph2n rstn discp discn pkfp pkfn odepix
choldp holdp 0 2p
choldn holdn 0 2p
