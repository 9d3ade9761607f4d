import subprocess
import sys
from pathlib import Path

import pytest

from ensub.benches import BenchError, stack_reference
from ensub.checks.busload import inner_estimate
from ensub.extract import ExtractError, merge_resistors, technology_copy
from ensub.nets import NetlistError, Nets

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
CELL = "sky130_fd_sc_hd__einvp_2"
RC = (CASES / "einvp_2_rc.spice").read_text()


# NETS OF A RESISTANCE EXTRACTION

def test_renamed_terminals_resolve_to_their_nets():
    nets = Nets(RC)
    assert nets.net("Z.t1") == "Z"
    assert nets.net("a_204_47.t3") == "a_204_47#"
    assert nets.net("Z") == "Z"
    assert nets.net("a_204_47#") == "a_204_47#"
    assert "a_204_47.n1" in nets.members("a_204_47#")
    assert set(nets.names()) == {"A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z", "a_204_47#", "a_215_309#", "a_27_47#"}


def test_a_name_the_netlist_does_not_hold_fails():
    nets = Nets(RC, "einvp_2_rc.spice")
    with pytest.raises(NetlistError, match="no node or net Q.t1"):
        nets.net("Q.t1")
    with pytest.raises(NetlistError, match="no node or net a_999_9#"):
        nets.net("a_999_9#")


def test_without_resistors_every_node_is_a_net():
    nets = Nets((CASES / "bus" / "einvp_2_magic.spice").read_text())
    assert nets.net("a_204_47#") == "a_204_47#"
    assert nets.net("Z") == "Z"


def test_resistor_on_an_unknown_node_names_file_and_line():
    text = RC.replace(".ends", "R999 Z.n0 Q.t1 10\n.ends")
    line = text.splitlines().index("R999 Z.n0 Q.t1 10") + 1
    with pytest.raises(NetlistError, match=rf"case.spice:{line}: R999 connects the unknown node Q.t1"):
        Nets(text, "case.spice")


@pytest.mark.parametrize("value", ["12,5", "ohm", "-3"])
def test_garbled_resistance_names_file_and_line(value):
    text = RC.replace("R5 ", f"R5x Z Z.n0 {value}\nR5 ", 1)
    line = next(n for n, text_line in enumerate(text.splitlines(), 1) if text_line.startswith("R5x"))
    with pytest.raises(NetlistError, match=rf"case.spice:{line}: .*R5x"):
        Nets(text, "case.spice")


def test_resistors_joining_two_ports_fail():
    with pytest.raises(NetlistError, match="VPWR, Z"):
        Nets(RC.replace(".ends", "R999 Z VPWR 10\n.ends"))


# WALKS OF THE NETLIST

def test_stack_reference_moves_device_terminals_and_keeps_the_resistors():
    copied = stack_reference(RC, CELL, "Z", "VPWR")
    lines = {line.split()[0]: line.split() for line in copied.splitlines() if line[:1] in "XR"}
    # the A pull-ups X4 and X5 reach VPWR through a_215_309# and X0, X8
    assert lines["X0"][1] == "STACK" and lines["X8"][3] == "STACK"
    assert lines["X2"][1] == "VPWR.t0"
    assert sum(line.count("STACK") for line in copied.splitlines()[2:]) == 2
    resistors = [line for line in RC.splitlines() if line.startswith("R")]
    assert [line for line in copied.splitlines() if line.startswith("R")] == resistors

    pulled_down = stack_reference(RC, CELL, "Z", "VGND")
    moved = sorted(line.split()[0] for line in pulled_down.splitlines()[2:] if "STACK" in line)
    assert moved == ["X6", "X7"]


def test_stack_reference_with_a_missing_supply_fails():
    with pytest.raises(BenchError, match="no node or net VDD"):
        stack_reference(RC, CELL, "Z", "VDD")


def test_busload_estimate_is_the_same_on_both_extractions():
    plain = (CASES / "bus" / "einvp_2_magic.spice").read_text()
    total_rc, parts_rc = inner_estimate(RC, "a_204_47#", "Z", {"A": 1, "TE": 0})
    total, parts = inner_estimate(plain, "a_204_47#", "Z", {"A": 1, "TE": 0})
    for key in ("junction", "overlap", "channel"):
        assert parts_rc[key] == pytest.approx(parts[key])
    assert total_rc == pytest.approx(total, rel=0.05)


def test_pulldown_fault_patch_lengthens_the_z_pulldowns_of_the_rc_netlist(tmp_path):
    copy = tmp_path / "tree"
    copy.mkdir()
    subprocess.run(["cp", "-r", str(Path(__file__).parents[1] / "ensub"), str(copy)], check=True)
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "einvn_1_pulldown_length.patch")], cwd=copy, check=True)
    netlist = tmp_path / "sky130_fd_sc_hd__einvn_1.spice"
    netlist.write_text(RC)
    script = f"from ensub.spice import netlist_copy; print(netlist_copy({str(netlist)!r}))"
    copied = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True).stdout
    changed = [new.split()[0] for new, old in zip(copied.splitlines(), RC.strip().splitlines()) if new != old]
    assert changed == ["X1", "X3"]
    assert all("l=0.3" in line for line in copied.splitlines() if line.split()[:1] in (["X1"], ["X3"]))


# RESISTOR MERGE

NETWORK = """\
.subckt cell A Z VGND
X1 Z.t0 A N.t0 VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 N.t1 A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 Z Z.n0 {low}
R2 Z.n0 Z.t0 {high}
R3 N.t0 N.n0 0.5
R4 N.n0 N.t1 7
C1 Z.n0 VGND 1f
C2 Z.t0 Z.n0 1f
.ends
"""


def series(text, start, end):
    """Resistance of a chain of resistors from start to end (no branches)."""
    nets = Nets(text)
    total, node, seen = 0.0, start, set()
    while node != end:
        resistor = next(r for r in nets.resistors if node in (r.first, r.second) and r.name not in seen)
        seen.add(resistor.name)
        total += resistor.ohms
        node = resistor.second if resistor.first == node else resistor.first
    return total


def test_merge_shorts_a_resistor_just_below_the_limit_and_keeps_one_just_above():
    text = NETWORK.format(low=0.999, high=1.001)
    merged = merge_resistors(text, 1.0)
    names = [line.split()[0] for line in merged.splitlines() if line.startswith("R")]
    assert names == ["R2", "R4"]
    assert "R2 Z Z.t0 1.001" in merged
    assert series(merged, "Z", "Z.t0") == pytest.approx(1.001)
    assert series(text, "Z", "Z.t0") == pytest.approx(2.0)
    # the inner node of N keeps the name of the terminal and the other resistor
    assert "R4 N.t0 N.t1 7" in merged
    assert "C2" in merged and "C1 Z VGND 1f" in merged


def test_merge_keeps_the_port_name_in_either_order():
    text = NETWORK.format(low=0.2, high=3).replace("R1 Z Z.n0", "R1 Z.n0 Z")
    assert "R2 Z Z.t0 3" in merge_resistors(text, 1.0)


def test_merge_drops_a_resistor_whose_ends_it_joined():
    text = NETWORK.format(low=0.2, high=3).replace(".ends", "R5 Z.n0 Z 4\n.ends")
    merged = merge_resistors(text, 1.0)
    assert "R5" not in merged and "R2 Z Z.t0 3" in merged


def test_merge_of_a_garbled_netlist_fails():
    with pytest.raises(ExtractError, match="cell.spice:4: unreadable resistance 'x1' of R1"):
        merge_resistors(NETWORK.format(low="x1", high=3), 1.0, "cell.spice")


# TECHNOLOGY COPY

TECHNOLOGY = """\
extract
 resist (*ndiff,nsd)/active \t 120000
 resist (*pdiff,*psd)/active\t 197000
 contact pdc,psc\t\t585000
 contact pdic,pdilvtc,pdihvtc\t585000
 contact ndc,nsc\t\t185000
 contact ndic,ndilvtc,nndic\t185000
variants (hrhc)
 contact pdc,psc\t\t840000
 contact pdic,pdilvtc,pdihvtc\t840000
end
"""


def test_technology_copy_zeroes_the_dropped_class_in_every_block():
    copy = technology_copy(TECHNOLOGY, ["pdiffc"])
    assert " contact pdc,psc\t\t0\n" in copy and "840000" not in copy and "585000" not in copy
    assert "185000" in copy and "197000" in copy
    assert technology_copy(TECHNOLOGY, []) == TECHNOLOGY


def test_technology_copy_of_an_unknown_or_missing_class_fails():
    with pytest.raises(ExtractError, match="unknown resistance class"):
        technology_copy(TECHNOLOGY, ["met9"])
    with pytest.raises(ExtractError, match="no 'resist \\(allli\\)/locali' line"):
        technology_copy(TECHNOLOGY, ["li1"])
