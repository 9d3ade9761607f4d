from pathlib import Path

import pytest

from ensub.cli import main
from ensub.outputs import OutputError, report_path

ROOT = Path(__file__).resolve().parents[1]


def test_default_report_goes_under_the_build_folder(tmp_path):
    build = tmp_path / "build"
    assert report_path(None, build, "paths.md", None) == build / "reports" / "paths.md"
    assert report_path(None, build, "survey.md", None, folder="survey") == build / "survey" / "survey.md"


def test_report_outside_the_build_folder_needs_a_run(tmp_path):
    build = tmp_path / "build"
    committed = tmp_path / "reports" / "paths.md"
    with pytest.raises(OutputError, match="must name its run"):
        report_path(committed, build, "paths.md", None)
    with pytest.raises(OutputError, match="must name its run"):
        report_path(build / ".." / "paths.md", build, "paths.md", "")
    assert report_path(committed, build, "paths.md", "make run at 11fdb21") == committed
    assert report_path(build / "elsewhere.md", build, "paths.md", None) == build / "elsewhere.md"


def test_a_check_refuses_a_committed_report_without_a_run_before_it_runs(tmp_path, capsys):
    output = tmp_path / "paths.md"
    assert main(["--config", str(ROOT / "configs" / "ci.toml"), "check", "paths", "--output", str(output)]) == 1
    assert "must name its run (--run)" in capsys.readouterr().err
    assert not output.exists()


def test_the_main_job_refuses_it_before_it_extracts(tmp_path, capsys):
    output = tmp_path / "paths.md"
    assert main(["--config", str(ROOT / "configs" / "ci.toml"), "run", "--output", str(output)]) == 1
    captured = capsys.readouterr()
    assert "must name its run (--run)" in captured.err and "extracted" not in captured.out
