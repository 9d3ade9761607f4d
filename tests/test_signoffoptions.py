import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensub.checks.common import CheckError
from ensub.checks.signoffoptions import judge, main, parse_options
from ensub.cli import Project, checks_folder, load_config

ROOT = Path(__file__).resolve().parent.parent
OURS = "method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18"
CORNER = '[[corner]]\nname = "tt_025C_1v80"\nvdd = 1.8\ntemp = 25\n'


def configuration(folder, name, options=None, corner=True):
    text = (CORNER if corner else 'include = "signoff/other.toml"\n')
    if options is not None:
        text += f'\n[spice]\noptions = "{options}"\n'
    path = folder / name
    path.write_text(text)
    return path


def test_the_committed_signoff_configurations_run_at_our_options():
    for config in ("ensub.toml", "ci.toml", "ci_ladder.toml"):
        options = load_config(ROOT / "configs" / config)["simulation"]["options"]
        failures, judged = judge(sorted((ROOT / "signoff").glob("*.toml")), options)
        assert failures == [] and {Path(path).name for path in judged} == {"kit.toml", "ladder-ci.toml",
                                                                           "ladder-full.toml"}


def test_the_same_options_in_another_order_and_spelling_agree(tmp_path):
    path = configuration(tmp_path, "kit.toml", "chgtol=1.0e-18 abstol=1e-15 GMIN=1e-15 reltol=0.0001 method=gear")
    assert judge([path], OURS) == ([], [str(path)])


@pytest.mark.parametrize("options, named", [
    ("method=gear reltol=1e-4 gmin=1e-12 abstol=1e-15 chgtol=1e-18", "gmin=1e-12 against ours 1e-15"),
    ("method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-17", "chgtol=1e-17 against ours 1e-18"),
    ("method=trap reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18", "method=trap against ours gear"),
    ("method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15", "chgtol missing"),
    ("method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18 itl4=50", "itl4=50.0 is not one of our options")])
def test_one_value_apart_fails(tmp_path, options, named):
    good = configuration(tmp_path, "a.toml", OURS)
    bad = configuration(tmp_path, "b.toml", options)
    for files in ([good, bad], [bad, good]):
        failures, _ = judge(files, OURS)
        assert len(failures) == 1 and failures[0].startswith(f"{bad}:") and named in failures[0]


def test_a_configuration_with_corners_and_no_options_fails(tmp_path):
    path = configuration(tmp_path, "kit.toml")
    assert judge([path], OURS)[0] == [f"{path} names corners and sets no [spice] options"]


def test_a_configuration_without_corners_is_not_judged(tmp_path):
    include = configuration(tmp_path, "ladder.toml", corner=False)
    scope = configuration(tmp_path, "ladder-ci.toml", OURS)
    assert judge([include, scope], OURS) == ([], [str(scope)])
    with pytest.raises(CheckError, match="no signoff configuration with corners"):
        judge([include], OURS)


@pytest.mark.parametrize("text", ["gmin 1e-15", "gmin=", "=1e-15", "gmin=1e-15 gmin=1e-15", "", "   "])
def test_garbled_options_fail(text):
    with pytest.raises(CheckError):
        parse_options(text, "here")


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        judge([tmp_path / "absent.toml"], OURS)
    (tmp_path / "broken.toml").write_text("[[corner]\n")
    with pytest.raises(CheckError, match="broken.toml"):
        judge([tmp_path / "broken.toml"], OURS)


def test_main_fails_on_a_folder_without_configurations(tmp_path, capsys):
    project = SimpleNamespace(config={"simulation": {"options": OURS}}, checks=tmp_path / "checks" / "ci")
    assert main(project, SimpleNamespace(), folder=tmp_path / "none") is False
    assert capsys.readouterr().out.splitlines()[-1] == "check signoff-options: FAIL"
    assert (tmp_path / "checks" / "ci" / "signoff-options.json").is_file()


# CHECK FILES OF EACH CONFIGURATION

def test_two_configurations_in_one_build_keep_their_own_check_files(tmp_path):
    build = tmp_path / "build"
    for name in ("kit", "rungs"):
        (tmp_path / f"{name}.toml").write_text(f'base = "{ROOT / "configs" / "ci.toml"}"\nbuild = "{build}"\n')
    kit = Project(SimpleNamespace(config=tmp_path / "kit.toml", workers=1))
    rungs = Project(SimpleNamespace(config=tmp_path / "rungs.toml", workers=1))
    assert kit.build == rungs.build == build
    assert kit.checks == checks_folder(build, "kit.toml") == build / "checks" / "kit"
    assert rungs.checks == build / "checks" / "rungs"
    (tmp_path / "signoff").mkdir()
    configuration(tmp_path / "signoff", "kit.toml", kit.config["simulation"]["options"])
    assert main(kit, SimpleNamespace(), folder=tmp_path / "signoff") is True
    assert main(rungs, SimpleNamespace(), folder=tmp_path / "empty") is False
    kept = json.loads((build / "checks" / "kit" / "signoff-options.json").read_text())
    assert kept["failures"] == [] and kept["judged"] == [str(tmp_path / "signoff" / "kit.toml")]
    assert json.loads((build / "checks" / "rungs" / "signoff-options.json").read_text())["failures"]
