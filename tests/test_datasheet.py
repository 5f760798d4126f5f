import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "datasheet")
SCRIPT = os.path.join(HERE, "..", "benches", "datasheet.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import clockmeas as cm  # noqa: E402
import datasheet  # noqa: E402

PLOTS = ("freq_supply.png", "freq_temp.png", "freq_trim.png", "startup.png", "loop.png")


def run(folder, out):
    return subprocess.run([sys.executable, SCRIPT, str(folder), "test run", str(out)], capture_output=True, text=True)


@pytest.fixture
def case(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def test_table_known_answer(tmp_path):
    done = run(CASE, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "| Row | Limit | tt | ss_cold | Unit | Netlist |"
    assert "| freq_typ | at least 98, at most 102 | 100.5 | - | kHz | schematic |" in lines
    assert "| freq_locked | at least 70, at most 150 | 100.5 | 82.9 | kHz | schematic |" in lines
    assert "| supply_current_stretch | at most 0.5 (stretch) | 0.45 | - | uA | schematic |" in lines
    assert "| line_shift (temp=0) | at most 0.5 | 0.12 | 0.41 | % | configured |" in lines
    assert "| line_shift (temp=70) | at most 0.5 | 0.2 | 0.3 | % | configured |" in lines
    assert "| model_agreement |  | - | - |  | not measured |" in lines
    assert len(lines) == 9


def test_plots_are_small_pngs(tmp_path):
    out = tmp_path / "out"
    assert run(CASE, out).returncode == 0
    for name in PLOTS:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n") and len(data) < 60_000, name


def test_startup_known_answer():
    # the case's tt ramp is linear from 0 to 1.8 V in 20 us; clk rises through 0.9 V at 30, 50, 60, 70 us
    time, frequency = datasheet.startup_curve(cm.read_wrdata(os.path.join(CASE, "spec", "osc", "tt", "osc.dat")))
    assert np.allclose(time, [50e-6, 60e-6, 70e-6], atol=1e-9)
    assert np.allclose(frequency, [50e3, 100e3, 100e3], rtol=1e-6)


def test_at_variants_are_labelled():
    found = datasheet.runs(CASE, "line", datasheet.read_values(CASE))
    assert [label for label, _, _ in found] == ["tt, 0 °C", "tt, 70 °C", "ss_cold, 0 °C", "ss_cold, 70 °C"]


def test_missing_figure_fails(case, tmp_path):
    log = case / "spec" / "trim" / "ss_cold" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("f_code7_khz")))
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "trim.f_code7_khz" in done.stderr and done.stdout == ""


def test_figure_without_number_fails(case, tmp_path):
    log = case / "spec" / "loop" / "tt" / "post.log"
    log.write_text(log.read_text().replace("phase_deg_4000 = -121", "phase_deg_4000 = nan"))
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "loop.phase_deg_4000" in done.stderr


def test_missing_osc_data_fails(case, tmp_path):
    (case / "spec" / "osc" / "tt" / "osc.dat").unlink()
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "osc.dat" in done.stderr


def test_garbled_report_fails(case, tmp_path):
    (case / "report.json").write_text('{"checks": {"spec": {"items": [')
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "report.json" in done.stderr


def test_report_without_spec_fails(case, tmp_path):
    (case / "report.json").write_text('{"verdict": "PASS", "checks": {"drc": {"items": []}}}')
    assert run(case, tmp_path / "out").returncode == 1


def test_garbled_values_fail(case, tmp_path):
    values = case / "spec" / "values.csv"
    values.write_text(values.read_text().replace("82.9", "eighty"))
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "values.csv" in done.stderr
    values.unlink()
    assert run(case, tmp_path / "out").returncode == 1


def test_row_without_limit_fails(case, tmp_path):
    values = case / "spec" / "values.csv"
    values.write_text(values.read_text() + "idd_other,tt,0.5,uA,schematic\n")
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "idd_other" in done.stderr


def test_bench_without_runs_fails(case, tmp_path):
    shutil.rmtree(case / "spec" / "tempco")
    done = run(case, tmp_path / "out")
    assert done.returncode == 1 and "tempco" in done.stderr
