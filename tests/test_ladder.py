import json
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.characterise import CharacteriseError
from ensub.cli import Project, load_config
from ensub.kit import KitError
from ensub.ladder import (LadderError, built_supplies, corner_name, listed_supplies, rung_corners, scope_rungs,
                          scope_text, time_scale, top_rung)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ladder"
LIBRARY = "sky130_fd_sc_hd"
LADDER = {"process": "tt", "temp": 25, "rungs": [1.10, 0.95, 0.80, 0.70, 0.60, 0.50]}
TOP = 1.28


def ladder_config(**settings):
    return {"ladder": dict(LADDER, **settings)}


def case_files():
    return sorted(CASES.glob("*.lib"))


def copied(folder, name, replace=("", "")):
    """One case file copied into folder under a new name, with one piece of its text replaced."""
    text = (CASES / f"{LIBRARY}__ss_n40C_1v28.lib").read_text()
    path = folder / name
    path.write_text(text.replace(*replace))
    return path


# CORNER NAMES

@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt", 25, 0.6, "tt_025C_0v60"), ("ss", -40, 1.28, "ss_n40C_1v28"), ("tt", 25, 1.8, "tt_025C_1v80"),
    ("tt", 25, 0.35, "tt_025C_0v35"), ("tt", 100, 0.4, "tt_100C_0v40")])
def test_corner_name(process, temp, vdd, name):
    assert corner_name(process, temp, vdd) == name


# TOP RUNG

def test_top_rung_is_the_lowest_kit_supply_in_either_order():
    files = case_files()
    assert len(files) == 3
    assert top_rung(files, LIBRARY) == TOP
    assert top_rung(files[::-1], LIBRARY) == TOP


def test_top_rung_of_the_installed_kit(kit):
    assert top_rung(kit.liberty_files(), kit.library) == TOP


def test_top_rung_needs_a_file(tmp_path):
    with pytest.raises(LadderError, match="no Liberty file"):
        top_rung(sorted(tmp_path.glob("*.lib")), LIBRARY)
    with pytest.raises(LadderError, match="nokit"):
        top_rung(case_files(), "nokit")


def test_name_and_operating_conditions_must_agree(tmp_path):
    files = case_files() + [copied(tmp_path, f"{LIBRARY}__ss_n40C_1v20.lib")]
    with pytest.raises(LadderError, match="1v20.lib: the name gives 1.2 V, operating_conditions 1.28 V"):
        top_rung(files, LIBRARY)


def test_a_file_without_operating_conditions_fails(tmp_path):
    path = copied(tmp_path, f"{LIBRARY}__ss_n40C_1v28.lib", ("operating_conditions (", "wire_load ("))
    with pytest.raises(LadderError, match="no operating_conditions voltage"):
        top_rung([path], LIBRARY)


def test_operating_conditions_after_the_first_cell_are_not_read(tmp_path):
    path = tmp_path / f"{LIBRARY}__ss_n40C_1v28.lib"
    path.write_text('library ("x") {\n    cell ("sky130_fd_sc_hd__einvp_2") {\n    }\n'
                    '    operating_conditions ("ss_n40C_1v28") {\n        voltage : 1.28;\n    }\n}\n')
    with pytest.raises(LadderError, match="no operating_conditions voltage"):
        top_rung([path], LIBRARY)


def test_a_rung_typed_as_the_top_supply_is_caught_for_every_name(tmp_path):
    path = copied(tmp_path, f"{LIBRARY}__ss_n40C_1v14.lib", ("voltage : 1.2800000000", "voltage : 1.1400000000"))
    top = top_rung([path], LIBRARY)
    with pytest.raises(LadderError, match="not below the top rung"):
        listed_supplies(ladder_config(rungs=[1.14, 0.80]), top)


# LISTED AND BUILT RUNGS

@pytest.mark.parametrize("rungs", [[0.95, 1.10, 0.80], [0.80, 0.80, 0.60], [1.28, 0.80], [1.5, 0.80]])
def test_listed_rungs_must_fall_below_the_top(rungs):
    with pytest.raises(LadderError):
        listed_supplies(ladder_config(rungs=rungs), TOP)


def test_listed_supplies_just_below_the_top():
    assert listed_supplies(ladder_config(rungs=[1.27, 0.80]), TOP) == [TOP, 1.27, 0.80]


@pytest.mark.parametrize("missing", ["process", "temp", "rungs"])
def test_ladder_section_needs_its_keys(missing):
    config = ladder_config()
    del config["ladder"][missing]
    with pytest.raises(LadderError, match=missing):
        listed_supplies(config, TOP)


def test_a_configuration_without_a_ladder_fails():
    with pytest.raises(LadderError, match=r"no \[ladder\] section"):
        built_supplies({}, TOP)


@pytest.mark.parametrize("lowest, built", [
    (0.60, [TOP, 1.10, 0.95, 0.80, 0.70, 0.60]), (0.61, [TOP, 1.10, 0.95, 0.80, 0.70]), (TOP, [TOP])])
def test_built_down_to_lowest_built(lowest, built):
    assert built_supplies(ladder_config(lowest_built=lowest), TOP) == built


def test_select_builds_the_top_and_the_selected_rungs():
    assert built_supplies(ladder_config(select=[0.80]), TOP) == [TOP, 0.80]
    assert built_supplies(ladder_config(select=[0.50, 0.95], lowest_built=0.60), TOP) == [TOP, 0.95, 0.50]


def test_select_of_a_supply_that_is_no_rung_fails():
    with pytest.raises(LadderError, match="not rungs"):
        built_supplies(ladder_config(select=[0.85]), TOP)


def test_disabled_ladder_builds_nothing():
    assert built_supplies(ladder_config(enabled=False, lowest_built=0.60), TOP) == []
    assert built_supplies(ladder_config(enabled=False), TOP) == []


def test_neither_select_nor_lowest_built_fails():
    with pytest.raises(LadderError, match="select or lowest_built"):
        built_supplies(ladder_config(), TOP)


# TIME SCALE

STRONG = {"1.8": 6.0e-4, "0.6": 4.0e-5}
WEAK = {"1.8": 2.5e-4, "0.6": 1.0e-6}


@pytest.mark.parametrize("currents, weaker", [
    ({"nfet_01v8": STRONG, "pfet_01v8_hvt": WEAK}, "pfet_01v8_hvt"),
    ({"nfet_01v8": WEAK, "pfet_01v8_hvt": STRONG}, "nfet_01v8"),
    ({"pfet_01v8_hvt": STRONG, "nfet_01v8": WEAK}, "nfet_01v8")])
def test_time_scale_follows_the_weaker_device_at_the_rung(currents, weaker):
    scale, chosen = time_scale(1.8, 0.6, currents)
    assert chosen == weaker
    assert scale == pytest.approx(0.6 / 1.8 * WEAK["1.8"] / WEAK["0.6"])


def test_weaker_at_the_rung_not_at_the_reference():
    # the nfet is weaker at 1.8 V, the pfet at 0.6 V
    currents = {"nfet_01v8": {"1.8": 1.0e-4, "0.6": 5.0e-6}, "pfet_01v8_hvt": {"1.8": 3.0e-4, "0.6": 2.0e-6}}
    scale, chosen = time_scale(1.8, 0.6, currents)
    assert chosen == "pfet_01v8_hvt"
    assert scale == pytest.approx(0.6 / 1.8 * 3.0e-4 / 2.0e-6)


def test_time_scale_needs_both_supplies():
    currents = {"nfet_01v8": STRONG, "pfet_01v8_hvt": WEAK}
    with pytest.raises(LadderError, match="no on current of .* at 0.5 V"):
        time_scale(1.8, 0.5, currents)
    with pytest.raises(LadderError, match="no on current of pfet_01v8_hvt at 1.2 V"):
        time_scale(1.2, 0.6, currents)
    with pytest.raises(LadderError, match="no device on currents"):
        time_scale(1.8, 0.6, {})


@pytest.mark.parametrize("value", [0.0, -1.0e-6])
def test_time_scale_refuses_a_current_that_is_not_positive(value):
    currents = {"nfet_01v8": STRONG, "pfet_01v8_hvt": dict(WEAK, **{"0.6": value})}
    with pytest.raises(LadderError, match="on current of pfet_01v8_hvt at 0.6 V"):
        time_scale(1.8, 0.6, currents)


def test_rung_corners_scale_both_estimates_by_the_same_factor():
    currents = {"nfet_01v8": {"1.8": 6.0e-4, "1.28": 3.0e-4, "0.6": 4.0e-5},
                "pfet_01v8_hvt": {"1.8": 2.5e-4, "1.28": 1.0e-4, "0.6": 1.0e-6}}
    reference = {"name": "tt_025C_1v80", "vdd": 1.8, "estimate": {"intrinsic_ns": 0.05, "drive_kohm": 10}}
    corners = rung_corners(ladder_config(rungs=[0.60], lowest_built=0.60), TOP, reference, currents, 0.69)
    assert [corner["name"] for corner in corners] == ["tt_025C_1v28", "tt_025C_0v60"]
    assert [corner["class"] for corner in corners] == ["above", "below"]
    for corner in corners:
        scale, weaker = time_scale(1.8, corner["vdd"], currents)
        assert corner["rung"] and corner["process"] == "tt" and corner["temp"] == 25
        assert corner["time_scale"] == scale and corner["weaker_device"] == weaker == "pfet_01v8_hvt"
        assert corner["estimate"]["intrinsic_ns"] == pytest.approx(0.05 * scale)
        assert corner["estimate"]["drive_kohm"] == pytest.approx(10 * scale)
    assert corners[1]["time_scale"] == pytest.approx(0.6 / 1.8 * 250)


# SIGN-OFF SCOPES

def test_scope_text_lists_each_rung_and_cell():
    rungs = scope_rungs(ladder_config(select=[0.80]), TOP)
    assert rungs == [("tt_025C_1v28", TOP), ("tt_025C_0v80", 0.80)]
    cells = ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_2"]
    scope = tomllib.loads(scope_text("ci", cells, rungs, 25, "ensub signoff-scope ci", "reltol=1e-4 gmin=1e-15"))
    assert [(corner["name"], corner["vdd"]) for corner in scope["corner"]] == rungs
    assert scope["spice"] == {"options": "reltol=1e-4 gmin=1e-15"}
    assert scope["corner"][1]["lib"] == ["$build/lib/ensub__tt_025C_0v80.lib"]
    assert scope["library"]["cells"] == cells
    assert "rebuilt" not in scope


def test_scope_text_names_the_sample_of_a_corner_in_scope_only():
    rungs = scope_rungs(ladder_config(select=[0.80]), TOP)
    samples = {"tt_025C_0v80": ["sky130_fd_sc_hd__einvn_1"], "tt_025C_0v60": ["sky130_fd_sc_hd__einvn_1"]}
    scope = tomllib.loads(scope_text("ci", ["sky130_fd_sc_hd__einvn_1"], rungs, 25, "ensub signoff-scope ci", "gmin=1e-15",
                                  samples))
    assert scope["rebuilt"] == [{"committed": "libs/ensub__tt_025C_0v80.lib",
                                 "built": "$build/lib/sample/ensub__tt_025C_0v80.lib"}]


# CONFIGURATION

def test_garbled_configuration_names_its_file_on_one_line():
    with pytest.raises(KitError) as raised:
        load_config(CASES / "garbled.toml")
    message = str(raised.value)
    assert "\n" not in message and str(CASES / "garbled.toml") in message


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(KitError, match="absent.toml"):
        load_config(tmp_path / "absent.toml")


def test_garbled_base_fails(tmp_path):
    shutil.copy(CASES / "garbled.toml", tmp_path / "garbled.toml")
    (tmp_path / "child.toml").write_text('base = "garbled.toml"\n')
    with pytest.raises(KitError, match="garbled.toml"):
        load_config(tmp_path / "child.toml")


def test_ci_ladder_configuration():
    config = load_config(ROOT / "configs" / "ci_ladder.toml")
    assert len(config["cells"]) == 2 and config["ladder_only"] is True
    assert config["ladder"]["select"] == [0.50, 0.40]
    assert config["ladder"]["rungs"] == load_config(ROOT / "configs" / "ensub.toml")["ladder"]["rungs"]


# PROJECT

def project(name):
    return Project(SimpleNamespace(config=ROOT / "configs" / name, workers=1))


def test_the_full_configuration_builds_every_rung():
    assert load_config(ROOT / "configs" / "ensub.toml")["ladder"]["lowest_built"] == 0.35
    assert project("ensub.toml").unbuilt_rungs() == []


def test_unbuilt_rungs_lie_below_lowest_built(tmp_path):
    (tmp_path / "partial.toml").write_text(f'base = "{ROOT / "configs" / "ensub.toml"}"\n\n[ladder]\nlowest_built = 0.60\n')
    found = Project(SimpleNamespace(config=tmp_path / "partial.toml", workers=1))
    expected = [corner_name("tt", 25, vdd) for vdd in (0.50, 0.45, 0.40, 0.35)]
    assert found.unbuilt_rungs() == expected


def test_selected_rungs_have_no_unbuilt_list():
    assert project("ci_ladder.toml").unbuilt_rungs() is None


def rung_project(tmp_path, result):
    found = project("ci_ladder.toml")
    found.build = tmp_path
    found.corners = lambda: [{"name": "tt_025C_1v80"}, {"name": "tt_025C_0v80", "rung": True}]
    for corner in ("tt_025C_1v80", "tt_025C_0v80"):
        path = tmp_path / "results" / corner / "sky130_fd_sc_hd__einvp_2.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
    return found


def test_cuts_come_from_the_rung_results(tmp_path):
    cut = {"pin": "TE", "kept": 3.49287, "arc": "TE-Z/three_state_enable/fall", "top": 18.6125}
    found = rung_project(tmp_path, {"ladder": {"reach": {}, "cuts": [cut], "crossings": []}})
    assert found.cuts() == {("tt_025C_0v80", "sky130_fd_sc_hd__einvp_2"): {"TE": cut}}


def test_a_rung_result_without_its_ladder_section_fails(tmp_path):
    found = rung_project(tmp_path, {"arcs": []})
    with pytest.raises((KitError, CharacteriseError)):
        found.cuts()

