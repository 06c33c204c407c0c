.subckt odepix_disc vdd vddd vss in vth trim4 trim3 trim2 trim1 trim0 out nb pb

* INPUT PAIR, DEGENERATED
* The trim current is steered across rdeg, so a step is du x rdeg / 2 = 2 mV
* whatever the pair's gm.
xm1 d1 in sa vss sg13_hv_nmos w=10u l=1u       ; 10 um2 for a few mV of raw offset
xm2 o1 vth sb vss sg13_hv_nmos w=10u l=1u
xrdeg sa sb vss rhigh w=0.5u l=4.6u            ; 14 kOhm, with 200 nA steps gives 2 mV
xta sa nb vss vss sg13_hv_nmos w=2u l=2u       ; 5 uA each side
xtb sb nb vss vss sg13_hv_nmos w=2u l=2u

* MIRROR LOAD
xl1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=1u
xl2 o1 d1 vdd vdd sg13_hv_pmos w=4u l=1u

* SECOND STAGE
xp2 o2 o1 vdd vdd sg13_hv_pmos w=4u l=1u       ; matches the load, so o2 rests near mid-rail
xn2 o2 nb vss vss sg13_hv_nmos w=2u l=2u       ; 5 uA sink

* LEVEL DOWN TO THE LOGIC SUPPLY
xpo out o2 vddd vddd sg13_hv_pmos w=2u l=0.4u
xno out o2 vss vss sg13_hv_nmos w=1u l=0.45u

* TRIM REFERENCE
* A 5 uA copy into a diode of 25 units sets 200 nA in each unit below.
xpr nd pb vdd vdd sg13_hv_pmos w=4u l=2u
xnd nd nd vss vss sg13_hv_nmos w=25u ng=25 l=5u

* TRIM DAC
* Every weight is built of 1 um fingers of the same unit, so the major carry
* at code 16 is as wide as the other steps.
xfix sa nd vss vss sg13_hv_nmos w=16u ng=16 l=5u ; mid-code current on the in side
xs0 sb trim0 t0 vss sg13_hv_nmos w=1u l=0.45u
xs1 sb trim1 t1 vss sg13_hv_nmos w=1u l=0.45u
xs2 sb trim2 t2 vss sg13_hv_nmos w=2u l=0.45u
xs3 sb trim3 t3 vss sg13_hv_nmos w=4u l=0.45u
xs4 sb trim4 t4 vss sg13_hv_nmos w=8u l=0.45u
xu0 t0 nd vss vss sg13_hv_nmos w=1u ng=1 l=5u
xu1 t1 nd vss vss sg13_hv_nmos w=2u ng=2 l=5u
xu2 t2 nd vss vss sg13_hv_nmos w=4u ng=4 l=5u
xu3 t3 nd vss vss sg13_hv_nmos w=8u ng=8 l=5u
xu4 t4 nd vss vss sg13_hv_nmos w=16u ng=16 l=5u
.ends odepix_disc
