* Analog rig around the channel. The including deck drives tp_source and the
* four logic inputs, and sets vth_offset and the trim and gain codes.

.include blocks/odepix_shaper.spice
.include blocks/odepix.spice

* SUPPLIES AND REFERENCE CURRENT
* supply_start = 0 ramps both supplies up from zero over 10 us (power-up run)
.param supply_start=1
vdd vdd 0 dc {vdd} pwl(0 {vdd*supply_start} 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vddd*supply_start} 10u {vddd})
iref vdd iref 10u
rref vdd iref 20meg

* PIXEL
cdet in 0 1.5p
ileak in 0 1n
rtp tp_source tp_feed 50
vsense tp_feed tp 0

* THRESHOLD AND CODE PINS
* Threshold DACs referred to VBL through a 1 ms filter, so they carry VBL's DC
* but not its small dip during a pulse.
evthp vthp_set 0 vol='v(vbl)+vth_offset'
rthpf vthp_set vthp_feed 100k
cthpf vthp_feed 0 10n
rthp vthp_feed vthp 1k
evthn vthn_set 0 vol='v(vbl)-vth_offset'
rthnf vthn_set vthn_feed 100k
cthnf vthn_feed 0 10n
rthn vthn_feed vthn 1k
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

* OPERATING POINT AIDS
* Newton does not find the CSA's leakage loop and picoampere replicas from the default
* guess, so every node starts from a converged operating point at tt.
.option itl1=1000
.include benches/channel_nodeset.inc

* CHANNEL
xchan vdd vddd 0 in tp iref vthp vthn
+ trimp4 trimp3 trimp2 trimp1 trimp0 trimn4 trimn3 trimn2 trimn1 trimn0 gtrim2 gtrim1 gtrim0
+ holdp holdn vbl ph2p rstp ph2n rstn discp discn pkfp pkfn odepix
choldp holdp 0 2p
choldn holdn 0 2p
