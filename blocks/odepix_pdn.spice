.subckt odepix_pdn vdd vddd vss in out ph2 rst pkf nb pb

* HOLD CAPACITOR
xch hold vss cap_cmim w=36.5u l=36.5u                  ; 2.0 pF

* INPUT SWITCHES
* In reset fb is left on Ch, which the clamp brings near in, and not on in. Closing fb onto in
* at its held level would dump the input gate charge onto the shared shaper output. The input
* switch closes only in track, and the feedback switch only once the input switch is open.
* The input switch's gate rises over about 100 ns, so its channel charge reaches in slowly.
xswin fb ingate in vss sg13_hv_nmos w=1u l=0.45u       ; track, in stays 1.4 V or more below vdd
xswfb fb feedgate out vss sg13_hv_nmos w=1u l=0.45u    ; hold, out back to the inverting input
xswrst fb rst hold vss sg13_hv_nmos w=1u l=0.45u       ; reset, fb follows Ch
cw_in in vss 10f                                       ; wire estimate
cw_out out vss 10f                                     ; wire estimate

* INPUT PAIR
* The series gate resistors are the loop-break points of the pd_stb testbench.
xrhold hold holdgate vss rhigh w=0.5u l=1u
xrfb fb fbgate vss rhigh w=0.5u l=1u
xinp fx holdgate tail vdd sg13_hv_pmos w=32u l=1u ng=8 ; track loop crosses near 1.2 MHz at 2 nA
xinn fy fbgate tail vdd sg13_hv_pmos w=32u l=1u ng=8
xtail tail pb vdd vdd sg13_hv_pmos w=16u l=2u          ; 20 uA

* FOLDED CASCODE
* Wide bottom sinks and cascodes keep the gain down to about 0.4 V, where the diode rests
* when the one-way device carries a few nA at the end of tracking. The sinks carry 15 uA against
* the 20 uA tail, so the output swings 15 uA either way and the cascodes keep 5 uA.
xbotx fx nt vss vss sg13_hv_nmos w=60u l=2u ng=12      ; 15 uA
xboty fy nt vss vss sg13_hv_nmos w=60u l=2u ng=12
xcasx pl nb fx vss sg13_hv_nmos w=10u l=1u ng=2        ; nb leaves the sinks about 0.25 V
xcasy ao nb fy vss sg13_hv_nmos w=10u l=1u ng=2
xpcasl pl pc sl vdd sg13_hv_pmos w=2u l=1u
xpcasr ao pc sr vdd sg13_hv_pmos w=2u l=1u
xtopl sl pl vdd vdd sg13_hv_pmos w=4u l=2u             ; 5 uA
xtopr sr pl vdd vdd sg13_hv_pmos w=4u l=2u

* LOCAL BIAS
xntd nt nt vss vss sg13_hv_nmos w=20u l=2u ng=4        ; a third of the sink W/L at 5 uA
xnts nt pb vdd vdd sg13_hv_pmos w=4u l=2u
xpcd pc pc vdd vdd sg13_hv_pmos w=1u l=2u              ; pc about vdd - 1.5 V
xpcs pc nb vss vss sg13_hv_nmos w=2u l=2u

* ONE-WAY DEVICE
* The amplifier sources current into a diode that the one-way device mirrors, so the track loop
* has one integrator (Ch) whatever the current. The diode is eleven fingers of the one-way device
* and pg carries little gate, so the pole of pg stays clear of the crossover down to 2 nA. The
* source resistor raises the mirror ratio at microamperes, which the steep edge of an 80 fC
* lobe needs, and does nothing at nanoamperes. No cascode is used, because pg rests within
* about 0.5 V of vss at the end of tracking and its step to the rail barely moves Ch.
xswpg pg pgswitch ao vss sg13_hv_nmos w=0.5u l=0.45u
xpgdown pg outgate vss vss sg13_hv_nmos w=0.5u l=0.45u ; gate to its rail in hold
xdiode pg pg dsource vss sg13_hv_nmos w=1.5u l=0.5u ng=3
xrdiode dsource vss vss rhigh w=0.5u l=8u              ; 26 kOhm
xoneway hold pg vss vss sg13_hv_nmos w=0.5u l=0.5u

* LOW-CURRENT DIODE
* As in odepix_pdp, eight of the eleven fingers run from a 150 nA sink and drop out of the
* diode above some tens of nA, where the loop then crosses over 1.5 to 1.7 times as high.
xdiodelow pg pg lowsource vss sg13_hv_nmos w=4u l=0.5u ng=8
xlowcap lowsource lowbias vss vss sg13_hv_nmos w=5u l=1u
xlowdiode lowbias lowbias vss vss sg13_hv_nmos w=5u l=1u
xlowref lowbias pb vdd vdd sg13_hv_pmos w=0.5u l=8u    ; 150 nA

* PEAK FLAG
* The same chain as in odepix_pdp with the device types swapped and a 0.6 uA threshold.
xlimit sense nb vss vss sg13_hv_nmos w=2u l=2u         ; clips the sense branch at 5 uA
xsense fsense pg sense vss sg13_hv_nmos w=1u l=0.5u ng=2
xfdiode fsense fsense vdd vdd sg13_hv_pmos w=0.5u l=4u
xfmirror fcompare fsense vdd vdd sg13_hv_pmos w=1u l=0.5u
xthreshold fcompare nb vss vss sg13_hv_nmos w=0.5u l=4u  ; 0.6 uA
xcmpp stopped fcompare vdd vdd sg13_hv_pmos w=2u l=0.4u  ; high trip point
xcmpn stopped fcompare vss vss sg13_hv_nmos w=0.5u l=1u
xchgp charging stopped vdd vdd sg13_hv_pmos w=1u l=0.4u
xchgn charging stopped vss vss sg13_hv_nmos w=0.5u l=0.45u

* FLAG OUTPUT, LOGIC SUPPLY
xpkfp1 pkfmid charging vddd vddd sg13_hv_pmos w=2u l=0.4u
xpkfp2 pkf trackgate pkfmid vddd sg13_hv_pmos w=2u l=0.4u
xpkfn1 pkf charging vss vss sg13_hv_nmos w=1u l=0.45u
xpkfn2 pkf trackgate vss vss sg13_hv_nmos w=1u l=0.45u

* PHASE LOGIC
xtrkp1 trackmid ph2 vdd vdd sg13_hv_pmos w=2u l=0.4u
xtrkp2 track rst trackmid vdd sg13_hv_pmos w=2u l=0.4u
xtrkn1 track ph2 vss vss sg13_hv_nmos w=1u l=0.45u
xtrkn2 track rst vss vss sg13_hv_nmos w=1u l=0.45u
xtrbp trackgate track vdd vdd sg13_hv_pmos w=1u l=0.4u
xtrbn trackgate track vss vss sg13_hv_nmos w=0.5u l=0.45u
xpsp pgswitch trackgate vdd vdd sg13_hv_pmos w=1u l=0.4u
xpsn pgswitch trackgate vss vss sg13_hv_nmos w=0.5u l=0.45u
xphp ph2b ph2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xphn ph2b ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xogp outgate ph2b vdd vdd sg13_hv_pmos w=1u l=0.4u
xogn outgate ph2b vss vss sg13_hv_nmos w=0.5u l=0.45u
xigp ingate trackgate vdd vdd sg13_hv_pmos w=0.5u l=4u
xign ingate trackgate vss vss sg13_hv_nmos w=1u l=0.45u
xcig ingate vss cap_cmim w=8u l=8u                     ; 96 fF
xiop inopen ingate vdd vdd sg13_hv_pmos w=1u l=0.4u
xion inopen ingate vss vss sg13_hv_nmos w=0.5u l=0.45u
xfnp1 feednand ph2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xfnp2 feednand inopen vdd vdd sg13_hv_pmos w=1u l=0.4u
xfnn1 feednand ph2 feedmid vss sg13_hv_nmos w=1u l=0.45u
xfnn2 feedmid inopen vss vss sg13_hv_nmos w=1u l=0.45u
xfgp feedgate feednand vdd vdd sg13_hv_pmos w=1u l=0.4u
xfgn feedgate feednand vss vss sg13_hv_nmos w=0.5u l=0.45u
xrbp rstb rst vdd vdd sg13_hv_pmos w=1u l=0.4u
xrbn rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD OUTPUT
xswout out outgate ao vss sg13_hv_nmos w=1u l=0.45u

* RESET CLAMP
* As in odepix_pdp, the replica runs in every phase and a switch joins Ch to the clamp in rst.
* During rst the diode carries about 5 uA and the one-way device draws about 7 uA out of Ch, so
* Ch reaches its reset level, 50 to 130 mV above in, within the four clocks of the least reset.
xclampsw hold rst clampsource vss sg13_hv_nmos w=8u l=0.45u ng=2   ; Ch at 0.8 to 1.7 V
xclamp vdd gate clampsource vss sg13_hv_nmos w=32u l=0.5u ng=8     ; about a quarter of the replica's density
xreplica gate gate in vss sg13_hv_nmos w=1.5u l=0.75u
xrepsource gate pb vdd vdd sg13_hv_pmos w=2u l=5u       ; 1 uA into in
xpgsw pg rstb pgsource vdd sg13_hv_pmos w=1u l=0.4u
xpgsource pgsource pb vdd vdd sg13_hv_pmos w=4u l=2u    ; 5 uA through the diode

.ends odepix_pdn
