.subckt odepix_pdp vdd vddd vss in out ph2 rst pkf nb pb

* HOLD CAPACITOR
xch hold vss cap_cmim w=36.5u l=36.5u                  ; 2.0 pF

* INPUT SWITCHES
* In reset fb is left on Ch, which the clamp brings near in, and not on in. Closing fb onto in
* at its held level would dump the input gate charge onto the shared shaper output. The input
* switch closes only in track, and the feedback switch only once the input switch is open.
* The input switch's gate falls over about 100 ns, so its channel charge reaches in slowly.
xswin fb ingate in vdd sg13_hv_pmos w=1u l=0.4u        ; track, in sits 1.4 V or more above vss
xswfb fb feedgate out vdd sg13_hv_pmos w=1u l=0.4u     ; hold, out back to the inverting input
xswrst fb rstb hold vdd sg13_hv_pmos w=1u l=0.4u       ; reset, fb follows Ch
cw_in in vss 10f                                       ; wire estimate
cw_out out vss 10f                                     ; wire estimate

* INPUT PAIR
* The series gate resistors are the loop-break points of the pd_stb testbench.
xrhold hold holdgate vss rhigh w=0.5u l=1u
xrfb fb fbgate vss rhigh w=0.5u l=1u
xinp fx holdgate tail vss sg13_hv_nmos w=40u l=1u ng=8 ; track loop crosses near 1.7 MHz at 2 nA
xinn fy fbgate tail vss sg13_hv_nmos w=40u l=1u ng=8
xtail tail nb vss vss sg13_hv_nmos w=8u l=2u           ; 20 uA

* FOLDED CASCODE
* Wide top sources and cascodes keep the gain up to about vdd - 0.4 V, where the diode rests
* when the one-way device carries a few nA at the end of tracking. The tops carry 15 uA against
* the 20 uA tail, so the output swings 15 uA either way and the cascodes keep 5 uA.
xtopx fx pt vdd vdd sg13_hv_pmos w=60u l=1u ng=12      ; 15 uA
xtopy fy pt vdd vdd sg13_hv_pmos w=60u l=1u ng=12
xcasx nl pc fx vdd sg13_hv_pmos w=10u l=1u ng=2
xcasy ao pc fy vdd sg13_hv_pmos w=10u l=1u ng=2
xncasl nl nc sl vss sg13_hv_nmos w=2u l=1u
xncasr ao nc sr vss sg13_hv_nmos w=2u l=1u
xbotl sl nl vss vss sg13_hv_nmos w=2u l=2u             ; 5 uA
xbotr sr nl vss vss sg13_hv_nmos w=2u l=2u

* LOCAL BIAS
xptd pt pt vdd vdd sg13_hv_pmos w=20u l=1u ng=4        ; a third of the top W/L at 5 uA
xpts pt nb vss vss sg13_hv_nmos w=2u l=2u
xpcd pc pc vdd vdd sg13_hv_pmos w=2.4u l=1u            ; pc about vdd - 1.0 V leaves the tops 0.17 V
xpcs pc nb vss vss sg13_hv_nmos w=2u l=2u
xncd nc nc vss vss sg13_hv_nmos w=1u l=4u              ; nc about 1.25 V
xncs nc pb vdd vdd sg13_hv_pmos w=4u l=2u

* ONE-WAY DEVICE
* The amplifier sinks current from a diode that the one-way device mirrors, so the track loop
* has one integrator (Ch) whatever the current. The diode is seven fingers of the one-way device
* and pg carries little gate, so the pole of pg stays clear of the crossover down to 2 nA. The
* source resistor raises the mirror ratio at microamperes, which the steep edge of an 80 fC
* lobe needs, and does nothing at nanoamperes. No cascode is used, because pg rests within
* about 0.5 V of vdd at the end of tracking and its step to the rail barely moves Ch.
xswpg pg pgswitch ao vdd sg13_hv_pmos w=0.5u l=0.4u
xpgup pg outgate vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; gate to its rail in hold
xdiode pg pg dsource vdd sg13_hv_pmos w=1u l=0.5u ng=2
xrdiode vdd dsource vss rhigh w=0.5u l=3.6u            ; 12 kOhm
xoneway hold pg vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* LOW-CURRENT DIODE
* Five of the diode's fingers run from a 150 nA source, so they take part only while the one-way
* device carries less than about 30 nA. At 2 nA the diode is all seven fingers, and the pg pole
* sets the margin. From some tens of nA up only two fingers remain, and the loop crosses over
* about twice as high, which a 300 ns lobe needs to be held to its top. The source is a wide
* device in weak inversion, so its knee is sharp and it barely degenerates the fingers at 2 nA.
xdiodelow pg pg lowsource vdd sg13_hv_pmos w=2.5u l=0.5u ng=5
xlowcap lowsource lowbias vdd vdd sg13_hv_pmos w=5u l=1u
xlowdiode lowbias lowbias vdd vdd sg13_hv_pmos w=5u l=1u
xlowref lowbias nb vss vss sg13_hv_nmos w=0.5u l=16u   ; 150 nA

* PEAK FLAG
* The sense device carries twice the one-way current and its NMOS mirror about 18 times that,
* against 0.2 uA, so the flag trips near 6 nA. The loop lag puts that crossing just after the
* true peak.
xlimit sense pb vdd vdd sg13_hv_pmos w=4u l=2u         ; clips the sense branch at 5 uA
xsense fsense pg sense vdd sg13_hv_pmos w=1u l=0.5u ng=2
xfdiode fsense fsense vss vss sg13_hv_nmos w=0.5u l=4u
xfmirror fcompare fsense vss vss sg13_hv_nmos w=1u l=0.5u
xthreshold fcompare pb vdd vdd sg13_hv_pmos w=0.5u l=6u  ; 0.2 uA
xcmpp charging fcompare vdd vdd sg13_hv_pmos w=0.5u l=1u  ; low trip point
xcmpn charging fcompare vss vss sg13_hv_nmos w=1u l=0.45u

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
xpsp pgswitch track vdd vdd sg13_hv_pmos w=1u l=0.4u
xpsn pgswitch track vss vss sg13_hv_nmos w=0.5u l=0.45u
xogp outgate ph2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xogn outgate ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xigp ingate track vdd vdd sg13_hv_pmos w=1u l=0.4u
xign ingate track vss vss sg13_hv_nmos w=0.5u l=8u
xcig ingate vss cap_cmim w=8u l=8u                     ; 96 fF
xfgp1 feedgate ph2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xfgp2 feedgate ingate vdd vdd sg13_hv_pmos w=1u l=0.4u
xfgn1 feedgate ph2 feedmid vss sg13_hv_nmos w=1u l=0.45u
xfgn2 feedmid ingate vss vss sg13_hv_nmos w=1u l=0.45u
xrbp rstb rst vdd vdd sg13_hv_pmos w=1u l=0.4u
xrbn rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD OUTPUT
xswout out outgate ao vdd sg13_hv_pmos w=1u l=0.4u

* RESET CLAMP
* The replica runs in every phase, so the clamp's gate already sits one Vsg below in when rst
* rises and the clamp pulls Ch down at once, from any held level. The switch keeps the clamp's
* channel charge, which follows the held level in the hold phase, off Ch. During rst the diode
* carries about 4 uA and the one-way device about 3 uA into the clamp, so Ch reaches its reset
* level, 55 to 130 mV below in, within the four clocks of the least reset.
xclampsw hold rstb clampsource vdd sg13_hv_pmos w=8u l=0.4u ng=2   ; Ch at 1.5 to 2.5 V
xclamp vss gate clampsource vdd sg13_hv_pmos w=32u l=0.5u ng=8     ; about a fifth of the replica's density
xreplica gate gate in vdd sg13_hv_pmos w=3u l=0.75u
xrepsink gate nb vss vss sg13_hv_nmos w=1u l=5u         ; 1 uA out of in
xpgsw pg rst pgsink vss sg13_hv_nmos w=1u l=0.45u
xpgsink pgsink nb vss vss sg13_hv_nmos w=2u l=2.5u      ; 4 uA through the diode

.ends odepix_pdp
