.subckt odepix_bias vdd vss iref vbl nb pb

* REFERENCE MIRRORS
xnr1 iref iref vss vss sg13_hv_nmos w=2u l=2u  ; two units take the 10 uA bench current
xnr2 iref iref vss vss sg13_hv_nmos w=2u l=2u
xnb nb nb vss vss sg13_hv_nmos w=2u l=2u       ; nb diode, 5 uA
xpn nb pb vdd vdd sg13_hv_pmos w=4u l=2u
xnp pb iref vss vss sg13_hv_nmos w=2u l=2u     ; 5 uA into the pb diode
xpb pb pb vdd vdd sg13_hv_pmos w=4u l=2u
cw_nb nb vss 20f                                ; wire estimate
cw_pb pb vss 20f                                ; wire estimate
xcdnb nb vss cap_cmim w=60u l=60u                ; 5.4 pF holds the bias lines against switching
xcdpb vdd pb cap_cmim w=60u l=60u

* VBL DIVIDER
* 2 x 600 kOhm of rhigh draws under 3 uA; with the cmim it filters supply noise above 100 kHz.
xrt vdd vdiv vss rhigh w=0.5u l=200u
xrb vdiv vss vss rhigh w=0.5u l=200u
xcdiv vdiv vss cap_cmim w=60u l=60u

* VBL BUFFER
* A two-stage follower, because S3's gain string returns signal current into vbl.
xm1 b1 vbl bt vss sg13_hv_nmos w=8u l=1u
xm2 b2 vdiv bt vss sg13_hv_nmos w=8u l=1u
xt1 bt nb vss vss sg13_hv_nmos w=4u l=2u       ; 10 uA tail
xl1 b1 b1 vdd vdd sg13_hv_pmos w=8u l=1u
xl2 b2 b1 vdd vdd sg13_hv_pmos w=8u l=1u
xo1 vbl b2 vdd vdd sg13_hv_pmos w=16u l=1u     ; 20 uA output device
xo2 vbl nb vss vss sg13_hv_nmos w=8u l=2u      ; 20 uA sink
xccomp b2 vbl cap_cmim w=40u l=40u              ; 2.4 pF Miller capacitor
xcdec vbl vss cap_cmim w=70u l=70u              ; 7 pF holds vbl during a pulse
.ends odepix_bias
