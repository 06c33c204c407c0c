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

Figures marked (ext.) come from the extracted CSA core with the other blocks' schematics, and
the rest from the schematic before the core's layout key was set. Each names the command that made it; `sim BENCH` is
`signoff sim signoff/odepix.toml BENCH`. Rows not met, and rows not yet met at every corner,
are in signoff/pending with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| enc | 250 e at 85 C | 237.9 e at tt and 223.3 e at ff_hot (ext., .ci/run); 227.0 e at tt (schematic): 120.8 e below 30 kHz, 179.8 e from 30 kHz to 1 MHz, 67.9 e above; 1.624 uV per electron. 212.0 e at ff_hot. At ss_hot 255.6 e with GTRIM 4 (ext.), and no figure with the calibrated GTRIM 7, because OUT moves 1.01 mV before the event (signoff/pending) | `sim enc` |
| function_tt | 3 lobes | missed, 2 lobes (ext.): the bipolar transient's positive lobe is held 1.70 mV under its 110.56 mV peak (1.54 of the allowance); the collected 20 fC pulse and the negative lobe are held within 0.39 and 0.40 of it, no false flag. function at every corner: 2 lobes at ss_hot and ff_cold as well | `sim chain` |
| power | 3.3 mW at tt | 2.993 mW at tt from VDD, VDDIN and VDDD (ext.); the row is judged at tt only (3.368 mW at ff_cold for reference) | `sim chain --corner tt` |
| gain | 9 to 11 mV/fC | 9.83 (pol 1) and 9.79 mV/fC (pol -1) held at 10 fC at tt with PTRIM 5 and GTRIM 5 (ext.); 9.75 and 9.66 mV/fC at ff and 27 C (PTRIM 12, GTRIM 2); at ss and 27 C 8.86 mV/fC at pol 1 with the top code 7, missed, and 9.86 at pol -1 | `sim gain` |
| hold_error | 1.0 x allowance | 0.12 to 0.72 of the allowance at 2, 10 and 80 fC, both polarities, at tt (schematic); 0.02 to 0.50 at ss_cold (ext.); missed at ss_hot (1.70) and ff_hot (1.05), PDN on negative events (signoff/pending) | `sim pdh` |
| flag_delay | 0 to 500 ns | 161 to 210 ns at tt (schematic); 54 to 227 ns at ss_cold, ss_hot and ff_hot (ext.) | `sim pdh` |
| csa_pm | 55 deg | 94.7 to 126.4 deg over 0.5 to 3 pF and the five corners (ext.); 107.8 to 121.6 deg at tt | `sim csa_stb` |
| lc_pm | 55 deg | 64.2 deg (ff_hot) to 82.4 deg over the five corners (ext.); 75.8 deg at tt | `sim csa_stb` |
| pd_pm | 55 deg | 58.2 deg worst (PDN at 2 nA, ff_cold), every corner, both detectors and phases | `sim pd_stb` |
| shaper_pm, blh_pm | 55 deg | at least 71.1 and 89.8 deg, every corner | `sim shaper_stb` |
| blh_fast_pm (project) | 55 deg | at least 82.3 deg (ff_cold), crossover 15 to 27 kHz, every corner | `sim shaper_stb` |
| trim_offset | +-2 mV | -1.13 to +1.09 mV over 20 seeds, code searched at 27 C and read at -20, 27 and 85 C | `sim trim --corner tt` |
| peaking_time (project) | 900 to 1100 ns | 983 to 1038 ns after the code search at each corner's own temperature, every corner. The channel with the codes trimmed at 27 C peaks at 888.2 ns at tt and 85 C (signoff/pending, shaper_corners) | `sim shaper_stb`, `sim pdh --corner tt --at temp=85` |
| disc_delay (project) | 50 ns | 32.9 to 41.0 ns at 5 mV overdrive, every corner | `sim disc_delay` |
| supply_step (project) | +-7.5 mV | -5.4 mV at tt for a 10 mV VDD step, (schematic); in .ci/run (ext.) -7.19 mV at tt and -6.51 mV at ss_cold, missed at ss_hot (-12.72), ff_hot (-7.58) and ff_cold (-7.55) (signoff/pending) | `sim supply` |
| reset_kick (project) | +-7.5 mV | -1.2 and +0.8 mV at tt, -1.2 and +0.9 at ss_hot, -0.9 and +0.7 at ss_cold, -1.4 and +0.8 at ff_hot (ext.), no false flag | `sim reset_kick` |
| afterpulse_shift (project) | +-2 mV | -0.17 mV 300 us after 80 fC; VREF1 moved 3 uV | `sim afterpulse --corner tt` |
| powerup_time, powerup_in, powerup_vref1 (project) | 2 ms | schematic: OUT within 2 mV of VBL after 0.34 ms at tt and 0.88 ms at ss_hot, the worst corner; IN after at most 0.32 ms and VREF1 after at most 1.13 ms; RST_N low for the first 2 ms. Extracted core: 0.997 ms at ss_hot and 1.120 ms at ff_hot, and the run stops in the supply ramp at tt, ss_cold and ff_cold (signoff/pending) | `sim powerup` |
| inl, model_agreement | | model not built | |
| logic and flow rows | | not built | |

CSA at tt (`sim csa_stb --corner tt`, ext.): 362 uA, Mf's Vds 0.07 mV at 1 nA and at most
0.23 mV from 100 pA to 6 nA, Mpz's Vds 0.28 mV. Every bench finds its operating point at the
five corners from the tables of benches/operating_point.py.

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
| pex | 2585 fF of wiring capacitance |
| area | 172,635 um2 (782 by 221 um) |
| csa_pm at tt | 107.8, 119.0 and 121.6 deg at 0.5, 1.5 and 3 pF |
| csa_pm, other corners | 94.7 deg at ff_hot and 0.5 pF is the lowest of the five corners |
| faults | tests/faults/csa_layout_short.patch is caught by lvs |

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
while a row that the chain judges is missed, as function_tt is now (signoff/pending). `make BENCH CORNER=c`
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

The whole `.ci/run` on a clean clone with an empty HOME took 50.2 minutes on 8 cores (3014 s,
commit 84232e3), now that every corner finds its operating point and runs its transients to the
end. The core's configuration ended SIGNOFF PASS. The channel's ended SIGNOFF FAIL on the three
power-up rows alone, whose runs stop in the supply ramp on the extracted core at three corners;
they are listed in signoff/pending since, with the figures of that run. Every other failing item
was already listed. The run was not repeated after that change to the list.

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
