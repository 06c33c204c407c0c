.subckt odepix_bias vdd vss iref vbl nb pb fast

* REFERENCE MIRRORS
xnr1 iref iref vss vss sg13_hv_nmos w=2u l=2u  ; two units take the 10 uA bench current
xnr2 iref iref vss vss sg13_hv_nmos w=2u l=2u
xnp pbd iref vss vss sg13_hv_nmos w=2u l=2u    ; 5 uA into the pb diode
xpb pbd pbd vdd vdd sg13_hv_pmos w=4u l=2u
xpn nbd pb vdd vdd sg13_hv_pmos w=4u l=2u      ; copies the filtered line, not the diode
xnb nbd nbd vss vss sg13_hv_nmos w=2u l=2u     ; nb diode, 5 uA

* LINE FILTERS
* Each diode reaches its line through a MOS resistor in deep triode (about 1.5 MOhm at tt), so
* the generators' noise is cut above about 10 kHz. The capacitors stay on the line side, where
* they take the switching kicks of the detectors and discriminators, which then settle in about
* 16 us instead of 70 ns.
xrnb nbd vdd nb vss sg13_hv_nmos w=0.5u l=100u
xrpb pbd vss pb vdd sg13_hv_pmos w=0.5u l=30u
xcdnb nb vss cap_cmim w=85u l=85u              ; 10.8 pF
xcdpb vdd pb cap_cmim w=85u l=85u
cw_nb nb vss 20f                               ; wire estimate
cw_pb pb vss 20f                               ; wire estimate

* VBL DIVIDER
xrt vdd vdiv vss rhigh w=0.5u l=200u           ; 2 x 600 kOhm, under 3 uA
xrb vdiv vss vss rhigh w=0.5u l=200u

* DIVIDER FILTER
* vref follows vdiv through a channel held at Vds = 0 in weak inversion. Its gate sits one
* replica Vgs above vdiv, so its conductance tracks the replica's 22 nA and stays near 1.5 nS
* at every corner, which puts the corner near 4 Hz with 60 pF. Below about 1 nS Newton failed
* at some corners. The replica's current is taken back out of vdiv by an equal
* copy, so the divider carries only the mismatch of the two. Only NMOS junctions touch vref.
xrf vdiv vgf vref vss sg13_hv_nmos w=0.5u l=30u
xrr vgf vgf vdiv vss sg13_hv_nmos w=16u l=1u ng=2
xrs vgf pb vdd vdd sg13_hv_pmos w=0.4u l=50u   ; 22 nA
xrs2 vq pb vdd vdd sg13_hv_pmos w=0.4u l=50u
xq1 vq vq vss vss sg13_hv_nmos w=4u l=4u
xq2 vdiv vq vss vss sg13_hv_nmos w=4u l=4u
xsw vdiv fast vref vss sg13_hv_nmos w=1u l=0.45u  ; bypass while RST_N is low, 300 kOhm and 60 pF
xcf1 vref vss cap_cmim w=81.6u l=81.6u         ; six of these, 60 pF
xcf2 vref vss cap_cmim w=81.6u l=81.6u
xcf3 vref vss cap_cmim w=81.6u l=81.6u
xcf4 vref vss cap_cmim w=81.6u l=81.6u
xcf5 vref vss cap_cmim w=81.6u l=81.6u
xcf6 vref vss cap_cmim w=81.6u l=81.6u

* VBL BUFFER
* A two-stage follower, because S3's gain string returns up to 16 uA of signal into vbl. Its
* noise reaches OUT at a gain near 1 up to S3's bandwidth, so the pair runs in weak inversion
* at 13 uA a side and the loads are degenerated to a fifth of the pair's transconductance.
xm1 b1 vbl bt vss sg13_hv_nmos w=240u l=2u ng=12   ; gm about 260 uS
xm2 b2 vref bt vss sg13_hv_nmos w=240u l=2u ng=12
xt1 bt nb vss vss sg13_hv_nmos w=10u l=2u ng=2     ; five units, 25 uA
xl1 b1 b1 s1 vdd sg13_hv_pmos w=32u l=2u ng=4
xl2 b2 b1 s2 vdd sg13_hv_pmos w=32u l=2u ng=4
xrl1 vdd s1 vss rhigh w=1u l=12u                   ; 0.2 V drop leaves xl2 in saturation
xrl2 vdd s2 vss rhigh w=1u l=12u
xo1 vbl b2 vdd vdd sg13_hv_pmos w=160u l=0.5u ng=16  ; 20 uA in weak inversion, gm about 340 uS
xo2 vbl nb vss vss sg13_hv_nmos w=8u l=2u          ; 20 uA sink
xrz b2 cz vss rhigh w=1u l=3u                      ; zero resistor, phase margin above 80 degrees
xccomp cz vbl cap_cmim w=115u l=115u               ; 20 pF, loop crossover near 1.9 MHz
xcdec vbl vss cap_cmim w=70u l=70u                 ; 7 pF
.ends odepix_bias
