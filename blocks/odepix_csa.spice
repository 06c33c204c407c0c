.subckt odepix_csa vdd vddin vss in tp pz vref1 nb pb

* INPUT DEVICE AND FOLDED CASCODE
* The input device has its own supply pin. IN sits one Vsg below it and the pixel's
* capacitance returns to a quiet bias, so every millivolt on this pin is 1.5 fC at the input.
xm1 fold in vddin vddin sg13_hv_pmos w=480u l=0.4u ng=24          ; 0.5 pF of gate for Cdet/3, gm about 3.3 mS at 250 uA
xmsink fold nsg sinks vss sg13_hv_nmos w=224u l=1u ng=8          ; 56 references, 290 uA
xrs1 sinks vss vss rppd w=1u l=31.5u                            ; eight in parallel, 1 kOhm and 0.3 V
xrs2 sinks vss vss rppd w=1u l=31.5u
xrs3 sinks vss vss rppd w=1u l=31.5u
xrs4 sinks vss vss rppd w=1u l=31.5u
xrs5 sinks vss vss rppd w=1u l=31.5u
xrs6 sinks vss vss rppd w=1u l=31.5u
xrs7 sinks vss vss rppd w=1u l=31.5u
xrs8 sinks vss vss rppd w=1u l=31.5u
xmcn g vcn fold vss sg13_hv_nmos w=20u l=0.5u ng=2              ; 40 uA, wide for a high fold-node pole
xmcp g vcp loadp vdd sg13_hv_pmos w=16u l=0.5u ng=2
xmload loadp pbf vdd vdd sg13_hv_pmos w=32u l=2u ng=2           ; 8 pb units, 40 uA

* SINK REFERENCE
* The degeneration takes the sink's noise below a quarter of the input device's. The sink's
* gate comes from a degenerated replica at 1/56 of its width and resistor, fed by one pb unit,
* so the current holds over the resistor's corners. rppd moves 10 % over the corners where
* rhigh moves 35 %, which would take the sink out of saturation at ss_cold.
xmsr nsr pbf vdd vdd sg13_hv_pmos w=4u l=2u
xmsd nsr nsr sr1 vss sg13_hv_nmos w=4u l=1u
xrsd1 sr1 sr2 vss rppd w=1u l=31.5u                             ; seven in series
xrsd2 sr2 sr3 vss rppd w=1u l=31.5u
xrsd3 sr3 sr4 vss rppd w=1u l=31.5u
xrsd4 sr4 sr5 vss rppd w=1u l=31.5u
xrsd5 sr5 sr6 vss rppd w=1u l=31.5u
xrsd6 sr6 sr7 vss rppd w=1u l=31.5u
xrsd7 sr7 vss vss rppd w=1u l=31.5u

* QUIET BIAS LINES
* The sink and the cascode load put their gate noise straight onto the signal path. Both
* gates are filtered here to a few kHz, well below the shaper's band, and the pb filter returns
* to vdd so that the load's Vsg holds through a supply step. The nb line is used unfiltered:
* its devices reach G only through a cascode or through VREF1's own filter.
* The filter resistors carry no DC current. They are long MOS devices in deep triode rather
* than rhigh, because the rhigh model needs three times the Newton iterations a timestep
* when it carries no current, which made every channel transient several times slower.
xrnsg nsr vdd nsg vss sg13_hv_nmos w=0.5u l=200u                ; 3.4 MOhm in triode at tt, corner 2.3 kHz
xcnsg1 nsg vss cap_cmim w=57.7u l=57.7u                         ; four of these, 20 pF
xcnsg2 nsg vss cap_cmim w=57.7u l=57.7u
xcnsg3 nsg vss cap_cmim w=57.7u l=57.7u
xcnsg4 nsg vss cap_cmim w=57.7u l=57.7u
xrpbf pb vss pbf vdd sg13_hv_pmos w=0.5u l=200u                 ; 9.4 MOhm in triode at tt, corner 1.7 kHz
xcpbf1 vdd pbf cap_cmim w=57.7u l=57.7u                         ; two of these, 10 pF
xcpbf2 vdd pbf cap_cmim w=57.7u l=57.7u

* CASCODE GATE BIAS
* vcn moves the fold node, which the input device's and the sink's output conductances turn
* into current at G, so its diode is filtered like the bias lines. vcp moves only the load's
* source, against that device's much smaller conductance, and is left as it is.
xmbp vcnd pbf vdd vdd sg13_hv_pmos w=4u l=2u
xmbn vcnd vcnd vss vss sg13_hv_nmos w=1u l=9u                   ; fold near 0.8 V, 0.66 V at ss_cold
xrvcn vcnd vdd vcn vss sg13_hv_nmos w=0.5u l=200u               ; 7 MOhm in triode at tt, corner 4.5 kHz
xcvcn vcn vss cap_cmim w=57.7u l=57.7u
xmbp2 vcp vcp vdd vdd sg13_hv_pmos w=1u l=2u                    ; leaves about 0.4 V on the load source
xmbn2 vcp nb vss vss sg13_hv_nmos w=2u l=2u

* FOLLOWER
* The series gate resistor is also the loop-gain break point of the csa_stb testbench. Its
* thermal noise lands whole on G, so it is a wide square of a few hundred ohms.
xrg g fg vss rhigh w=4u l=0.5u
xmfo vss fg out out sg13_hv_pmos w=40u l=0.5u ng=4              ; low Vsg keeps G above the cascode at ss_cold
xmfs out pbf vdd vdd sg13_hv_pmos w=32u l=2u ng=2               ; 40 uA

* FEEDBACK, TEST AND POLE-ZERO CAPACITORS
* One 100 fF cmim unit throughout: Cf 3, Ctest 2, C1 60.
xcf1 out in cap_cmim w=8.165u l=8.165u
xcf2 out in cap_cmim w=8.165u l=8.165u
xcf3 out in cap_cmim w=8.165u l=8.165u
xct1 tp in cap_cmim w=8.165u l=8.165u
xct2 tp in cap_cmim w=8.165u l=8.165u
xc1_1 g pz cap_cmim w=8.165u l=8.165u
xc1_2 g pz cap_cmim w=8.165u l=8.165u
xc1_3 g pz cap_cmim w=8.165u l=8.165u
xc1_4 g pz cap_cmim w=8.165u l=8.165u
xc1_5 g pz cap_cmim w=8.165u l=8.165u
xc1_6 g pz cap_cmim w=8.165u l=8.165u
xc1_7 g pz cap_cmim w=8.165u l=8.165u
xc1_8 g pz cap_cmim w=8.165u l=8.165u
xc1_9 g pz cap_cmim w=8.165u l=8.165u
xc1_10 g pz cap_cmim w=8.165u l=8.165u
xc1_11 g pz cap_cmim w=8.165u l=8.165u
xc1_12 g pz cap_cmim w=8.165u l=8.165u
xc1_13 g pz cap_cmim w=8.165u l=8.165u
xc1_14 g pz cap_cmim w=8.165u l=8.165u
xc1_15 g pz cap_cmim w=8.165u l=8.165u
xc1_16 g pz cap_cmim w=8.165u l=8.165u
xc1_17 g pz cap_cmim w=8.165u l=8.165u
xc1_18 g pz cap_cmim w=8.165u l=8.165u
xc1_19 g pz cap_cmim w=8.165u l=8.165u
xc1_20 g pz cap_cmim w=8.165u l=8.165u
xc1_21 g pz cap_cmim w=8.165u l=8.165u
xc1_22 g pz cap_cmim w=8.165u l=8.165u
xc1_23 g pz cap_cmim w=8.165u l=8.165u
xc1_24 g pz cap_cmim w=8.165u l=8.165u
xc1_25 g pz cap_cmim w=8.165u l=8.165u
xc1_26 g pz cap_cmim w=8.165u l=8.165u
xc1_27 g pz cap_cmim w=8.165u l=8.165u
xc1_28 g pz cap_cmim w=8.165u l=8.165u
xc1_29 g pz cap_cmim w=8.165u l=8.165u
xc1_30 g pz cap_cmim w=8.165u l=8.165u
xc1_31 g pz cap_cmim w=8.165u l=8.165u
xc1_32 g pz cap_cmim w=8.165u l=8.165u
xc1_33 g pz cap_cmim w=8.165u l=8.165u
xc1_34 g pz cap_cmim w=8.165u l=8.165u
xc1_35 g pz cap_cmim w=8.165u l=8.165u
xc1_36 g pz cap_cmim w=8.165u l=8.165u
xc1_37 g pz cap_cmim w=8.165u l=8.165u
xc1_38 g pz cap_cmim w=8.165u l=8.165u
xc1_39 g pz cap_cmim w=8.165u l=8.165u
xc1_40 g pz cap_cmim w=8.165u l=8.165u
xc1_41 g pz cap_cmim w=8.165u l=8.165u
xc1_42 g pz cap_cmim w=8.165u l=8.165u
xc1_43 g pz cap_cmim w=8.165u l=8.165u
xc1_44 g pz cap_cmim w=8.165u l=8.165u
xc1_45 g pz cap_cmim w=8.165u l=8.165u
xc1_46 g pz cap_cmim w=8.165u l=8.165u
xc1_47 g pz cap_cmim w=8.165u l=8.165u
xc1_48 g pz cap_cmim w=8.165u l=8.165u
xc1_49 g pz cap_cmim w=8.165u l=8.165u
xc1_50 g pz cap_cmim w=8.165u l=8.165u
xc1_51 g pz cap_cmim w=8.165u l=8.165u
xc1_52 g pz cap_cmim w=8.165u l=8.165u
xc1_53 g pz cap_cmim w=8.165u l=8.165u
xc1_54 g pz cap_cmim w=8.165u l=8.165u
xc1_55 g pz cap_cmim w=8.165u l=8.165u
xc1_56 g pz cap_cmim w=8.165u l=8.165u
xc1_57 g pz cap_cmim w=8.165u l=8.165u
xc1_58 g pz cap_cmim w=8.165u l=8.165u
xc1_59 g pz cap_cmim w=8.165u l=8.165u
xc1_60 g pz cap_cmim w=8.165u l=8.165u

* FEEDBACK MOS AND POLE-ZERO COPIES
xmf out vgf in in sg13_hv_pmos w=1u l=10u                       ; weak inversion, about 55 pA forward current
xmpz1 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz2 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz3 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz4 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz5 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz6 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz7 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz8 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz9 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz10 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz11 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz12 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz13 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz14 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz15 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz16 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz17 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz18 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz19 g vgz pz pz sg13_hv_pmos w=1u l=10u
xmpz20 g vgz pz pz sg13_hv_pmos w=1u l=10u

* GATE REPLICAS
* Each buffer copies its reference (IN for Mf, VREF1 for Mpz) onto the source of a diode
* replica, so that the gate sits a fixed Vsg below the fixed end of its device.
xmrf vgf vgf srcf srcf sg13_hv_pmos w=40u l=10u ng=2            ; 40 x Mf
xmrfs vgf nn vss vss sg13_hv_nmos w=1u l=5u
xmrfb srcf nn vss vss sg13_hv_nmos w=19u l=5u ng=10              ; loads srcf like srcz
xmbf1 bufd in tailf vss sg13_hv_nmos w=4u l=2u
xmbf2 srcf srcf tailf vss sg13_hv_nmos w=4u l=2u
xmbf3 bufd bufd vdd vdd sg13_hv_pmos w=2u l=4u
xmbf4 srcf bufd vdd vdd sg13_hv_pmos w=2u l=4u
xmbf5 tailf nb vss vss sg13_hv_nmos w=1u l=10u                  ; about 0.5 uA

* The Mpz side is the Mf side scaled by 20 in every device: replica, current and gate load.
* Its drains couple 20 times Mf's gate-drain capacitance onto vgz, so vgz and vgf then move
* by the same fraction of their drain steps and recover with the same time constant, and the
* copies keep 20 times Mf's current through a full-scale pulse. xmrfb gives srcf the same
* load current as srcz, so both buffers keep the same offset.
xmrz1 vgz vgz srcz srcz sg13_hv_pmos w=400u l=10u ng=20          ; two of these, 20 x xmrf
xmrz2 vgz vgz srcz srcz sg13_hv_pmos w=400u l=10u ng=20
xmrzs vgz nn vss vss sg13_hv_nmos w=20u l=5u ng=10              ; 20 x xmrfs, about 24 nA
xcgz vgz vss cap_cmim w=35u l=35u                              ; 1.8 pF, makes up vgz's wiring to 20 x vgf's
xmbz1 bufzd vref1 tailz vss sg13_hv_nmos w=4u l=2u
xmbz2 srcz srcz tailz vss sg13_hv_nmos w=4u l=2u
xmbz3 bufzd bufzd vdd vdd sg13_hv_pmos w=2u l=4u
xmbz4 srcz bufzd vdd vdd sg13_hv_pmos w=2u l=4u
xmbz5 tailz nb vss vss sg13_hv_nmos w=1u l=10u

* NANOAMPERE LADDER
xmladder nn pbf vdd vdd sg13_hv_pmos w=0.5u l=20u                    ; about 60 nA
xmnn nn nn vss vss sg13_hv_nmos w=20u l=2u ng=2

* LEAKAGE COMPENSATION
xms1 ctl out lctail vss sg13_hv_nmos w=2u l=10u
xms2 lcd in lctail vss sg13_hv_nmos w=2u l=10u                  ; small gate on IN
xms3 lcd lcd vdd vdd sg13_hv_pmos w=2u l=10u
xms4 ctl lcd vdd vdd sg13_hv_pmos w=2u l=10u
xms5 lctail nn vss vss sg13_hv_nmos w=0.5u l=30u                ; about 0.13 nA, sets the loop crossover
xcint1 ctl vdd cap_cmim w=57.7u l=57.7u                         ; 10 pF integrator
xcint2 ctl vdd cap_cmim w=57.7u l=57.7u
* The series resistor is the loop-gain break point of the csa_stb testbench.
xrb ctl ctlg vss rhigh w=0.5u l=2u
xrdeg vdd lcs vss rhigh w=0.5u l=138u                           ; 400 kOhm, gain independent of current
xmt lcn ctlg lcs vdd sg13_hv_pmos w=10u l=1u
xmln lcn lcn vss vss sg13_hv_nmos w=4u l=2u
xmln2 lcm lcn vss vss sg13_hv_nmos w=4u l=2u
xmlb lcm lcm vdd vdd sg13_hv_pmos w=100u l=4u ng=10
xmlo in lcm vdd vdd sg13_hv_pmos w=1u l=4u                      ; 1/100 of the control current into IN

* VREF1 REPLICA
* A 20 uA copy of the follower at its current density is closed around by a two-stage
* amplifier that puts the copy's source at IN, so its gate sits at G's DC level whenever Mf's
* Vds is zero. IN carries no pulse, so VREF1 follows none, and every node here is biased in
* microamperes. The MOS resistors and 20 pF keep the amplifier's noise below the band.
xmrep vss rgate rsrc rsrc sg13_hv_pmos w=20u l=0.5u ng=2       ; half the follower, wide for low 1/f noise
xmreps rsrc pbf vdd vdd sg13_hv_pmos w=16u l=2u ng=2            ; four pb units, 20 uA
xmra ra rsrc rtail vss sg13_hv_nmos w=20u l=2u ng=2             ; 40 um2 for about 1 mV of offset
xmrb rb in rtail vss sg13_hv_nmos w=20u l=2u ng=2
xmrt rtail nb vss vss sg13_hv_nmos w=1u l=2u                   ; 2.5 uA, gm1 sets the crossover
xmrla ra ra vdd vdd sg13_hv_pmos w=4u l=4u
xmrlb rb ra vdd vdd sg13_hv_pmos w=4u l=4u
xmr2 rgate rb vdd vdd sg13_hv_pmos w=32u l=4u ng=4              ; second stage, about 20 uA
xmr2s rgate nb vss vss sg13_hv_nmos w=8u l=2u ng=2
* The zero resistor must lie between 1/gm2 and 1/gm1: above 1/gm1 the loop gain levels off
* at gm1 Rz past the zero and crosses over among the parasitic poles. The triode resistor moves
* by about 2.5 times over the corners, so gm2 is eight times gm1 to leave that range wide, and
* the crossover is held near 1.5 MHz by gm1 and Cc.
xrrz rb vss rzc vdd sg13_hv_pmos w=2u l=0.8u                   ; about 9 kOhm in triode at tt
xcrc rzc rgate cap_cmim w=44.7u l=44.7u                         ; 3 pF Miller capacitor
xrrefn rgate vdd vref1 vss sg13_hv_nmos w=0.5u l=200u           ; together 6.5 MOhm at tt, corner 1.2 kHz
xrrefp rgate vss vref1 vdd sg13_hv_pmos w=0.5u l=200u
xcref1 vref1 vss cap_cmim w=57.7u l=57.7u                       ; four of these, 20 pF
xcref2 vref1 vss cap_cmim w=57.7u l=57.7u
xcref3 vref1 vss cap_cmim w=57.7u l=57.7u
xcref4 vref1 vss cap_cmim w=57.7u l=57.7u

.ends
