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
    text = sweep.dice_bench(base, [0.5e-3, -0.25e-3], 57.5e-6)
    assert ".OFFSET_64(0.0015)" in text and ".OFFSET_64(0.00075)" in text
    assert text.count("pdh_rnm #(") == 2


def test_reads_the_clock_counts():
    assert sweep.read_counts("4 2 2\n") == {"K": 4, "NRST": 2, "NTAPER": 2}
    for garbled in ["", "4 2\n", "4 2 x\n", "K 4 2 2\n"]:
        with pytest.raises(ValueError):
            sweep.read_counts(garbled)


def test_track_entry_follows_the_clock_counts():
    # 38 clocks: CLK rises 0.5 us after the release at 20 us, and TRACK begins at the 38th rise
    assert sweep.track_entry({"K": 4, "NRST": 2, "NTAPER": 2}) == pytest.approx(57.5e-6)
    assert sweep.track_entry({"K": 5, "NRST": 2, "NTAPER": 2}) == pytest.approx(65.5e-6)
    assert sweep.track_entry({"K": 4, "NRST": 3, "NTAPER": 1}) == pytest.approx(57.5e-6)


def test_counts_come_from_the_rtl(tmp_path):
    counts = sweep.rtl_counts(tmp_path)
    assert set(counts) == {"K", "NRST", "NTAPER"} and all(value >= 1 for value in counts.values())


def test_dice_are_read_at_the_pedestal_time():
    text = sweep.dice_bench(sweep.read_parameters(PARAMETERS), [0.0], 57.5e-6)
    assert "#67500;" in text and "#20000 rst_n" in text and "#500 clk" in text


def test_stamp_names_the_command_the_sources_and_the_counts(tmp_path):
    tt = tmp_path / "parameters_tt.txt"
    tt.write_text(PARAMETERS)
    text = sweep.stamp("python3 model/sweep.py calibration --draws 5", {"tt": str(tt)},
                       {"K": 4, "NRST": 2, "NTAPER": 2}, 57.5e-6, "abc1234")
    assert "`python3 model/sweep.py calibration --draws 5`" in text and "abc1234" in text
    assert str(tt) in text and "sha256" in text
    assert "K = 4, NRST = 2, NTAPER = 2" in text and "57.5 us" in text
    with pytest.raises(OSError):
        sweep.stamp("x", {"tt": str(tmp_path / "missing.txt")}, {"K": 4, "NRST": 2, "NTAPER": 2}, 57.5e-6, "a")
