// The three cell kinds as gate primitives: the patterns that `extract` looks for after
// tribuf and simplemap have turned the design into $_TBUF_ and $_NOT_ cells.
module ensub_einvn (input A, input TE_B, output Z);
  notif1 (Z, A, ~TE_B);
endmodule

module ensub_ebufn (input A, input TE_B, output Z);
  bufif0 (Z, A, TE_B);
endmodule

module ensub_einvp (input A, input TE, output Z);
  notif1 (Z, A, TE);
endmodule
