"""Short tests of the model's linearity sweep and calibration statistics (model/sweep.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sweep  # noqa: E402

PARAMETERS = "".join(f"{name} = {i + 1}e-3\n" for i, name in enumerate(sweep.PARAMETER_NAMES))


def test_reads_the_model_bench_parameters():
    parameters = sweep.read_parameters(PARAMETERS)
    assert list(parameters) == sweep.PARAMETER_NAMES
    assert parameters["OFFSET_64"] == pytest.approx(1e-3)
    assert parameters["TAU"] == pytest.approx(5e-3)


def test_missing_or_garbled_parameters_fail():
    with pytest.raises(ValueError, match="TAU_TURNOFF"):
        sweep.read_parameters(PARAMETERS.replace("TAU_TURNOFF", "# TAU_TURNOFF"))
    with pytest.raises(ValueError):
        sweep.read_parameters(PARAMETERS.replace("= 5e-3", "= 5e-3x"))
    with pytest.raises(ValueError):
        sweep.read_parameters("")


def test_amplitudes_span_the_range_in_rising_steps():
    values = sweep.amplitudes(100)
    assert len(values) == 100
    assert values[0] == pytest.approx(0.015) and values[-1] == pytest.approx(1.0)
    assert all(b > a for a, b in zip(values, values[1:]))
    assert values[1] / values[0] == pytest.approx((1.0 / 0.015) ** (1 / 99))


def test_reads_every_die():
    text = "die 1 77 -2.5e-05 1 0 0\nnoise\ndie 0 51 1.0e-04 1 0 0\n"
    assert sweep.read_dice(text, 2) == [(51, 1.0e-04, 1, 0, 0), (77, -2.5e-05, 1, 0, 0)]
    with pytest.raises(ValueError, match="1 of 2"):
        sweep.read_dice("die 0 51 1.0e-04 1 0 0\n", 2)
    with pytest.raises(ValueError):
        sweep.read_dice("die 0 51 1.0e-04 1 0 0\ndie 1 77 garbled 1 0 0\n", 2)


def test_code_histogram_and_percentile():
    assert sweep.code_histogram([64, 71, 72, 0, 127]) == [(0, 7, 1), (64, 71, 2), (72, 79, 1), (120, 127, 1)]
    values = sorted(range(100))
    assert sweep.percentile(values, 0.01) == 1 and sweep.percentile(values, 0.99) == 99


def test_dice_bench_sets_each_offset_on_its_own_die():
    base = sweep.read_parameters(PARAMETERS)
    text = sweep.dice_bench(base, [0.5e-3, -0.25e-3])
    assert ".OFFSET_64(0.0015)" in text and ".OFFSET_64(0.00075)" in text
    assert text.count("pdh_rnm #(") == 2
