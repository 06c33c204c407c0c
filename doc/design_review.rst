Design review
=============

The plan was reviewed before any circuit was drawn, once more from the specification and the
plan alone, and then the first whole channel was reviewed from its netlists, benches and
waveforms. Every case that held is listed here with the run or row that covers it. A figure
names the command that made it (``sim BENCH`` is ``signoff sim signoff/odepix.toml BENCH``)
and comes from the schematic unless said otherwise. Open items are in signoff/pending with
their reasons.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - DR1
     - critical
     - The PMOS input puts IN and the CSA output near VDD - Vsg, so Mf and Mpz would carry DC
       and the pole-zero cancellation fails.
     - Leakage compensation holds Mf's Vds near zero. A follower inside the loop carries Cf and
       Mf, G drives C1 and Mpz, and S1 references VREF1, a replica of G's DC level.
     - csa_stb prints ``mf_vds_mv``, ``mf_vds_max_mv`` and ``mpz_vds_mv``. At tt: 0.07 mV,
       at most 0.23 mV from 20 pA to 6 nA of leakage, and 0.72 mV (``sim csa_stb --corner tt``,
       with the real first shaper stage). The other corners are in the csa_stb runs of the
       sign-off.
   * - DR2
     - critical
     - In hold, a free one-way device lets the follower recharge Ch, and pkf can fire.
     - The one-way gate goes to its rail in hold and pkf is held low. Ch is 2 pF.
     - Rows hold_error and flag_delay (pdh at 2, 10 and 80 fC) and pd_pm in phase 2. At tt
       0.13 to 0.63 of the allowance and 157 to 202 ns (``sim pdh --corner tt``). Open at the
       corners where the channel's operating point is not found.
   * - DR3
     - critical
     - Four inversions would give a negative pulse for a collected event.
     - S3 is non-inverting.
     - Row function_tt: the collected pulse lands on PDP and FLAGP only (``sim chain --corner tt``).
       The row itself is open, because the bipolar transient's positive lobe is held 1.64 mV
       low (see CR4).
   * - DR4
     - major
     - The flag can come close to 500 ns at the slow corners.
     - pkf from a mirror of the one-way current, and a 40 MHz sequencer.
     - Row flag_delay at 2 fC, ss_hot and ss_cold. Pending, since the slow corners' operating
       point is not found.
   * - DR5
     - minor
     - The gain formula lacked the stage gains and the peak factor.
     - Gain = (1/Cf)(C1/C2) G2 G3 x the peak factor.
     - The gain bench measures the shaper peak at code 4 and prints it with the code it
       chooses. Row gain: 10.47 mV/fC at code 4, code 3 chosen, 9.77 and 9.81 mV/fC held
       (``sim gain --corner tt``).
   * - DR6
     - critical
     - After power-up only the LC loop brings IN to its level, and a sequencer armed on a
       moving baseline takes a false peak.
     - RST_N holds both detectors in reset, now inside the level shifters, until the baseline
       has settled. While RST_N is low the baseline holder also runs in a fast-settle mode
       (about 440 times its transconductance, crossing over near 20 kHz). The datasheet asks
       for RST_N low for 2 ms after power-up.
     - Rows powerup_time, powerup_in and powerup_vref1 (2 ms). With RST_N released at 2 ms,
       OUT is within 2 mV of VBL after 0.34 ms at tt and 0.88 ms at ss_hot, the worst corner,
       and VREF1 settles within 1.13 ms (``sim powerup``, every corner). Chain prints
       ``baseline_drift_mv`` (0.42 mV at tt) and ``false_flags`` (none).
   * - DR7
     - major
     - With the CSA output near 3 V, +80 fC at ff drives the load into triode.
     - Cf 300 fF and the follower.
     - Row hold_error at 80 fC, ff_hot and ff_cold.
   * - DR8
     - major
     - The one-way device's gate swing couples a pedestal onto Ch.
     - A fixed-gate cascode between the device and Ch.
     - Row hold_error at 2 and 10 fC, both polarities.
   * - DR9
     - major
     - A 5 nA LC ceiling and a current-dependent LC gain leave no margin.
     - LC range of 8 nA and a degenerated output device.
     - Row lc_pm (worse of 1 and 5 nA): 76.6 deg at tt. ``mf_vds_max_mv`` over 20 pA to 6 nA.
   * - DR10
     - major
     - Thresholds on absolute pins miss the 45 mV negative lobe of a 20 fC bipolar transient.
     - The baseline holder servoes OUT to VBL = vdd/2. The threshold sources sit at vdd/2
       plus or minus the threshold and read no node of the channel.
     - Chain prints ``baseline_minus_vbl_mv``: 0.67 mV at tt. Row blh_pm: at least 89.8 deg.
   * - DR11
     - critical
     - S1 alone is only a CR, so the shaper was CR-RC^2.
     - A T network at S2's input gives the fourth pole.
     - shaper_stb prints the fitted poles and the peaking time; row peaking_time, 983 to
       1038 ns after the code search at every corner (``sim shaper_stb``).
   * - DR12
     - major
     - S1 at VDD - Vsg clips for the negative polarity at 80 fC.
     - S1 works at G's level near mid-supply.
     - Row hold_error at 80 fC, pol -1, ss_hot and ss_cold. Pending with the slow corners.
   * - DR13
     - minor
     - The noise budget missed the LC source's shot noise and R2.
     - Budget recomputed. The enc bench adds the leakage's shot noise as a generator and prints
       the five largest device contributions.
     - Row enc: 226 e at tt and 85 C, with the LC source (70 e) and the leakage (69 e) the two
       largest (``sim enc --corner tt --at temp=85``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - R2.1
     - major
     - A detector re-armed while the next pulse is still above threshold holds a point of its
       falling edge.
     - rst stays asserted until disc has been low for four clocks, and QUALIFIED is entered
       only on a disc rise seen in ARMED.
     - tests/test_seq.py (directed Icarus sequence). The self-checking bench is pending.
   * - R2.2
     - major
     - INL is judged in one polarity, and offsets change the Mf to Mpz ratio.
     - Fit the model in both polarities and report the worse INL; a transistor sweep with
       5 mV offsets.
     - Model bench, pending.
   * - R2.3
     - major
     - A 10 ms VREF1 filter follows an 80 fC pulse and shifts OUT for hundreds of microseconds.
     - VREF1 is now a replica of G's DC level taken from IN, which carries no pulse.
     - Row afterpulse_shift: -0.17 mV 300 us after 80 fC at tt, VREF1 moved 3 uV
       (``sim afterpulse --corner tt``).
   * - R2.4
     - major
     - Track-phase margin measured with no current in the one-way device looks safe while the
       loop rings during a pulse.
     - pd_stb draws currents from Ch in phase 1 and reports the worst margin.
     - Row pd_pm.
   * - R2.5
     - major
     - STROBE is not synchronised and its active edge is undefined.
     - One two-flop synchroniser, and the rising edge acts for both polarities.
     - tests/test_seq.py. The self-checking bench is pending.

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - CR1
     - critical
     - ENC 380 to 430 e at tt and 27 C. The CSA sink's gate filter and the bias lines dominate
       the band, the baseline holder and the shaper amplifiers' flicker noise lie below it,
       and S3 and its loads above it.
     - The CSA's sink, load and cascode biases come from lines filtered to a few kHz, with
       the filter's noise below the band. The shaper amplifiers have larger devices, and S3
       closes its loop near 1.8 MHz into 15 pF at OUT, so its own noise and its loads' are
       shaped.
     - Row enc at tt, ss_hot and ff_hot, 85 C. 226 e at tt: 122 e below 30 kHz, 180 e from
       30 kHz to 1 MHz and 64 e above (``sim enc --corner tt --at temp=85``). The slow and
       fast corners are pending with their operating point.
   * - CR2
     - critical
     - VREF1's amplifier had a picoampere tail, and the 85 C operating point did not converge
       from the 27 C nodesets.
     - VREF1 is a 20 uA replica of the follower, closed around by a two-stage amplifier that
       puts its source at IN, then filtered. Each process's operating point is found by
       continuation from the typical one (benches/operating_point.py, ``make nodesets``), and
       every bench starts from the table point of its own process and temperature. The leakage
       loop's transconductor still runs on about 130 pA (pending). The replica's own loop
       oscillated at 12.7 MHz at ss once anything disturbed it, which bent the gain of one
       polarity and moved OUT before the event, so its second stage now runs at 20 uA with a
       3 pF Miller capacitor and a 9 kOhm zero resistor (Design failures, "VREF1 replica loop
       oscillates at ss").
     - Every channel bench and csa_stb find their operating point at all five corners
       (``sim csa_stb``, ``sim pdh --corner ss_cold``, ``sim enc --corner ss_hot``). Project
       row replica_swing holds the replica's gate still after a 10 fC step at every corner,
       and the planted fault tests/faults/replica_zero_resistor.patch must trip it.
   * - CR3
     - major
     - csa_stb replaced S1's virtual ground with an ideal source.
     - csa_stb now loads G with the first shaper stage as built (C1 into S1, R2 and C2, and
       the T network's input).
     - Rows csa_pm and lc_pm at 0.5, 1.5 and 3 pF on the extracted core: 94.7 to 126.4 deg
       and 64.2 to 82.4 deg over the five corners (``sim csa_stb``), and the core's own row
       in signoff/odepix_csa.toml.
   * - CR4
     - major
     - The track loop's margin at the 2 to 6 nA where the peak is found was not measured, and
       pd_stb used ideal paths for the switches.
     - pd_stb adds 2, 6 and 20 nA with the real switches in the loop, broken at a series
       resistor in each detector. The diode became several fingers with a source resistor,
       and the amplifier runs at 20 uA.
     - Row pd_pm: 58.2 deg worst (PDN at 2 nA, ff_cold), every corner, both detectors and
       phases (``sim pd_stb``). The slower loop holds the 300 ns positive lobe of the
       bipolar transient 1.64 mV low at tt, so function_tt is open (signoff/pending).
   * - CR5
     - major
     - IN follows VDD through the input device's source, so a 0.7 mV VDD step reaches the
       threshold.
     - The input device has its own supply pin, VDDIN. Its noise limit is in the datasheet.
     - Project row supply_step: OUT's disturbance for a 10 mV VDD step with 100 ns edges
       through 1 ohm, at most 7.5 mV. -5.4 mV at tt (``sim supply --corner tt``).
   * - CR6
     - major
     - The trim step followed rhigh's absolute value and temperature, and the trim bench
       searched a new code at each corner.
     - The DAC unit current is vdd/2 across matched rhigh, so the step is a resistor ratio.
       The bench searches each seed's code at 27 C and reads it at -20, 27 and 85 C.
     - Row trim_offset, 20 seeds: worst -1.13 mV over the three temperatures and both
       discriminators (``sim trim --corner tt``). Project row disc_delay.
   * - CR7
     - major
     - A detector's reset kicked OUT by 16 mV, and by 75 mV after 80 fC.
     - In reset a detector's feedback node is joined to Ch instead of OUT, its input switch
       closes only in track with a gate that ramps over about 100 ns, and the feedback switch
       closes only after the input switch has opened. S3 also drives 15 pF at OUT.
     - Project rows reset_kick and reset_kick_flags: -2.7 and +2.4 mV at tt, -2.6 and +2.3 mV
       at ff_cold, no false flag (``sim reset_kick``). The slow corners wait for their
       operating point.
   * - CR8
     - minor
     - The rigs put ideal parts between the IP's blocks.
     - Thresholds come from sources at vdd/2 plus or minus the threshold through 1 kOhm. RST_N
       forces the reset level shifters' outputs, and the XSPICE gates are gone from the rig.
     - chain and pdh.
   * - CR9
     - minor
     - The table gave DR10, DR11 and DR13 copies of DR1's status, under another file name.
     - This table, with each row's own run.
     - The table itself.
   * - CR10
     - major
     - rhigh and cmim move every shaper time constant together, so the peak falls between
       0.6 and 1.5 us.
     - A 4-bit peaking-time code switches matched parts of R2, the T capacitor, C4 and C3
       together. The channel brings it out as ptrim<3:0>, and the gain bench sets it with
       GTRIM from the same 10 fC pulse, as a calibration at test would. The deck benches
       take the codes found at 27 C for each process.
     - Project row peaking_time (shaper_stb, searched at each corner). The gain bench prints
       the held peak time at its codes: 969.7 ns at tt and 994.6 ns at ff and 27 C
       (``sim gain``). Open: a code set at 27 C moves 17 % from -20 to 85 C, so the channel
       peaks at 888.2 ns at tt and 85 C (``sim pdh --corner tt --at temp=85``). The shaper's
       time-constant resistors are now rppd (+170 ppm/K), and the 27 C code holds 1007.5 to
       1055.5 ns from -20 to 85 C at tt (the gain bench's first pulse, run by hand at each
       temperature).
   * - CR11
     - major
     - CI took 83 minutes.
     - The gain code comes from one run at code 4 and is confirmed by the held run at the chosen
       code. Each channel bench takes its operating point by Newton from the nodesets alone, so a
       corner where that fails ends in seconds instead of spending 30 minutes in gmin and
       source stepping and a transient fallback; a run that still starts latched is stopped
       when IN falls below 1.5 V. The channel's filter resistors are MOS in triode, because rhigh at zero current
       tripled the Newton iterations a timestep.
     - The .ci/run time in the README.
   * - CR12
     - minor
     - The pdh post's gain figure was off by 10^6.
     - Scale corrected, and each post's printed figures get a known-answer test.
     - tests/test_posts.py.

Review after the corners
------------------------

The channel with the drawn CSA core was reviewed at 85 C and at ss_cold from the enc bench's
own .noise result, split by device and band, and from the reset_kick waveform at ss_cold. The
figures below are from the extracted core with the other blocks' schematics, at the codes of the
27 C calibration of commit d912579.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - CR13
     - critical
     - The shaper's own noise was 154 e at tt and 170 e at ss_hot (85 C): too little charge
       gain ahead of R2 and the T network, and amplifier loads as noisy as the input pairs.
     - Stages 2 and 3 at half the impedance (every resistor and trim capacitor scaled), wider
       input pairs for a1 and a2, degenerated mirror loads, a slower stage 3. Cf, C1 and C2
       are unchanged, because the CSA output's upswing at ff_hot and S1's swing at 80 fC leave
       no room for more charge gain.
     - enc row, met: 173.6 e at tt, 181.5 e at ss_hot, 165.2 e at ff_hot (``sim enc``). The
       shaper gives 114.0 e at tt, against its budget of 60 e. R2 alone gives 58.6 e and its
       trim segments 37.1 e; halving R2's share needs C1 and C2 twice as large, which is not
       built.
   * - CR14
     - critical
     - 124 to 146 e lay below 30 kHz, most of it the bias generators and VREF1's own filter
       reaching OUT through S1's reference, and VBL's divider and buffer reaching OUT through
       S3's gain string.
     - VREF1 filtered to about 1 Hz at S1's input by a weak-inversion PMOS of about 3 GOhm
       and 44 pF, VBL's divider to about 4 Hz by a weak-inversion channel and 60 pF, each
       bypassed while RST_N is low. The nb and pb lines are filtered near 10 kHz, and the VBL
       buffer is a low-noise weak-inversion design. The follower's gate resistor is 190 Ohm.
     - Project row enc_low (at most 75 e below 30 kHz): 58.3 e at tt and 60.8 e at ss_hot. The
       review's aim of 30 e below 30 kHz for everything but the leakage and its compensation
       is not met: the rest is about 48 e at ss_hot, mostly R2 and the baseline holder's
       mirrors (24.3 e). Planted fault tests/faults/vref1_bypass_closed.patch leaves the
       bypass closed and raises enc_low to 105.5 e at ss_hot. supply_step: -5.37 mV at tt.
   * - CR15
     - major
     - The fold node's sink gave 39 e against the input device's 50 e.
     - The sink is degenerated by about 1 kOhm of rppd and biased from its own replica.
     - enc, top contributors: the sink and its resistors give about 24 e at tt and ss_hot,
       0.22 of the input device's noise power.
   * - CR16
     - major
     - The gain row was judged after a calibration at the corner's own temperature.
     - The calibration is its own bench (calibrate), run once at 27 C for each process by
       ``make codes``. The gain bench holds 10 fC with those codes at every corner and prints
       the drift of the shaper's gain from 27 C.
     - gain row at every corner (``sim gain``), with drift_pct printed.
   * - CR17
     - critical
     - At ss_cold a collected pulse was held short (8.65 against 9.47 mV/fC) and OUT
       undershot by -13 mV, which raised a false FLAGN.
     - The cause was not the swing. For a rising CSA output Mf conducts exponentially, and the
       Mpz copies, whose gate replica G's step lifted by about 60 mV, carried a tenth of the
       matching current. The Mpz gate network is now Mf's scaled by 20 in every part. The
       benches set their test steps from Ctest at the corner's capacitance and read the charge
       through Ctest alone, so the 80 fC point is 80 fC.
     - reset_kick at ss_cold, pol 1: no false flag, -0.85 mV. Project row compression (held
       gain at 80 fC against 10 fC within 1 %): pol 1 still misses, -2.3 % at tt and -4.3 % at
       ff_cold, listed in signoff/pending. The held-peak sweep from 1 to 80 fC is not built.
   * - CR18
     - minor
     - The enc row's pending reason stated that no third attempt is made.
     - The attempts are recorded in doc/failures.md. The enc row is met and off the pending
       list.
     - signoff/pending.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - LF1
     - critical
     - 2 fC lost after a strobed 80 fC lobe: Ch left beyond OUT.
     - Clamp gate biased always; Ch switched to the clamp in reset.
     - rearm_hold_error, rearm_flag_delay (reset_kick): met at every corner.
