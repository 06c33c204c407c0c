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
clean clone of commit 75a51e0 unless another run is named; `sim BENCH` is
`signoff sim signoff/odepix.toml BENCH`. Rows not met at every corner are in signoff/pending
with their reasons and attempts.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt, function | 3 lobes | 3 lobes at every corner, no false flag | `sim chain` |
| gain | 9 to 11 mV/fC | 9.40 to 10.15 mV/fC over the five corners and both polarities, calibrated at each corner | `sim gain` |
| enc | 250 e at 85 C | 246.6 e at tt, 232.6 e at ff_hot; 262.3 e at ss_hot, missed (signoff/pending) | `sim enc` |
| hold_error | 1.0 x allowance | 0.022 to 0.688, worst the 2 fC positive point at ff_hot | `sim pdh` |
| flag_delay | 0 to 500 ns | 117 to 199.8 ns | `sim pdh` |
| power | 3.3 mW at tt | 3.033 mW from VDD, VDDIN and VDDD | `sim chain --corner tt` |
| trim_offset | +-2 mV | -1.128 to +1.09 mV over 20 seeds and -20, 27, 85 C (schematic) | `sim trim --corner tt` |
| csa_pm, lc_pm | 55 deg | 94.4 to 127.1 deg and 64.2 to 82.4 deg over 0.5 to 3 pF | `sim csa_stb` |
| pd_pm | 55 deg | 58.96 deg worst (PDN, ff_cold) | `sim pd_stb` |
| shaper_pm, blh_pm, blh_fast_pm | 55 deg | at least 71.0, 89.8 and 82.2 deg | `sim shaper_stb` |
| peaking_time (project) | 900 to 1100 ns | 982.0 to 1026.1 ns | `sim shaper_stb` |
| disc_delay (project) | 50 ns | 32.9 to 41.0 ns | `sim disc_delay` |
| supply_step (project) | +-7.5 mV | -6.43 and -6.89 mV at ss; -7.58 at tt and -7.67 at ff_cold missed, no figure at ff_hot (signoff/pending) | `sim supply` |
| reset_kick (project) | +-7.5 mV, no flag | met in nine runs; at ss_cold pol 1 FLAGN rose before the strobe (signoff/pending) | `sim reset_kick` |
| afterpulse_shift (project) | +-2 mV | -0.212 mV | `sim afterpulse --corner tt` |
| overload (stretch) | 20 us | 4.17 to 5.8 us | `sim overload` |
| replica_swing, pole_zero_tail (project) | 0.1 mV, +-0.2 % | replica's gate within a few uV at every corner; tail -0.075 to -0.009 % | `sim csa_stb` |
| csa_rise (project) | 50 ns | 76.2 to 101.0 ns at 3 pF, missed (signoff/pending) | `sim csa_stb` |
| powerup_time, powerup_in, powerup_vref1 (project) | 2 ms | 1.118, 0.171 and 0.849 ms at ff_hot; the other corners stop in the supply ramp (signoff/pending) | `sim powerup` |
| inl, model_agreement, logic and flow rows | | not built | |

## CSA core layout

The charge amplifier core is drawn by layout/odepix_csa.py from the kit's PCells, and
`make layout` writes build/gds/odepix_csa.gds. The devices stand in one row above a channel of
Metal3 tracks, one track a net, and every terminal drops to its net's track on a Metal2 strap.
Each group of devices on one body is closed by its own tap ring, and every PMOS group sits in
an NWell of its own, tied to its body net. Mf and the 20 Mpz copies are side by side, each
group with a dummy at both ends.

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
| pex | 2628 fF of wiring capacitance |
| area | 175,685 um2 (796 by 221 um) |
| csa_pm at tt | 107.5, 118.5 and 122.2 deg at 0.5, 1.5 and 3 pF |
| csa_pm, other corners | 94.4 deg at ff_hot and 0.5 pF is the lowest of the five corners |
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
process and temperature again and rewrites the tables that the benches start from; it must be
run, and its tables committed, after any change to a circuit. `make corners` runs each block bench once at the
crossings between the signed-off corners (benches/crossings.toml, not run by CI) and writes
doc/corners.md.

The sign-off tool `signoff` must be installed; the project does not ship it. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in signoff/pending with its reason. ngspice 45 with Icarus Verilog for d_cosim,
Python 3 with numpy and scipy, and GNU make are used as well.

The whole `.ci/run` on a clean clone with an empty HOME took 30.5 minutes on 8 cores (commit
75a51e0), against 50 to 55 minutes before the clock stopped driving a pin load. The core's
configuration ended SIGNOFF PASS. The channel's ended SIGNOFF FAIL on items that were not yet
listed (reset_kick at ss_cold, replica_swing read as a unit error, and with it its planted
fault). Those are listed or mended since, and a second clean run is recorded in the closing
note of that change.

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
