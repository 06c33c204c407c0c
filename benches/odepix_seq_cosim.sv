// Sequencer ports gathered into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module odepix_seq_cosim (
    input  logic [6:0] din,  // clk rst_n strobe discp discn pkfp pkfn
    output logic [5:0] dout  // ph2p rstp ph2n rstn flagp flagn
);

  odepix_seq sequencer (
      .clk   (din[6]),
      .rst_n (din[5]),
      .strobe(din[4]),
      .discp (din[3]),
      .discn (din[2]),
      .pkfp  (din[1]),
      .pkfn  (din[0]),
      .ph2p  (dout[5]),
      .rstp  (dout[4]),
      .ph2n  (dout[3]),
      .rstn  (dout[2]),
      .flagp (dout[1]),
      .flagn (dout[0])
  );

endmodule
