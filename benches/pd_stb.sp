* Peak detector loop gain, Tian injection with the switches in the loop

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
* A pair of opposite currents at the two ends of the block's series gate resistor equals a
* voltage source in series with it, and one current alone is Tian's current injection. The
* break sits at an amplifier input, so every switch of the phase stays in the loop.
.if (phase == 1)
ibreaka 0 xdut.hold dc 0 ac 0
ibreakb 0 xdut.holdgate dc 0 ac 0
.else
ibreaka 0 xdut.fb dc 0 ac 0
ibreakb 0 xdut.fbgate dc 0 ac 0
.endif

* HOLD NODE
* In track a bench current out of Ch (into Ch for PDN) sets the one-way device current.
* In hold Ch floats, so 10 GOhm to the held level fixes its DC and nothing else.
* At a few nA Newton can lose the track loop from the default guess (seen at ss_hot), so the
* diode node starts near its level at the end of tracking, and 1 TOhm from every node to ground
* (1.5 pA on Ch against the 2 nA point, set in the control block) lets gmin stepping finish.
.if (phase == 1)
iload xdut.hold 0 dc {pol*50n}
.nodeset v(xdut.hold)={vbl} v(xdut.pg)={(1+pol)*vdd/2-pol*0.47} v(xdut.ao)={(1+pol)*vdd/2-pol*0.47}
.else
rhold xdut.hold holdlevel 10G
vhold holdlevel 0 {vbl+pol*0.02}
.endif

.control
op
set opplot = $curplot
let polarity = v(polarity)
let phase = v(phasenum)
set polarity = "$&polarity"
set phase = "$&phase"
if $phase = 1
  option rshunt=1e12
  set drive = xdut.hold
  set gate = xdut.holdgate
  set points = ( 2e-9 6e-9 20e-9 50e-9 500e-9 3e-6 )
else
  set drive = xdut.fb
  set gate = xdut.fbgate
  set points = ( 0.02 0.2 0.8 )
end
set worst = 360

* Phase 1 steps the one-way device current, phase 2 the held level.
foreach point $points
  if $phase = 1
    let iset = $polarity*$point
    alter iload dc = $&iset
  else
    let vset = {$opplot}.v(in) + $polarity*$point
    alter vhold dc = $&vset
  end

  alter @ibreaka[acmag] = -1
  alter @ibreakb[acmag] = 1
  ac dec 40 10 2g
  set voltplot = $curplot
  alter @ibreaka[acmag] = 1
  alter @ibreakb[acmag] = 0
  ac dec 40 10 2g
  alter @ibreaka[acmag] = 0

  * Gate current is nil at 10 Hz, so the drop across the resistor there is its value.
  let rbreak = real({$voltplot}.v($gate)[0] - {$voltplot}.v($drive)[0])
  let tv = -{$voltplot}.v($drive)/({$voltplot}.v($drive) + rbreak)
  let ix = (v($drive) - v($gate))/rbreak
  let ti = -(ix - 1)/ix
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain = mag(loopgain)
  let phs = 180/pi*cph(loopgain)
  let dcgain = 20*log10(gain[0])

  * Worst margin over every unity crossing downwards
  let n = length(gain)
  let m = 0
  let pm = 360
  let fc = 0
  let crossings = 0
  while m < n - 1
    if gain[m] >= 1
      if gain[m+1] < 1
        let share = log(gain[m])/(log(gain[m]) - log(gain[m+1]))
        let pmhere = 180 + phs[m] + share*(phs[m+1] - phs[m])
        let crossings = crossings + 1
        if pmhere < pm
          let pm = pmhere
          let fc = real(frequency[m])*(real(frequency[m+1])/real(frequency[m]))^share
        end
      end
    end
    let m = m + 1
  end
  if crossings = 0
    echo point $point: no unity crossing, gain $&dcgain dB at 10 Hz
    quit 1
  end
  let rk = rbreak/1000
  echo point $point: gain $&dcgain dB at 10 Hz, unity at $&fc Hz, margin $&pm deg, break $&rk kOhm
  let w = $worst
  if pm < w
    set worst = "$&pm"
  end
end
echo pm_deg = $worst
.endc
.end
