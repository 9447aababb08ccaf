// Test netlist for ripple/netlist.py: a two-bit twisted ring in the shape of OpenROAD's
// 6_final.v (bus port, escaped instance names, a pin left out, an empty connection).
module ripple_small (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output [1:0] q;

 wire n1;
 wire \odd$net ;

 sky130_fd_sc_hd__inv_1 u1 (.A(q[1]),
    .Y(n1));
 sky130_fd_sc_hd__dfrtp_1 \r[0]$_DFF_PN0_  (.CLK(clk),
    .D(n1),
    .RESET_B(rst_n),
    .Q(q[0]));
 sky130_fd_sc_hd__dfrtp_1 \r[1]$_DFF_PN0_  (.CLK(clk),
    .D(q[0]),
    .RESET_B(rst_n),
    .Q(\odd$net ));
 /* the output buffer */
 sky130_fd_sc_hd__inv_1 u2 (.A(\odd$net ),
    .Y());
 assign q[1] = \odd$net ;
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clk));
endmodule
