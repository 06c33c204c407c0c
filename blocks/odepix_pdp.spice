.subckt odepix_pdp vdd vddd vss in out ph2 rst pkf nb pb

* HOLD CAPACITOR
xch hold vss cap_cmim w=36.5u l=36.5u                  ; 2.0 pF

* INPUT SWITCHES
xswin fb ph2 in vdd sg13_hv_pmos w=1u l=0.4u           ; track, in sits 1.4 V or more above vss
xswfb fb feedgate out vdd sg13_hv_pmos w=1u l=0.4u     ; hold, out back to the inverting input
cw_in in vss 10f                                       ; wire estimate
cw_out out vss 10f                                     ; wire estimate

* INPUT PAIR
xinp fx hold tail vss sg13_hv_nmos w=40u l=2u ng=8     ; gm near 60 uS, track loop crosses near 3 MHz
xinn fy fb tail vss sg13_hv_nmos w=40u l=2u ng=8
xtail tail nb vss vss sg13_hv_nmos w=4u l=2u           ; 10 uA

* FOLDED CASCODE
* Wide top sources and cascodes keep the gain up to about vdd - 0.4 V, where the diode rests
* when the one-way device carries a few nA at the end of tracking.
xtopx fx pt vdd vdd sg13_hv_pmos w=40u l=1u ng=8       ; 10 uA
xtopy fy pt vdd vdd sg13_hv_pmos w=40u l=1u ng=8
xcasx nl pc fx vdd sg13_hv_pmos w=10u l=1u ng=2
xcasy ao pc fy vdd sg13_hv_pmos w=10u l=1u ng=2
xncasl nl nc sl vss sg13_hv_nmos w=2u l=1u
xncasr ao nc sr vss sg13_hv_nmos w=2u l=1u
xbotl sl nl vss vss sg13_hv_nmos w=2u l=2u             ; 5 uA
xbotr sr nl vss vss sg13_hv_nmos w=2u l=2u

* LOCAL BIAS
xptd pt pt vdd vdd sg13_hv_pmos w=20u l=1u ng=4        ; half the top W/L at 5 uA
xpts pt nb vss vss sg13_hv_nmos w=2u l=2u
xpcd pc pc vdd vdd sg13_hv_pmos w=2.4u l=1u            ; pc about vdd - 1.0 V leaves the tops 0.17 V
xpcs pc nb vss vss sg13_hv_nmos w=2u l=2u
xncd nc nc vss vss sg13_hv_nmos w=1u l=4u              ; nc about 1.25 V
xncs nc pb vdd vdd sg13_hv_pmos w=4u l=2u
xcgd cg cg vdd vdd sg13_hv_pmos w=1u l=2u              ; cg about vdd - 1.5 V
xcgs cg nb vss vss sg13_hv_nmos w=2u l=2u

* ONE-WAY DEVICE
* The amplifier sinks current from a diode that the one-way device mirrors at one half, so the
* track loop has one integrator (Ch) whatever the current. The cascode gate cg is low enough for
* 5 uA and high enough that Ch never drives md at the top of an 800 mV lobe.
xswpg pg pgswitch ao vdd sg13_hv_pmos w=0.5u l=0.4u
xpgup pg outgate vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; gate to its rail in hold
xdiode pg pg vdd vdd sg13_hv_pmos w=2u l=2u ng=4      ; twice the one-way device
xoneway md pg vdd vdd sg13_hv_pmos w=1u l=2u ng=2
xcascode hold cg md vdd sg13_hv_pmos w=2u l=0.5u

* PEAK FLAG
* The sense device carries about 6 times the one-way current and its NMOS mirror about 18 times
* that, against 0.6 uA, so the flag trips near 6 nA. The loop lag puts that crossing just after
* the true peak.
xlimit sense pb vdd vdd sg13_hv_pmos w=4u l=2u         ; clips the sense branch at 5 uA
xsense fsense pg sense vdd sg13_hv_pmos w=1u l=0.5u ng=2
xfdiode fsense fsense vss vss sg13_hv_nmos w=0.5u l=4u
xfmirror fcompare fsense vss vss sg13_hv_nmos w=1u l=0.5u
xthreshold fcompare pb vdd vdd sg13_hv_pmos w=0.5u l=2u  ; 0.6 uA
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
xfgp feedgate ph2 vdd vdd sg13_hv_pmos w=1u l=0.4u
xfgn feedgate ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD OUTPUT
xswout out outgate ao vdd sg13_hv_pmos w=1u l=0.4u

* RESET CLAMP
* During rst the one-way device keeps 125 nA flowing into Ch and the clamp takes it, so Ch settles
* about 60 mV below in and the track loop starts from a defined state when rst falls.
xclamp vss gate hold vdd sg13_hv_pmos w=4u l=0.5u
xreplica gate gate in vdd sg13_hv_pmos w=4u l=0.5u
xrstsw gate rst rstsink vss sg13_hv_nmos w=1u l=0.45u
xrstsink rstsink nb vss vss sg13_hv_nmos w=1u l=5u     ; 1 uA out of in during rst
xrstup gate rst vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xpgsw pg rst pgsink vss sg13_hv_nmos w=1u l=0.45u
xpgsink pgsink nb vss vss sg13_hv_nmos w=0.5u l=10u    ; 250 nA through the diode

.ends odepix_pdp
