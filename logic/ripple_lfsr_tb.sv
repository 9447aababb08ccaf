// Self-checking bench of ripple_lfsr against a model of its sequence.
//
// The model is the sequence's recurrence, written from the feedback polynomial of the same
// published table as the RTL (P. Alfke, "Efficient Shift Registers, LFSR Counters, and Long
// Pseudo-Random Sequence Generators", Xilinx XAPP052): with taps k1..km, each new bit is
// a[n] = a[n-k1] ^ ... ^ a[n-km], and after t steps stage k holds a[W+t-k]. The sequence is
// kept whole, so the model shares no register or mask with the RTL.
//
// Every cycle q is compared with the model and must be nonzero. For W <= 16 the bench runs a
// whole period and checks that q first returns to the seed after exactly 2^W-1 steps. An
// asynchronous reset mid-cycle must load the seed at once and restart the sequence.
// Prints "failures = N".
`timescale 1ns / 1ps

module ripple_lfsr_tb;
  parameter int W = 32;
  parameter int RUN = (W <= 16) ? (1 << W) + 15 : 4096;   // steps before the mid-run reset
  parameter int RUN2 = 300;                                // steps after it
  localparam logic [W-1:0] SEED = '1;
  localparam longint PERIOD = (64'd1 << W) - 1;

  logic clk = 1'b0;
  logic rst_n;
  logic [W-1:0] q;

  ripple_lfsr #(.W(W), .SEED(SEED)) dut (.clk(clk), .rst_n(rst_n), .q(q));

  always #5 clk = ~clk;

  // Taps of the feedback polynomial for the widths the bench runs.
  int taps[$];
  initial begin
    case (W)
      8:  taps = '{8, 6, 5, 4};
      16: taps = '{16, 15, 13, 4};
      32: taps = '{32, 22, 2, 1};
      default: begin
        $display("ripple_lfsr_tb: no polynomial for W = %0d", W);
        $fatal(1);
      end
    endcase
  end

  bit a[$];            // the sequence: a[0..W-1] from the seed, one new bit a step
  int failures = 0;
  int reported = 0;

  function automatic void model_reset();
    a.delete();
    for (int k = W; k >= 1; k--) a.push_back(SEED[k-1]);   // stage k holds a[W-k]
  endfunction

  function automatic void model_step();
    bit b = 1'b0;
    int n = a.size();
    foreach (taps[i]) b ^= a[n - taps[i]];
    a.push_back(b);
  endfunction

  function automatic logic [W-1:0] model_q();
    logic [W-1:0] m;
    int n = a.size();
    for (int k = 1; k <= W; k++) m[k-1] = a[n - k];
    return m;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (reported < 10) begin
      $display("FAIL at %0t: %s (q %h, model %h)", $time, what, q, model_q());
      reported++;
    end
  endtask

  task automatic check(input string where);
    if (q !== model_q()) fail({where, ": q differs from the model"});
    if (q === '0) fail({where, ": q is all zero"});
  endtask

  longint first_return;
  int i;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // Release between edges, as a synchronous release would arrive.
    rst_n = 1'b0;
    #12;
    model_reset();
    check("in reset");
    @(negedge clk) rst_n = 1'b1;
    first_return = 0;
    for (i = 1; i <= RUN; i++) begin
      @(posedge clk) #1;
      model_step();
      check("running");
      if (first_return == 0 && q === SEED) first_return = i;
    end
    if (W <= 16) begin
      if (first_return != PERIOD) begin
        failures++;
        $display("FAIL: period %0d, expected %0d", first_return, PERIOD);
      end else
        $display("period %0d steps (2^%0d-1)", first_return, W);
    end

    // Asynchronous reset a quarter period after an edge: q loads the seed before the next edge.
    @(posedge clk) #2.5;
    rst_n = 1'b0;
    #0.5;
    model_reset();
    check("async reset");
    repeat (2) begin
      @(posedge clk) #1;
      check("held in reset");
    end
    @(negedge clk) rst_n = 1'b1;
    for (i = 1; i <= RUN2; i++) begin
      @(posedge clk) #1;
      model_step();
      check("after reset");
    end

    $display("%0d steps checked", RUN + RUN2 + 4);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog: the run is bounded by its step count.
  initial begin
    #(10.0 * (RUN + RUN2 + 100));
    $display("ripple_lfsr_tb: watchdog expired");
    $fatal(1);
  end
endmodule
