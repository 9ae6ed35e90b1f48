module opensta_states (b1, a1, a2, te, a, y, x);
  input b1, a1, a2, te, a;
  output y, x;
  wire z;
  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a1), .A2(a2), .B1(b1), .Y(y));
  sky130_fd_sc_hd__einvp_1 u2 (.A(a), .TE(te), .Z(z));
  sky130_fd_sc_hd__buf_8 u3 (.A(z), .X(x));
endmodule
