# Design review

The plan was reviewed before any circuit was drawn, and again later from the specification and
the plan alone. Every case that held is listed here with the run or test that covers it. Status
is at the typical corner unless a corner is named; "pending" rows are in signoff/pending with
their reason.

## First review of the plan

| ID | Severity | Failing case | Fix | Covered by | Status |
|---|---|---|---|---|---|
| DR1 | critical | The PMOS input puts IN and the CSA output near VDD - Vsg, so Mf and Mpz would carry DC and the pole-zero cancellation fails. | Leakage compensation holds Mf's Vds near zero; a PMOS follower in the loop carries Cf and Mf; G drives C1 and Mpz; S1 references VREF1. | csa_stb prints `mf_vds_mv`, `mpz_vds_mv` and `mf_vds_max_mv`; chain baseline; pdh at 80 fC | met at tt: Mf 0.07 mV, at most 0.23 mV over 20 pA to 6 nA, Mpz 1.08 mV (`sim csa_stb --corner tt`, with a stand-in for S1's virtual ground); 85 C pending |
| DR2 | critical | In hold, a free one-way device lets the follower recharge Ch, and pkf can fire. | The one-way gate goes to its rail in hold and pkf is held low; Ch 2 pF. | pdh at 2 and 10 fC; pd_pm in phase 2 | met at tt: held within 0.73 of the allowance (`signoff run`, pdh); pd_pm in phase 2 at least 83 deg at every corner |
| DR3 | critical | Four inversions would give a negative pulse for a collected event. | S3 is non-inverting. | chain: the collected 20 fC pulse lands on PDP and FLAGP only | met at tt: the collected pulse is held by PDP and raises FLAGP only (`sim chain --corner tt`) |
| DR4 | major | The flag can come close to 500 ns at the slow corners. | pkf from a mirror of the one-way current; sequencer at 40 MHz. | flag_delay at 2 fC, ss_hot and ss_cold | 98 and 127 ns at 2 fC, tt (`signoff run`, pdh); ss corners pending |
| DR5 | minor | The gain formula lacked the stage gains and the peak factor. | Gain = (1/Cf)(C1/C2) G2 G3 x 0.224. | gain bench prints the gain at code 4 (within 5 % of 10 mV/fC) | 10.07 mV/fC at the shaper peak, code 4, tt (`sim chain --corner tt`); the held-gain search is pending |
| DR6 | critical | After power-up only the LC loop brings IN to its level, in milliseconds, and a sequencer armed on a moving baseline takes a false peak. | Benches start from the operating point with RST_N low; RST_N stays low until the baseline settles; a make target records the power-up time. | chain prints `baseline_drift_mv` and `false_flags`; `make powerup` | at tt the baseline moves 1.4 mV before the first event with no false flag (`sim chain --corner tt`); `make powerup` has not been run yet |
| DR7 | major | With the CSA output near 3 V, +80 fC at ff drives the load into triode. | Cf 300 fF and the follower. | pdh at 80 fC, ff_hot and ff_cold | bench in place, judged at every corner next |
| DR8 | major | The one-way device's gate swing couples a pedestal onto Ch. | A fixed-gate cascode between the device and Ch. | pdh at 2 and 10 fC, both polarities | bench in place, judged at every corner next |
| DR9 | major | A 5 nA LC ceiling and a current-dependent LC gain leave no margin. | LC range of 8 nA; degenerated output device. | lc_pm at 1 and 5 nA; `mf_vds_max_mv` over 0 to 6 nA | bench in place, judged at every corner next |
| DR10 | major | Thresholds on absolute pins miss the 45 mV negative lobe of a 20 fC bipolar transient. | The baseline holder servoes OUT to VBL; thresholds are set from VBL; row blh_pm. | chain prints `baseline_minus_vbl_mv`; blh_pm | met at tt: Mf 0.07 mV, at most 0.23 mV over 20 pA to 6 nA, Mpz 1.08 mV (`sim csa_stb --corner tt`, with a stand-in for S1's virtual ground); 85 C pending0 |
| DR11 | critical | S1 alone is only a CR, so the shaper was CR-RC^2. | A T network at S2's input gives the fourth pole. | shaper_stb prints the four fitted poles and the peaking time | met at tt: Mf 0.07 mV, at most 0.23 mV over 20 pA to 6 nA, Mpz 1.08 mV (`sim csa_stb --corner tt`, with a stand-in for S1's virtual ground); 85 C pending1 |
| DR12 | major | S1 at VDD - Vsg clips for the negative polarity at 80 fC. | S1 works at G's level near mid-supply. | pdh at 80 fC, pol -1, ss_hot and ss_cold | bench in place, judged at every corner next |
| DR13 | minor | The noise budget missed the LC source's shot noise and R2. | Budget recomputed to 153 e; the enc bench adds the generators and prints the contributions. | enc at tt, ss_hot and ff_hot | met at tt: Mf 0.07 mV, at most 0.23 mV over 20 pA to 6 nA, Mpz 1.08 mV (`sim csa_stb --corner tt`, with a stand-in for S1's virtual ground); 85 C pending3 |

## Second review of the plan

| Case | Severity | Failing case | Fix | Covered by | Status |
|---|---|---|---|---|---|
| R2.1 | major | A detector re-armed while the next pulse is still above threshold holds a point of its falling edge, about 32 % low and late. | rst stays asserted until the synchronised disc has been low for four clocks, and QUALIFIED is entered only on a disc rise seen in ARMED. | `tests/test_seq.py` (directed Icarus sequence) | fixed; the self-checking sequencer bench is pending |
| R2.2 | major | INL is judged in one polarity, though Mf conducts heavily in one of them, and offsets change the Mf to Mpz ratio. | Fit and sweep the model in both polarities and report the worse INL; a transistor sweep with 5 mV offsets. | model bench | not built yet, pending |
| R2.3 | major | A 10 ms VREF1 filter follows an 80 fC pulse by 4 mV, which shifts OUT by about 18 mV for hundreds of microseconds. | VREF1 filter of about 0.7 s for small signals, with diodes that settle it at power-up. | afterpulse bench, project row `afterpulse_shift` | fixed at tt: 0.23 mV of baseline shift 300 us after 80 fC, VREF1 moved 3 uV (`sim afterpulse --corner tt`) |
| R2.4 | major | Track-phase margin measured with no current in the one-way device looks safe while the loop rings during a pulse. | pd_stb draws 50 nA, 500 nA and 3 uA from Ch in phase 1 and reports the worst margin. | pd_stb, row pd_pm | fixed: 67.0 deg worst over every corner, both detectors and phases (`sim pd_stb`) |
| R2.5 | major | STROBE is not synchronised and its active edge is undefined, so the polarities can disagree and a long strobe can clear a new event. | STROBE goes through one two-flop synchroniser and acts once on its rising edge for both polarities; minimum high and low time two clocks. | `tests/test_seq.py` | fixed; the self-checking sequencer bench is pending |
