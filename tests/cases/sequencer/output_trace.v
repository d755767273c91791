// Output trace cases: a, c and h are driven by registers of their own through buffers only;
// b through a gate, e through an inverter, f and g from one register, i from an input.
module top (clk, d, a, b, c, e, f, g, h, i);
  input clk, d;
  output a, b, c, e, f, g, h, i;
  wire q1, q2, q3, q4, n1;
  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 r2 (.CLK(clk), .D(d), .Q(q2));
  sky130_fd_sc_hd__dfrtp_1 r3 (.CLK(clk), .D(d), .RESET_B(d), .Q(q3));
  sky130_fd_sc_hd__dfxtp_1 r4 (.CLK(clk), .D(d), .Q(q4));
  sky130_fd_sc_hd__dfxtp_1 r5 (.CLK(clk), .D(d), .Q(h));
  sky130_fd_sc_hd__buf_2 b1 (.A(q1), .X(n1));
  sky130_fd_sc_hd__buf_4 b2 (.A(n1), .X(a));
  sky130_fd_sc_hd__and2_1 g1 (.A(q1), .B(q2), .X(b));
  sky130_fd_sc_hd__dlygate4sd3_1 h1 (.A(q2), .X(c));
  sky130_fd_sc_hd__inv_1 i1 (.A(q3), .Y(e));
  sky130_fd_sc_hd__buf_1 b3 (.A(q4), .X(f));
  sky130_fd_sc_hd__clkbuf_1 b4 (.A(q4), .X(g));
  sky130_fd_sc_hd__buf_1 b5 (.A(d), .X(i));
endmodule
