* Peak detectors, held amplitude and flag timing for CR-RC^3 pulses

.param vbl={vdd/2}
.param tau=333n shape={27*exp(-3)}
.param period=8u lead=0.8u
.param a0=0.02 a1=0.1 a2=0.8
.param start0={lead} start1={lead+period} start2={lead+2*period}

* Hold-phase starts, moved to 100 ns after each flag by the second pass
.param hp0={period-0.1u} hp1={2*period-0.1u} hp2={3*period-0.1u}
.param hn0={period-0.1u} hn1={2*period-0.1u} hn2={3*period-0.1u}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
inb vdd nb 10u
xnb1 nb nb 0 0 sg13_hv_nmos w=2u l=2u
xnb2 nb nb 0 0 sg13_hv_nmos w=2u l=2u
ipb pb 0 10u
xpb1 pb pb vdd vdd sg13_hv_pmos w=4u l=2u
xpb2 pb pb vdd vdd sg13_hv_pmos w=4u l=2u

* SHAPED PULSES
* One pulse a period, peaking 1 us after its start at lead + k*period.
.func lobe(x) {(max(x,0)/tau)^3*exp(-max(x,0)/tau)/shape}
bpos srcp 0 v = {vbl} + {a0}*lobe(time-{start0}) + {a1}*lobe(time-{start1}) + {a2}*lobe(time-{start2})
bneg srcn 0 v = {vbl} - {a0}*lobe(time-{start0}) - {a1}*lobe(time-{start1}) - {a2}*lobe(time-{start2})
rsrcp srcp inp 100
rsrcn srcn inn 100

* SEQUENCER STIMULUS
* rst for 150 ns at the start of each period, hold from 100 ns after the flag until the next reset.
vrst rstlogic 0 pwl(0 {vddd} 150n {vddd} 152n 0
+ {period} 0 {period+2n} {vddd} {period+150n} {vddd} {period+152n} 0
+ {2*period} 0 {2*period+2n} {vddd} {2*period+150n} {vddd} {2*period+152n} 0)
vholdp holdplogic 0 pwl(0 0 {hp0} 0 {hp0+2n} {vddd} {period-50n} {vddd} {period-48n} 0
+ {hp1} 0 {hp1+2n} {vddd} {2*period-50n} {vddd} {2*period-48n} 0
+ {hp2} 0 {hp2+2n} {vddd} {3*period-50n} {vddd} {3*period-48n} 0)
vholdn holdnlogic 0 pwl(0 0 {hn0} 0 {hn0+2n} {vddd} {period-50n} {vddd} {period-48n} 0
+ {hn1} 0 {hn1+2n} {vddd} {2*period-50n} {vddd} {2*period-48n} 0
+ {hn2} 0 {hn2+2n} {vddd} {3*period-50n} {vddd} {3*period-48n} 0)
rrst rstlogic rsta 1k
rholdp holdplogic ph2pa 1k
rholdn holdnlogic ph2na 1k
xlsrst vdd vddd 0 rsta vddd rst rstb odepix_ls
xlsp vdd vddd 0 ph2pa vddd ph2p ph2pb odepix_ls
xlsn vdd vddd 0 ph2na vddd ph2n ph2nb odepix_ls

* OPERATING POINT
* At tt Newton, gmin and source stepping all fail from the reset state. 1 TOhm from every node
* lets gmin stepping finish and costs the held value under 4 uV over the 5 us read delay.
.option rshunt=1e12

* DETECTORS
xpdp vdd vddd 0 inp outp ph2p rst pkfp nb pb odepix_pdp
xpdn vdd vddd 0 inn outn ph2n rst pkfn nb pb odepix_pdn
coutp outp 0 2p                                ; hold output load
coutn outn 0 2p
cpkfp pkfp 0 10f                               ; sequencer input
cpkfn pkfn 0 10f
vperiod periodnode 0 {period}
vlead leadnode 0 {lead}

.control
save inp inn outp outn pkfp pkfn vddd periodnode leadnode

* FIRST PASS
* No hold phase, to find each flag. A flag is searched from 0.5 us into its pulse, after the
* flag that follows the end of reset.
tran 2n 24u 0 5n
let half = v(vddd)[0]/2
let k = 0
foreach amp 20 100 800
  let from = v(leadnode)[0] + k*v(periodnode)[0] + 0.5u
  let to = from + 2u
  meas tran firstp$amp when v(pkfp)=$&half rise=1 from=$&from to=$&to
  meas tran firstn$amp when v(pkfn)=$&half rise=1 from=$&from to=$&to
  let startp = firstp$amp + 100n
  let startn = firstn$amp + 100n
  alterparam hp$&k = $&startp
  alterparam hn$&k = $&startn
  let k = k + 1
end
reset

* SECOND PASS
* Hold from 100 ns after each flag, as the sequencer does. The held value is read 5 us after
* the true peak of the input at the detector pin. The peak search stops before the hold edge,
* whose switch charge kicks the input pin by about 0.1 mV.
tran 2n 24u 0 5n
let half = v(vddd)[0]/2
let k = 0
foreach amp 20 100 800
  let from = v(leadnode)[0] + k*v(periodnode)[0]
  let to = from + 2.5u
  let flagfrom = from + 0.5u
  meas tran flagp$amp when v(pkfp)=$&half rise=1 from=$&flagfrom to=$&to
  meas tran flagn$amp when v(pkfn)=$&half rise=1 from=$&flagfrom to=$&to
  let endp = flagp$amp + 90n
  let endn = flagn$amp + 90n
  meas tran peakp$amp max v(inp) from=$&from to=$&endp
  meas tran peakn$amp min v(inn) from=$&from to=$&endn
  meas tran tpeakp$amp max_at v(inp) from=$&from to=$&endp
  meas tran tpeakn$amp min_at v(inn) from=$&from to=$&endn
  let readp = tpeakp$amp + 5u
  let readn = tpeakn$amp + 5u
  meas tran heldp$amp find v(outp) at=$&readp
  meas tran heldn$amp find v(outn) at=$&readn
  let errp = 1000*(heldp$amp - peakp$amp)
  let errn = 1000*(heldn$amp - peakn$amp)
  let delayp = 1e9*(flagp$amp - tpeakp$amp)
  let delayn = 1e9*(flagn$amp - tpeakn$amp)
  echo hold_err_mv_{$amp}_p = $&errp
  echo hold_err_mv_{$amp}_n = $&errn
  echo pkf_delay_ns_{$amp}_p = $&delayp
  echo pkf_delay_ns_{$amp}_n = $&delayn
  let k = k + 1
end
.endc
.end
