.subckt odepix vdd vddin vddd vss in tp iref vthp vthn
+ trimp4 trimp3 trimp2 trimp1 trimp0 trimn4 trimn3 trimn2 trimn1 trimn0 gtrim2 gtrim1 gtrim0
+ ptrim3 ptrim2 ptrim1 ptrim0 holdp holdn vbl rst_n ph2p rstp ph2n rstn discp discn pkfp pkfn

* BIAS
xbias vdd vss iref vbl nb pb fast odepix_bias

* FRONT END
xcsa vdd vddin vss in tp pz vref1 nb pb odepix_csa
xshaper vdd vss pz vref1 out vbl gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0 nb pb fast
+ odepix_shaper
cw_out out vss 20f                              ; wire estimate, shaper to four loads

* PEAK DETECTORS
xpdp vdd vddd vss out holdp ph2p_hv rstp_hv pkfp nb pb odepix_pdp
xpdn vdd vddd vss out holdn ph2n_hv rstn_hv pkfn nb pb odepix_pdn

* DISCRIMINATORS
* DISCN compares the other way round, so its trim moves the threshold downwards.
xdiscp vdd vddd vss out vthp trimp4 trimp3 trimp2 trimp1 trimp0 discp nb pb odepix_disc
xdiscn vdd vddd vss vthn out trimn4 trimn3 trimn2 trimn1 trimn0 discn nb pb odepix_disc

* LEVEL SHIFTERS FROM THE SEQUENCER
* RST_N low holds both detectors in reset through their reset shifters.
xlsph2p vdd vddd vss ph2p vddd ph2p_hv ph2p_hvb odepix_ls
xlsrstp vdd vddd vss rstp rst_n rstp_hv rstp_hvb odepix_ls
xlsph2n vdd vddd vss ph2n vddd ph2n_hv ph2n_hvb odepix_ls
xlsrstn vdd vddd vss rstn rst_n rstn_hv rstn_hvb odepix_ls

* FAST SETTLE OF THE BASELINE HOLDER
* A shifter with its input at vss gives fast high exactly while RST_N is low.
xlsfast vdd vddd vss vss rst_n fast fastb odepix_ls
.ends odepix
