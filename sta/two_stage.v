module two_stage (in, en, en_b, out);
  input in;
  input en;
  input en_b;
  output out;
  wire mid;

  sky130_fd_sc_hd__einvp_2 u1 (.A(in), .TE(en), .Z(mid));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(mid), .TE_B(en_b), .Z(out));
endmodule
