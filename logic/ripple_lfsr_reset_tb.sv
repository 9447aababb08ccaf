// Reset test of ripple_lfsr: the flops start unknown (no initial values anywhere), and every
// bit of q must be 0 or 1 once rst_n is low, while it stays low, and on every cycle after its
// release. Reset is first asserted with the clock stopped (it is asynchronous), then held
// through clock edges. Prints "unknown_outputs = N", the count of bit checks that saw X or Z.
`timescale 1ns / 1ps

module ripple_lfsr_reset_tb;
  parameter int W = 32;
  parameter int RUN = 64;          // cycles checked after release

  logic clk;                       // unknown until the clock starts
  logic rst_n;                     // unknown until reset is asserted
  logic [W-1:0] q;

  ripple_lfsr #(.W(W)) dut (.clk(clk), .rst_n(rst_n), .q(q));

  int unknown = 0;
  int checks = 0;

  task automatic check(input string where);
    int n = 0;
    for (int k = 0; k < W; k++) if ($isunknown(q[k])) n++;
    checks += W;
    unknown += n;
    if (n != 0) $display("%s: %0d of %0d bits of q unknown (q %b)", where, n, W, q);
  endtask

  int start_unknown;
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #5;
    start_unknown = 0;
    for (int k = 0; k < W; k++) if ($isunknown(q[k])) start_unknown++;
    $display("before reset: %0d of %0d bits of q unknown", start_unknown, W);

    // Asynchronous assertion, clock stopped and unknown.
    rst_n = 1'b0;
    #1 check("reset, clock stopped");

    // Clock running, reset held through three rising edges.
    clk = 1'b0;
    repeat (3) begin
      #5 clk = 1'b1;
      #1 check("reset, clock running");
      #4 clk = 1'b0;
    end

    // Release between edges, then every cycle.
    #2 rst_n = 1'b1;
    #3;
    repeat (RUN) begin
      #5 clk = 1'b1;
      #1 check("after release");
      #4 clk = 1'b0;
    end

    $display("%0d bit checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
