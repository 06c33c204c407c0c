.subckt odepix_disc vdd vddd vss in vth trim4 trim3 trim2 trim1 trim0 out nb pb

* INPUT PAIR, DEGENERATED
* The trim current is steered across rdeg, so a step is du x rdeg / 2 whatever the
* pair's gm, raised by about a quarter because the two sources then sit at different
* body bias. rdeg is two units of rref in parallel.
xm1 d1 in sa vss sg13_hv_nmos w=10u l=1u       ; 10 um2 for a few mV of raw offset
xm2 o1 vth sb vss sg13_hv_nmos w=10u l=1u
xrdeg sa sb vss rhigh w=0.5u l=4.6u
xrdeg2 sa sb vss rhigh w=0.5u l=4.6u
xta sa nb vss vss sg13_hv_nmos w=4u l=8u       ; 2.5 uA each side, long for matching
xtb sb nb vss vss sg13_hv_nmos w=4u l=8u

* MIRROR LOAD
xl1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=4u
xl2 o1 d1 vdd vdd sg13_hv_pmos w=4u l=4u
cw_o1 o1 vss 5f                                ; wire estimate

* SECOND STAGE
xp2 o2 o1 vdd vdd sg13_hv_pmos w=0.4u l=1u     ; small for a light o1, width set for no systematic offset
xn2 o2 nb vss vss sg13_hv_nmos w=2u l=2u       ; 5 uA sink
cw_o2 o2 vss 5f                                ; wire estimate

* LEVEL DOWN TO THE LOGIC SUPPLY
xpo out o2 vddd vddd sg13_hv_pmos w=2u l=0.4u
xno out o2 vss vss sg13_hv_nmos w=1u l=0.45u

* TRIM REFERENCE
* The unit current is vr / rref / 6 with rref = 44 units, so a step scales with
* vr x rdeg / rref, 2.0 mV at 3.3 V, and follows neither the sheet resistance nor
* the temperature.
xra vdd vr vss rhigh w=0.5u l=400u             ; vr = vdd / 2, about 1.3 uA
xrb vr vss vss rhigh w=0.5u l=400u
xoa oa vr ot vss sg13_hv_nmos w=4u l=2u
xob og fb ot vss sg13_hv_nmos w=4u l=2u
xot ot nb vss vss sg13_hv_nmos w=2u l=8u       ; a quarter of the nb diode's W/L
xola oa oa vdd vdd sg13_hv_pmos w=2u l=4u
xolb og oa vdd vdd sg13_hv_pmos w=2u l=4u
xcc og vss cap_cmim w=10u l=10u                 ; 150 fF dominant pole
xpass pd og fb vss sg13_hv_nmos w=4u l=1u
xpd pd pd vdd vdd sg13_hv_pmos w=4u l=2u
xpm nd pd vdd vdd sg13_hv_pmos w=4u l=2u
xnd nd nd vss vss sg13_hv_nmos w=6u ng=6 l=20u  ; 6 units of the DAC
cw_fb fb vss 5f                                ; wire estimate
xrr1 fb rr1 vss rhigh w=0.5u l=4.6u
xrr2 rr1 rr2 vss rhigh w=0.5u l=4.6u
xrr3 rr2 rr3 vss rhigh w=0.5u l=4.6u
xrr4 rr3 rr4 vss rhigh w=0.5u l=4.6u
xrr5 rr4 rr5 vss rhigh w=0.5u l=4.6u
xrr6 rr5 rr6 vss rhigh w=0.5u l=4.6u
xrr7 rr6 rr7 vss rhigh w=0.5u l=4.6u
xrr8 rr7 rr8 vss rhigh w=0.5u l=4.6u
xrr9 rr8 rr9 vss rhigh w=0.5u l=4.6u
xrr10 rr9 rr10 vss rhigh w=0.5u l=4.6u
xrr11 rr10 rr11 vss rhigh w=0.5u l=4.6u
xrr12 rr11 rr12 vss rhigh w=0.5u l=4.6u
xrr13 rr12 rr13 vss rhigh w=0.5u l=4.6u
xrr14 rr13 rr14 vss rhigh w=0.5u l=4.6u
xrr15 rr14 rr15 vss rhigh w=0.5u l=4.6u
xrr16 rr15 rr16 vss rhigh w=0.5u l=4.6u
xrr17 rr16 rr17 vss rhigh w=0.5u l=4.6u
xrr18 rr17 rr18 vss rhigh w=0.5u l=4.6u
xrr19 rr18 rr19 vss rhigh w=0.5u l=4.6u
xrr20 rr19 rr20 vss rhigh w=0.5u l=4.6u
xrr21 rr20 rr21 vss rhigh w=0.5u l=4.6u
xrr22 rr21 rr22 vss rhigh w=0.5u l=4.6u
xrr23 rr22 rr23 vss rhigh w=0.5u l=4.6u
xrr24 rr23 rr24 vss rhigh w=0.5u l=4.6u
xrr25 rr24 rr25 vss rhigh w=0.5u l=4.6u
xrr26 rr25 rr26 vss rhigh w=0.5u l=4.6u
xrr27 rr26 rr27 vss rhigh w=0.5u l=4.6u
xrr28 rr27 rr28 vss rhigh w=0.5u l=4.6u
xrr29 rr28 rr29 vss rhigh w=0.5u l=4.6u
xrr30 rr29 rr30 vss rhigh w=0.5u l=4.6u
xrr31 rr30 rr31 vss rhigh w=0.5u l=4.6u
xrr32 rr31 rr32 vss rhigh w=0.5u l=4.6u
xrr33 rr32 rr33 vss rhigh w=0.5u l=4.6u
xrr34 rr33 rr34 vss rhigh w=0.5u l=4.6u
xrr35 rr34 rr35 vss rhigh w=0.5u l=4.6u
xrr36 rr35 rr36 vss rhigh w=0.5u l=4.6u
xrr37 rr36 rr37 vss rhigh w=0.5u l=4.6u
xrr38 rr37 rr38 vss rhigh w=0.5u l=4.6u
xrr39 rr38 rr39 vss rhigh w=0.5u l=4.6u
xrr40 rr39 rr40 vss rhigh w=0.5u l=4.6u
xrr41 rr40 rr41 vss rhigh w=0.5u l=4.6u
xrr42 rr41 rr42 vss rhigh w=0.5u l=4.6u
xrr43 rr42 rr43 vss rhigh w=0.5u l=4.6u
xrr44 rr43 vss vss rhigh w=0.5u l=4.6u

* TRIM DAC
* Every weight is built of 1 um fingers of the same unit, so the major carry
* at code 16 is as wide as the other steps.
xfix sa nd vss vss sg13_hv_nmos w=16u ng=16 l=20u ; mid-code current on the in side
xs0 sb trim0 t0 vss sg13_hv_nmos w=1u l=0.45u
xs1 sb trim1 t1 vss sg13_hv_nmos w=1u l=0.45u
xs2 sb trim2 t2 vss sg13_hv_nmos w=2u l=0.45u
xs3 sb trim3 t3 vss sg13_hv_nmos w=4u l=0.45u
xs4 sb trim4 t4 vss sg13_hv_nmos w=8u l=0.45u
xu0 t0 nd vss vss sg13_hv_nmos w=1u ng=1 l=20u
xu1 t1 nd vss vss sg13_hv_nmos w=2u ng=2 l=20u
xu2 t2 nd vss vss sg13_hv_nmos w=4u ng=4 l=20u
xu3 t3 nd vss vss sg13_hv_nmos w=8u ng=8 l=20u
xu4 t4 nd vss vss sg13_hv_nmos w=16u ng=16 l=20u
.ends odepix_disc
