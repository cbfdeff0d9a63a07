"""Short tests of the linearity bench's endpoint-fit INL (benches/inl.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import inl  # noqa: E402

PEAKS = [1.300, 0.315, 0.900, 0.350, 1.100, 0.450, 0.750, 0.600]  # not in rising order, as the deck


def log(pairs):
    return "\n".join(f"pk{i} = {p:.9e}\nhd{i} = {h:.9e}" for i, (p, h) in enumerate(pairs, 1))


def test_straight_line_gives_zero():
    pairs = [(p, 0.002 + 0.998 * p) for p in PEAKS]  # offset and gain error: the fit removes both
    assert inl.endpoint_inl(inl.read_pairs(log(pairs))) == pytest.approx(0, abs=1e-12)


def test_known_bow():
    # held = peak + k (p - p0)(p1 - p): zero at the endpoints, largest at the middle, k (span/2)^2
    p0, p1, k = 0.315, 1.300, 0.004
    pairs = [(p, p + k * (p - p0) * (p1 - p)) for p in PEAKS]
    worst = max(k * (p - p0) * (p1 - p) for p in PEAKS)
    assert inl.endpoint_inl(pairs) == pytest.approx(worst, rel=1e-9)
    assert worst > 0.0009  # the case is big enough to matter against the 1 mV row


def test_factor_of_two_is_caught():
    p0, p1 = 0.315, 1.300
    one = inl.endpoint_inl([(p, p + 0.002 * (p - p0) * (p1 - p)) for p in PEAKS])
    two = inl.endpoint_inl([(p, p + 0.004 * (p - p0) * (p1 - p)) for p in PEAKS])
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_sign_of_the_worst_error_is_kept_in_both_orders():
    low_first = [(0.3, 0.3005), (0.8, 0.7988), (1.3, 1.3002)]
    assert inl.max_error(low_first) == pytest.approx(-0.0012)
    assert inl.max_error(list(reversed(low_first))) == pytest.approx(-0.0012)
    high_first = [(0.3, 0.2995), (0.8, 0.8012), (1.3, 1.2998)]
    assert inl.max_error(high_first) == pytest.approx(0.0012)
    assert inl.max_error(list(reversed(high_first))) == pytest.approx(0.0012)


def test_inl_picks_the_worst_point_in_either_order():
    pairs = [(0.3, 0.3), (0.5, 0.5003), (0.8, 0.7994), (1.3, 1.3)]
    assert inl.endpoint_inl(pairs) == pytest.approx(0.0006)
    assert inl.endpoint_inl(list(reversed(pairs))) == pytest.approx(0.0006)


def test_missing_value_fails():
    text = log([(p, p) for p in PEAKS]).replace("hd5 =", "hdx =")
    with pytest.raises(ValueError, match="missing hd5"):
        inl.read_pairs(text)


def test_garbled_value_fails():
    text = log([(p, p) for p in PEAKS]).replace("hd3 = ", "hd3 = failed", 1)
    with pytest.raises(ValueError):
        inl.read_pairs(text)


def test_empty_log_fails_from_the_command_line(tmp_path):
    (tmp_path / "run.log").write_text("ngspice crashed\n")
    done = subprocess.run([sys.executable, str(Path(inl.__file__)), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "inl_mv" not in done.stdout


def test_missing_log_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(Path(inl.__file__)), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_command_line_prints_both_figures(tmp_path):
    (tmp_path / "run.log").write_text(log([(p, p + 0.0004) for p in PEAKS]) + "\n")
    done = subprocess.run([sys.executable, str(Path(inl.__file__)), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert abs(float(figures["inl_mv"])) < 1e-6
    assert float(figures["max_error_mv"]) == pytest.approx(0.4)
