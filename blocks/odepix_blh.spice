.subckt odepix_blh vdd vss out vbl ref2 nb pb

* TAIL
* A long narrow device at pb gives about 20 nA, so the pair sits deep in weak inversion
xmt tail pb vdd vdd sg13_hv_pmos w=0.4u l=50u

* INPUT PAIR
xm1 d1 out tail vdd sg13_hv_pmos w=8u l=2u ng=2
xm2 d2 vbl tail vdd sg13_hv_pmos w=8u l=2u ng=2

* DIVIDING MIRRORS
* Each side is copied at 1:100, which brings the transconductance down to 3 nS and puts the
* loop crossover near 45 Hz. Both sides take the same path, so the division adds no offset.
xm3 d1 d1 vss vss sg13_hv_nmos w=50u l=5u ng=10
xm4 d2 d2 vss vss sg13_hv_nmos w=50u l=5u ng=10
xm5 up d1 vss vss sg13_hv_nmos w=1u l=10u
xm6 ref2 d2 vss vss sg13_hv_nmos w=1u l=10u
xm7 up up vdd vdd sg13_hv_pmos w=1u l=10u
xm8 ref2 up vdd vdd sg13_hv_pmos w=1u l=10u

* INTEGRATOR
* The mirrors' shot noise reaches out in proportion to 1/C of this node, times the low-frequency
* gain of stages 2 and 3 (6), so the capacitor is made large.
xci1 ref2 vss cap_cmim w=70u l=70u                       ; eight of these, 58.8 pF
xci2 ref2 vss cap_cmim w=70u l=70u
xci3 ref2 vss cap_cmim w=70u l=70u
xci4 ref2 vss cap_cmim w=70u l=70u
xci5 ref2 vss cap_cmim w=70u l=70u
xci6 ref2 vss cap_cmim w=70u l=70u
xci7 ref2 vss cap_cmim w=70u l=70u
xci8 ref2 vss cap_cmim w=70u l=70u

.ends odepix_blh
