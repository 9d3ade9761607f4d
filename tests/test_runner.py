import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

import ensub.runner as runner_module
from ensub.runner import Job, Runner, RunError, run_job, timed_job


@dataclass
class StretchingRender:
    stretchable = True

    def __call__(self, stretch=1.0, only=None):
        return f"* deck stretched {stretch} points {sorted(only) if only else 'all'}\n"


def fake_ngspice(answers):
    """run_deck stand-in: answers maps a stretch factor to the values printed."""
    calls = []

    def run(text, folder):
        calls.append(text)
        stretch = float(text.split()[3])
        return dict(answers[stretch])
    return run, calls


def test_a_failed_measure_is_rerun_with_a_longer_window(tmp_path, monkeypatch):
    run, calls = fake_ngspice({1.0: {"delay0": 1e-11, "slew0": None}, 10.0: {"slew0": 2e-11}})
    monkeypatch.setattr(runner_module, "run_deck", run)
    job = Job("cell", "A-Z rise", StretchingRender(), ["delay0", "slew0"])
    values, hit, missing = run_job(job, tmp_path / "cache", tmp_path / "runs", 2)
    assert missing == [] and not hit
    assert values == {"delay0": 1e-11, "slew0": 2e-11}
    assert len(calls) == 2 and "points [0]" in calls[1]

    again, hit, _ = run_job(job, tmp_path / "cache", tmp_path / "runs", 2)
    assert hit and again == values


def test_a_point_that_never_completes_is_named_and_not_cached(tmp_path, monkeypatch):
    run, calls = fake_ngspice({1.0: {"delay3": None}, 10.0: {"delay3": None}, 100.0: {"delay3": None}})
    monkeypatch.setattr(runner_module, "run_deck", run)
    job = Job("sky130_fd_sc_hd__einvp_2", "TE-Z/three_state_enable/fall slew 1.5", StretchingRender(), ["delay3"])
    values, hit, missing = run_job(job, tmp_path / "cache", tmp_path / "runs", 2)
    assert missing == ["delay3"] and len(calls) == 3
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_runner_fails_naming_cell_arc_and_point(tmp_path, monkeypatch):
    # the pool forks, so the workers see the patched run_deck
    run, _ = fake_ngspice({1.0: {"delay3": None}, 10.0: {"delay3": None}, 100.0: {"delay3": None}})
    monkeypatch.setattr(runner_module, "run_deck", run)
    job = Job("sky130_fd_sc_hd__einvp_2", "TE-Z/three_state_enable/fall slew 1.5", StretchingRender(), ["delay3"])
    runner = Runner(tmp_path, 1, 2)
    with pytest.raises(RunError, match=r"einvp_2 TE-Z/three_state_enable/fall slew 1.5: no value for delay3"):
        runner.run([job], "test")


# RETRY LIMIT

def test_a_value_that_needs_a_window_100_times_longer_is_found(tmp_path, monkeypatch):
    run, calls = fake_ngspice({1.0: {"delay0": None}, 10.0: {"delay0": None}, 100.0: {"delay0": 3e-6}})
    monkeypatch.setattr(runner_module, "run_deck", run)
    values, _, missing = run_job(Job("cell", "A-Z fall", StretchingRender(), ["delay0"]),
                                 tmp_path / "cache", tmp_path / "runs", 2)
    assert missing == [] and values == {"delay0": 3e-6} and len(calls) == 3


def test_a_value_that_needs_a_window_1000_times_longer_is_missing(tmp_path, monkeypatch):
    answers = {1.0: {"delay0": None}, 10.0: {"delay0": None}, 100.0: {"delay0": None}, 1000.0: {"delay0": 3e-5}}
    run, calls = fake_ngspice(answers)
    monkeypatch.setattr(runner_module, "run_deck", run)
    _, _, missing = run_job(Job("cell", "A-Z fall", StretchingRender(), ["delay0"]),
                            tmp_path / "cache", tmp_path / "runs", 2)
    assert missing == ["delay0"] and len(calls) == 3


@dataclass
class LabelledRender:
    label: str
    stretchable = True

    def __call__(self, stretch=1.0, only=None):
        return f"* {self.label} stretched {stretch}\n"


def test_runner_names_only_the_point_past_the_retry_limit(tmp_path, monkeypatch):
    # the pool forks, so the workers see the patched run_deck
    needed = {"slow": 100.0, "slower": 1000.0}

    def run(text, folder):
        label, stretch = text.split()[1], float(text.split()[3])
        return {"delay0": 1e-6 if stretch >= needed[label] else None}

    monkeypatch.setattr(runner_module, "run_deck", run)
    jobs = [Job("sky130_fd_sc_hd__einvn_1", f"A-Z/combinational/rise {label}", LabelledRender(label), ["delay0"])
            for label in needed]
    with pytest.raises(RunError) as raised:
        Runner(tmp_path, 1, 2).run(jobs, "test")
    message = str(raised.value)
    assert "A-Z/combinational/rise slower: no value for delay0 after 2 longer windows" in message
    assert "rise slow:" not in message


def test_timed_job_counts_the_cpu_of_child_processes_only(tmp_path, monkeypatch):
    def run(text, folder):
        subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
        return {"delay0": 1e-11}
    monkeypatch.setattr(runner_module, "run_deck", run)
    job = Job("cell", "A-Z rise", StretchingRender(), ["delay0"])
    values, hit, missing, seconds = timed_job(job, tmp_path / "cache", tmp_path / "runs", 2)
    assert values == {"delay0": 1e-11} and not hit and not missing
    assert seconds > 0.05
    _, hit, _, seconds = timed_job(job, tmp_path / "cache", tmp_path / "runs", 2)
    assert hit and seconds == 0.0


# SHARED POOL

def test_threads_on_a_shared_pool_get_their_own_values_and_no_more_workers(tmp_path, monkeypatch):
    # the pool forks at shared(), after the patch, so the workers see the patched run_deck
    def run(text, folder):
        return {"delay0": float(text.split()[1]), "worker0": float(os.getpid())}

    monkeypatch.setattr(runner_module, "run_deck", run)
    runner = Runner(tmp_path, 2, 0)

    def corner(offset):
        jobs = [Job("cell", f"point {offset + n}", LabelledRender(str(offset + n)), ["delay0"]) for n in range(6)]
        return runner.run(jobs, f"corner {offset}")

    with runner.shared(), ThreadPoolExecutor(max_workers=3) as threads:
        results = list(threads.map(corner, (0, 100, 200)))
    for offset, values in zip((0, 100, 200), results):
        assert [v["delay0"] for v in values] == [float(offset + n) for n in range(6)]
    assert len({v["worker0"] for values in results for v in values}) <= 2
    assert runner.simulated == 18 and runner.hits == 0 and runner.pool is None


def test_a_failed_point_on_a_shared_pool_fails_its_own_run_only(tmp_path, monkeypatch):
    def run(text, folder):
        return {"delay0": None if text.split()[1] == "bad" else 1e-9}

    monkeypatch.setattr(runner_module, "run_deck", run)
    runner = Runner(tmp_path, 2, 0)
    with runner.shared():
        with pytest.raises(RunError, match="cell point bad: no value for delay0"):
            runner.run([Job("cell", "point bad", LabelledRender("bad"), ["delay0"])], "bad corner")
        good = runner.run([Job("cell", "point good", LabelledRender("good"), ["delay0"])], "good corner")
    assert good == [{"delay0": 1e-9}]


def test_characterise_runs_every_corner_and_raises_a_corner_failure(tmp_path, monkeypatch):
    import types

    import ensub.cli as cli

    done = []

    def characterise(kit, config, corner, header, cells, netlists, runner, folder):
        if corner["name"] == "tt_025C_0v40":
            raise RunError("failed points, no value substituted: tt_025C_0v40")
        done.append(corner["name"])

    monkeypatch.setattr(cli, "characterise", characterise)
    project = types.SimpleNamespace(
        kit=None, kit_cells=lambda: (None, []), netlists=lambda cells: {}, build=tmp_path, workers=2, checks=tmp_path / "checks",
        config={"simulation": {"retries": 0}},
        corners=lambda: [{"name": name} for name in ("tt_025C_1v28", "tt_025C_0v40", "tt_025C_0v50")])
    with pytest.raises(RunError, match="tt_025C_0v40"):
        cli.command_characterise(project, types.SimpleNamespace(cell=None))
    assert sorted(done) == ["tt_025C_0v50", "tt_025C_1v28"]
