* Peak detector loop gain, Tian injection

.param vbl={vdd/2}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
inb vdd nb 5u
xnb nb nb 0 0 sg13_hv_nmos w=2u l=2u
ipb pb 0 5u
xpb pb pb vdd vdd sg13_hv_pmos w=4u l=2u

* INPUT AND CONTROLS
vbl src 0 {vbl}
rsrc src in 100
vph2 ph2drive 0 {(phase-1)*vdd}
rph2 ph2drive ph2 1k
vrst rstdrive 0 0
rrst rstdrive rst 1k
vpol polarity 0 {pol}
vphase phasenum 0 {phase}

* DETECTOR
.if (pol > 0)
xdut vdd vddd 0 in out ph2 rst pkf nb pb odepix_pdp
.else
xdut vdd vddd 0 in out ph2 rst pkf nb pb odepix_pdn
.endif
cout out 0 2p                                  ; hold output load
cpkf pkf 0 10f                                 ; sequencer input

* LOOP BREAK
* The loop switch is held open by forcing its gate, and an ideal path carrying the Tian sources
* takes its place: amplifier output to diode node in track, out to the inverting input in hold.
.if (phase == 1)
vopen xdut.pgswitch 0 {(1+pol)*vdd/2}
vinj xdut.pg xdut.ao dc 0 ac 0
iinj 0 xdut.pg dc 0 ac 0
.else
vopen xdut.feedgate 0 {(1+pol)*vdd/2}
vinj xdut.fb out dc 0 ac 0
iinj 0 xdut.fb dc 0 ac 0
.endif

* HOLD NODE
* In track a bench current out of Ch (into Ch for PDN) sets the one-way device current.
* In hold Ch floats, so 10 GOhm to a level 0.1 V beyond VBL fixes its DC and nothing else.
.if (phase == 1)
iload xdut.hold 0 dc {pol*50n}
.else
rhold xdut.hold holdlevel 10G
vhold holdlevel 0 {vbl+pol*0.1}
.endif

.control
op
let polarity = v(polarity)
let phase = v(phasenum)
set polarity = "$&polarity"
set phase = "$&phase"
if $phase = 1
  set node = xdut.pg
  set loads = ( 50e-9 500e-9 3e-6 )
else
  set node = xdut.fb
  set loads = ( 0 )
end
set worst = 360

* TIAN BREAK
* Voltage injection, then current injection, at each load. pm_deg is the worst margin.
foreach load $loads
  if $phase = 1
    let iset = $polarity*$load
    alter iload dc = $&iset
  end
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10 2g
  set voltplot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10 2g
  let vra = {$voltplot}.v($node)
  let ia = -{$voltplot}.i(vinj)
  let vrb = v($node)
  let ib = -i(vinj)
  let loopgain = -(ib + vra)*vra/(vra*vra + ia*vrb)
  let gain = mag(loopgain)
  let phs = 180/pi*cph(loopgain)
  let dcgain = 20*log10(gain[0])
  let n = length(gain)
  let m = 0
  let pm = -360
  let fc = 0
  while m < n - 1
    if gain[m] >= 1
      if gain[m+1] < 1
        let pm = 180 + phs[m+1]
        let fc = frequency[m+1]
        let m = n
      end
    end
    let m = m + 1
  end
  echo load $load A: gain $&dcgain dB at 10 Hz, unity at $&fc Hz, margin $&pm deg
  let w = $worst
  if pm < w
    set worst = "$&pm"
  end
end
echo pm_deg = $worst
.endc
.end
