# Odepix

Odepix is one anode readout channel for a pixelated CZT gamma-ray spectrometer, in IHP SG13G2
with 3.3 V sg13_hv MOS, rhigh and cap_cmim. A charge of either sign on a 1.5 pF pixel is
integrated by a charge-sensitive amplifier, shaped to a 1 us CR-RC^3 pulse and caught by two
two-phase peak detectors, one for each lobe. Two trimmed discriminators qualify the detectors,
and a small SystemVerilog sequencer holds each lobe and raises its flag until a readout strobe.

```
 TP --||-- Ctest                      VREF1
 IN --+--[ CSA: Cf, Mf, LC, C1||Mpz ]----+--[ S1 CR ]--[ S2 RC^2, -G2 ]--[ S3 RC, +G3 ]--+-- OUT
 1.5 pF, 1 nA                     PZ ----+                   ^ BLH <------ OUT vs VBL --+
            +---------------------------------------------------------------------------+
            +--[ PDP ] -- HOLDP       +--[ DISCP ] VTHP, TRIMP<4:0>
            +--[ PDN ] -- HOLDN       +--[ DISCN ] VTHN, TRIMN<4:0>
 IREF 10 uA --[ BIAS ]--> nb, pb, VBL
 CLK 40 MHz, RST_N, STROBE --> [ SEQ, 1.2 V ] <-- discp discn pkfp pkfn
                                  +--> ph2p rstp ph2n rstn through [ LS ] to VDD; FLAGP FLAGN
```

## Results

Figures come from the extracted CSA core with the other blocks' schematics, in `.ci/run` on a
clean clone of commit d912579 unless another run is named; `sim BENCH` is
`signoff sim signoff/odepix.toml BENCH`. The gain and peaking-time codes are those of the 27 C
calibration (`make codes`), and every charge is the charge through Ctest. Rows not met at every
corner are in signoff/pending with their reasons and attempts.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt, function | 3 lobes | 3 lobes at every corner, no false flag | `sim chain` |
| gain | 9 to 11 mV/fC | 9.79 to 10.25 mV/fC over the five corners and both polarities, with the 27 C codes; drift of the shaper's gain from 27 C -0.41 to +0.41 % | `sim gain` |
| enc | 250 e at 85 C | 173.6 e at tt, 181.7 e at ss_hot, 166.8 e at ff_hot | `sim enc` |
| enc_stretch (stretch) | 180 e | missed at ss_hot by 1.7 e | `sim enc` |
| enc_low (project) | 75 e below 30 kHz | 56.5 to 60.8 e | `sim enc` |
| hold_error | 1.0 x allowance | 0.021 to 0.714, worst the 2 fC positive point at ff_hot | `sim pdh` at the five corners, commit 081c7a5 |
| flag_delay | 0 to 500 ns | 98.7 to 195.2 ns | `sim pdh` at the five corners, commit 081c7a5 |
| power | 3.3 mW at tt | 3.179 mW from VDD, VDDIN and VDDD | `sim chain --corner tt`, commit 081c7a5 |
| trim_offset | +-2 mV | -1.29 to +1.20 mV over 20 seeds and -20, 27, 85 C (schematic) | `sim trim --corner tt` |
| csa_pm, lc_pm | 55 deg | at least 99.4 and 70.1 deg over 0.5 to 3 pF | `sim csa_stb` |
| supply_step (project) | +-7.5 mV | 3.38 to 4.26 mV | `sim supply` |
| reset_kick, reset_kick_flags (project) | +-7.5 mV, no flag | -0.56 to +0.88 mV, no flag at any corner | `sim reset_kick` at the five corners, commit 081c7a5 |
| rearm_hold_error, rearm_flag_delay (project) | 1.0 x allowance, 0 to 500 ns | 2 fC 4 us after a strobe of 80 fC: 0.05 to 0.70 of the allowance, 98.5 to 182.1 ns | `sim reset_kick` at the five corners, commit 081c7a5 |
| compression (project) | +-1 % | pol 1 -1.91 % (ss_cold) to -13.71 % (ff_hot), pol -1 +1.20 % at ss_hot, missed (signoff/pending) | `sim gain`, .ci/run of f7e4556 |
| afterpulse_shift (project) | +-2 mV | -0.204 mV | `sim afterpulse --corner tt` |
| overload (stretch) | 20 us | 4.54 to 5.40 us | `sim overload` |
| replica_swing, pole_zero_tail (project) | 0.1 mV, +-0.2 % | at most 1 uV; tail 0.007 to 0.125 % | `sim csa_stb` |
| csa_rise (project) | 50 ns | 69.3 to 93.4 ns at 3 pF, missed (signoff/pending) | `sim csa_stb` |
| powerup_time, powerup_in, powerup_vref1 (project) | 2 ms | every corner stops in the run (signoff/pending) | `sim powerup` |
| pd_pm, disc_delay | 55 deg, 50 ns | met at every corner; figures in the run's report | `sim pd_stb`, `sim disc_delay` |
| shaper_pm, blh_pm, blh_fast_pm, peaking_time | 55 deg, 900 to 1100 ns | met at tt and ff_hot (at least 67.7, 89.8 deg; 977.6 and 1006.2 ns); no operating point at ss_hot, ss_cold and ff_cold (signoff/pending) | `sim shaper_stb` |
| inl | 0.5 % of full scale, on the model | the model is not built, but the transistors already miss it: 80 fC is held up to 13.71 % below eight times 10 fC (compression row), about 4 % of full scale by the 0.3 % per 1 % relation of that row (signoff/pending) | `sim gain`, .ci/run of f7e4556 |
| model_agreement, logic and flow rows | | not built | |

The noise budget by block and band is in the datasheet (doc/datasheet.md, "Noise").

## CSA core layout

The charge amplifier core is drawn by layout/odepix_csa.py from the kit's PCells, and
`make layout` writes build/gds/odepix_csa.gds. The devices stand in one row above a channel of
Metal3 tracks, one track a net, and every terminal drops to its net's track on a Metal2 strap.
Each group of devices on one body is closed by its own tap ring, and every PMOS group sits in
an NWell of its own, tied to its body net. Mf and the 20 Mpz copies are side by side, each
group with a dummy at both ends. The Mpz gate replica, 20 times Mf's, stands in two rings of its own
above the input side, and the fold node's sink is degenerated by a column of rppd resistors.

Cf, Ctest and C1 form one common-centroid array of 65 cmim units of 100 fF inside a ring of 40
dummies. Cf takes the three middle units of the centre row and Ctest the units above and below
it. Like plates are joined on Metal5 and TopMetal1, and each net leaves the array once on a
Metal4 strap, so that in, out and tp never run side by side (in to out is 4.6 fF of wiring,
1.5 % of Cf). The filter capacitors sit to the right of the array, each with two Metal4 straps.

![CSA core layout](doc/plots/odepix_csa_layout.png)

The picture is rendered from the GDS by layout/render.py (`make layout-plot`).
`make signoff-csa` runs the core's own configuration, signoff/odepix_csa.toml, where csa_stb
simulates the extracted core with the first shaper stage's schematic:

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck |
| lvs | matches blocks/odepix_csa.spice |
| pex | 4216 fF of wiring capacitance |
| area | 219,049 um2 (925 by 237 um) |
| csa_pm | 99.4 to 130.0 deg over the five corners and 0.5 to 3 pF, lowest at ff_hot and 0.5 pF |
| faults | tests/faults/csa_layout_short.patch is caught by lvs; in the channel configuration tests/faults/replica_zero_resistor.patch must trip replica_swing |

csa_stb includes the first shaper stage's schematic itself, so the row is judged on the
extracted core alone (`signoff sim signoff/odepix_csa.toml csa_stb`). In signoff/odepix.toml
the core has its layout key as well, and every channel bench simulates the extracted core
with the other blocks' schematics.

## Use

Two commands, from a fresh clone on a machine with the kit under `$PDK_ROOT`:

```
make main     # installs the Python packages, builds the RTL, runs the chain at tt
make check    # installs the Python packages, runs the project's tests
```

`make main` prints the held amplitudes, peak-found times, flag delays and false flags of the
chain bench (a collected 20 fC pulse, then a 20 fC bipolar transient). It exits non-zero
while a row that the chain judges is missed. `make BENCH CORNER=c`
runs any other bench at one corner, `make signoff` runs the whole sign-off, and
`make powerup` is the long power-up run. `make nodesets` finds the operating points of every
process and temperature again and rewrites the tables that the benches start from, and `make codes`
makes the 27 C calibration at each process again and rewrites benches/channel_codes.inc; both
must be run, and their tables committed, after any change to a circuit. `make corners` runs each block bench once at the
crossings between the signed-off corners (benches/crossings.toml, not run by CI) and writes
doc/corners.md.

The sign-off tool `signoff` must be installed; the project does not ship it. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in signoff/pending with its reason. ngspice 45 with Icarus Verilog for d_cosim,
Python 3 with numpy and scipy, and GNU make are used as well.

The whole `.ci/run` on a clean clone with an empty HOME took 62.9 minutes of wall time on 8 cores
(commit f7e4556) and 422 core-minutes of user time. The core's configuration ended SIGNOFF PASS
and the channel's SIGNOFF OPEN: every failing item is on signoff/pending. The CPU time is well
over the 200 core-minutes that a 2-core machine can give within CI's 120 minutes; the pdh, gain, reset_kick and power-up benches take most of it.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block; odepix.spice is the channel |
| rtl/ | the sequencer |
| layout/ | the CSA core's layout script and the script that renders its picture |
| benches/ | ngspice decks, the shared rig and the Python post scripts |
| odepix_meas/ | measurements: waveform reading, held-amplitude error, chain judgement, ENC, trim, gain-code and peaking-time code searches |
| tests/ | pytest tests of the measurements and directed sequencer cases; inputs in tests/cases/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | datasheet, design review table, design failures and the corner crossings |
