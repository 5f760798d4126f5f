import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import runlogs  # noqa: E402


def test_spice_numbers():
    assert runlogs.number("3m") == pytest.approx(3e-3)
    assert runlogs.number("50n") == pytest.approx(50e-9)
    assert runlogs.number("1.6m") == pytest.approx(1.6e-3)
    assert runlogs.number("2meg") == pytest.approx(2e6)
    assert runlogs.number("100u") == pytest.approx(1e-4)
    with pytest.raises(runlogs.RunError):
        runlogs.number("3x")


def make_run(root, bench, corner, deck, log, post=None):
    path = root / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.sp").write_text(deck)
    (path / "run.log").write_text(log)
    if post is not None:
        (path / "post.log").write_text(post)
    return path


def test_cost_and_figures_known_answer(tmp_path):
    deck = "t\n.control\noption temp=0\ntran 50n 0.8m 0 100n\ntran 50n 0.8m\n.endc\n"
    log = "freq_khz = 100.5\nTotal analysis time (seconds) = 120\nTotal analysis time (seconds) = 240\n"
    path = make_run(tmp_path, "tempco", "tt", deck, log, post="shift_pct = 0.25\n")
    simulated, cpu, wall = runlogs.cost(str(path))
    assert simulated == pytest.approx(1.6e-3)
    assert cpu == pytest.approx(240)
    assert wall >= 0
    assert runlogs.figures(str(path)) == {"freq_khz": 100.5, "shift_pct": 0.25}
    assert runlogs.runs(str(tmp_path)) == [("tempco", "tt", str(path))]


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(runlogs.RunError):
        runlogs.runs(str(tmp_path))
    path = make_run(tmp_path, "osc", "tt", ".tran 50n 3m\n", "freq_khz = 100\n")
    with pytest.raises(runlogs.RunError):
        runlogs.cost(str(path))


def test_command_decks_with_a_csparam_stop(tmp_path):
    path = tmp_path / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    (path / "command.log").write_text("freq_err_pct = 0.4\n")
    (path / "fit.sp").write_text("t\n.csparam tstop = 2.4e-3\n.control\ntran 100n $&tstop 0 200n\n.endc\n")
    (path / "fit.log").write_text("Total analysis time (seconds) = 84\n")
    (path / "top.sp").write_text("t\n.control\ntran 50n 0.9m 0 100n\n.endc\n")
    (path / "top.log").write_text("Total analysis time (seconds) = 300\n")
    (path / "model_tb.log").write_text("en 10000\n")
    decks = runlogs.command_decks(str(tmp_path))
    assert [(bench, corner) for bench, corner, _, _ in decks] == [("model", "tt fit"), ("model", "tt top")]
    assert runlogs.deck_cost(decks[0][2], decks[0][3])[:2] == pytest.approx((2.4e-3, 84))
    assert runlogs.deck_cost(decks[1][2], decks[1][3])[:2] == pytest.approx((0.9e-3, 300))
    (path / "fit.sp").write_text("t\n.control\ntran 100n $&tstop 0 200n\n.endc\n")
    with pytest.raises(runlogs.RunError):
        runlogs.deck_cost(decks[0][2], decks[0][3])


def test_command_decks_in_folders_of_their_own(tmp_path):
    path = tmp_path / "spec" / "model" / "ss_cold"
    (path / "top").mkdir(parents=True)
    (path / "command.log").write_text("freq_err_pct = 0.8\n")
    (path / "top" / "top.sp").write_text("t\n.csparam tstop = 9.0000e-04\n.control\ntran 50n $&tstop 0 100n\n.endc\n")
    (path / "top" / "top.log").write_text("Total analysis time (seconds) = 200\n")
    decks = runlogs.command_decks(str(tmp_path))
    assert [(bench, corner) for bench, corner, _, _ in decks] == [("model", "ss_cold top")]
    assert runlogs.deck_cost(decks[0][2], decks[0][3])[:2] == pytest.approx((0.9e-3, 200))


def test_corners_table_marks_missing_figures(tmp_path):
    make_run(tmp_path, "short", "ss_162_0", ".tran 50n 0.7m\n", "", post="freq_khz = 81.5\nidd_ua = 0.3\n")
    make_run(tmp_path, "bias", "ff_198_70", ".tran 0.1u 1.2m\n", "settle_us = 12\n")
    text = corners.table(str(tmp_path))
    lines = text.splitlines()
    assert lines[2].startswith("| ff_198_70 | not run")
    assert "| 81.5 | 0.3 | missing | missing |" in lines[3]


def test_corners_verdicts_copied_and_required(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("short ss_162_0: freq_khz=81.5\nrow startup_cycles, met on the schematic: 24 cycles\n")
    assert corners.verdicts(str(log)) == ["row startup_cycles, met on the schematic: 24 cycles"]
    log.write_text("short ss_162_0: freq_khz=81.5\n")
    with pytest.raises(runlogs.RunError):
        corners.verdicts(str(log))
    with pytest.raises(OSError):
        corners.verdicts(str(tmp_path / "absent.log"))


def test_time_points_known_answer_and_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 1125\nTotal analysis time (seconds) = 1\n"
                   "Transient timepoints = 2250\nTotal analysis time (seconds) = 2\n")
    assert runlogs.deck_points(str(log)) == 2250                 # counted over the run: the last
    log.write_text("Total analysis time (seconds) = 2\n")
    with pytest.raises(runlogs.RunError):
        runlogs.deck_points(str(log))
    log.write_text("Transient timepoints = many\n")
    with pytest.raises(runlogs.RunError):
        runlogs.deck_points(str(log))
    with pytest.raises(runlogs.RunError):
        runlogs.deck_points(str(tmp_path / "none.log"))


def test_expression_stop_read_from_the_printed_value(tmp_path):
    deck = "t\n.param tarm1 = {long ? 2.2m : 0.9m}\n.csparam tstop = {tarm1 + 0.8m}\n.control\ntran 50n $&tstop 0 100n\nprint tstop\n.endc\n"
    path = make_run(tmp_path, "osc", "ss_cold", deck, "tstop = 1.700000e-03\nTotal analysis time (seconds) = 600\n")
    assert runlogs.cost(str(path))[:2] == pytest.approx((1.7e-3, 600))
    (path / "run.log").write_text("Total analysis time (seconds) = 600\n")
    with pytest.raises(runlogs.RunError):
        runlogs.cost(str(path))
