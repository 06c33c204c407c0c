.subckt odepix_samp vdd vss inp inn out nb pb ccside=31.5u sinkunits=10

* INPUT PAIR
* Wide NMOS in weak inversion, so that the common mode reaches down to about 1.1 V. The long
* gates keep the pair's flicker noise out of the shaper's band.
xm1 d1 inn tail vss sg13_hv_nmos w=96u l=4u ng=8          ; 384 um2, 20 uA
xm2 d2 inp tail vss sg13_hv_nmos w=96u l=4u ng=8
xmt tail nb vss vss sg13_hv_nmos w=16u l=2u ng=8          ; 8 units, 40 uA

* MIRROR LOAD
xm3 d1 d1 vdd vdd sg13_hv_pmos w=24u l=2u ng=4            ; 48 um2 against flicker noise
xm4 d2 d1 vdd vdd sg13_hv_pmos w=24u l=2u ng=4

* OUTPUT STAGE
* xm5 has five times the load's W/L but carries 2.5 times its current, which leaves stage 1
* about 0.4 mV from VREF1 at tt. Matching the densities would cost output gm in stage 3.
xm5 out d2 vdd vdd sg13_hv_pmos w=30u l=0.5u ng=10       ; gm near 0.4 mS
xm6 out nb vss vss sg13_hv_nmos w={2u*sinkunits} l=2u ng={sinkunits} ; 5 uA a unit

* COMPENSATION
* ccside is the Miller capacitor's side. The default gives 1.5 pF; stage 3 takes a larger one.
xcc cz out cap_cmim w={ccside} l={ccside}
xrz d2 cz vss rhigh w=0.5u l=1.6u                        ; 5.5 kOhm, zero in the left half plane

.ends odepix_samp
