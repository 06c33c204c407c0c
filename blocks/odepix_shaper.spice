* The stages sit in odepix_shaper_core, whose amplifier outputs and the ref2 line leave it on
* pairs of ports. odepix_shaper ties each pair, and the stability testbench opens one of them.

* TRIM LOGIC CELLS
.subckt odepix_shaper_inv vdd vss a y
xmp y a vdd vdd sg13_hv_pmos w=1u l=0.4u
xmn y a vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends odepix_shaper_inv

.subckt odepix_shaper_nand3 vdd vss a b c y
xmpa y a vdd vdd sg13_hv_pmos w=1u l=0.4u
xmpb y b vdd vdd sg13_hv_pmos w=1u l=0.4u
xmpc y c vdd vdd sg13_hv_pmos w=1u l=0.4u
xmna y a n1 vss sg13_hv_nmos w=1.5u l=0.45u
xmnb n1 b n2 vss sg13_hv_nmos w=1.5u l=0.45u
xmnc n2 c vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends odepix_shaper_nand3

* One tap of the gain string. The gate carries no DC current, so the switch only adds
* its own noise and a little capacitance at the input node.
.subckt odepix_shaper_tap vdd vss a b c tap sense
xnand vdd vss a b c selb odepix_shaper_nand3
xinv vdd vss selb sel odepix_shaper_inv
xmn tap sel sense vss sg13_hv_nmos w=2u l=0.45u
xmp tap selb sense vdd sg13_hv_pmos w=4u l=0.4u
.ends odepix_shaper_tap

.subckt odepix_shaper_core vdd vss pz vref1 out vbl gtrim2 gtrim1 gtrim0
+ ptrim3 ptrim2 ptrim1 ptrim0 nb pb fast a1 f1 a2 f2 a3 r2a r2b

* PEAKING-TIME CODE
* Code k scales R2, the T capacitor, C4 and C3 together by (10 + k)/15, from 0.67 at code 0
* to 1.67 at code 15, so code 5 is the nominal and the steps are 10 % of the base.
* The time-constant resistors are rppd (+170 ppm/K). In rhigh (-2300 ppm/K) the peak moved
* by 17 % from -20 to 85 C, so a code trimmed at 27 C left 900 to 1100 ns at one end.
xpi3 vdd vss ptrim3 pt3b odepix_shaper_inv
xpi2 vdd vss ptrim2 pt2b odepix_shaper_inv
xpi1 vdd vss ptrim1 pt1b odepix_shaper_inv
xpi0 vdd vss ptrim0 pt0b odepix_shaper_inv

* VREF1 FILTER
* S1's reference passes below the band at a gain of 4 to out, and above the holder's crossover
* nothing takes its noise away, so it is filtered to about 1 Hz. The resistor is a PMOS in weak
* inversion whose conductance is set by the diode's current and the W/L ratio. The diode hangs
* from a buffered copy of VREF1, so that the CSA's VREF1 filter carries no DC current.
xfn1 ffd vref1 fft vss sg13_hv_nmos w=4u l=4u
xfn2 fcopy fcopy fft vss sg13_hv_nmos w=4u l=4u
xfp1 ffd ffd vdd vdd sg13_hv_pmos w=2u l=4u
xfp2 fcopy ffd vdd vdd sg13_hv_pmos w=2u l=4u
xft fft nb vss vss sg13_hv_nmos w=2u l=8u                ; about 1.2 uA
xfcc fcopy vss cap_cmim w=18u l=18u                     ; 0.5 pF
xfd fcopy fg fg fcopy sg13_hv_pmos w=40u l=1u
xfs fg nb vss vss sg13_hv_nmos w=0.4u l=50u              ; 36 nA
xfr vref1 fg ref1f vref1 sg13_hv_pmos w=0.4u l=40u       ; 3.3 GOhm at tt, 85 C
xfc1 ref1f vss cap_cmim w=70u l=70u                      ; six of these, 44 pF
xfc2 ref1f vss cap_cmim w=70u l=70u
xfc3 ref1f vss cap_cmim w=70u l=70u
xfc4 ref1f vss cap_cmim w=70u l=70u
xfc5 ref1f vss cap_cmim w=70u l=70u
xfc6 ref1f vss cap_cmim w=70u l=70u

* Two diodes hold ref1f within a threshold of VREF1 while the operating point is searched.
* Without them, gmin stepping pulls ref1f to ground and the solution never returns.
xfup vref1 ref1f ref1f vref1 sg13_hv_pmos w=0.4u l=5u
xfdn ref1f ref1f vref1 vss sg13_hv_nmos w=0.4u l=5u

* The bypass is an NMOS, so that only its junction to the substrate reaches ref1f when off
xfb vref1 fast ref1f vss sg13_hv_nmos w=1u l=0.45u

* STAGE 1, CR
* R2 is a 111 kOhm base and four binary segments on the pz side, where the bypass gates see
* no signal. A segment is shorted while its bit is low.
xa1 vdd vss ref1f pz a1 nb pb odepix_samp sinkunits=16 ; 80 uA sink, the 15 kOhm T network takes 53 uA at 80 fC
xr2 f1 r2s3 vss rppd w=0.5u l=219.01u                  ; 111 kOhm base
xr2s3 r2s3 r2s2 vss rppd w=0.5u l=175.14u              ; 89 kOhm
xr2s2 r2s2 r2s1 vss rppd w=0.5u l=87.46u               ; 44.5 kOhm
xr2s1 r2s1 r2s0 vss rppd w=0.5u l=43.58u               ; 22.3 kOhm
xr2s0 r2s0 pz vss rppd w=0.5u l=21.65u                 ; 11.1 kOhm
xr2n3 r2s3 pt3b r2s2 vss sg13_hv_nmos w=4u l=0.45u
xr2p3 r2s3 ptrim3 r2s2 vdd sg13_hv_pmos w=8u l=0.4u
xr2n2 r2s2 pt2b r2s1 vss sg13_hv_nmos w=4u l=0.45u
xr2p2 r2s2 ptrim2 r2s1 vdd sg13_hv_pmos w=8u l=0.4u
xr2n1 r2s1 pt1b r2s0 vss sg13_hv_nmos w=4u l=0.45u
xr2p1 r2s1 ptrim1 r2s0 vdd sg13_hv_pmos w=8u l=0.4u
xr2n0 r2s0 pt0b pz vss sg13_hv_nmos w=4u l=0.45u
xr2p0 r2s0 ptrim0 pz vdd sg13_hv_pmos w=8u l=0.4u
xc2 f1 pz cap_cmim w=36.5u l=36.5u                     ; 2.0 pF, C1/C2 = 3
cw_pz pz vss 10f                                       ; wire estimate
cw_f1 f1 vss 10f                                       ; wire estimate

* STAGE 2, RC^2 INVERTING
* R4 C4 is 306 ns, not 333 ns. The amplifier's finite GBW against a noise gain of 5 adds about
* 20 ns to this pole, and the fitted poles and the 1.0 us peak come out right with it.
* The code switches capacitors only, so G2 stays R4/(2 R). A trim capacitor whose bit is low
* has its free plate tied back to its signal node, so no plate floats.
* Stages 2 and 3 run at half the impedance of the first plan, to halve the resistors' noise
* power. Each resistor is a pair of equal rppd in parallel and each capacitor a pair of equal
* cmim, so every ratio and the temperature drift are those of the single units.
xrt1a f1 tee vss rppd w=0.5u l=58.82u                  ; two of these, 15 kOhm
xrt1b f1 tee vss rppd w=0.5u l=58.82u
xrt2a tee s2n vss rppd w=0.5u l=58.82u                 ; two of these, 15 kOhm
xrt2b tee s2n vss rppd w=0.5u l=58.82u
xct1 tee vss cap_cmim w=69.8u l=69.8u                  ; four of these, 29.2 pF base
xct2 tee vss cap_cmim w=69.8u l=69.8u
xct3 tee vss cap_cmim w=69.8u l=69.8u
xct4 tee vss cap_cmim w=69.8u l=69.8u
xcta0 tee ctp0 cap_cmim w=44.1u l=44.1u                ; 2.92 pF
xcta1a tee ctp1 cap_cmim w=44.1u l=44.1u               ; two of these, 5.84 pF
xcta1b tee ctp1 cap_cmim w=44.1u l=44.1u
xcta2a tee ctp2 cap_cmim w=62.4u l=62.4u               ; two of these, 11.7 pF
xcta2b tee ctp2 cap_cmim w=62.4u l=62.4u
xcta3a tee ctp3 cap_cmim w=88.2u l=88.2u               ; two of these, 23.4 pF, 43.8 pF at code 5
xcta3b tee ctp3 cap_cmim w=88.2u l=88.2u
xctg0 ctp0 ptrim0 vss vss sg13_hv_nmos w=8u l=0.45u
xctg1 ctp1 ptrim1 vss vss sg13_hv_nmos w=8u l=0.45u
xctg2 ctp2 ptrim2 vss vss sg13_hv_nmos w=8u l=0.45u
xctg3 ctp3 ptrim3 vss vss sg13_hv_nmos w=8u l=0.45u
xctb0 ctp0 pt0b tee vss sg13_hv_nmos w=1u l=0.45u
xctb1 ctp1 pt1b tee vss sg13_hv_nmos w=1u l=0.45u
xctb2 ctp2 pt2b tee vss sg13_hv_nmos w=1u l=0.45u
xctb3 ctp3 pt3b tee vss sg13_hv_nmos w=1u l=0.45u
xa2 vdd vss r2b s2n a2 nb pb odepix_samp
xr4a f2 s2n vss rppd w=0.5u l=236.04u                  ; two of these, 60 kOhm, G2 = R4/(2 R) = 2
xr4b f2 s2n vss rppd w=0.5u l=236.04u
xc4a f2 s2n cap_cmim w=33.6u l=33.6u                   ; two of these, 3.40 pF base, 5.10 pF at code 5
xc4b f2 s2n cap_cmim w=33.6u l=33.6u
xc4t0 f2 c4p0 cap_cmim w=15.1u l=15.1u                 ; 0.34 pF
xc4t1 f2 c4p1 cap_cmim w=21.3u l=21.3u                 ; 0.68 pF
xc4t2 f2 c4p2 cap_cmim w=30.1u l=30.1u                 ; 1.36 pF
xc4t3a f2 c4p3 cap_cmim w=30.1u l=30.1u                ; two of these, 2.72 pF
xc4t3b f2 c4p3 cap_cmim w=30.1u l=30.1u
xc4n0 c4p0 ptrim0 s2n vss sg13_hv_nmos w=2u l=0.45u
xc4p0 c4p0 pt0b s2n vdd sg13_hv_pmos w=4u l=0.4u
xc4n1 c4p1 ptrim1 s2n vss sg13_hv_nmos w=2u l=0.45u
xc4p1 c4p1 pt1b s2n vdd sg13_hv_pmos w=4u l=0.4u
xc4n2 c4p2 ptrim2 s2n vss sg13_hv_nmos w=2u l=0.45u
xc4p2 c4p2 pt2b s2n vdd sg13_hv_pmos w=4u l=0.4u
xc4n3 c4p3 ptrim3 s2n vss sg13_hv_nmos w=2u l=0.45u
xc4p3 c4p3 pt3b s2n vdd sg13_hv_pmos w=4u l=0.4u
xc4bn0 c4p0 pt0b f2 vss sg13_hv_nmos w=1u l=0.45u
xc4bp0 c4p0 ptrim0 f2 vdd sg13_hv_pmos w=2u l=0.4u
xc4bn1 c4p1 pt1b f2 vss sg13_hv_nmos w=1u l=0.45u
xc4bp1 c4p1 ptrim1 f2 vdd sg13_hv_pmos w=2u l=0.4u
xc4bn2 c4p2 pt2b f2 vss sg13_hv_nmos w=1u l=0.45u
xc4bp2 c4p2 ptrim2 f2 vdd sg13_hv_pmos w=2u l=0.4u
xc4bn3 c4p3 pt3b f2 vss sg13_hv_nmos w=1u l=0.45u
xc4bp3 c4p3 ptrim3 f2 vdd sg13_hv_pmos w=2u l=0.4u
cw_f2 f2 vss 10f                                       ; wire estimate
cw_ref2 r2b vss 10f                                    ; wire estimate

* STAGE 3, RC NON-INVERTING
* Stage 3 has a 12 pF Miller capacitor and drives 15 pF at out, so its loop crosses near
* 1.5 MHz. Its own noise, the string's, the tap switch's and VBL's are then shaped with the
* pulse, and the output capacitor takes what the detectors and discriminators put back on out.
* The closed loop adds a pole of about 95 ns, so the input RC is 170 ns for a 1.0 us peak.
* Its sink runs at 75 uA, because a falling 80 fC pulse at full speed needs about 45 uA for
* the output capacitor and the string together.
xr3a f2 s3p vss rppd w=0.5u l=33.2u                    ; two of these, 8.4 kOhm
xr3b f2 s3p vss rppd w=0.5u l=33.2u
xc3a s3p vss cap_cmim w=66.6u l=66.6u                  ; two of these, 13.4 pF base, 20 pF at code 5
xc3b s3p vss cap_cmim w=66.6u l=66.6u
xc3t0 s3p c3p0 cap_cmim w=29.8u l=29.8u                ; 1.33 pF
xc3t1 s3p c3p1 cap_cmim w=42.1u l=42.1u                ; 2.66 pF
xc3t2 s3p c3p2 cap_cmim w=59.6u l=59.6u                ; 5.33 pF
xc3t3a s3p c3p3 cap_cmim w=59.6u l=59.6u               ; two of these, 10.7 pF
xc3t3b s3p c3p3 cap_cmim w=59.6u l=59.6u
xc3g0 c3p0 ptrim0 vss vss sg13_hv_nmos w=8u l=0.45u
xc3g1 c3p1 ptrim1 vss vss sg13_hv_nmos w=8u l=0.45u
xc3g2 c3p2 ptrim2 vss vss sg13_hv_nmos w=8u l=0.45u
xc3g3 c3p3 ptrim3 vss vss sg13_hv_nmos w=8u l=0.45u
xc3b0 c3p0 pt0b s3p vss sg13_hv_nmos w=1u l=0.45u
xc3b1 c3p1 pt1b s3p vss sg13_hv_nmos w=1u l=0.45u
xc3b2 c3p2 pt2b s3p vss sg13_hv_nmos w=1u l=0.45u
xc3b3 c3p3 pt3b s3p vss sg13_hv_nmos w=1u l=0.45u
xa3 vdd vss s3p sense a3 nb pb odepix_samp ccside=90u sinkunits=15 pairw=96u pairl=4u pairng=8
xcout out vss cap_cmim w=100u l=100u                   ; 15 pF
cw_sense sense vss 5f                                  ; wire estimate
cw_out out vss 20f                                     ; wire estimate

* GAIN STRING
* 62 units of 0.79 kOhm from out down to vbl. Code k selects node n(35-k), so the gain
* is 62/(35-k): 1.77 at code 0, 2.00 at code 4 and 2.21 at code 7, in steps of 3 to 4 %.
* The split fourth pole raises the peak factor to about 0.25, hence 2.00 rather than 2.23.
xs62 out n61 vss rhigh w=2u l=1u
xs61 n61 n60 vss rhigh w=2u l=1u
xs60 n60 n59 vss rhigh w=2u l=1u
xs59 n59 n58 vss rhigh w=2u l=1u
xs58 n58 n57 vss rhigh w=2u l=1u
xs57 n57 n56 vss rhigh w=2u l=1u
xs56 n56 n55 vss rhigh w=2u l=1u
xs55 n55 n54 vss rhigh w=2u l=1u
xs54 n54 n53 vss rhigh w=2u l=1u
xs53 n53 n52 vss rhigh w=2u l=1u
xs52 n52 n51 vss rhigh w=2u l=1u
xs51 n51 n50 vss rhigh w=2u l=1u
xs50 n50 n49 vss rhigh w=2u l=1u
xs49 n49 n48 vss rhigh w=2u l=1u
xs48 n48 n47 vss rhigh w=2u l=1u
xs47 n47 n46 vss rhigh w=2u l=1u
xs46 n46 n45 vss rhigh w=2u l=1u
xs45 n45 n44 vss rhigh w=2u l=1u
xs44 n44 n43 vss rhigh w=2u l=1u
xs43 n43 n42 vss rhigh w=2u l=1u
xs42 n42 n41 vss rhigh w=2u l=1u
xs41 n41 n40 vss rhigh w=2u l=1u
xs40 n40 n39 vss rhigh w=2u l=1u
xs39 n39 n38 vss rhigh w=2u l=1u
xs38 n38 n37 vss rhigh w=2u l=1u
xs37 n37 n36 vss rhigh w=2u l=1u
xs36 n36 n35 vss rhigh w=2u l=1u
xs35 n35 n34 vss rhigh w=2u l=1u
xs34 n34 n33 vss rhigh w=2u l=1u
xs33 n33 n32 vss rhigh w=2u l=1u
xs32 n32 n31 vss rhigh w=2u l=1u
xs31 n31 n30 vss rhigh w=2u l=1u
xs30 n30 n29 vss rhigh w=2u l=1u
xs29 n29 n28 vss rhigh w=2u l=1u
xs28 n28 n27 vss rhigh w=2u l=1u
xs27 n27 n26 vss rhigh w=2u l=1u
xs26 n26 n25 vss rhigh w=2u l=1u
xs25 n25 n24 vss rhigh w=2u l=1u
xs24 n24 n23 vss rhigh w=2u l=1u
xs23 n23 n22 vss rhigh w=2u l=1u
xs22 n22 n21 vss rhigh w=2u l=1u
xs21 n21 n20 vss rhigh w=2u l=1u
xs20 n20 n19 vss rhigh w=2u l=1u
xs19 n19 n18 vss rhigh w=2u l=1u
xs18 n18 n17 vss rhigh w=2u l=1u
xs17 n17 n16 vss rhigh w=2u l=1u
xs16 n16 n15 vss rhigh w=2u l=1u
xs15 n15 n14 vss rhigh w=2u l=1u
xs14 n14 n13 vss rhigh w=2u l=1u
xs13 n13 n12 vss rhigh w=2u l=1u
xs12 n12 n11 vss rhigh w=2u l=1u
xs11 n11 n10 vss rhigh w=2u l=1u
xs10 n10 n9 vss rhigh w=2u l=1u
xs9 n9 n8 vss rhigh w=2u l=1u
xs8 n8 n7 vss rhigh w=2u l=1u
xs7 n7 n6 vss rhigh w=2u l=1u
xs6 n6 n5 vss rhigh w=2u l=1u
xs5 n5 n4 vss rhigh w=2u l=1u
xs4 n4 n3 vss rhigh w=2u l=1u
xs3 n3 n2 vss rhigh w=2u l=1u
xs2 n2 n1 vss rhigh w=2u l=1u
xs1 n1 vbl vss rhigh w=2u l=1u

* TAP SELECT
xi2 vdd vss gtrim2 g2b odepix_shaper_inv
xi1 vdd vss gtrim1 g1b odepix_shaper_inv
xi0 vdd vss gtrim0 g0b odepix_shaper_inv
xt0 vdd vss g2b g1b g0b n35 sense odepix_shaper_tap
xt1 vdd vss g2b g1b gtrim0 n34 sense odepix_shaper_tap
xt2 vdd vss g2b gtrim1 g0b n33 sense odepix_shaper_tap
xt3 vdd vss g2b gtrim1 gtrim0 n32 sense odepix_shaper_tap
xt4 vdd vss gtrim2 g1b g0b n31 sense odepix_shaper_tap
xt5 vdd vss gtrim2 g1b gtrim0 n30 sense odepix_shaper_tap
xt6 vdd vss gtrim2 gtrim1 g0b n29 sense odepix_shaper_tap
xt7 vdd vss gtrim2 gtrim1 gtrim0 n28 sense odepix_shaper_tap

* BASELINE HOLDER
xblh vdd vss out vbl r2a nb pb fast odepix_blh

.ends odepix_shaper_core

.subckt odepix_shaper vdd vss pz vref1 out vbl gtrim2 gtrim1 gtrim0
+ ptrim3 ptrim2 ptrim1 ptrim0 nb pb fast
xcore vdd vss pz vref1 out vbl gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0 nb pb fast
+ o1 o1 o2 o2 out ref2 ref2 odepix_shaper_core
.ends odepix_shaper
