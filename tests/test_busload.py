from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.checks import busload
from ensub.checks.busload import CheckError, compare, inner_estimate, measured_inner

NETLIST = (Path(__file__).parent / "cases" / "bus" / "einvp_2_magic.spice").read_text()
STATES = [{"A": 0, "TE": 0}, {"A": 1, "TE": 0}]


def results(off, on):
    """Rail-step capacitances (pF) of the two disabled states, rise and fall alike."""
    return {"pins": {"Z": {"states": STATES, "per_state_pf": {"0 to 0.09": [[off, off], [on, on]]}}}}


def test_estimate_by_parts():
    total, parts = inner_estimate(NETLIST, "a_204_47#", "Z", {"A": 1, "TE": 0})
    # wiring: Magic's C to VGND, VPWR, A, TE, VNB, VPB, a_27_47# and a_215_309#, not to Z
    assert parts["wiring"] == pytest.approx(0.27332 + 0.00358 + 0.05299 + 0.0212 + 0.02739 + 0 + 0.11639 + 0.00537)
    # four terminals: AD 0.169 + 0.169 + 0.08775 + 0.08775 um2, PD less W 1.17 + 1.17 + 0.27 + 0.27 um
    assert parts["junction"] == pytest.approx(0.5135 * 1.35 + 2.88 * 0.0367354 + 4 * 0.65 * 0.238233, rel=1e-6)
    assert parts["overlap"] == pytest.approx(4 * 0.65 * 0.2449068)
    # X1 and X3 conduct: 8.325 fF/um2 over 0.65 um by 0.130 um each
    assert parts["channel"] == pytest.approx(2 * 8.3247 * 0.65 * (0.15 - 2 * 0.00987908), rel=1e-4)
    assert total == pytest.approx(3.965, abs=0.001)


def test_channel_left_out_with_the_gate_off():
    _, parts = inner_estimate(NETLIST, "a_204_47#", "Z", {"A": 0, "TE": 0})
    assert parts["channel"] == 0


def test_measured_is_the_difference_of_the_states():
    assert measured_inner(results(0.0018, 0.0058)) == pytest.approx(4.0)
    assert measured_inner({"pins": {"Z": {"states": STATES[::-1],
                                          "per_state_pf": {"0 to 0.09": [[0.0058, 0.0058], [0.0018, 0.0018]]}}}}) \
        == pytest.approx(4.0)


@pytest.mark.parametrize("factor, passed", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_bound_just_past_thirty_percent(factor, passed):
    estimate, _ = inner_estimate(NETLIST, "a_204_47#", "Z", {"A": 1, "TE": 0})
    measured = estimate / factor
    assert compare(NETLIST, results(0.0018, 0.0018 + measured / 1000)).passed is passed


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("C11 VGND a_204_47# 0.27332f", "C11 VGND a_204_47# lots"), "unparsed capacitor"),
    (NETLIST.replace("ad=0.169 pd=1.82 as=0.08775", "pd=1.82 as=0.08775", 1), "device without ad"),
    (NETLIST.replace("a_204_47#", "a_999#"), "no device terminal on a_204_47#"),
    (NETLIST.replace("X6 a_204_47# TE VGND VNB sky130_fd_pr__nfet_01v8", "X6 a_204_47# TE VGND VNB nokit_nfet"),
     "touches a nokit_nfet"),
    ("", "no devices"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(CheckError, match=message):
        inner_estimate(text, "a_204_47#", "Z", {"A": 1, "TE": 0})


def test_missing_state_or_step_fails():
    broken = results(0.0018, 0.0058)
    broken["pins"]["Z"]["states"] = [STATES[0], {"A": 0, "TE": 1}]
    with pytest.raises(CheckError, match="no state"):
        measured_inner(broken)
    with pytest.raises(CheckError, match="0 to 0.09"):
        measured_inner({"pins": {"Z": {"states": STATES, "per_state_pf": {}}}})


def test_missing_results_fail(tmp_path, capsys):
    netlist = tmp_path / "netlists" / f"{busload.CELL}.spice"
    netlist.parent.mkdir()
    netlist.write_text(NETLIST)
    project = SimpleNamespace(build=tmp_path, checks=tmp_path / "checks" / "ci", corners=lambda: [{"name": "tt_025C_1v80"}],
                              netlist=lambda cell: tmp_path / "netlists" / f"{cell}.spice",
                              results=lambda corner, cell: tmp_path / "results" / corner["name"] / f"{cell}.json")
    assert busload.main(project, SimpleNamespace()) is False
    assert "missing" in capsys.readouterr().out


def test_outcap_refuses_a_library_written_with_another_definition(capsys):
    from ensub.checks import outcap
    project = SimpleNamespace(config={"simulation": {"z_capacitance": "mean"}})
    assert outcap.main(project, SimpleNamespace()) is False
    assert "writes mean" in capsys.readouterr().out
