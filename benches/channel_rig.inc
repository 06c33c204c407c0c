* Rig around the channel with the sequencer. The including deck drives
* tp_source, strobe_source and rstn_source, and sets vth_offset and the trim,
* gain and peaking-time codes.

.include benches/channel_analog.inc
.include benches/sequenced_nodeset.inc

* LOGIC INPUTS, 1 NS EDGES
* The clock drives only its bridge, so it has no source resistance or pin load. With them,
* the load's time-step control added more than half of a channel run's timepoints.
vclk clk 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
rrstn rstn_source rst_n 50
crstn rst_n 0 50f
rstrobe strobe_source strobe 50
cstrobe strobe 0 50f

* SEQUENCER UNDER D_COSIM
* The bridges switch at half of vddd. Their own 1 ns default delay is replaced by
* 100 ps, so the clock-to-output time is the sequencer's own.
aadc [clk rst_n strobe discp discn pkfp pkfn] [d_clk d_rstn d_strobe d_discp d_discn d_pkfp d_pkfn] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
aseq [d_clk d_rstn d_strobe d_discp d_discn d_pkfp d_pkfn] [d_ph2p d_rstp d_ph2n d_rstn_out d_flagp d_flagn] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/odepix_seq_cosim.vvp"]
* The sequencer's outputs are low at the operating point, before its first clock, and RST_N
* holds both detectors in reset, the state of sequenced_nodeset.inc.
adac [d_ph2p d_rstp d_ph2n d_rstn_out d_flagp d_flagn] [ph2p rstp ph2n rstn flagp flagn] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=300p t_fall=300p)

cflagp flagp 0 50f
cflagn flagn 0 50f
