# Design failures

Each entry is a fault that a simulation showed in a block or bench, with its cause and the fix.

## VBL buffer latched at the supply
- Seen: the first operating point of odepix_bias put vbl at 3.28 V.
- Cause: the buffer's feedback went to the input on the mirror's diode side, so the loop around the output PMOS was positive.
- Fix: vbl now drives the diode-side input and the divider the other, which makes the loop negative. vbl sits 1 mV from the divider.

## Trim DAC gap at the major carry
- Seen: the trim bench showed steps of 1.8 mV but a 4 mV step from code 15 to 16, so a seed could be left 2 mV off after the search.
- Cause: the binary weights were single devices of 0.5 to 8 um width. The narrow LSB devices carry relatively more current, so the sum of the four low bits fell short of the MSB.
- Fix: every weight, and the mid-code current, is now built of 1 um fingers of one unit.

## Trim step too coarse
- Seen: with the unit fingers the step was 3.3 mV, and the top codes fell outside the 32 mV range.
- Cause: the degeneration resistor was sized for a 100 nA LSB, and the finger units give 200 nA.
- Fix: rdeg from 23 kOhm to 14 kOhm. The step is now 2.0 mV at tt.

## Baseline holder crossed over too high
- Seen: the first baseline holder crossed over near 320 Hz, which lets a pulse move the baseline by 0.3 % of its peak.
- Cause: the weak-inversion copies at l=5u against l=1u diodes divided by 37, not 100.
- Fix: mirrors of matched length at the intended W/L ratio. The crossover is now 101 Hz.

## Baseline holder offset
- Seen: OUT sat 1.05 mV from VBL at tt and 2.06 mV at ff_hot.
- Cause: the short 1:100 copies saw different drain voltages.
- Fix: copies at l=10u, giving 0.54 mV at tt and 1.35 mV at ff_hot.

## Third shaper pole too slow
- Seen: the fitted tau3 was 400 to 477 ns instead of 333 ns.
- Cause: S2 works at a noise gain of 5, and the amplifier's 16 MHz GBW added about 4/wu to the pole.
- Fix: GBW raised to about 30 MHz (smaller Cc, shorter output PMOS) and R4 C4 set to 306 ns. S3's margin, which fell to 51 degrees, was restored to 66 degrees with a larger output gm and a 5.5 kOhm zero resistor.

## Peak detector operating point in reset
- Seen: the detector's operating point did not converge with rst high.
- Cause: the reset clamp pulls Ch one way only, so its level was undefined.
- Fix: the one-way device keeps 125 nA flowing into the clamp during rst.

## Held value 1 mV high
- Seen: the held error was about +1 mV at 20 mV.
- Cause: the detector amplifier's gain collapsed above vdd - 0.4 V, where its output rests at the end of tracking.
- Fix: wide weak-inversion loads and cascodes, and 2 um input devices.

## Track-phase margin at 50 nA
- Seen: 29 to 39 degrees with 50 nA drawn from Ch.
- Cause: the pole of the diode node was too low for the one-way device's current.
- Fix: a 2:1 diode to one-way mirror and smaller output switches and cascodes. The worst margin over the corners is now 67 degrees.

## Late peak flag
- Seen: pkf came 230 to 280 ns after the peak.
- Cause: the nanoampere sense mirror discharged its own gate too slowly.
- Fix: the comparison is made at 0.6 to 1.25 uA after a mirror gain taken from W/L.

## PDP at ss_cold and 800 mV
- Seen: the held value was 12 mV low.
- Cause: the one-way device went into triode under its cascode and could not follow the pulse.
- Fix: the diode and the one-way device are twice as wide. The error is now -2 mV.

## Leakage compensation saturated
- Seen: the CSA operating point came out with the compensation current at its limit and OUT at 1.2 V.
- Cause: an NMOS transconductor degenerated to vss needs ctl near 0.6 V, which the integrator cannot reach.
- Fix: a degenerated PMOS transconductor from vdd, an NMOS 1:1 mirror and the 1:100 PMOS mirror, with the integrator's sense swapped.

## Feedback time constant too short
- Seen: tau_f was about 70 us.
- Cause: the Mf replica ran at too high a current.
- Fix: the replica sink was halved, which gives about 130 us.

## VREF1 offset
- Seen: VREF1 sat 2.2 mV from G, a 10 % Mpz to Mf mismatch.
- Cause: the filter amplifier's load mirror saw 0.16 V and 1.88 V on its two sides.
- Fix: a 40 um load, which leaves 1.07 mV. The residual is still open (pending list).

## Channel operating point
- Seen: ngspice found no operating point for the whole channel, although every block converged in its own testbench.
- Cause: Mf conducts only picoamperes for reverse Vds, so a Newton step with excess compensation current throws OUT far from IN, and the full channel never returns from the default guess.
- Fix: the rig starts Newton from a converged operating point at tt, written by benches/nodeset.py. It does not converge at 85 C yet (pending list).

## Floating hold capacitors at the operating point
- Seen: with the sequencer in the circuit the operating point failed again.
- Cause: d_cosim drives every output to 0 while the operating point is found, so both detectors were in track with Ch floating.
- Fix: the chain rig ORs the reset lines with RST_N low in XSPICE gates, as the sequencer's own asynchronous reset does once it runs.

## False flag at reset release
- Seen: at tt the chain took a 15 mV pulse about 1 us after RST_N rose, and FLAGP rose on it before the first event.
- Cause: the detectors' reset switches coupled into the shared nb line, and the CSA's 290 uA sink, biased straight from nb, turned the glitch into a current step at the input.
- Fix: the CSA sink's gate is filtered locally (440 kOhm and 4.5 pF), and the nb and pb decoupling in the bias block is 5.4 pF. The baseline now moves 1.4 mV before the first event.

## Hold-switch kick taken as the lobe's peak
- Seen: the chain reported the negative lobe's peak 7 mV deeper than its true peak, at the very instant of its flag.
- Cause: closing the PDN hold switch kicks OUT by a few mV, and the peak search took the kick.
- Fix: the measurement leaves out 5 ns before to 60 ns after every flag rise when it searches for a shaper peak.

## ENC from an unsettled start
- Seen: the enc bench printed 52 e at 85 C.
- Cause: the operating point at 85 C did not converge, so the run started from a transient state and OUT drifted by 37 mV before the test pulse.
- Fix: the ENC post now refuses a run whose OUT moves by more than 1 mV before the pulse. The 85 C operating point is open.

## Shaper noise above 1 MHz
- Seen: .noise at OUT (tt, 27 C) gave 348 uV rms from 1 MHz to 1 GHz. Stage 3 gave 271 uV of it (zero resistor, output stage, input pair), and the gain string, the tap switch, the VBL buffer and the detectors' input switches most of the rest.
- Cause: stage 3 closed its loop near 13 MHz and OUT carried only its loads, so nothing after the fourth pole limited the bandwidth.
- Fix: stage 3 has a 9.1 pF Miller capacitor and drives 15 pF at OUT, so its loop crosses near 1.8 MHz, and its input RC is 210 ns to keep the 1.0 us peak. The band now gives 98 uV, and the strobe kick on OUT in the chain fell to under 2 mV. A series RC after stage 3 was not used, because the detectors draw 1 uA from OUT in reset.

## Shaper flicker noise below 30 kHz
- Seen: 234 uV rms from 10 Hz to 30 kHz at OUT, mostly flicker noise of the stage 1 and 2 amplifiers, then the baseline holder's mirrors (55 uV).
- Cause: stages 1 to 3 pass their own low-frequency noise to OUT with gains of 4 to 6 down to the holder's crossover. The amplifiers had 24 um2 input devices and 3 um2 loads.
- Fix: input pair 96u/4u, load 24u/2u, tail 40 uA with a 1.5 pF Miller capacitor, and a 58.8 pF integrator in the holder. The band now gives 122 uV, of which the shaper's own devices give 80 uV.

## Stage 3 slewed on falling pulses
- Seen: at ss_cold with peaking-time code 0, an 80 fC pulse of negative polarity reached -0.96 V at OUT against +0.83 V for the positive one, with a cusp at its peak (shaper testbench, G stepped by 0.27 V). At code 5 the two were equal, because the pulse was then 1.47 us long and slower.
- Cause: stage 3's 50 uA sink had to carry the 17 pF at OUT and the gain string's current at the full slope of a 1 us pulse.
- Fix: stage 3's sink is 15 units (75 uA). Both polarities now peak at 0.83 V at ss_cold (code 0) and at 0.90 and -0.91 V at ff_hot (code 15, 0.30 V step).

## Trim step followed rhigh
- Seen: without mismatch the trim step was 2.0 mV at tt, 2.6 mV at ss_cold and 1.4 mV at ff_hot, so a code found at 27 C no longer fits at -20 or 85 C. The trim bench searched a fresh code at each corner and could not show it.
- Cause: the unit current was a plain copy of the bias current, so the step was that current times the absolute value of rdeg.
- Fix: a small amplifier forces vdd/2 across 44 units of the rdeg resistor, and the DAC units copy that current, so the step is a resistor ratio times vdd/2. The trim bench now searches each code at 27 C and reads it at -20, 27 and 85 C in the same run and mismatch draw.

## Temperature lost at reset
- Seen: a lone rhigh kept 15.22 kOhm after `option temp=85` and `reset` in a .control block, and ngspice reported its analysis at 27 C.
- Cause: reset reloads the deck, whose .temp line sets the temperature again.
- Fix: the trim bench never resets. It alters the sources for each code, sets the temperature before each operating point, and checks a witness rhigh against -2300 ppm/K in every sweep.

## Trim step a quarter above its design value
- Seen: with the unit current from 34 units the step was 2.52 mV, where unit current times rdeg over 2 gives 2.02 mV.
- Cause: the pair's sources sit apart by the voltage across rdeg, so body effect adds to it. At code 0 the trip point moved 31.9 mV for 25.7 mV across rdeg.
- Fix: rref of 44 units, which gives 2.02 mV at 27 C once the DAC units had been lengthened (see below).

## Systematic offset drifting with temperature
- Seen: without mismatch the trim bench read 1.2 mV at 27 C, 1.0 mV at -20 C and 1.5 mV at 85 C at the searched code.
- Cause: the second-stage PMOS was a copy of the load device, which carries 8.4 uA at mid code, against a 5 uA sink.
- Fix: the second-stage device was resized for no offset at 27 C. Without mismatch the offset is now -0.11 mV at 27 C, -0.27 mV at -20 C and 0.17 mV at 85 C.

## Discriminator too slow
- Seen: 74 ns from the input's crossing of the trip point to out, for a step from 15 mV below to 5 mV above, against 50 ns.
- Cause: o1 starts near 1.1 V and must reach the second stage's threshold, driven by the small difference current of a 5 mV overdrive into the load's drain and the second stage's 2.4 um by 1 um gate.
- Fix: rdeg of two units in parallel with twice the unit current, which raises the pair's effective transconductance, and a 0.4 um by 1 um second-stage device. The disc_delay bench now reads 37.2 ns at tt and at most 41.0 ns (ss_cold) over the corners. A 600 kOhm resistor across the load was tried first. It was as fast, but the low first-stage gain let the second stage's temperature drift through, and the seeds moved by up to 2.4 mV between 27 and 85 C.

## Trim residuals drifting with temperature
- Seen: with the tracking step, seeds still moved by about 1 mV between 27 C and -20 or 85 C, and one DISCN seed showed a 2.7 mV step at the major carry.
- Cause: current mismatch in the tails, the load and the DAC units, which rdeg and the pair's 1/gm turn into offset, and which changes with temperature. The DAC units were 1 um by 5 um.
- Fix: tails of 4 um by 8 um, a load of 4 um by 4 um, and DAC units of 1 um by 20 um. Over 20 seeds the residuals now lie within -1.13 and 1.09 mV at all three temperatures.

## Track-phase margin at the peak
- Seen: with 2, 6 and 20 nA drawn from Ch and the switches in the loop, pd_stb gave 25, 39 and 57 degrees (PDP) and 26, 39 and 58 degrees (PDN) at tt in phase 1.
- Cause: the pole of the diode node falls with the one-way current, to under 1 MHz at 2 nA against a 1.2 to 2.4 MHz crossover. The diode and the one-way device had 6 um2 of gate between them, and the cascode added a second pole at its source.
- Fix: the cascode is gone, and the diode is 6 (PDP) or 10 (PDN) fingers of the one-way device's 0.5 um by 0.5 um. The amplifier runs at 20 uA to keep the crossover. A source resistor on the diode raises the mirror ratio at microamperes, where the held accuracy of large lobes is decided, and leaves it alone at nanoamperes. The worst phase-1 margin over the corners is now 58 degrees (PDN, ff_cold).

## Mirror ratio too small for large lobes
- Seen: with a plain 1:4 mirror the 800 mV lobe in pd_tran was held 17 to 40 mV low.
- Cause: the one-way current was capped at a quarter of the amplifier's output, below the 2.8 uA that the steepest part of an 80 fC lobe needs on 2 pF.
- Fix: the diode's source resistor (12 kOhm PDP, 26 kOhm PDN) lifts the ratio at large currents. The error is now -2.8 mV (PDP) and +4.7 mV (PDN) at tt.

## Reset kick on the shaper output
- Seen: in the chain at tt, a strobe that reset PDP holding 204 mV moved OUT by +16 mV, and with 80 fC held by +75 mV and then -11.4 mV while PDN was armed.
- Cause: in reset the input switch joined fb, still at the held level, to OUT. A first fix that kept fb on Ch still left 7.9 mV (PDP) and 11.3 mV (PDN) at tt in reset_kick, and a version with the input switch on a local gate left 18 mV and 28 mV. Sub-nanosecond gate edges at the switches and at the reset replica put their charge onto OUT faster than the shaper output stage could answer, and a clamp made too small left Ch above in when tracking resumed.
- Fix: fb is joined to Ch in reset, the input switch closes only in track with its gate ramped over about 100 ns, the reset switches sit behind their current devices, and the clamp is back at full size. reset_kick now gives -2.7 mV (PDP) and +2.4 mV (PDN) at tt, with no false flag.

## Track-loop operating point at ss_hot
- Seen: pd_stb at ss_hot found no unity crossing for PDN at 6 nA.
- Cause: Newton failed from the default guess and ngspice fell back to a transient operating point with the loop open.
- Fix: in phase 1 the testbench sets nodesets on Ch and the diode node and shunts every node by 1 TOhm.

## PDN short on a 100 mV lobe at ss_hot
- Seen: pd_tran at ss_hot holds the 100 mV lobe 1.38 mV short in PDN, against a 1 mV allowance. The detectors before the margin fix gave -0.29 mV there.
- Cause: PDN's track loop crosses near 1.5 MHz at ss_hot, and the well-damped loop now reaches the peak late instead of overshooting onto it.
- Fix: an 8-finger diode gave 0.90 mV but 52 degrees at ff_cold, and a 39 kOhm source resistor gave 1.05 mV with 58 degrees at 3 uA. The third attempt splits the diode (see the next note) and gives 0.48 mV there, with 58.96 degrees as the worst margin of pd_stb at ff_cold.

## Replica loop for VREF1 oscillated
- Seen: in the first enc transient at tt and 85 C, the replica's gate node swung by 0.3 to 0.44 V and OUT drifted by 100 mV in 20 us.
- Cause: the second stage of the replica amplifier runs at 5 uA, so the Miller capacitor's right-half-plane zero sat near 10 MHz, below the 23 MHz crossover.
- Fix: a 1 pF Miller capacitor with about 60 kOhm in series, which moves the zero into the left half-plane. A 1 mV step on IN now settles with a small overshoot in under 100 ns, and OUT stays within 0.1 uV for 6 us.

## Channel transients slowed by zero-current rhigh
- Seen: after the bias-line filters went in, 2 us of the channel took 50 s and about 20 Newton iterations a timepoint, against 9 s with ideal resistors.
- Cause: the kit's rhigh model needs many iterations when it carries no current, which is the state of every filter resistor. Cutting it into segments made it worse.
- Fix: the filter resistors and the replica's zero resistor are long MOS devices in triode. The same 2 us now take 10 s.

## Shot-noise generator disturbed the transient
- Seen: OUT moved by 3 to 9 mV in steps before the enc bench's test pulse, at 27 and 85 C, so the post refused the figure.
- Cause: the generator was a diode behind a 1 F capacitor whose current a CCCS copied into IN. In the transient the integration error on that capacitor became nanoamperes at IN.
- Fix: a resistor of 2kT/(qI) with tc1 = 1/Tnom, shorted by a 0 V source whose current is copied into IN. It makes the same 2qI in .noise and no current in the transient.

## Per-device noise totals out by orders of magnitude
- Seen: the baseline holder's mirror devices came out at 1.6 million electrons each in a 10 to 300 Hz band.
- Cause: ngspice integrates each source's density over the band with a power-law fit, which fails where a source falls as 1/f.
- Fix: the enc post integrates each device's density from the noise1 plot itself, which adds up to the total spectrum exactly.

## Operating point check broke the sequencer
- Seen: with an op command before the transient in pdh, both detectors stayed in reset for the whole run and no flag rose.
- Cause: most likely the op ran the co-simulated sequencer once already and the transient that followed did not restart it; this was inferred from the waveforms, not traced in ngspice.
- Fix: the chain, pdh and reset_kick benches stop their transient when IN falls below 1.5 V instead, which is the state a failed operating point leaves.

## Baseline holder too slow to start
- Seen: in the power-up run at tt, IN settled in 0.1 ms and VREF1 in 1 ms, but OUT sat at 64 mV for all 20 ms.
- Cause: at power-up the holder's integrator starts 0.4 V from where it belongs, and it slews at about 4 V/s on its 100 pA currents.
- Fix: a fast-settle mode while RST_N is low. A second tail and full-size copies of the pair's diodes drive ref2 with up to 100 nA, about 440 times the normal transconductance, and the loop then crosses over near 20 kHz with 83 deg of margin at tt. With RST_N low for the first 2 ms, OUT is within 2 mV of VBL after 0.34 ms at tt and at most 0.88 ms (ss_hot) over the corners. A window detector that pushes ref2 only while OUT is more than 1 V from VBL was not taken. It would stop with ref2 still 0.17 V away, which the 200 pA loop needs over 50 ms to slew and settle (an estimate), and OUT saturates for tens of microseconds after a 500 fC overload, which would trip it.

## CSA bias lines in the noise band
- Seen: the enc bench at tt and 85 C gave 504 uV rms at OUT from 30 kHz to 1 MHz, a third of it from the 440 kOhm resistor that filtered the sink's gate and a fifth from the bias block's devices.
- Cause: the sink and the cascode load put their gate voltage noise onto the signal path with their full gm, and the filter's corner sat at 80 kHz, inside the band.
- Fix: nb and pb are filtered inside the CSA by long triode MOS into 20 pF and 10 pF, with corners of a few kHz, and every current source of the CSA takes the filtered lines. The band now gives about 290 uV, and ENC at tt and 85 C is 226 e.

## VREF1 noise from a small replica
- Seen: with a 5 uA replica of the follower, VREF1 added about 12 % of the noise below 30 kHz.
- Cause: the small replica device's flicker noise reaches S1's reference unshaped, because VREF1 enters behind the CR.
- Fix: the replica runs at 20 uA in a device half the follower's width, and VREF1 is filtered into 20 pF.

## Narrow lobe held low after the detector loop was damped
- Seen: in the chain at tt, the positive lobe of the 20 fC bipolar transient (106.46 mV, about 300 ns wide) was held 1.64 mV low, 1.54 of the allowance, so function_tt counted 2 lobes. Before the detectors' change it was held 0.55 mV low.
- Cause: the track loop was slowed and damped to give 58 deg at 2 nA, where it gave 25 deg before, and the slower loop reaches the top of a short lobe late. In pd_tran at ss_hot the loop is a plain first-order lag on the way up: with 343 nA into Ch both detectors trailed the 100 mV lobe by 11 to 13 mV, the amplifier's output and pg moved smoothly with no sign of slew, and pd_stb gave 80 to 85 deg from 20 to 500 nA. A lag of this kind leaves the held top short by about the lobe's curvature over twice the square of the loop bandwidth, so the bandwidth at tens to hundreds of nA decides the error, while the margin only runs short at 2 nA, where the pg pole comes down to the crossover.
- Fix: most of the diode's fingers now run from a 150 nA source in weak inversion. Below a few nA they are part of the diode, so the 2 nA point sees the same mirror as before, and from some tens of nA up they drop out and the loop crosses over 1.6 to 2.1 times higher (pd_stb at tt, 50 and 500 nA: PDP 4.9 and 8.1 MHz against 2.7 and 3.8 MHz, PDN 3.5 and 7.5 MHz against 2.1 and 4.8 MHz). The diode grew by one finger (PDP 7, PDN 11) to win back the margin that the source's small drop costs at 2 nA. In pd_tran at ss_hot the trailing error at 343 nA fell to 5.6 mV (PDP) and 7.5 mV (PDN). In the chain at tt the positive lobe of the bipolar transient is now held 0.35 mV low (0.31 of the allowance) and all three lobes are counted.

## Failing corners held the sign-off for half an hour each
- Seen: in a clean .ci/run, pdh at ss_hot sat in its operating point for over 8 minutes a run and the ss_hot chain for 18 minutes, on the way to their 30 and 40 minute limits.
- Cause: where Newton from the nodesets fails, ngspice tries gmin stepping, source stepping and a transient fallback, and the co-simulated sequencer makes it repeat them.
- Fix: every channel bench sets optran to Newton alone with a 2 ns fallback, so such a run ends with "DC solution failed" in seconds. At tt the operating point and the figures are unchanged (pdh at 2 fC, pol 1: the same 0.134 mV and 157.1 ns).

## No operating point at the slow corners and ff_hot
- Seen: every channel bench at ss_hot and ss_cold, and csa_stb at ss_cold and ff_hot, ended with "Transient op failed" and node voltages of nan, while tt and ff_cold converged.
- Cause: Newton started from nodesets taken at tt and 3.3 V. At 3.0 V the CSA's folded cascode and the leakage loop's 10 pF integrator were far enough from their tt levels that Newton left the region where the models behave, and gmin or source stepping never came back. A 1 ms pseudo-transient did not help, because the leakage loop's integrator slews at about 13 V/s.
- Fix: benches/operating_point.py finds each process's point by continuation (Newton at the process's own supply from the typical point moved to it, or at 3.3 V and a supply sweep down to 3.0 V, then temperature sweeps to -20 and 85 C) and writes a nodeset table that picks the process from vdd and interpolates in temperature. Every corner now starts from a point taken at its own process and temperature.

## Nodesets cannot read the temperature
- Seen: a nodeset table written with temper in its expressions stopped every run with "Undefined parameter [temper]".
- Cause: ngspice evaluates .nodeset values when the deck is read, where temper is not defined. The control variable temp holds the .temp value.
- Fix: the table reads the parameter optemp, and every bench begins its control section with `alterparam optemp = $temp` and `reset`. A test checks that every bench on a table does so.

## Sequencer outputs unknown at the operating point
- Seen: with a correct table, pdh at ss_cold still found no operating point, although the same deck with the sequencer replaced by fixed sources converged.
- Cause: the sequencer has not been clocked at the operating point, so its reset outputs come out low, not at their reset level. Both detectors are held in reset by RST_N through the level shifters, but the shifters' inputs then differ from the state of the table, and Newton from that guess fails at ss_cold.
- Fix: every bench starts in one state. RST_N is low, the sequencer's outputs are low (the bridges give an unknown bit the low level), and the analog-only benches drive rstp and rstn low and hold RST_N low, which keeps both detectors in reset as before. The table is taken in that state.

## Kit capacitors written as C lines
- Seen: the operating-point script, which reads the blocks directly, stopped with "unknown parameter (cap_cmim)" in the bias block.
- Cause: five capacitors in odepix_bias and one in odepix_disc were written as C elements with the kit's cap_cmim, which is a subcircuit. signoff's netlister had been turning them into instances.
- Fix: the lines are written as instances (xcdnb and so on), as everywhere else.

## CSA layout, first cut
- A mistyped PCell name made create_cell return nothing, and the script failed later. The script now uses the kit's nmosHV and pmosHV names.
- The capacitor array's origin was taken from the mean of the IN strap positions, off the 5 nm grid, which gave about 3,000 off-grid errors and via-size errors on the shifted cuts. The origin is rounded to 0.1 um.
- A Via1 on the outermost source and drain column overhung its Metal1 bar by 15 nm (V1.c1). The bars run 0.12 um past the outer columns.
- pSD drawn as one rectangle over the whole ptap ring turned the NMOS diffusion into p+ tied to the substrate. DRC stayed clean, and LVS showed vss shorted to vref1 and nb. pSD is drawn over the four ring sides only.
- Side-by-side Metal4 buses from the array columns gave 31 fF from IN to OUT (10 % of Cf) and 252 fF from G to PZ. Like plates are joined between neighbours on Metal5 and TopMetal1 and each net leaves once, which gives 4.6 fF and 100 fF.
- The channel's tracks in alphabetical order put OUT beside the nanoampere ladder node (19.5 fF). The track order now keeps signal nets between quiet ones.
- In the core's own configuration csa_stb stopped on "unknown subckt odepix_samp". The bench includes the first shaper stage's schematic itself, so the core's row is judged on the extracted core alone.

## Leakage loop lost at 5 nA at ss, 3.6 V and -20 C
- Seen: csa_stb at the crossing ss_cold_3v6 (doc/corners.md), on the schematic and on the extracted core, at every input capacitance. The 1 nA point and both loops there are found, but at 5 nA Newton, gmin stepping and source stepping fail, and the transient fallback ends with the leakage loop at its rail (CTL 3.597 V, IN 0.59 V, OUT 1.07 V, against IN 2.83 V at 1 nA). The 5 nA loop gain then never crosses unity, so lc_pm is not measured.
- Cause: the bench starts from benches/csa_nodeset.inc, which takes the process from VDD, so at 3.6 V it starts from the ff point. Started by hand from this crossing's own 1 nA solution (1.5 pF), Newton finds the 5 nA point at once, with Mf's Vds at 0.20 mV and the leakage loop crossing at 153 Hz with 82.7 deg. That was a diagnosis run, not a bench figure. The DC sweep to 6 nA in the failing run keeps Mf's Vds within 0.24 mV, so the circuit holds 5 nA at this crossing.
- Fix: not made yet. The table needs each process at both ends of the supply range, chosen by the corner rather than by VDD (for example a parameter that the crossings set beside vddd), or the 5 nA point needs a start from the bench's own 1 nA solution.

## Operating point lost at other trim codes
- Seen: once the peaking-time code became a pin, the gain bench's first run at peaking-time code 2 at tt ended in "Transient op failed, timestep too small", and at ff and 27 C the held run at gain code 0 fell back to the 2 ns transient operating point, which left OUT swinging by 0.6 V.
- Cause: the nodesets put the shaper's code logic and switched plates where codes 5 and 4 leave them, and Newton did not converge from there at another code. Without any guess for the gain logic it failed as well.
- Fix: benches/nodeset.py writes the inverter outputs and tap selects from gtrim_code and ptrim_code, and gives the switched plates and NAND stacks no guess. Every pair of codes tried since converges, 11 at ff and 27 C and 9 at tt, and the chain now also converges at ff_hot.

## Failed operating point read as a gain
- Seen: at ff and 27 C the gain bench printed 25.3 mV/fC from a held run whose operating point had not been found.
- Cause: the 2 ns transient that optran runs after Newton fails "finished successfully", and the run went on from a state far from the operating point.
- Fix: the gain bench requires OUT to move by less than 1 mV before the event in both of its runs, and fails otherwise.

## Peaking-time code chosen short at ff
- Seen: with the peak time scaled in proportion to R2, the calibration at ff and 27 C chose code 10 for a predicted 976 ns, and the channel then peaked at 926 ns.
- Cause: about 160 ns of the channel's peak time does not scale with the code, because it comes from the CSA's rise and the amplifiers' own poles. A code sweep at tt gave 172 ns, and codes 5 and 10 at ff and 27 C gave 151 ns.
- Fix: only the peak time less 160 ns is scaled with R2. At ff and 27 C the rule now chooses code 12 for 999 ns, and the held run peaks at 995 ns.

## Peaking time trimmed at 27 C leaves the band over temperature
- Seen: with the codes of the 27 C calibration the channel peaks at 888.2 ns at tt and 85 C (code 4), and at code 5 it peaks at 1114.7 ns at tt and -20 C.
- Cause: every shaper resistor is rhigh, whose -2300 ppm/K moves the peak by 17 % from -20 to 85 C, while a code step is about 6 %. A code that lands within half a step of 1.0 us at 27 C can then leave 900 to 1100 ns at one end.
- Fix: R2 and its segments, the T network, R4 and R3 are rppd (+170 ppm/K) of the same values, 942 um of 0.5 um wide resistor in all against 147 um of rhigh, which is small beside the shaper's capacitors. The gain string stays rhigh, because only its ratio counts. With each process's 27 C code the peak at -20, 27 and 85 C is now 1007.5, 1026.3 and 1055.5 ns at tt, 968.4, 986.3 and 1013.0 ns at ff and 964.4, 1007.5 and 1050.0 ns at ss (first pulse of the gain bench, run by hand at each temperature). ENC at tt and 85 C went from 237.9 to 238.9 e.

## Fast-settle release kicked the baseline
- Seen: in a shaper testbench at ff_hot, OUT stepped by +4 mV when fast fell, and decayed with the holder's 3.5 ms time constant.
- Cause: while fast fell through the range where both conduct, each pull-up and its series switch joined vdd to ref2 for some nanoseconds. Long, weak pull-ups cured that, but their gate charge then pulled the copies' drains below ground as they turned on, the series switches conducted again and ref2 lost 32 fC (-3 mV at OUT) on a 2 ns edge.
- Fix: minimum-size pull-ups driven through two inverters, so they close only after the series switches have opened. For 2 ns and 100 ns edges at tt and ff_hot the step is now under 0.05 mV and OUT moves by at most 0.4 mV on the way. In the channel's power-up run the step is -0.01 mV at tt and -0.08 mV at ff_cold.

## PMOS switch leaking into the integrator
- Seen: with a PMOS series switch on the sourcing copy, OUT sat 1.50 mV from VBL at ff_hot in shaper_stb, against 1.38 mV before the fast path.
- Cause: the p+ diffusion on ref2 leaks about 0.35 pA into it from its n-well at 85 C with 1.8 V of reverse bias, which is 0.12 mV at the holder's 3 nS. The channel current of the off switch is below a few fA.
- Fix: both series switches are NMOS, with their far side pulled to vdd in normal operation. ff_hot is back at 1.38 mV.

## Channel operating point with RST_N low
- Seen: with nodesets taken from the enc deck (RST_N high), the chain's operating point (RST_N low) failed under Newton alone.
- Cause: the fast-settle control and the copies' drains sit at opposite rails in the two states, and a nodeset on the wrong rail holds Newton away from the solution.
- Fix: benches/nodeset.py leaves the nodes that follow RST_N to Newton. Both the chain's and the enc deck's operating points then converge at tt.

## shaper_stb operating point at some trim codes
- Seen: with the fast-settle path in the holder, an operating-point scan over all 16 peaking-time codes at the five corners fell back to ngspice's transient operating point at one or two codes, with ref2 left near ground. A nodeset on ref2 at (vbl + 2 vref1)/3 moved the failures to other codes.
- Cause: Newton from zero never converges in this testbench, and gmin stepping meets singular matrices in the gain string, whose rhigh units carry no current. Whether it recovers changes with small changes of the netlist. The 10 us transient fallback cannot slew ref2 on the holder's 200 pA.
- Fix: not found in general. The codes that the search visits and the final code converge at every corner (no fallback in any shaper_stb run), and a fallback shows as an OUT peak near 60 mV in the run log.


## Polarity asymmetry at ss
- Seen: once the slow corners found their operating point, the gain bench at ss and 27 C gave 8.62 mV/fC and a 1325 ns peak for a positive 10 fC pulse against 9.12 mV/fC and 1423 ns for a negative one, and the positive polarity held only 8.86 mV/fC at the top gain code.
- Cause: the VREF1 replica loop in the CSA core oscillates at 11 MHz at ss, 3.0 V and 27 C. The first run of the gain bench, repeated by hand with more nodes saved, shows the pulse kicking it 0.3 us after the event. The oscillation grows to 0.3 V peak to peak on the replica's gate node, 1.4 mV on IN, 18 mV on G and 2.2 mV on VREF1. It is rectified differently for the two polarities, so the mean of G differs by about 5 mV 1 us after the event. Every shaper stage follows G linearly, and both polarities are alike until the oscillation starts. The loop's zero resistor is a PMOS in triode with its gate at vss and its source on rb, which sits at 1.85 V at ss against 2.20 V at tt. The resistance therefore grows at ss, and above the crossover the 1 pF Miller capacitor is cut off from the second stage. tt does not oscillate after the same kick.
- Tried: in a copy of the extracted core, with that device at 1 um instead of 2.5 um, both polarities peak at 103.1 mV and 1374 ns, and IN stays within 1 uV from 2 to 3 us. That was a diagnosis run, not a design change.
- Fix: belongs to the CSA core, which is not changed here. The gain row stays in signoff/pending.

## Supply step at ss_hot
- Seen: the supply bench at ss_hot gave -11.3 mV at OUT 4.9 us after the 10 mV VDD step, and a tail of several mV that the baseline holder takes back slowly. At tt it is -5.4 mV and at ff_hot -7.0 mV.
- Cause: at ss_hot, the VREF1 replica loop oscillating (next note), which the step only happens to meet. At ss_cold the same oscillation is there, but the figure stays inside the bound. At the other corners two paths add. VBL is vdd/2 from the bias block's divider behind a 1.6 us filter, so it moves by 5 mV, and OUT moves the other way through S3's gain string (-4.39 mV at ff_hot with the step on the bias block alone). The shaper's own supply puts +5.34 mV on OUT 0.11 us after the edge. Every other block gives under 0.08 mV.
- Fix: none yet. A long PMOS in triode and 20 pF between the divider and the VBL buffer, tried by hand at ff_hot, took OUT from -7.58 to -5.29 mV, but it was not taken into the bias block, because it also needs a bypass while RST_N is low to keep power-up within 2 ms. supply_step stays in signoff/pending.

## VREF1 replica loop oscillates at ss
- Seen: with no supply step at all, the supply deck at ss_hot on the extracted core grows an oscillation near 10 MHz in the replica amplifier from its operating point. Within 4 us the replica's source swings 334 mV peak to peak against IN, and pz, G and OUT carry it at a few mV. ss_cold does the same (333 mV), and so does the schematic core at ss_hot (338 mV). tt, ff_hot and ff_cold stay still in the same run. With a 1 us time step, as in the power-up bench, gear damps it out of sight.
- Seen also: in a 10 fC step added to csa_stb, with 3 pF at ss_cold, the replica's gate swung 0.53 V at 12.7 MHz for as long as the run lasted, and even a 0.1 fC step started it, so the loop was unstable at its operating point. The CSA loop and S1's loop, both measured by injection, kept more than 110 deg.
- Cause: the zero resistor of the Miller compensation (117 kOhm in triode at tt, more at ss) sat far above 1/gm1 (about 13 kOhm). Past its zero the loop gain levelled off at gm1 Rz, about 7, and crossed over at 16 MHz among the parasitic poles (Tian injection at the replica follower's gate, ss_cold). For a two-stage loop like this one, Rz must lie between 1/gm2 and 1/gm1, and with 5 uA in each stage that range was 7 to 13 kOhm, narrower than the triode resistor's spread over the corners. Halving or quartering Rz alone moved the oscillation to ff.
- Fix: the second stage runs at 20 uA (gm2 about eight times gm1), the first at 2.5 uA, Cc is 3 pF and Rz about 9 kOhm at tt. By injection the loop crosses at 1.2 to 2 MHz with 67 to 85 deg over the five corners, and the replica's gate is still within 1 uV 3 us after the step at every corner. csa_stb keeps that swing as the row replica_swing.

## OUT moving before the event at ss_hot in the enc bench
- Seen: with the calibrated ss codes the enc bench's post refused the run, because OUT moved by 1.01 mV in the 20 us before the 1 fC event. With the nominal gain code the same bench gave 255.6 e.
- Cause: the DC point is an unstable equilibrium. The VREF1 replica loop of the CSA core, the same loop as in "Polarity asymmetry at ss", starts to oscillate by itself about 5 us into the transient at ss_hot (0.3 V peak to peak on its gate node), and the rectified shift of VREF1 steps OUT by -1.6 mV and then drifts by +0.2 mV/us. Neither the nodesets nor the start are at fault.
- Tried: the enc deck of `sim enc --corner ss_hot` rerun by hand with the replica's zero resistor at 1 um in a copy of the extracted core. OUT then stays within 1 uV before the event, and the post gives 254.5 e. The largest contributions are the leakage compensation's output device (75.2 e), the first shaper stage's R2 (74.5 e), the detector leakage's shot noise (74.4 e), the T network's second resistor (65.4 e) and the bias block's pb sink (62.7 e).
- Fix: belongs to the CSA core. The enc row stays in signoff/pending without an ss_hot figure from the bench.

## Power-up run stops on the extracted core
- Seen: in .ci/run the powerup bench stopped during the supply ramp at tt, ss_cold and ff_cold with "timestep too small" at node vdd (8.5 us into the run at tt), while ss_hot and ff_hot settled within 1.12 ms. On the schematic all five corners had settled within 0.88 ms.
- Cause: partly the bench. It included the channel's nodeset table, and under uic ngspice takes nodesets as the initial voltage of every capacitor, so the ramp started from the operating point with the supplies at zero. Without the table tt settles (OUT in 1.020 ms), but the other four corners stop at 4 to 12 us, each at one of two places: the PH2 level shifters' latches flipping in the ramp (ss_cold, ff_cold) and PDP's amplifier coming up just after it (ss_hot, ff_hot). The device that stalls Newton there is not found.
- Tried: a 100 us ramp with the table. tt and ss_cold then settled (OUT in 1.07 and 0.95 ms), but ff_cold, ss_hot and ff_hot stopped 47 to 60 us into the ramp. Without the table, 100 nF of board decoupling on VDD and VDDIN let ss_hot finish but not ss_cold (also with 1 uF), ideal resistors for the four rhigh devices tied to VDD let ss_cold finish but not ss_hot, and itl4 = 40 changed nothing. Only the removal of the table was kept.
- Fix: none yet for the four corners; the three power-up rows stay in signoff/pending.

## Test charge read low
- Seen: with the sequencer's clock made cheaper to simulate, the pdh bench at tt read 10.84 fC for the 10 fC pulse where it had read 10.92 fC, with the same held amplitude. A run with the edge cut into 0.1 ns steps read 10.96 fC.
- Cause: the posts summed i(vsense) by the trapezoid rule. The current jumps to about 2 uA within 10 ps at the edge's start, and the first step after that breakpoint was 80 to 160 ps long, so the sum lost 0.4 to 1.1 % of the charge, depending on how the rest of the circuit set the steps. The enc bench's coarser transient lost about 3 %, so its ENC was read 3 % low (237.9 e at tt in .ci/run, 245.9 e with the same noise after the fix).
- Fix: the rig integrates i(vsense) onto a 1 F capacitor in the simulator's own rule, and every post reads the charge from v(qtp). It agrees with the finely stepped run within 0.2 %.

## Clock dominated the channel runs
- Seen: a pdh run at tt took 231 s for 24,600 timepoints over 9.5 us, and the whole .ci/run 50 to 55 min.
- Cause: the 40 MHz clock drove its bridge through 50 ohm and 50 fF. Each 1 ns edge set two breakpoints, after which ngspice cut the step to a tenth, and the pin load's truncation error kept the steps short, so the clock alone gave about 65 timepoints a cycle.
- Fix: the clock source drives the bridge directly (30 timepoints a cycle), and the pdh run takes 92 s with the same held amplitude and flag delay. A clock inside the co-simulation (Icarus delays) or an XSPICE digital clock took 40 s, but ngspice rejects steps after the sequencer has run ahead, and the co-simulation then reports a time reversal as an error, so neither was kept.

## No operating point in pd_tran at tt
- Seen: pd_tran at tt ended with "Transient op failed, timestep too small" after gmin and source stepping had failed, and printed no figures. The detectors before the split diode did the same, while ss_hot converged.
- Cause: gmin stepping from the reset state does not finish in this testbench, as pd_stb showed before it had its shunt.
- Fix: the deck sets rshunt to 1 TOhm, as pd_stb does. Gmin stepping then finishes at tt, and the figures at ss_hot move by 2 uV at most.

## Test charge read high through the tp pin's wiring
- Seen: the enc bench at tt read 1.0975 fC for the 5 mV step meant to deliver 1 fC, and the gain and pdh benches 7 to 9 % more than the named charge at every corner. At ss and ff the step itself was off by the cmim corner, so the 80 fC point was 88 fC at ss and 72 fC at ff.
- Cause: the rig integrated the tp pin's current. In the extracted core tp also drives about 15 fF of wiring to g, out, pz and the supplies, whose charge never reaches IN, and the decks set the step from the nominal 200 fF.
- Fix: the rig computes Ctest from the kit's cmim formula at the corner (area and perimeter of the two 100 fF units, plus the 2.3 fF of tp to in wiring in the extraction), the decks set the step from it, and v(qtp) is Ctest (v(tp) - v(in)), the charge through Ctest alone. The enc bench at tt now reads 0.9992 fC, and ENC fell from 246.6 to 230.0 e with the same noise. The gain at the 27 C codes reads 10.8 mV/fC at tt, so the calibration has to be made again.

## Sink degeneration in rhigh
- Seen: the first degenerated fold-node sink, on rhigh, sat 0.1 V in triode at ss_cold.
- Cause: one rhigh resistor went from 7.7 kOhm (bcs, 85 C) to 16.1 kOhm (wcs, -20 C), and the drop across it moved with it.
- Fix: rppd, which moves by about 10 %, and a replica of the sink at 1/56 over the same resistor type biases its gate.

## A removed node breaks the nodeset tables
- Seen: with the nb filter node of the CSA core gone, every channel bench stopped with a ".nodeset syntax error".
- Cause: the tables name each node inside a {} expression, and ngspice rejects the expression for a node that no longer exists.
- Fix: the tables are regenerated in the same commit as the circuit (`make nodesets`).

## Series triode filter resistors
- Seen: four 200 um triode devices in series filtered the nb line no better above 30 kHz than one.
- Cause: each device has about 0.4 pF of gate capacitance to vdd, which grounds the nodes between them, so only the device next to the capacitor counts.
- Fix: one device; more attenuation needs more capacitance.

## Large collected pulses held short
- Seen: the gain bench held 80 fC of pol 1 6.8 % (tt), 7.6 % (ss_cold) and 12.0 % (ff_cold) below eight times 10 fC, and at ss_cold OUT undershot by -13 mV 2.6 us after the peak, which raised a false FLAGN in reset_kick.
- Cause: traced on the reset_kick deck at ss_cold. For a rising CSA output Mf's physical source is out, so its current grows exponentially with the step (Vsg from 0.60 to 0.84 V at 0.24 V), and the CSA output decays with about 2 us instead of 100 us. The Mpz copies should carry 20 times that current, but their gate vgz, a replica node biased at about 1 nA, is lifted by 60 mV when G steps up 0.24 V (47.5 fF of wiring from g and the 20 gates' overlap, a coupling of about 0.25), while vgf moves 9 mV. Mpz then carries about a tenth of what it should, and S1 sees the CSA's fast decay. Removing one of the 20 copies moved the waveforms by under 0.5 %, so the copies' ratio is not the cause.
- Fix: the Mpz gate network is Mf's scaled by 20 in every part (replica diode, its sink, and a 1.8 pF cmim that brings vgz's capacitance to 20 times vgf's), so both gates move by the same fraction of their drain step and recover alike. vgz now moves 4.2 mV for the step. reset_kick at ss_cold, pol 1, then raised no flag (-0.85 mV), and pol 1's compression came to -2.3 % at tt, -2.2 % at ss_cold and -4.3 % at ff_cold. In hand runs at ss_cold S1's output at 80 fC is 1.2 % above eight times 10 fC and OUT 2.2 % below, so what is left lies after S1 and stays in signoff/pending.

## VREF1 filter lost at the operating point
- Seen: with `fast` low at the operating point (shaper_stb), the first VREF1 filter never converged: gmin and source stepping pulled ref1f, behind 3 GOhm, to ground, OUT rested about 1.5 V below VBL and every figure of the bench was wrong.
- Cause: nothing but the 3 GOhm channel and leakage held ref1f while the solver stepped.
- Fix: two diode-connected clamps between VREF1 and ref1f, a PMOS with its n-well on VREF1 and an NMOS on the substrate. They conduct only beyond a threshold, so they add nothing to the node's level or noise.

## VBL divider filter latched at the operating point
- Seen: with the divider filter's channel below about 1 nS, or with its gate replica's source on vbl, Newton failed at ss_hot, ff_hot and ff_cold, and the transient fallback left vref near 0 V and vbl latched between 0.6 and 3.0 V.
- Fix: the replica's source is on vdiv and an equal copy takes its current back out of vdiv. The channel is about 1.5 nS and the capacitor 60 pF, a corner near 4 Hz. Newton then converges at every corner with and without nodesets.

## VBL buffer margin
- Seen: the old VBL buffer had 25 deg of phase margin at tt and 85 C (loop break in a testbench of the block alone), and vbl's impedance peaked at 11 kOhm near 3 MHz.
- Fix: a weak-inversion pair with degenerated loads, a 20 pF Miller capacitor with a zero resistor. The loop has 71 to 111 deg over tt, ss and ff.

## Operating point of the merged channel at ss
- Seen: after the CSA's, the shaper's and the bias block's changes were merged, benches/operating_point.py stopped at ss: Newton from the typical point moved to 3.0 V failed, and the supply sweep from 3.3 V stalled at 3.14 V (with 20 mV and with 5 mV steps).
- Cause: the starting table came from runs in which the other blocks were still the old ones, so the typical point was a poor guess for the new nodes.
- Fix: the search first tries Newton at each process from that process's own point in the last table, and the tables of the three rigs were seeded from the helpers' tables node by node. All three then converged.

## Mpz replica in one ring
- Seen: the Mpz gate replica drawn as 40 um fingers, or stacked with its copy in one guard ring, failed the kit's latch-up rule LU.a.
- Fix: 20 um fingers and a ring for each of the two replica devices.

## shaper_stb without an operating point at ss and ff_cold
- Seen: in .ci/run of d912579 shaper_stb found no operating point at ss_hot, ss_cold and ff_cold (gmin and source stepping failed, and every measure found nothing), while tt and ff_hot gave their figures.
- Cause: not traced. The bench has no nodeset table, and the VREF1 filter's node behind about 3 GOhm is the new part since the bench last passed at those corners.
- Tried: a .nodeset of the filtered node at VREF1 in both shaper instances; ss_hot and ff_cold still failed, so it was not kept. The rows stay in signoff/pending.

## Small lobe lost after a strobe
- Seen: with 80 fC held, strobed, and a 2 fC lobe of the same polarity 4 us after the strobe (reset_kick), the small lobe raised no flag at tt for pol 1, and at ss_hot for pol -1. The strobe's reset, four clocks, left PDP's Ch 61 mV above OUT at tt, and the one-way device cannot pull it down, so a smaller lobe is never tracked and pkf never rises. In the detectors alone (ideal 800 mV lobe, then 100 ns of rst) PDP's Ch stayed 56 to 91 mV above in at every corner and PDN's 36 mV below at ss_hot.
- Cause: outside reset the clamp's gate sat at vdd, and in rst it fell on the replica's 1 uA for about 30 ns before the clamp conducted. The clamp then discharged Ch as a source follower whose current fell as the step shrank, and the last 100 mV approached the 125 nA reset equilibrium with a time constant of several hundred ns.
- Tried: the replica running in every phase, with the clamp's drain switched. Ch was back in time, but the clamp's channel sat on Ch and took charge from it as OUT fell after the peak, so 80 fC was held 34 mV short at tt (pdh). A clamp 32 um wide with the one-way device's reset current doubled again brought the reset level to 8 mV from in at ss_cold, so the current was not raised further.
- Fix: the replica runs in every phase, so the clamp's gate waits one Vsg below in, and a switch joins Ch to the clamp's source only in rst, so its channel charge stays off Ch. The clamp is 32 um wide and the one-way device carries about 3 uA (PDP) and 7 uA (PDN) into it in rst. After the strobe's reset PDP's Ch is 55 to 129 mV below OUT and PDN's 53 to 133 mV above, and the 2 fC lobe is held within 0.70 of the allowance and flagged 99 to 182 ns after its peak at every corner (reset_kick). The rows rearm_hold_error and rearm_flag_delay hold the case.
