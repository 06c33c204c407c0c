* Discriminator delay at 5 mV overdrive

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}
iref vdd iref 10u
xbias vdd 0 iref vbl nb pb 0 odepix_bias

* THRESHOLD AND INPUT
* The input rests 15 mV below the trip point, as OUT does at the baseline, and
* steps to 5 mV above it; vtrip is set from the trip point of the DC sweeps.
vthp vthp vbl 15m
vtrip base vbl 15m
vstep src base pwl(0 -15m 1u -15m 1.002u 5m 2u 5m 2.002u -15m)
rs src in 1k

* DISCRIMINATOR AT MID CODE
vc4 c4 0 {vdd}
xdisc vdd vddd 0 in vthp c4 0 0 0 0 out nb pb odepix_disc
cseq out 0 20f

.control
dc vtrip 10m 50m 0.5m
meas dc coarse when v(out)=v(half) rise=1
let from = coarse - 0.5m
let to = coarse + 0.5m
set from = "$&from"
set to = "$&to"
dc vtrip $from $to 5u
meas dc trip when v(out)=v(half) rise=1
let rest = trip - 15m
set rest = "$&rest"
alter vtrip dc = $rest

tran 0.1n 3u
let overdrive = v(src) - v(base)
meas tran cross_up when overdrive=0 rise=1
meas tran out_up when v(out)=v(half) rise=1
meas tran cross_down when overdrive=0 fall=1
meas tran out_down when v(out)=v(half) fall=1
let delay_rise_ns = (out_up - cross_up) * 1e9
let delay_fall_ns = (out_down - cross_down) * 1e9
print delay_rise_ns delay_fall_ns
.endc
.end
