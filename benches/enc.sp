odepix enc: output noise of the channel and a 1 fC transient

.param ctest_nominal=200f tp_rest={vdd/2} dv={1e-15/ctest_nominal}
.param trimp_code=16 trimn_code=16 gtrim_code=4 vth_offset=15m
.include benches/channel_analog.inc

* TEST PULSE, AC SOURCE FOR THE NOISE RUN
vtp tp_source 0 pwl(0 {tp_rest} 1u {tp_rest} 1.005u {tp_rest-dv}) ac 1
vph2p ph2p 0 0
vrstp rstp 0 0
vph2n ph2n 0 0
vrstn rstn 0 0

* DETECTOR LEAKAGE SHOT NOISE
* The 1 nA leakage source is silent in .noise. A resistor of 2kT/(q I) has the
* current noise 2qI; its short-circuit current is copied into IN.
.param leak=1n kelvin={temp+273.15}
rshot shot 0 {2*1.380649e-23*kelvin/(1.602176634e-19*leak)}
vshot shot 0 0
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
