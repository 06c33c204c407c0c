.subckt odepix_ls vdd vddd vss a y yb

* INPUT INVERTER, LOGIC SUPPLY
xpi ab a vddd vddd sg13_hv_pmos w=2u l=0.4u    ; wide, gate drive is only vddd
xni ab a vss vss sg13_hv_nmos w=1u l=0.45u

* CROSS-COUPLED STAGE
xn1 x1 a vss vss sg13_hv_nmos w=4u l=0.45u     ; must overpower xp1 at 1.08 V gate drive
xn2 x2 ab vss vss sg13_hv_nmos w=4u l=0.45u
xp1 x1 x2 vdd vdd sg13_hv_pmos w=0.5u l=1u     ; weak keeper
xp2 x2 x1 vdd vdd sg13_hv_pmos w=0.5u l=1u

* OUTPUT BUFFERS
xpy y x1 vdd vdd sg13_hv_pmos w=2u l=0.4u
xny y x1 vss vss sg13_hv_nmos w=1u l=0.45u
xpyb yb x2 vdd vdd sg13_hv_pmos w=2u l=0.4u
xnyb yb x2 vss vss sg13_hv_nmos w=1u l=0.45u
.ends odepix_ls
