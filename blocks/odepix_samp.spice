.subckt odepix_samp vdd vss inp inn out nb pb ccside=31.5u sinkunits=10 pairw=192u pairl=2u pairng=16

* INPUT PAIR
* Wide NMOS near weak inversion, so that the common mode reaches down to about 1.1 V. The gate
* area (384 um2) keeps the pair's flicker noise out of the shaper's band. Stages 1 and 2 take
* it as 192/2, which raises gm from 0.22 to 0.36 mS at the same area and input capacitance.
* Stage 3 keeps 96/4, whose lower gm holds out's bandwidth near the shaper's.
xm1 d1 inn tail vss sg13_hv_nmos w={pairw} l={pairl} ng={pairng} ; 20 uA
xm2 d2 inp tail vss sg13_hv_nmos w={pairw} l={pairl} ng={pairng}
xmt tail nb vss vss sg13_hv_nmos w=16u l=2u ng=8          ; 8 units, 40 uA

* MIRROR LOAD
* The 10 kOhm source resistors cut the noise power of the load to about 40 %. They drop
* 0.2 V, which the output stage's lower Vsg leaves to xm4's drain.
xm3 d1 d1 s3 vdd sg13_hv_pmos w=24u l=2u ng=4            ; 48 um2 against flicker noise
xm4 d2 d1 s4 vdd sg13_hv_pmos w=24u l=2u ng=4
xr3 vdd s3 vss rppd w=1u l=39.2u
xr4 vdd s4 vss rppd w=1u l=39.2u

* OUTPUT STAGE
* xm5's Vsg is about 0.3 V below the load's with its resistor. The first stage's gain takes
* the difference, and matching the densities would cost output gm in stage 3.
xm5 out d2 vdd vdd sg13_hv_pmos w=30u l=0.5u ng=10       ; gm near 0.4 mS
xm6 out nb vss vss sg13_hv_nmos w={2u*sinkunits} l=2u ng={sinkunits} ; 5 uA a unit

* COMPENSATION
* ccside is the Miller capacitor's side. The default gives 1.5 pF; stage 3 takes a larger one.
xcc cz out cap_cmim w={ccside} l={ccside}
xrz d2 cz vss rhigh w=0.5u l=1.6u                        ; 5.5 kOhm, zero in the left half plane

.ends odepix_samp
