.subckt odepix_blh vdd vss out vbl ref2 nb pb fast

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

* FAST SETTLE
* While fast is high (RST_N low), a second tail quintuples the pair's current and full-size
* copies of the diodes drive ref2, so the holder slews at about 1.7 V/ms and crosses over near
* 20 kHz. Out of fast mode both copies' drains are pulled to vdd, which leaves each NMOS
* series switch with its gate about 1.8 V below its source at ref2. A PMOS switch on ref2
* would leak about 0.35 pA at ff_hot through its n-well junction, against a few fA here.
xmtf tailf pb vdd vdd sg13_hv_pmos w=1.6u l=50u          ; 80 nA, four times xmt at its length
xstf tailf fastb tail vdd sg13_hv_pmos w=1u l=0.4u       ; off: leaks only into the common tail
xm5f fd1 d1 vss vss sg13_hv_nmos w=50u l=5u ng=10        ; exact copy of xm3, so the handover is balanced
xm7f fd1 fd1 vdd vdd sg13_hv_pmos w=10u l=5u             ; long for matching, Vsg about 0.6 V at 50 nA
xm8f fsrc fd1 vdd vdd sg13_hv_pmos w=10u l=5u            ; copy of xm7f
xs8 fsrc fast ref2 vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum size, 1.5 fC onto ref2 at turn-off
xd8 fsrc fastd vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum size, shorts xm8f when slow
xm6f fsnk d2 vss vss sg13_hv_nmos w=50u l=5u ng=10       ; exact copy of xm4
xs6 fsnk fast ref2 vss sg13_hv_nmos w=0.5u l=0.45u       ; as xs8
xd6 fsnk fastd vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum size, takes xm6f's 10 nA when slow

* BREAK BEFORE MAKE
* The pull-ups take fast through two inverters, so when fast falls they close only after the
* series switches have opened. Closing together, they would put tens of fC onto ref2.
xfip1 fastb fast vdd vdd sg13_hv_pmos w=1u l=0.4u        ; minimum inverters, a few fF of load each
xfin1 fastb fast vss vss sg13_hv_nmos w=0.5u l=0.45u
xfip2 fastd fastb vdd vdd sg13_hv_pmos w=1u l=0.4u
xfin2 fastd fastb vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends odepix_blh
