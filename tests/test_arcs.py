from ensub.arcs import capacitance_states, disable_edges, edges


def by_name(cell):
    return {edge.name: edge for edge in edges(cell)}


def test_einvp_2_edges(kit_cells):
    _, cells = kit_cells
    found = by_name(cells["sky130_fd_sc_hd__einvp_2"])
    assert len(found) == 4

    rise = found["A-Z/combinational/rise"]
    assert (rise.input_edge, rise.side, rise.hold) == ("fall", {"TE": 1}, None)
    assert rise.table_names == ("cell_rise", "rise_transition")

    enable = found["TE-Z/three_state_enable/rise"]
    assert (enable.input_edge, enable.side, enable.hold) == ("rise", {"A": 0}, 0)
    assert found["TE-Z/three_state_enable/fall"].hold == 1


def test_ebufn_2_edges(kit_cells):
    _, cells = kit_cells
    cell = cells["sky130_fd_sc_hd__ebufn_2"]
    found = by_name(cell)
    assert found["A-Z/combinational/rise"].input_edge == "rise"
    assert found["A-Z/combinational/rise"].side == {"TE_B": 0}

    for output_edge, level in (("rise", 1), ("fall", 0)):
        enable = found[f"TE_B-Z/three_state_enable/{output_edge}"]
        assert enable.input_edge == "fall"
        assert enable.side == {"A": level}
        assert enable.hold == 1 - level

    assert capacitance_states(cell, "Z") == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


def test_disable_edges_of_both_enable_senses(kit_cells):
    _, cells = kit_cells
    found = {edge.name: edge for edge in disable_edges(cells["sky130_fd_sc_hd__einvp_2"])}
    rise = found["TE-Z/three_state_disable/rise"]
    assert (rise.input_edge, rise.side, rise.rail, rise.hold) == ("fall", {"A": 1}, 0, 0.1)
    assert rise.table_names == ("cell_rise",)
    fall = found["TE-Z/three_state_disable/fall"]
    assert (fall.input_edge, fall.side, fall.rail, fall.hold) == ("fall", {"A": 0}, 1, 0.9)

    found = {edge.name: edge for edge in disable_edges(cells["sky130_fd_sc_hd__ebufn_2"])}
    rise = found["TE_B-Z/three_state_disable/rise"]
    assert (rise.input_edge, rise.side, rise.rail) == ("rise", {"A": 0}, 0)
    assert found["TE_B-Z/three_state_disable/fall"].side == {"A": 1}
    assert all(edge.disable for edge in found.values())
    assert not any(edge.disable for edge in edges(cells["sky130_fd_sc_hd__ebufn_2"]))
