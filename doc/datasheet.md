# Odepix datasheet

Odepix reads one anode of a pixelated CZT detector. A collected event (electrons into IN) gives
a positive CR-RC^3 pulse at the shaper output, peaking 1 us after the charge arrives, and is
held by PDP; the negative lobe of a non-collecting transient is held by PDN. The channel is
built from sg13_hv MOS, rhigh and cap_cmim of IHP SG13G2, and its figures so far come from the
schematic at the typical corner. The results table, with the run behind each figure, is in
the README.

![Chain bench at tt](plots/chain_tt.png)

The plot is from `signoff sim signoff/odepix.toml chain --corner tt` (schematic), drawn by
doc/plot_chain.py.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | sequencer and logic outputs |
| in | input | vdd - 0.66 V at tt | detector anode, 0.5 to 3 pF, 0 to 6 nA of leakage drawn out |
| tp | input | any DC | test pulse through 200 fF |
| iref | input | about 0.92 V | 10 uA bias current into the pin |
| vbl | output | vdd / 2 | baseline reference; OUT rests here |
| vthp, vthn | input | VBL + and - the threshold | discriminator thresholds, high impedance |
| trimp<4:0>, trimn<4:0> | input | 0 or vdd | threshold trim, (code - 16) x 2 mV |
| gtrim<2:0> | input | 0 or vdd | gain trim, code 4 nominal, steps of 3 to 4 % |
| holdp, holdn | output | OUT's range | held peaks, valid while the flag is high, 2 pF load |
| ph2p, rstp, ph2n, rstn | input | 0 or vddd | from the sequencer, shifted to vdd inside |
| discp, discn, pkfp, pkfn | output | 0 or vddd | to the sequencer |

The sequencer (rtl/odepix_seq.sv) runs from a 40 MHz CLK with RST_N and STROBE, and drives
FLAGP and FLAGN.

## Operation

- RST_N must stay low after power-up until the baseline has settled, which takes milliseconds
  because the leakage compensation charges IN.
- Thresholds are set from VBL. A detector is armed only after its discriminator has been low
  for four clocks, so a pulse still above threshold at the end of a reset is not held.
- A lobe is held when its discriminator has fired and the detector's peak flag rises. The held
  value is read from HOLDP or HOLDN while the flag is high.
- STROBE is synchronised inside the sequencer, and its rising edge releases both polarities on
  the same clock. Its high and low times must each be at least two clock periods. Holding it
  high does not clear an event that is held later.
- A detector that qualifies but finds no peak within 5 us is re-armed.

## Power

The analog channel draws 2.54 mW at tt, 3.3 V and 27 C, idle (`sim chain --corner tt`,
schematic). The sequencer's own supply current is not included, because d_cosim draws none; it
will come from the flow's power report.
