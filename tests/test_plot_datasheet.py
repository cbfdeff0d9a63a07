import subprocess
import sys
from pathlib import Path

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
