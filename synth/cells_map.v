// techmap from the cell kinds that `extract` found onto the library's own cell names.
// LARGEST is set by synth/map.tcl on drivers of nets that carry (* ensub_drive = "largest" *).
module ensub_ebufn (A, TE_B, Z);
  parameter LARGEST = 0;
  input A, TE_B;
  output Z;
  generate
    if (LARGEST) sky130_fd_sc_hd__ebufn_8 _TECHMAP_REPLACE_ (.A(A), .TE_B(TE_B), .Z(Z));
    else sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(TE_B), .Z(Z));
  endgenerate
endmodule

module ensub_einvp (A, TE, Z);
  parameter LARGEST = 0;
  input A, TE;
  output Z;
  generate
    if (LARGEST) sky130_fd_sc_hd__einvp_8 _TECHMAP_REPLACE_ (.A(A), .TE(TE), .Z(Z));
    else sky130_fd_sc_hd__einvp_2 _TECHMAP_REPLACE_ (.A(A), .TE(TE), .Z(Z));
  endgenerate
endmodule

module ensub_einvn (A, TE_B, Z);
  parameter LARGEST = 0;
  input A, TE_B;
  output Z;
  generate
    if (LARGEST) sky130_fd_sc_hd__einvn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(TE_B), .Z(Z));
    else sky130_fd_sc_hd__einvn_1 _TECHMAP_REPLACE_ (.A(A), .TE_B(TE_B), .Z(Z));
  endgenerate
endmodule
