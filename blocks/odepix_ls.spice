.subckt odepix_ls vdd vddd vss a rst_n y yb

* INPUT STAGE, LOGIC SUPPLY
* While rst_n is low, y is forced high whatever a is. The reset shifters use this to hold
* both detectors in reset from power-up, before the sequencer's outputs are defined.
xpr rstb rst_n vddd vddd sg13_hv_pmos w=1u l=0.4u
xnr rstb rst_n vss vss sg13_hv_nmos w=0.5u l=0.45u
xpi1 abm a vddd vddd sg13_hv_pmos w=4u l=0.4u   ; two in series, wide for the vddd gate drive
xpi2 ab rstb abm vddd sg13_hv_pmos w=4u l=0.4u
xni1 ab a vss vss sg13_hv_nmos w=1u l=0.45u
xni2 ab rstb vss vss sg13_hv_nmos w=1u l=0.45u

* CROSS-COUPLED STAGE
xn1 x1 a vss vss sg13_hv_nmos w=4u l=0.45u      ; must overpower xp1 at 1.08 V gate drive
xn1r x1 rstb vss vss sg13_hv_nmos w=4u l=0.45u
xn2 x2 ab vss vss sg13_hv_nmos w=4u l=0.45u
xp1 x1 x2 vdd vdd sg13_hv_pmos w=0.5u l=1u      ; weak keeper
xp2 x2 x1 vdd vdd sg13_hv_pmos w=0.5u l=1u

* OUTPUT BUFFERS
xpy y x1 vdd vdd sg13_hv_pmos w=2u l=0.4u
xny y x1 vss vss sg13_hv_nmos w=1u l=0.45u
xpyb yb x2 vdd vdd sg13_hv_pmos w=2u l=0.4u
xnyb yb x2 vss vss sg13_hv_nmos w=1u l=0.45u
.ends odepix_ls
