odepix enc: output noise of the channel and a 1 fC transient

.param ctest_nominal=200f tp_rest={vdd/2} dv={1e-15/ctest_nominal}
.param trimp_code=16 trimn_code=16 gtrim_code=4 vth_offset=15m
.include benches/channel_analog.inc

* TEST PULSE, AC SOURCE FOR THE NOISE RUN
vtp tp_source 0 pwl(0 {tp_rest} 1u {tp_rest} 1.005u {tp_rest-dv}) ac 1
vph2p ph2p 0 0
vrstp rstp 0 {vddd}
vph2n ph2n 0 0
vrstn rstn 0 {vddd}

* DETECTOR LEAKAGE SHOT NOISE
* The 1 nA leakage source is silent in .noise. A diode carrying 1 nA has the shot noise
* 2qI; a large capacitor shorts it for AC and its current is copied into IN.
ishot 0 shot 1n
dshot shot 0 shotdiode
.model shotdiode d(is=1e-14)
cshot shot shortac 1
vshot shortac 0 0
fshot 0 in vshot 1

.control
set wr_singlescale
set wr_vecnames
noise v(xchan.out) vtp dec 20 100 1g 1
setplot noise1
wrdata enc_noise.dat onoise_spectrum
setplot noise2
print all > enc_contributions.txt
tran 5n 4u
wrdata enc_tran.dat v(tp_source) i(vsense) v(xchan.out)
.endc
.end
