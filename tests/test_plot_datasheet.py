import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402


def test_endpoint_residual_of_a_bow():
    # a line through the ends, with the middle point 2 mV high
    pairs = [(0.3, 0.3), (0.8, 0.802), (1.3, 1.3)]
    assert plot_datasheet.endpoint_residual_mv(pairs) == pytest.approx([0.0, 2.0, 0.0])


def test_endpoint_residual_keeps_its_sign_with_a_gain_error():
    # 1 % gain error is not a residual; a middle point 1 mV low is -1 mV
    pairs = [(0.3, 0.303), (0.8, 0.807), (1.3, 1.313)]
    assert plot_datasheet.endpoint_residual_mv(pairs) == pytest.approx([0.0, -1.0, 0.0])


def test_values_read_by_row_and_corner(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "pedestal,tt sample 1,0.1,mV,schematic\n"
                                     "pedestal,tt sample 2,-0.2,mV,schematic\n"
                                     "phase_margin,ff_hot,50.9,deg,schematic\n")
    values = plot_datasheet.read_values(tmp_path)
    assert values["pedestal"]["tt"] == [0.1, -0.2]
    assert values["phase_margin"]["ff_hot"] == [50.9]


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_datasheet.py"), str(tmp_path / "run"),
                             str(tmp_path / "model"), str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_empty_model_points_fail(tmp_path):
    path = tmp_path / "held.csv"
    path.write_text("peak_v,held_v\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_csv_column(path, ["peak_v", "held_v"])


def droop_trace(peaks_us, ready_spans_us, spike_us=None):
    time = np.arange(0.0, 60.0, 0.01)
    vin = 0.3 + sum(np.exp(-((time - peak) / 0.8) ** 2) * height for peak, height in peaks_us)
    ready = np.zeros_like(time)
    for rise, fall in ready_spans_us:
        ready[(time >= rise) & (time < fall)] = 1.8
    if spike_us is not None:
        ready[np.argmin(abs(time - spike_us))] = 1.8
    return time, ready, vin


def test_hold_windows_open_4_5_us_after_each_peak():
    # peaks at 10 and 35 us, READY 0.5 and 2.5 us after them; a one-point spike at 1 us is no hold
    time, ready, vin = droop_trace([(10.0, 1.0), (35.0, 0.015)], [(10.5, 27.0), (37.5, 55.0)], spike_us=1.0)
    windows = plot_datasheet.hold_windows(time, ready, vin)
    assert [start for start, _ in windows] == pytest.approx([14.5, 39.5], abs=0.02)
    assert [end - start for start, end in windows] == pytest.approx([10.0, 10.0])


def test_hold_windows_fail_with_one_hold():
    time, ready, vin = droop_trace([(10.0, 1.0)], [(10.5, 27.0)], spike_us=40.0)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.hold_windows(time, ready, vin)


def test_hold_window_past_ready_fall_fails():
    # READY falls 8 us after the peak, before the window's 14.5 us end
    time, ready, vin = droop_trace([(10.0, 1.0), (35.0, 0.015)], [(10.5, 18.0), (37.5, 55.0)])
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.hold_windows(time, ready, vin)


def test_droop_file_without_vin_fails(tmp_path):
    for corner in plot_datasheet.CORNERS:
        folder = tmp_path / "spec" / "droop" / f"{corner}_temp_70"
        folder.mkdir(parents=True)
        (folder / "droop.dat").write_text("0 1.3 0 0\n1e-6 1.3 1e-6 1.8\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.droop_at_70c(tmp_path, plt)
