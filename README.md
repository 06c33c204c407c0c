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

All figures are from the schematic (no layout is drawn yet). Each names the command that
made it; `sim BENCH` is `signoff sim signoff/odepix.toml BENCH`, and "all" means every corner
of the specification. Rows not met, and rows not yet measured at every corner, are in
signoff/pending with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 3 lobes | 3 lobes: 20.3 fC collected held at 204.35 mV against a 204.13 mV peak; bipolar 20.3 fC lobes +100.85 / -52.43 mV held against +101.24 / -51.78 mV; no false flag | `sim chain --corner tt` |
| flag delay in the chain | 0 to 500 ns | 143.7, 141.5 and 169.3 ns | `sim chain --corner tt` |
| power | 3.3 mW | 2.544 mW | `sim chain --corner tt` |
| hold_error, pdh | max(1 mV, 1 %) | 0.20 to 0.73 of the allowance at 2, 10 and 80 fC, both polarities (80 fC: 768.60 mV held at 767.08; -825.03 at -822.08) | `signoff run`, pdh at tt |
| flag_delay, pdh | 0 to 500 ns | 98 to 169 ns | `signoff run`, pdh at tt |
| gain (shaper peak, code 4) | 9 to 11 mV/fC | 10.07 mV/fC (204.13 mV for 20.27 fC) | `sim chain --corner tt` |
| csa_pm | 55 deg | 84.1 to 87.7 deg over 0.5 to 3 pF | `sim csa_stb --corner tt` |
| lc_pm | 55 deg | 76.6 deg (worse of 1 and 5 nA) | `sim csa_stb --corner tt` |
| pd_pm | 55 deg | 67.0 to 85.3 deg, both detectors and phases | `sim pd_stb`, all |
| shaper_pm | 55 deg | 61.0 to 131.3 deg | `sim shaper_stb`, all |
| blh_pm | 55 deg | 89.6 to 89.7 deg | `sim shaper_stb`, all |
| trim_offset | +-2 mV | -1.30 to +1.10 mV after trim (raw -7.3 to +11.7 mV), 20 seeds | `sim trim` |
| afterpulse_shift (project row) | +-2 mV | -0.23 mV; VREF1 moved 3 uV | `sim afterpulse --corner tt` |
| enc | 250 e | not measured: the 85 C operating point does not converge | `sim enc` |
| gain (held, code search) | 9 to 11 mV/fC | not measured: the code sweep's operating point fails | `sim gain --corner tt` |
| inl, model_agreement | | model not built | |
| logic and flow rows | | not built | |

Shaper at tt (`sim shaper_stb --corner tt`): fitted poles 318.8, 325.6, 324.4 and 325.1 ns,
peak at 1010 ns, 3.07 V at OUT per volt of step at G. CSA at tt (`sim csa_stb --corner tt`):
332 uA, Mf's Vds 0.07 mV at 1 nA and at most 0.23 mV from 20 pA to 6 nA, Mpz's Vds 1.08 mV.

## Use

Two commands, from a fresh clone on a machine with the kit under `$PDK_ROOT`:

```
make main     # installs the Python packages, builds the RTL, runs the chain at tt
make check    # installs the Python packages, runs the project's tests
```

`make main` prints the held amplitudes, peak-found times, flag delays and false flags of the
chain bench (a collected 20 fC pulse, then a 20 fC bipolar transient). `make BENCH CORNER=c`
runs any other bench at one corner, `make signoff` runs the whole sign-off, and
`make powerup` is the long power-up run.

The sign-off tool `signoff` must be installed; the project does not ship it. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in signoff/pending with its reason. ngspice 45 with Icarus Verilog for d_cosim,
Python 3 with numpy and scipy, and GNU make are used as well.

The whole sign-off is long: the first `.ci/run` on a clean clone (8 cores) had passed the
tests and the lock check and was still simulating pdh after 42 minutes, chiefly because the
slow-corner chain and pdh runs start from operating points that are not yet reliable.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block; odepix.spice is the channel |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the shared rig and the Python post scripts |
| odepix_meas/ | measurements: waveform reading, held-amplitude error, chain judgement, ENC, trim and gain-code searches |
| tests/ | pytest tests of the measurements and directed sequencer cases; inputs in tests/cases/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | datasheet, design review table and design failures |
