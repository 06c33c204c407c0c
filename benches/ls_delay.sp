Odepix level shifter delay, swing and reset override

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* INPUTS
* The sequencer's outputs at VDDD levels with 1 ns edges. RST_N starts low as in every
* channel bench, releases at 100 ns and is asserted again at 400 ns, when A pulses once more.
vasrc asrc 0 pwl(0 0 200n 0 201n {vddd} 300n {vddd} 301n 0 500n 0 501n {vddd} 600n {vddd} 601n 0)
ra asrc a 50
vrsrc rsrc 0 pwl(0 0 100n 0 101n {vddd} 400n {vddd} 401n 0)
rr rsrc rst_n 50

xdut vdd vddd 0 a rst_n y yb odepix_ls

* LOAD
* The reset input of odepix_pdp, the largest gate load on a shifter in the channel
xlp1 vdd y vdd vdd sg13_hv_pmos w=2u l=0.4u
xlp2 vdd y vdd vdd sg13_hv_pmos w=1u l=0.4u
xlp3 vdd y vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xln1 0 y 0 0 sg13_hv_nmos w=1u l=0.45u
xln2 0 y 0 0 sg13_hv_nmos w=0.5u l=0.45u
xln3 0 y 0 0 sg13_hv_nmos w=1u l=0.45u
xln4 0 y 0 0 sg13_hv_nmos w=1u l=0.45u
cwy y 0 10f                                    ; wire to the detector
cwyb yb 0 5f

.control
tran 0.05n 700n
meas tran vsup avg v(vdd) from=0 to=700n
meas tran vlogic avg v(vddd) from=0 to=700n
let half = vlogic/2
let mid = vsup/2

* DELAYS FROM A
meas tran a_up when v(a)=half rise=1 from=150n
meas tran y_up when v(y)=mid rise=1 from=150n
meas tran a_down when v(a)=half fall=1 from=150n
meas tran y_down when v(y)=mid fall=1 from=250n
let delay_rise_ns = (y_up - a_up)*1e9
let delay_fall_ns = (y_down - a_down)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* SETTLED LEVELS
meas tran y_low avg v(y) from=180n to=200n
meas tran y_high avg v(y) from=280n to=300n
meas tran yb_low avg v(yb) from=280n to=300n
meas tran yb_high avg v(yb) from=380n to=400n
let low_worst = y_low
if yb_low > low_worst
  let low_worst = yb_low
end
let high_worst = y_high
if yb_high < high_worst
  let high_worst = yb_high
end
let low_pct = 100*low_worst/vsup
let high_pct = 100*(vsup - high_worst)/vsup
let rails_ok = (low_pct lt 10) and (high_pct lt 10)
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "rails_ok = $&rails_ok"

* RESET OVERRIDE
* Y must stay high from power-up to the release, and again once RST_N is asserted, while A
* pulses.
meas tran y_rst_start min v(y) from=20n to=100n
meas tran y_rst_end min v(y) from=420n to=700n
let rst_worst = y_rst_start
if y_rst_end < rst_worst
  let rst_worst = y_rst_end
end
let rst_pct = 100*(vsup - rst_worst)/vsup
let rst_hold_ok = rst_pct lt 10
echo "rst_pct = $&rst_pct"
echo "rst_hold_ok = $&rst_hold_ok"

* STATIC CURRENT
meas tran idd_high avg i(vdd) from=280n to=300n
meas tran idd_low avg i(vdd) from=380n to=400n
meas tran iddd_high avg i(vddd) from=280n to=300n
meas tran iddd_low avg i(vddd) from=380n to=400n
let idle_na = 1e9*(abs(idd_high) + abs(idd_low) + abs(iddd_high) + abs(iddd_low))/2
echo "idle_na = $&idle_na"
.endc
.end
