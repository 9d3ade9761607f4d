// Three-state bus of inverting drivers for a library that holds only einvp and einvn cells.
module tristate_bus_inverting (d0, d1, te0, te1, en_n, te2, m, q);
  input d0, d1;
  input te0, te1, en_n, te2;
  output m, q;
  wire bus_b;

  // the einvn stage is notif1 with its enable inverted, as in synth/tristate_bus.v
  notif1 (bus_b, d0, te0);    // einvp_2
  notif1 (bus_b, d1, te1);    // einvp_2
  notif1 (m, bus_b, ~en_n);   // einvn_1
  notif1 (q, m, te2);         // einvp_2
endmodule
