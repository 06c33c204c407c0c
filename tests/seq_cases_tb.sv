// Directed sequences for the sequencer's re-arm and strobe handling.
`timescale 1ns / 1ps

module seq_cases_tb;

  logic clk = 0, rst_n = 0, strobe = 0;
  logic discp = 0, discn = 0, pkfp = 1, pkfn = 1;
  logic ph2p, rstp, ph2n, rstn, flagp, flagn;
  int failures = 0;
  int checks = 0;

  odepix_seq dut (.*);

  always #12.5 clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t %s", $time, what);
    end
  endtask

  // a detector event: disc up, charging (pkf low), peak, disc down
  task automatic pulse_p(input int rise_ns, input int peak_ns, input int fall_ns);
    #(rise_ns) discp = 1; pkfp = 0;
    #(peak_ns) pkfp = 1;
    #(fall_ns) discp = 0;
  endtask

  initial begin
    // RESET RELEASE
    #100 rst_n = 1;
    #300;
    check(!rstp && !rstn, "both detectors armed after reset");

    // EVENT A HELD ON THE POSITIVE SIDE
    pulse_p(50, 600, 400);
    #100;
    check(flagp && ph2p && !flagn, "event A held with FLAGP only");

    // RE-ARM ON A FALLING EDGE
    // Event B is still above threshold when the strobe comes, so the detector
    // must stay in reset until disc has been low for four clocks.
    discp = 1; pkfp = 0;
    #300 pkfp = 1;
    #100 strobe = 1;
    #100 strobe = 0;
    #200;
    check(!flagp && rstp, "reset held while disc is high after the strobe");
    #300 discp = 0;
    #50;
    check(rstp, "reset held during the four quiet clocks");
    #150;
    check(!rstp && !flagp, "armed after a quiet disc, with no flag for event B");
    #500;
    check(!flagp, "event B's tail never becomes a flag");

    // A NEW EVENT AFTER RE-ARMING IS HELD
    pulse_p(100, 700, 300);
    #100;
    check(flagp, "event C held after re-arming");

    // STROBE HELD HIGH: BOTH POLARITIES ACT ON ITS RISING EDGE ONLY
    discn = 1; pkfn = 0;
    #400 pkfn = 1;
    #200 discn = 0;
    #100;
    check(flagp && flagn, "both flags up before the long strobe");
    #3.7 strobe = 1;  // changes close to a clock edge
    wait (!flagp || !flagn);
    #0.1;
    check(!flagp && !flagn, "both flags drop on the same clock");
    #400;
    pulse_p(100, 600, 300);
    #100;
    check(strobe && flagp, "event during a held-high strobe is kept");
    #1000 strobe = 0;
    #200;
    check(flagp, "falling strobe edge does not clear the flag");

    $display("seq_cases: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
