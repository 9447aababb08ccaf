// ripple_lfsr: a bank of W flops stepping as a maximal-length Fibonacci LFSR, the switching
// aggressor on LASVOR's rail (LASVOR architecture, section 7).
//
// Taps: P. Alfke, "Efficient Shift Registers, LFSR Counters, and Long Pseudo-Random Sequence
// Generators", Xilinx application note XAPP052, table of taps for maximum-length LFSR counters.
// Stages are numbered 1 to W, stage k is q[k-1]; the new bit enters stage 1 as the XOR of the
// tapped stages, and the register steps through all 2^W-1 nonzero states.
//
// rst_n is asynchronous, active low, and loads SEED, which is nonzero: an XOR LFSR locks up
// only in the all-zero state. rst_n is released synchronously to clk (the SDC times recovery
// and removal).
`timescale 1ns / 1ps

module ripple_lfsr #(
  parameter int W = 32,
  parameter logic [W-1:0] SEED = '1
) (
  input  logic         clk,
  input  logic         rst_n,
  output logic [W-1:0] q
);

  // Tapped stages for each width, as a mask (bit k-1 set for stage k).
  function automatic logic [W-1:0] taps(input int w);
    logic [31:0] t;
    case (w)
      3:  t = (1 << 2)  | (1 << 1);
      4:  t = (1 << 3)  | (1 << 2);
      5:  t = (1 << 4)  | (1 << 2);
      6:  t = (1 << 5)  | (1 << 4);
      7:  t = (1 << 6)  | (1 << 5);
      8:  t = (1 << 7)  | (1 << 5)  | (1 << 4)  | (1 << 3);
      9:  t = (1 << 8)  | (1 << 4);
      10: t = (1 << 9)  | (1 << 6);
      11: t = (1 << 10) | (1 << 8);
      12: t = (1 << 11) | (1 << 5)  | (1 << 3)  | (1 << 0);
      13: t = (1 << 12) | (1 << 3)  | (1 << 2)  | (1 << 0);
      14: t = (1 << 13) | (1 << 4)  | (1 << 2)  | (1 << 0);
      15: t = (1 << 14) | (1 << 13);
      16: t = (1 << 15) | (1 << 14) | (1 << 12) | (1 << 3);
      17: t = (1 << 16) | (1 << 13);
      18: t = (1 << 17) | (1 << 10);
      19: t = (1 << 18) | (1 << 5)  | (1 << 1)  | (1 << 0);
      20: t = (1 << 19) | (1 << 16);
      21: t = (1 << 20) | (1 << 18);
      22: t = (1 << 21) | (1 << 20);
      23: t = (1 << 22) | (1 << 17);
      24: t = (1 << 23) | (1 << 22) | (1 << 21) | (1 << 16);
      25: t = (1 << 24) | (1 << 21);
      26: t = (1 << 25) | (1 << 5)  | (1 << 1)  | (1 << 0);
      27: t = (1 << 26) | (1 << 4)  | (1 << 1)  | (1 << 0);
      28: t = (1 << 27) | (1 << 24);
      29: t = (1 << 28) | (1 << 26);
      30: t = (1 << 29) | (1 << 5)  | (1 << 3)  | (1 << 0);
      31: t = (1 << 30) | (1 << 27);
      32: t = (1 << 31) | (1 << 21) | (1 << 1)  | (1 << 0);
      default: t = '0;
    endcase
    return W'(t);
  endfunction

  localparam logic [W-1:0] TAPS = taps(W);

  if (W < 3 || W > 32) begin : g_width
    $error("ripple_lfsr: W must lie in 3 to 32, the widths of the tap table");
  end
  if (SEED == '0) begin : g_seed
    $error("ripple_lfsr: SEED must be nonzero");
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= SEED;
    else        q <= {q[W-2:0], ^(q & TAPS)};
  end

endmodule
