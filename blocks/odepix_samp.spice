.subckt odepix_samp vdd vss inp inn out nb pb

* INPUT PAIR
* Wide NMOS in weak inversion, so that the common mode reaches down to about 1.1 V
xm1 d1 inn tail vss sg13_hv_nmos w=24u l=1u ng=4
xm2 d2 inp tail vss sg13_hv_nmos w=24u l=1u ng=4
xmt tail nb vss vss sg13_hv_nmos w=8u l=2u ng=4          ; 4 units, 20 uA

* MIRROR LOAD
xm3 d1 d1 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2          ; 10 uA, short for a high second pole
xm4 d2 d1 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2

* OUTPUT STAGE
* xm5 has five times the load's W/L at the same Vsg, so it carries the sink's 50 uA without offset
xm5 out d2 vdd vdd sg13_hv_pmos w=30u l=0.5u ng=10       ; gm near 0.4 mS for 2.1 pF
xm6 out nb vss vss sg13_hv_nmos w=20u l=2u ng=10         ; 10 units, 50 uA

* COMPENSATION
xcc cz out cap_cmim w=22.3u l=22.3u                      ; 0.75 pF, GBW near 30 MHz
xrz d2 cz vss rhigh w=0.5u l=1.6u                        ; 5.5 kOhm, twice 1/gm5, zero in the left half plane

.ends odepix_samp
