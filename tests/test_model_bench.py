"""Short tests of the model bench's measurements (model/model_bench.py) and of the model itself."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402

FIGURES = {
    "offset_64_mv": 0.05,
    "buffer_offset_mv": 5.8,
    "vrst_drop_mv": 20.0,
    "offset_48_mv": 3.71,
    "offset_80_mv": -3.61,
    "offset_64_half_mv": -0.064,
    "offset_64_high_mv": 0.15,
    "tau_ns": 40.0,
    "b_ns2": 1200.0,
    "track_into_h_fa": -400000.0,
    "hold_into_h_fa": 100.0,
    "threshold_mv": 6.8,
    "delay_ns": 270.0,
}


def log(figures):
    return "\n".join(f"{name} = {value:.9e}" for name, value in figures.items())


# READING FIGURES
def test_reads_ngspice_print_and_meas_lines():
    text = "Note: x\noffset_64_mv = 9.5693690767e-03\ntrip_v              =  7.932101e-01 at=  1.0e-06\n"
    figures = model_bench.read_figures(text, ["offset_64_mv", "trip_v"])
    assert figures == {"offset_64_mv": pytest.approx(9.5693690767e-03), "trip_v": pytest.approx(0.7932101)}


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="tau_ns"):
        model_bench.read_figures("b_ns2 = 1.0e+03\n", ["tau_ns", "b_ns2"])


def test_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("tau_ns = 3.98e+0x1\n", ["tau_ns"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("tau_ns = nan\n", ["tau_ns"])


def test_ngspice_errors_are_found_and_gmin_notes_are_not():
    assert model_bench.first_error("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n") is None
    assert model_bench.first_error("x = 1\nError: measure  t_out  (WHEN) : out of interval\n")
    assert model_bench.first_error("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert model_bench.first_error("time reversal 5.2e-07 in Icarus Shim VPI\n")
    assert model_bench.first_error("/tmp/cil/pdh/build/logic/pdh_cal.vvp: Unable to open input file.\n")


# LEVELS
def test_levels_name_the_logic_build_beside_the_decks(tmp_path, monkeypatch):
    root = tmp_path / "Root With Capitals"
    for name in ["spice/pdh_analog.spice", "spice/pdh_top.spice", "benches/top_fixture.spice"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* level\n")
    (root / "spice/pdh_cal_cosim.spice").write_text(
        '.model pdh_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pdh_cal.vvp"]\n')
    (root / "build/logic").mkdir(parents=True)
    (root / "build/logic/pdh_cal.vvp").write_text("#! vvp\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    monkeypatch.setattr(model_bench, "ROOT", root)
    _, top, _ = model_bench.write_levels(run_dir)
    assert 'sim_args=["./pdh_cal.vvp"]' in top.read_text()
    assert str(root) not in top.read_text()
    assert (run_dir / "pdh_cal.vvp").read_text() == "#! vvp\n"


def test_levels_fail_without_the_logic_build(tmp_path, monkeypatch):
    root = tmp_path / "root"
    for name in ["spice/pdh_analog.spice", "spice/pdh_top.spice", "benches/top_fixture.spice"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* level\n")
    (root / "spice/pdh_cal_cosim.spice").write_text('sim_args=["$ROOT/build/logic/pdh_cal.vvp"]\n')
    monkeypatch.setattr(model_bench, "ROOT", root)
    with pytest.raises(FileNotFoundError, match="pdh_cal.vvp"):
        model_bench.write_levels(tmp_path)


# PARAMETERS
def test_parameters_known_answer():
    parameters = model_bench.model_parameters(FIGURES)
    assert parameters["OFFSET_64"] == pytest.approx(0.05e-3)
    assert parameters["TRIM_STEP"] == pytest.approx(-0.22875e-3)  # offset falls as the code rises
    assert parameters["HALF_UNIT"] == pytest.approx(-0.114e-3)
    assert parameters["GAIN_ERROR"] == pytest.approx(0.2e-3)  # 0.1 mV over the 0.5 V between levels
    assert parameters["TAU"] == pytest.approx(40e-9)
    assert parameters["TAU_TURNOFF"] == pytest.approx(30e-9)
    # 400 pA out of 10 pF through the sink, 100 fA into it from the rest
    assert parameters["KEEPALIVE_SLOPE"] == pytest.approx(-40.01)
    assert parameters["DROOP"] == pytest.approx(0.01)
    assert parameters["COMPARATOR_THRESHOLD"] == pytest.approx(6.8e-3)
    assert parameters["COMPARATOR_DELAY"] == pytest.approx(270e-9)
    assert parameters["BUFFER_OFFSET"] == pytest.approx(5.8e-3)


def test_step_sign_follows_the_decks():
    swapped = dict(FIGURES, offset_48_mv=-3.61, offset_80_mv=3.71)
    assert model_bench.model_parameters(swapped)["TRIM_STEP"] == pytest.approx(+0.22875e-3)


def test_slower_than_one_pole_turns_off_at_once():
    assert model_bench.model_parameters(dict(FIGURES, b_ns2=-50.0))["TAU_TURNOFF"] == 0.0


def test_bad_loop_or_trim_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.model_parameters(dict(FIGURES, tau_ns=-39.0))
    with pytest.raises(model_bench.BenchError):
        model_bench.model_parameters(dict(FIGURES, offset_48_mv=1.0, offset_80_mv=1.0))
    with pytest.raises(KeyError):
        model_bench.model_parameters({k: v for k, v in FIGURES.items() if k != "delay_ns"})


# DECKS
def test_decks_keep_their_title_first_and_lose_their_includes():
    deck = model_bench.with_includes("* title\nr1 a 0 1k\n.end\n", ["/h.spice", "/n.spice"], ".param a=1\n")
    assert deck.splitlines()[:4] == ["* title", ".include /h.spice", ".include /n.spice", ".param a=1"]
    assert model_bench.strip_includes(".include pdh_core.spice\n.subckt x a\n.ends\n") == ".subckt x a\n.ends\n"


# THE MODEL IN ICARUS: the held peak of a semi-Gaussian against its equations
def model_run(tmp_path, **changes):
    parameters = model_bench.model_parameters(FIGURES)
    parameters.update(KEEPALIVE_SLOPE=0.0, DROOP=0.0, GAIN_ERROR=0.0)
    parameters.update(changes)
    return model_bench.run_model(parameters, tmp_path)


def test_model_lag_and_turnoff(tmp_path):
    # a = 4 amp / tp^2 = 0.5 V/us^2 at 0.5 V: held - peak = residual - a tau^2 / 2 + a tau tau2
    first_order = model_run(tmp_path, TAU_TURNOFF=0.0)
    assert first_order["trim_code"] == 64  # +0.05 mV at 64, -0.064 mV with the half unit
    assert first_order["peak_error_mv"] == pytest.approx(0.05 - 0.40, abs=0.03)
    two_pole = model_run(tmp_path)
    assert two_pole["peak_error_mv"] == pytest.approx(0.05 - 0.40 + 0.60, abs=0.03)


@pytest.mark.parametrize("offset_mv, code", [(3.0, 77), (-3.0, 51)])
def test_model_cal_rounds_to_the_nearest_code(tmp_path, offset_mv, code):
    # -0.22875 mV a code: the null lies at 64 + 13.1 and at 64 - 13.1
    result = model_run(tmp_path, OFFSET_64=offset_mv * 1e-3)
    assert result["trim_code"] == code
    assert abs(result["baseline_mv"]) < 0.12


def test_model_ready_comes_after_threshold_and_delay(tmp_path):
    # VIN falls a (t - tpeak)^2 / 2 below its peak, so it passes the held value less the threshold
    # after sqrt(2 (threshold + held - peak) / a), and READY follows by the comparator's delay
    # (168 + 270 ns)
    result = model_run(tmp_path)
    held_above_mv = result["peak_error_mv"]
    crossing_ns = ((2 * (6.8 + held_above_mv) * 1e-3 / 0.5e12) ** 0.5) * 1e9
    assert result["ready_delay_ns"] == pytest.approx(crossing_ns + 270.0, abs=5.0)
