# Odepix datasheet

Odepix reads one anode of a pixelated CZT detector. A collected event (electrons into IN) gives
a positive CR-RC^3 pulse at the shaper output, peaking 1 us after the charge arrives, and is
held by PDP; the negative lobe of a non-collecting transient is held by PDN. The channel is
built from sg13_hv MOS, rhigh, rppd and cap_cmim of IHP SG13G2. The CSA core is drawn, and the
channel benches now simulate its extracted netlist (capacitance only) with the other blocks'
schematics. Figures marked schematic were taken before the core's layout key was set, and
each figure names its run. The README's results table gives each row with the run behind it.

![Chain bench at tt](plots/chain_tt.png)

The plot is from `signoff sim signoff/odepix.toml chain --corner tt` (schematic), drawn by
doc/plot_chain.py.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddin | supply | vdd's level, filtered | source of the CSA input device only, about 250 uA |
| vddd | supply | 1.08 to 1.32 V | sequencer and logic outputs |
| in | input | vddin - 0.66 V at tt | detector anode, 0.5 to 3 pF, 0 to 6 nA of leakage drawn out |
| tp | input | any DC | test pulse through 200 fF |
| iref | input | about 0.92 V | 10 uA bias current into the pin |
| vbl | output | vdd/2 + 1.1 to 1.7 mV | baseline reference; OUT rests about 1 mV above it (see Operation) |
| vthp, vthn | input | OUT's rest + and - the threshold | discriminator thresholds, high impedance; 15 mV for 2 fC events (see Operation) |
| trimp<4:0>, trimn<4:0> | input | 0 or vdd | threshold trim, (code - 16) x 2 mV x vdd / 3.3 V |
| gtrim<2:0> | input | 0 or vdd | gain trim, code 4 nominal, G3 = 62 / (35 - code) |
| ptrim<3:0> | input | 0 or vdd | peaking-time trim, code 5 nominal, shaper time constants x (10 + code) / 15 |
| holdp, holdn | output | OUT's range | held peaks, valid while the flag is high; at least 2 pF to ground, which the hold buffer needs |
| rst_n | input | 0 or vddd | low holds both detectors in reset, whatever rstp and rstn do, and puts the baseline holder in fast settle |
| ph2p, rstp, ph2n, rstn | input | 0 or vddd | from the sequencer, shifted to vdd inside |
| discp, discn, pkfp, pkfn | output | 0 or vddd | to the sequencer |

The sequencer (rtl/odepix_seq.sv) runs from a 40 MHz CLK with RST_N and STROBE, and drives
FLAGP and FLAGN.

## Operation

- RST_N must be held low for at least 2 ms after power-up (see Power-up below).
- OUT rests a few millivolts above vdd/2. In the chain runs of commit 081c7a5 (every corner,
  without mismatch) it rests 0.76 to 1.30 mV above VBL before the first event (the printed
  baseline_minus_vbl_mv) and VBL 1.1 to 1.7 mV above vdd/2 (read from the same runs'
  waveforms), so OUT is 2.0 to 2.4 mV above vdd/2 then and 2.6 to 3.0 mV above it 16 us
  later, at the end of those runs. Device mismatch adds the offsets of the VBL buffer and of
  the baseline holder and moves OUT's rest further from vdd/2. The discriminator trim is
  searched on the discriminator alone and does not cover that, so a 2 fC lobe can miss a
  threshold set from vdd/2. Set the thresholds from OUT's own rest level, or search the trim
  with the channel connected.
- The rows are met with VTHP and VTHN at vdd/2 + and - 15 mV, which is 12.6 to 13.0 mV above
  and 17.0 to 17.4 mV below OUT's rest in those runs. A 2 fC lobe peaks near 20 mV (19.5 to
  20.5 mV in `sim pdh` at the five corners), so a threshold much larger than 15 mV from OUT's
  rest loses the 2 fC events.
- A detector is armed only after its discriminator has been low for four clocks, so a pulse
  still above threshold at the end of a reset is not held.
- HOLDP and HOLDN need at least 2 pF to ground. The hold buffer's phase margin (pd_stb, 68.6
  deg or more in the hold phase) is shown with 2 pF only. A lighter load lowers it and can
  make the buffer ring or oscillate (no run here has less than 2 pF).
- A lobe is held when its discriminator has fired and the detector's peak flag rises. The held
  value is read from HOLDP or HOLDN while the flag is high.
- STROBE is synchronised inside the sequencer, and its rising edge releases both polarities on
  the same clock. Its high and low times must each be at least two clock periods. Holding it
  high does not clear an event that is held later.
- A strobe resets the held detector for four clock periods. The reset starts two or three
  clocks after STROBE rises, by its phase against CLK, so it ends 125 to 175 ns after STROBE
  (156 ns in the benches, at every corner), and the detector is armed once its discriminator
  has also been low for four clocks. The reset brings Ch back from any held level up to 80 fC to its
  reset level beyond OUT, on the side away from the detector's lobe (55 to 129 mV below OUT
  for PDP, 53 to 133 mV above it for PDN), and the track loop then brings Ch to OUT, within
  1 mV, 75 to 475 ns after the reset ends. A 2 fC lobe 4 us after the strobe is held and
  flagged as a first event is (rows rearm_hold_error and rearm_flag_delay). These figures are
  from `sim reset_kick` at the five corners (extracted CSA core), tabled under Peak detectors.
- A detector that qualifies but finds no peak within 5 us is reset in the same way and
  re-armed.

## Power-up

The settling figures of this section are from the circuit before the noise work of commit d912579.
On the present circuit every corner's power-up run stops in the supply ramp (signoff/pending).

RST_N must be held low from power-up until at least 2 ms after VDD, VDDIN and VDDD have reached
their levels. While it is low, both detectors are held in reset and the baseline holder runs in
a fast-settle mode, in which it drives its integrator with up to 100 nA and its loop crosses
over near 20 kHz instead of 45 Hz. When RST_N rises, the holder returns to its normal loop and
OUT steps by at most 0.12 mV.

The channel is not settled 2 ms after power-up. The leakage compensation's integrator is
10 pF, charged by the transconductor's tail of about 0.13 nA, so it slews at about 13 V/s and
needs some 40 ms for each half volt it has to move after the supply ramp. We therefore expect
the leakage loop to need tens of milliseconds after power-up (an estimate from the netlist's
values, not a simulation), and until it has settled Mf, not the compensation, carries the
detector's leakage. VREF1's filter, about 1 Hz once RST_N is high, is not shown settled either.

| Corner | OUT within 2 mV of VBL | IN within 2 mV | VREF1 within 2 mV | OUT step at RST_N release |
|---|---|---|---|---|
| tt | 0.34 ms | 0.09 ms | 0.59 ms | -0.01 mV |
| ss_hot | 0.88 ms | 0.32 ms | 1.13 ms | +0.12 mV |
| ss_cold | 0.74 ms | 0.23 ms | 0.90 ms | -0.04 mV |
| ff_hot | 0.53 ms | 0.15 ms | 0.78 ms | +0.06 mV |
| ff_cold | 0.37 ms | 0.09 ms | 0.53 ms | -0.08 mV |

The times run from the start of a 10 us ramp of all supplies from zero, with RST_N released at
2 ms (`sim powerup --corner CORNER`, schematic, without mismatch). Rows powerup_time,
powerup_in and powerup_vref1 hold them to 2 ms. The bench models each supply as an ideal
source behind 1 ohm, with no decoupling at the pin, and it starts from every node at zero, so
it takes no nodeset table. On the extracted CSA core at tt, OUT settles in 1.020 ms, IN in
0.215 ms and VREF1 in 0.795 ms, and OUT steps by -0.01 mV at the release (`sim powerup --corner
tt`). At the other four corners the run still stops 4 to 12 us into the power-up with a time
step too small, so these rows are open in signoff/pending. A step at the release that took OUT
out of its 2 mV band would count against powerup_time. If RST_N is not held low after
power-up, the holder slews at about 4 V/s and OUT takes in the order of 100 ms to settle (an
estimate from the slew rate, not simulated).

## Calibration

The gain and the peaking time are trimmed together, once, at 27 C. The calibrate bench does what
a test would do, one polarity at a time (`sim calibrate --at temp=27`):

- A 10 fC pulse at GTRIM code 4 and PTRIM code 5 gives the shaper's gain and the time from the
  charge's arrival to the peak of OUT.
- The gain code is the one whose gain 62 / (35 - code) lands nearest 10 mV/fC. The PTRIM code
  leaves the gain nearly alone, so the same pulse serves whatever peaking-time code is chosen.
- The peaking-time code is the one whose predicted peak lies nearest 1.0 us. The code switches
  R2, the T capacitor, C4 and C3 together, which scales every shaper time constant by
  (10 + code) / 15. The CSA's rise and the amplifiers' own poles add about 160 ns that the code
  does not scale, so the predicted peak at a code is 160 ns plus the rest of the measured peak
  scaled by (10 + code) / (10 + measured code). The script (odepix_meas/peaking.py) takes the
  ratio from the R2 string's own resistances, which follow (10 + code) within 0.1 %. A part that no code brings within 10 % of 1.0 us
  fails.
- A held pulse through the whole channel at both codes confirms them.

`make codes` runs it at tt, ss and ff and writes benches/channel_codes.inc, which every other
bench reads and which picks a process by the corner's vdd. The gain bench then holds 10 fC and
80 fC with these codes at each corner's own temperature, as the trimmed part works, and prints
the shaper gain's drift from 27 C. The codes below are from `make codes` at commit d912579
(extracted CSA core, other blocks' schematics). The charge is the charge through Ctest alone,
from Ctest at the corner's capacitance.

| Process | First pulse, pol 1 | PTRIM | GTRIM | Held, pol 1 | Held, pol -1 |
|---|---|---|---|---|---|
| tt | 10.26 mV/fC, 995.6 ns | 5 | 3 | 9.95 mV/fC, 992.9 ns | 9.94 mV/fC, 991.8 ns |
| ss | 9.32 mV/fC, 1190.6 ns | 2 | 6 | 9.83 mV/fC, 999.5 ns | 9.81 mV/fC, 998.8 ns |
| ff | 11.41 mV/fC, 819.3 ns | 9 | 0 | 10.20 mV/fC, 987.8 ns | 10.19 mV/fC, 986.4 ns |

At ff the gain code is the lowest of the range, so the trim has no margin left there at the
fast end of the passive corners.

The time-constant resistors of the shaper (R2, the T network, R4 and R3) are rppd, whose
+170 ppm/K moves the peak by about 5 % from -20 to 85 C, so the 27 C code holds the peak within
10 % of 1.0 us. With rhigh (-2300 ppm/K) the peak moved by 17 % and a code step is about 6 %.
The table gives the peak of OUT from the charge's arrival at 10 fC, pol 1 and GTRIM 4, with each
process's 27 C peaking-time code. Each figure is the first pulse of the gain bench with PTRIM
set to that code, run by hand at each temperature from the deck that `sim gain` writes.

| Process, code | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt, PTRIM 5 | 1007.5 ns | 1026.3 ns | 1055.5 ns |
| ff, PTRIM 8 | 968.4 ns | 986.3 ns | 1013.0 ns |
| ss, PTRIM 2 | 964.4 ns | 1007.5 ns | 1050.0 ns |
| tt, PTRIM 5, rhigh resistors | 1114.7 ns | 1029.1 ns | 940.0 ns |

The figures of this table and of the list below are from the circuit before the noise work of commit d912579 (the earlier shaper, CSA core and bias block) and were not run again on the present one. The rhigh row is the first pulse of the gain bench at tt before the change to rppd. At
ss the replica loop's oscillation shifts the figures. With its zero resistor shortened in a
copy of the core (diagnosis only) ss gives 999.8, 1020.9 and 1053.4 ns.

The other searches:

- Thresholds: search each discriminator's trim code at 27 C. The step is a ratio of matched
  rhigh times vdd/2, so the code holds from -20 to 85 C: the worst residual over 20 mismatch
  seeds and the three temperatures is -1.13 mV (`sim trim --corner tt`).
- Peaking time of the shaper alone: shaper_stb searches the code at each corner. After the
  search the peak lies between 983 and 1038 ns at every corner (`sim shaper_stb`, rhigh
  resistors). With rppd it gives 1005.2 ns at tt (code 5), 982.0 ns at ss_cold (code 2) and
  987.5 ns at ff_hot (code 8), the codes of the 27 C calibration. The amplifiers' margins there
  are 71.0 deg or more and the baseline holder's 89.8 deg (`sim shaper_stb --corner CORNER`).

## Noise

ENC is the rms of OUT's .noise spectrum from 10 Hz to 1 GHz over the peak of a 1 fC transient
of the same netlist, with both detectors' input switches closed as when an event arrives, at
1.5 pF and 1 nA. The leakage's shot noise and the leakage compensation's output device (1 nA
each) set a floor of about 108 e at 1 us. The codes are those of the 27 C calibration, and the
figures come from the extracted CSA core with the other blocks' schematics.

| Corner, 85 C | ENC | Below 30 kHz | 30 kHz to 1 MHz | Above 1 MHz | Run |
|---|---|---|---|---|---|
| tt | 173.6 e | 58.3 e | 157.6 e | 43.9 e | .ci/run on a clean clone of d912579 |
| ss_hot | 181.7 e | 60.8 e | 165.0 e | 45.8 e | the same |
| ff_hot | 166.8 e | 56.5 e | 151.3 e | 41.9 e | the same |

The specification's limit is 250 e at 85 C at every process corner, and the stretch goal 180 e,
which ss_hot misses by 1.7 e.

ENC at tt is 159.1 e at -20 C, 165.4 e at 27 C and 173.6 e at 85 C
(`sim enc --corner tt --at temp=-20,27,85`, commit d912579).

![ENC against temperature at tt](plots/enc_temperature_tt.png)

The budget by block and band follows, in e rms as low / mid / high and in all, beside the
budget of the architecture. The table is written by doc/noise_budget.py from the enc runs named
below it.

| Block | Budget | tt 85 C | ss_hot 85 C | ff_hot 85 C |
|---|---|---|---|---|
| CSA core, with the leakage compensation and Mf | 104 | 29 / 98 / 10, **103.1** | 29 / 100 / 10, **104.1** | 30 / 98 / 10, **102.8** |
| Detector leakage, 1 nA shot noise | 80 | 26 / 71 / 3, **75.8** | 26 / 71 / 3, **75.6** | 26 / 72 / 3, **76.4** |
| Shaper | 60 | 36 / 100 / 42, **114.0** | 40 / 110 / 44, **125.0** | 32 / 90 / 39, **103.5** |
| Baseline holder | 20 with the bias block | 24 / 0 / 0, **24.3** | 25 / 0 / 0, **24.9** | 24 / 0 / 0, **23.6** |
| Bias block and VBL | see the baseline holder | 5 / 6 / 7, **10.8** | 5 / 8 / 8, **11.9** | 5 / 5 / 7, **10.2** |
| Peak detectors |  | 0 / 5 / 6, **7.8** | 0 / 6 / 5, **7.9** | 0 / 4 / 6, **7.0** |
| Discriminators |  | 0 / 0 / 1, **0.9** | 0 / 0 / 1, **0.8** | 0 / 0 / 1, **1.0** |
| Level shifters |  | 0 / 0 / 0, **0.0** | 0 / 0 / 0, **0.0** | 0 / 0 / 0, **0.0** |
| Testbench sources |  | 0 / 2 / 0, **2.3** | 0 / 2 / 0, **2.4** | 0 / 2 / 0, **2.2** |
| Channel | 146 | 58 / 158 / 44, **173.6** | 61 / 165 / 46, **181.7** | 56 / 151 / 42, **166.8** |

Runs: the enc bench of .ci/run on a clean clone of commit d912579 (`sim enc`).

The shaper misses its own budget. R2 gives 58.6 e at tt and its trim segments 37.1 e, which is
R2's current noise referred through Cf/C1. It falls only with more charge gain ahead of it (a
larger C1 with C2), and the CSA output's upswing at ff_hot and S1's swing at 80 fC leave no
room for a smaller Cf or a larger C1/C2.

VREF1, S1's reference, is filtered to about 1 Hz at S1's input (3 GOhm of weak-inversion PMOS
and 44 pF) and VBL's divider to about 4 Hz (60 pF), each bypassed while RST_N is low, so neither
the bias generators' noise nor the filters' own kT/C noise reaches OUT inside the band. Their
settling after RST_N rises is not part of the power-up figures below, which are still open.

![Output noise at tt and 85 C](plots/enc_tt85.png)

The plot is drawn by doc/plot_enc.py from the 85 C run above. Below the baseline holder's
crossover (about 45 Hz) OUT follows the slow references, which lie outside the 10 Hz to 1 GHz
band only in part. ngspice has no periodic noise analysis, so this is the noise of the channel
with its switches held in the state in which an event arrives.

The figure assumes a quiet VDDIN. VDDIN drives the input device's source, so its noise adds
one for one to the input device's own series noise (about 1.5 nV/rtHz at 3 mS). This is an
estimate from the circuit, not a simulation. A 10 mV step on VDD with 100 ns edges through
1 ohm moves OUT by 3.74 mV at tt and by 3.38 to 4.26 mV over the five corners (`sim supply`, .ci/run of d912579), against half of a 15 mV threshold. VBL no longer follows vdd/2 inside the band, because its divider is filtered to about 4 Hz.

## Peak detectors

PDP holds the positive lobes of OUT and PDN the negative ones. Each charges a 2 pF hold
capacitor (Ch) through a one-way device that mirrors a diode, which the track amplifier
drives, so Ch can only move toward the peak. The amplifier is a 20 uA folded cascode. It
closes the track loop around Ch and, in the hold phase, buffers Ch onto HOLDP or HOLDN. The
peak flag rises when the one-way current has fallen to about 6 nA after the top.

The track loop has one integrator, Ch. Its second pole is the diode node, whose conductance
follows the one-way current, so at 2 nA (the end of tracking, with leakage alone) that pole
comes near the crossover and sets the phase margin. On a lobe the loop carries tens of nA to a
few uA and trails the input like a first-order loop, and the crossover at those currents
decides how far short of the top the held value stays. Most of the diode's fingers (5 of 7 in
PDP, 8 of 11 in PDN) therefore run from a source of about 150 nA in weak inversion (135 and
166 nA at tt, from an operating point of the source alone). At 2 nA they are
part of the diode, and above some tens of nA they drop out, which raises the mirror ratio and
the crossover.

| Current into Ch | PDP crossover | PDP margin | PDN crossover | PDN margin |
|---|---|---|---|---|
| 2 nA | 1.67 MHz | 64.4 deg | 1.18 MHz | 67.1 deg |
| 6 nA | 2.42 MHz | 71.1 deg | 1.59 MHz | 75.8 deg |
| 20 nA | 3.54 MHz | 74.5 deg | 2.37 MHz | 79.1 deg |
| 50 nA | 4.91 MHz | 73.8 deg | 3.52 MHz | 78.2 deg |
| 500 nA | 8.11 MHz | 75.3 deg | 7.47 MHz | 75.9 deg |
| 3 uA | 10.24 MHz | 75.7 deg | 12.38 MHz | 70.2 deg |

The table is the track phase at tt (`sim pd_stb --corner tt`, detectors alone, schematic).
Before the split diode the loop crossed at 2.70 MHz (PDP) and 2.11 MHz (PDN) at 50 nA. The
worst margin of each detector and phase over the currents of pd_stb is below, with the row
pd_pm at 55 deg.

| Corner | PDP track | PDN track | PDP hold | PDN hold |
|---|---|---|---|---|
| tt | 64.4 deg | 67.1 deg | 74.2 deg | 80.9 deg |
| ss_hot | 73.1 deg | 73.1 deg | 72.1 deg | 80.8 deg |
| ss_cold | 62.1 deg | 62.9 deg | 68.6 deg | 80.2 deg |
| ff_hot | 74.0 deg | 75.5 deg | 77.6 deg | 81.4 deg |
| ff_cold | 63.9 deg | 59.0 deg | 75.8 deg | 80.9 deg |

The figures come from `sim pd_stb --corner CORNER` (schematic). At the crossings of
doc/corners.md the lowest is 58.1 deg (PDP in track at ss_cold_bcs).

The held error is the held value minus the peak, with a lobe held short counted against the
allowance max(1 mV, 1 % of the peak). pd_tran drives both detectors with ideal CR-RC^3 pulses
peaking 1 us after their start, and holds 100 ns after each flag.

| Run | Lobe | PDP | PDN |
|---|---|---|---|
| pd_tran, tt | 20 mV | +0.16 mV | -0.31 mV |
| | 100 mV | -0.01 mV | +0.07 mV |
| | 800 mV | -0.67 mV | +1.97 mV |
| pd_tran, ss_hot | 20 mV | +0.11 mV | -0.12 mV |
| | 100 mV | -0.15 mV | +0.48 mV |
| | 800 mV | -1.10 mV | +3.14 mV |

A positive PDN figure is a negative lobe held short. At ss_hot the detectors before the split
diode gave -0.59 mV (PDP) and +1.38 mV (PDN) on the 100 mV lobe and -4.50 and +7.45 mV on the
800 mV lobe (`sim pd_tran --corner ss_hot`). Through the whole channel, on the extracted CSA core, one event after RST_N (`sim pdh --corner
CORNER`, at every corner with the present reset clamp):

| Corner | Charge | pol 1: peak, held error, allowance, flag delay | pol -1: peak, held error, allowance, flag delay |
|---|---|---|---|
| tt | 2 fC | 19.95 mV, +0.17 mV, 0.17, 140.2 ns | -19.76 mV, -0.24 mV, 0.24, 158.3 ns |
|  | 10 fC | 99.55 mV, -0.02 mV, 0.02, 161.2 ns | -99.58 mV, +0.18 mV, 0.18, 187.0 ns |
|  | 80 fC | 777.26 mV, -0.50 mV, 0.06, 168.7 ns | -801.70 mV, +2.26 mV, 0.28, 163.5 ns |
| ss_hot | 2 fC | 19.80 mV, +0.10 mV, 0.10, 98.7 ns | -19.64 mV, -0.04 mV, 0.04, 166.5 ns |
|  | 10 fC | 98.82 mV, -0.17 mV, 0.17, 144.6 ns | -98.92 mV, +0.61 mV, 0.61, 194.5 ns |
|  | 80 fC | 773.72 mV, -0.99 mV, 0.13, 159.6 ns | -799.46 mV, +3.63 mV, 0.45, 170.0 ns |
| ss_cold | 2 fC | 19.63 mV, +0.08 mV, 0.08, 105.8 ns | -19.48 mV, -0.11 mV, 0.11, 149.4 ns |
|  | 10 fC | 98.10 mV, -0.10 mV, 0.10, 152.6 ns | -98.11 mV, +0.31 mV, 0.31, 177.7 ns |
|  | 80 fC | 769.94 mV, -0.71 mV, 0.09, 148.5 ns | -788.92 mV, +2.19 mV, 0.28, 151.0 ns |
| ff_hot | 2 fC | 20.46 mV, +0.71 mV, 0.71, 168.6 ns | -20.22 mV, -0.58 mV, 0.58, 182.9 ns |
|  | 10 fC | 102.08 mV, +0.36 mV, 0.35, 189.5 ns | -102.08 mV, -0.07 mV, 0.07, 191.1 ns |
|  | 80 fC | 707.59 mV, -0.18 mV, 0.03, 172.2 ns | -821.99 mV, +2.27 mV, 0.28, 195.2 ns |
| ff_cold | 2 fC | 20.36 mV, +0.28 mV, 0.28, 162.4 ns | -20.18 mV, -0.40 mV, 0.40, 181.1 ns |
|  | 10 fC | 101.74 mV, +0.15 mV, 0.15, 183.5 ns | -101.67 mV, -0.15 mV, 0.14, 185.3 ns |
|  | 80 fC | 737.52 mV, -0.82 mV, 0.11, 183.9 ns | -816.15 mV, +1.37 mV, 0.17, 185.8 ns |

The peak flag follows the true peak by 98.7 to 195.2 ns (row flag_delay, 0 to 500 ns), and the
worst held error is 0.71 of the allowance, on the 2 fC positive lobe at ff_hot, which is held
slightly above its peak. In the chain at tt (`sim chain --corner tt`, extracted CSA core) the
20 fC collected pulse, the positive lobe of the bipolar transient (107.99 mV, about 300 ns
wide) and its negative lobe are held within 0.08, 0.34 and 0.02 of the allowance, flagged 152
to 173 ns after their peaks, with no false flag.

From 0.5 us after the flag to the end of the pdh runs (5.8 us), HOLDP and HOLDN move by at
most 13.3 uV at tt and 40.7 uV at ff_hot.

The detector's reset pulls Ch through a switch into a clamp whose gate waits one Vsg below
OUT (above it in PDN), set by a replica that runs in every phase. In rst the one-way device
drives about 3 uA (PDP) or 7 uA (PDN) into the clamp, so Ch settles beyond OUT, on the side
away from its lobe, within the four clocks of the sequencer's least reset. The table gives Ch
against OUT when the strobe's reset ends, after 80 fC of the detector's own polarity
(`sim reset_kick --corner CORNER`, extracted CSA core, with Ch saved). The same runs give OUT's
disturbance at the strobe, while the other detector is armed (row reset_kick), and the 2 fC
lobe of the same polarity 4 us after the strobe (rows rearm_hold_error and rearm_flag_delay).

| Corner | PDP: Ch - OUT | PDN: Ch - OUT | OUT at the strobe, PDP / PDN | 2 fC lobe held, of the allowance, PDP / PDN | its flag delay, PDP / PDN |
|---|---|---|---|---|---|
| tt | -101.8 mV | +93.0 mV | +0.44 / +0.55 mV | 0.16 / 0.25 | 139.8 / 157.8 ns |
| ss_hot | -76.7 mV | +88.5 mV | +0.36 / -0.51 mV | 0.10 / 0.05 | 98.5 / 165.9 ns |
| ss_cold | -55.2 mV | +53.5 mV | +0.30 / -0.46 mV | 0.08 / 0.12 | 105.1 / 149.1 ns |
| ff_hot | -128.9 mV | +133.1 mV | -0.56 / +0.88 mV | 0.70 / 0.61 | 168.5 / 182.1 ns |
| ff_cold | -110.7 mV | +99.4 mV | -0.51 / +0.68 mV | 0.27 / 0.42 | 161.9 / 180.8 ns |

## Power

The analog channel draws 3.179 mW at tt, 3.3 V and 27 C, idle, from VDD, VDDIN and VDDD
(`sim chain --corner tt`, commit 081c7a5, extracted CSA core), against the specification's
3.3 mW. The chain bench gives 2.78 to 2.83 mW at ss and 3.58 to 3.65 mW at ff (same commit). The sequencer's own supply current is not included,
because d_cosim draws none; it will come from the flow's power report.

## Not run yet

- The behavioural model, INL and model agreement, the sequencer's self-checking bench, reset
  test and flow, and the planted model and logic faults. The transistors already miss the INL
  row: they hold 80 fC up to 13.71 % below eight times 10 fC (pol 1, ff_hot, row compression,
  .ci/run on a clean clone of f7e4556),
  and a 1 % quadratic compression is about 0.3 % of full scale, so the channel's INL is several
  times the specification's 0.5 % of full scale.
- Mismatch runs of the whole channel; only the discriminator trim has seeds.
- The power-up figures on the present circuit: every corner's power-up run stops in the supply
  ramp, and the settling of the VREF1 and VBL filters after RST_N rises is not shown.
- shaper_stb at ss_hot, ss_cold and ff_cold, where it finds no operating point.
- The held peak against charge from 1 to 80 fC; only 10 and 80 fC are held (compression row).
