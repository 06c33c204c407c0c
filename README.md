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

RESULTS_TABLE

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
