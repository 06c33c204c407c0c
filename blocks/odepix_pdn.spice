.subckt odepix_pdn vdd vddd vss in out ph2 rst pkf nb pb

* HOLD CAPACITOR
xch hold vss cap_cmim w=36.5u l=36.5u                  ; 2.0 pF

* INPUT SWITCHES
xswin fb ph2b in vss sg13_hv_nmos w=1u l=0.45u         ; track, in stays 1.4 V or more below vdd
xswfb fb feedgate out vss sg13_hv_nmos w=1u l=0.45u    ; hold, out back to the inverting input
cw_in in vss 10f                                       ; wire estimate
cw_out out vss 10f                                     ; wire estimate

* INPUT PAIR
xinp fx hold tail vdd sg13_hv_pmos w=80u l=2u ng=16    ; gm near 50 uS
xinn fy fb tail vdd sg13_hv_pmos w=80u l=2u ng=16
xtail tail pb vdd vdd sg13_hv_pmos w=8u l=2u           ; 10 uA

* FOLDED CASCODE
* Wide bottom sinks and cascodes keep the gain down to about 0.4 V, where the diode rests
* when the one-way device carries a few nA at the end of tracking.
xbotx fx nt vss vss sg13_hv_nmos w=40u l=2u ng=8       ; 10 uA
xboty fy nt vss vss sg13_hv_nmos w=40u l=2u ng=8
xcasx pl nb fx vss sg13_hv_nmos w=10u l=1u ng=2        ; nb leaves the sinks about 0.25 V
xcasy ao nb fy vss sg13_hv_nmos w=10u l=1u ng=2
xpcasl pl pc sl vdd sg13_hv_pmos w=8u l=2u ng=2
xpcasr ao pc sr vdd sg13_hv_pmos w=8u l=2u ng=2
xtopl sl pl vdd vdd sg13_hv_pmos w=4u l=2u             ; 5 uA
xtopr sr pl vdd vdd sg13_hv_pmos w=4u l=2u

* LOCAL BIAS
xntd nt nt vss vss sg13_hv_nmos w=20u l=2u ng=4        ; half the sink W/L at 5 uA
xnts nt pb vdd vdd sg13_hv_pmos w=4u l=2u
xpcd pc pc vdd vdd sg13_hv_pmos w=1u l=2u              ; pc about vdd - 1.5 V
xpcs pc nb vss vss sg13_hv_nmos w=2u l=2u
xcgd cg cg vss vss sg13_hv_nmos w=0.5u l=3u            ; cg about 1.4 V
xcgs cg pb vdd vdd sg13_hv_pmos w=4u l=2u

* ONE-WAY DEVICE
* The amplifier sources current into a diode that the one-way device mirrors at one half, so the
* track loop has one integrator (Ch) whatever the current. The cascode gate cg is high enough for
* 5 uA and low enough that Ch never drives md at the bottom of an 800 mV lobe.
xswpg pg pgswitch ao vss sg13_hv_nmos w=0.5u l=0.45u
xpgdown pg outgate vss vss sg13_hv_nmos w=0.5u l=0.45u ; gate to its rail in hold
xdiode pg pg vss vss sg13_hv_nmos w=1u l=4u ng=2       ; twice the one-way device
xoneway md pg vss vss sg13_hv_nmos w=0.5u l=4u
xcascode hold cg md vss sg13_hv_nmos w=2u l=0.5u

* PEAK FLAG
* The same chain as in odepix_pdp with the device types swapped, so the flag trips near 5 nA.
xlimit sense nb vss vss sg13_hv_nmos w=2u l=2u         ; clips the sense branch at 5 uA
xsense fsense pg sense vss sg13_hv_nmos w=1u l=0.5u
xfdiode fsense fsense vdd vdd sg13_hv_pmos w=0.5u l=4u
xfmirror fcompare fsense vdd vdd sg13_hv_pmos w=1u l=0.5u
xthreshold fcompare nb vss vss sg13_hv_nmos w=0.5u l=2u  ; 1.25 uA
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
xfgp feedgate ph2b vdd vdd sg13_hv_pmos w=1u l=0.4u
xfgn feedgate ph2b vss vss sg13_hv_nmos w=0.5u l=0.45u
xrbp rstb rst vdd vdd sg13_hv_pmos w=1u l=0.4u
xrbn rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD OUTPUT
xswout out outgate ao vss sg13_hv_nmos w=1u l=0.45u

* RESET CLAMP
* During rst the one-way device keeps 125 nA flowing out of Ch and the clamp supplies it, so Ch
* settles some tens of mV above in and the track loop starts from a defined state when rst falls.
xclamp vdd gate hold vss sg13_hv_nmos w=2u l=0.5u
xreplica gate gate in vss sg13_hv_nmos w=2u l=0.5u
xrstsw gate rstb rstsource vdd sg13_hv_pmos w=1u l=0.4u
xrstsource rstsource pb vdd vdd sg13_hv_pmos w=2u l=5u ; 1 uA into in during rst
xrstdown gate rstb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpgsw pg rstb pgsource vdd sg13_hv_pmos w=1u l=0.4u
xpgsource pgsource pb vdd vdd sg13_hv_pmos w=0.5u l=5u ; 250 nA through the diode

.ends odepix_pdn
