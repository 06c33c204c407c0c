// Odepix sequencer: arms both peak detectors, holds each lobe and raises its flag until a strobe.
`timescale 1ns / 1ps

module odepix_seq #(
    parameter int RESET_CYCLES = 4,    // least rst width, clocks
    parameter int QUIET_CYCLES = 4,    // disc low before arming, clocks
    parameter int TIMEOUT_CYCLES = 200 // 5 us at 40 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic strobe,
    input  logic discp,
    input  logic discn,
    input  logic pkfp,
    input  logic pkfn,
    output logic ph2p,
    output logic rstp,
    output logic ph2n,
    output logic rstn,
    output logic flagp,
    output logic flagn
);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_sync_n = reset_pipe[1];

  // STROBE
  // The strobe comes from a readout on its own clock, so it is synchronised once here
  // and its rising edge releases both polarities on the same cycle.
  logic [2:0] strobe_pipe;
  logic       strobe_edge;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) strobe_pipe <= 3'b000;
    else               strobe_pipe <= {strobe_pipe[1:0], strobe};
  end

  assign strobe_edge = strobe_pipe[1] & ~strobe_pipe[2];

  // POLARITY CHANNELS
  odepix_seq_lobe #(
      .RESET_CYCLES  (RESET_CYCLES),
      .QUIET_CYCLES  (QUIET_CYCLES),
      .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
  ) lobe_positive (
      .clk        (clk),
      .reset_n    (reset_sync_n),
      .strobe_edge(strobe_edge),
      .disc       (discp),
      .pkf        (pkfp),
      .ph2        (ph2p),
      .rst        (rstp),
      .flag       (flagp)
  );

  odepix_seq_lobe #(
      .RESET_CYCLES  (RESET_CYCLES),
      .QUIET_CYCLES  (QUIET_CYCLES),
      .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
  ) lobe_negative (
      .clk        (clk),
      .reset_n    (reset_sync_n),
      .strobe_edge(strobe_edge),
      .disc       (discn),
      .pkf        (pkfn),
      .ph2        (ph2n),
      .rst        (rstn),
      .flag       (flagn)
  );

endmodule

module odepix_seq_lobe #(
    parameter int RESET_CYCLES = 4,
    parameter int QUIET_CYCLES = 4,
    parameter int TIMEOUT_CYCLES = 200
) (
    input  logic clk,
    input  logic reset_n,
    input  logic strobe_edge,
    input  logic disc,
    input  logic pkf,
    output logic ph2,
    output logic rst,
    output logic flag
);

  typedef enum logic [1:0] {
    RESET     = 2'd0,
    ARMED     = 2'd1,
    QUALIFIED = 2'd2,
    HELD      = 2'd3
  } state_t;

  state_t state;

  // INPUT SYNCHRONISERS
  logic [1:0] disc_pipe;
  logic [2:0] pkf_pipe;
  logic       disc_sync;
  logic       disc_seen;
  logic       disc_rise;
  logic       pkf_rise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      disc_pipe <= 2'b00;
      pkf_pipe  <= 3'b000;
      disc_seen <= 1'b0;
    end else begin
      disc_pipe <= {disc_pipe[0], disc};
      pkf_pipe  <= {pkf_pipe[1:0], pkf};
      disc_seen <= disc_pipe[1];
    end
  end

  assign disc_sync = disc_pipe[1];
  assign disc_rise = disc_sync & ~disc_seen;
  assign pkf_rise  = pkf_pipe[1] & ~pkf_pipe[2];

  // STATE
  // Arming waits for a quiet disc as well as the least reset width, because a
  // detector armed on the falling edge of a pulse would hold a point of that edge.
  logic [7:0] reset_count;
  logic [7:0] quiet_count;
  logic [7:0] wait_count;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= RESET;
      reset_count <= '0;
      quiet_count <= '0;
      wait_count  <= '0;
    end else begin
      case (state)
        RESET: begin
          if (reset_count < RESET_CYCLES[7:0]) reset_count <= reset_count + 8'd1;
          if (disc_sync) quiet_count <= '0;
          else if (quiet_count < QUIET_CYCLES[7:0]) quiet_count <= quiet_count + 8'd1;
          if (reset_count >= RESET_CYCLES[7:0] - 8'd1 && quiet_count >= QUIET_CYCLES[7:0] - 8'd1
              && !disc_sync)
            state <= ARMED;
        end

        ARMED: begin
          if (disc_rise) begin
            state      <= QUALIFIED;
            wait_count <= '0;
          end
        end

        QUALIFIED: begin
          wait_count <= wait_count + 8'd1;
          if (pkf_rise) state <= HELD;
          else if (wait_count >= TIMEOUT_CYCLES[7:0] - 8'd1) begin
            state       <= RESET;
            reset_count <= '0;
            quiet_count <= '0;
          end
        end

        HELD: begin
          if (strobe_edge) begin
            state       <= RESET;
            reset_count <= '0;
            quiet_count <= '0;
          end
        end

        default: state <= RESET;
      endcase
    end
  end

  // OUTPUTS
  assign rst  = (state == RESET);
  assign ph2  = (state == HELD);
  assign flag = (state == HELD);

endmodule
