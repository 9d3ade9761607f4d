// Three-state bus for `ensub check mapping` and `ensub check paths`.
//
// bus_a is shared by two non-inverting drivers with active-low enables (ebufn), m is an
// inverting stage with an active-low enable (einvn) between the buses, bus_b is shared by two
// inverting drivers with active-high enables (einvp), and the chain bus_b -> wide -> y holds
// the large drivers. Every driver is a Verilog gate primitive: Yosys reads bufif0 and notif1
// without its "limited support for tri-state logic" warning, which a `1'bz` in an assign
// raises. notif0 is not used: Yosys 0.69 reads notif0 as notif1 (enable active high), while
// Icarus Verilog reads it as the standard says, so active-low inverting stages are written
// as notif1 with the enable inverted.
//
// Drive strength: a driver takes the largest cell of its kind when the net it drives carries
// (* ensub_drive = "largest" *), and the smallest otherwise (synth/cells_map.v).
module tristate_bus (d0, d1, d2, oe0_n, oe1_n, oe2_n, en_n, te0, te1, te2, m, q, y);
  input d0, d1, d2;
  input oe0_n, oe1_n, oe2_n, en_n;
  input te0, te1, te2;
  output m;
  (* ensub_drive = "largest" *) output q;
  (* ensub_drive = "largest" *) output y;
  wire bus_a, bus_b;
  (* ensub_drive = "largest" *) wire wide;

  bufif0 (bus_a, d0, oe0_n);    // ebufn_2
  bufif0 (bus_a, d1, oe1_n);    // ebufn_2
  notif1 (m, bus_a, ~en_n);     // einvn_1, between the buses
  notif1 (bus_b, m, te0);       // einvp_2
  notif1 (bus_b, d2, te1);      // einvp_2
  notif1 (q, bus_b, ~en_n);     // einvn_4
  notif1 (wide, bus_b, te2);    // einvp_8
  bufif0 (y, wide, oe2_n);      // ebufn_8
endmodule
