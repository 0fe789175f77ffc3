# ------------------------------------------------------------------------------
# test_band_trial.py  Output parsing of the band trial's T_EVAL runs
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess

import pytest

RUN = pathlib.Path(__file__).resolve().parents[1] / "benches" / "band_trial" / "run.py"
SPEC = importlib.util.spec_from_file_location("band_trial_run", RUN)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

# Tail of an ngspice log from a passing run
PASSING = """\
No. of Data Rows : 4021
t_eval              =  1.964926e-10 targ=  4.246493e-09 trig=  4.050000e-09
t_eval_ps = 1.964926e+02
Note: Simulation executed from .control section
"""


def test_reads_a_passing_run():
    assert run.parse(PASSING) == {"t_eval_ps": pytest.approx(196.4926)}


def test_missing_measure_fails():
    failed = PASSING.replace("t_eval_ps = 1.964926e+02\n", "Error: no such vector t_eval\n")
    with pytest.raises(run.BenchError, match="t_eval_ps"):
        run.parse(failed)


def test_empty_log_fails():
    with pytest.raises(run.BenchError, match="missing"):
        run.parse("")


@pytest.mark.parametrize("value", ["1.96.4e+02", "1.964926e+", "failed", "nan", "inf", ""])
def test_garbled_number_fails(value):
    with pytest.raises(run.BenchError, match="t_eval_ps"):
        run.parse(PASSING.replace("t_eval_ps = 1.964926e+02", f"t_eval_ps = {value}"))


def test_other_figures_are_ignored():
    assert run.parse("t_eval = 1e-10 targ= 2e-9\nz_idle = junk\nt_eval_ps = 150\n") == {"t_eval_ps": 150.0}


# Runs with ngspice replaced
@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A fake kit and netlist folder, and a stand-in for ngspice."""
    kit = tmp_path / "pdk" / run.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in run.TRIALS.values():
        (netlists / f"{cell}.spice").write_text(f".subckt {cell} PHI A1 B1 Z VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def answer(stdout, code=0):
        monkeypatch.setattr(run.subprocess, "run",
                            lambda command, **options: subprocess.CompletedProcess(command, code, stdout, ""))
    argv = ["--netlists", str(netlists), "--out", str(tmp_path / "sim")]
    return answer, argv


def test_failed_ngspice_names_the_deck(bench):
    answer, argv = bench
    answer(PASSING, code=1)
    with pytest.raises(SystemExit, match=r"railtie_tt/t_eval\.sp: ngspice exited with 1"):
        run.main(argv)


def test_missing_measure_exits_with_the_deck(bench):
    answer, argv = bench
    answer("Error: no such vector t_eval\n")
    with pytest.raises(SystemExit, match=r"railtie_tt/t_eval\.sp: measure t_eval_ps missing"):
        run.main(argv)


def test_every_trial_and_corner_is_printed(bench, capsys):
    answer, argv = bench
    answer(PASSING)
    run.main(argv)
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"t_eval_{trial}_{corner}_ps = 196.5" for trial in run.TRIALS for corner in ("tt", "ss")]


# ------------------------------------------------------------------------------
# Limits and repeated lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0", "-0.0", "-1e-3", "-1.964926e+02"])
def test_delay_at_or_below_zero_fails(bench, value):
    answer, argv = bench
    answer(f"t_eval_ps = {value}\n")
    with pytest.raises(SystemExit, match=r"railtie_tt/t_eval\.sp: Z rose before B1"):
        run.main(argv)


def test_delay_just_above_zero_is_printed(bench, capsys):
    answer, argv = bench
    answer("t_eval_ps = 0.1\n")
    run.main(argv)
    assert capsys.readouterr().out.splitlines()[0] == "t_eval_railtie_tt_ps = 0.1"


# The deck prints each measure once; a second line is a stale or merged log
@pytest.mark.parametrize("first, second", [("196.5", "196.5"), ("150", "196.5"), ("196.5", "150")],
                         ids=["equal", "rising", "falling"])
def test_repeated_measure_fails(first, second):
    with pytest.raises(run.BenchError, match="t_eval_ps printed twice"):
        run.parse(f"t_eval_ps = {first}\nt_eval = 1e-10\nt_eval_ps = {second}\n")
