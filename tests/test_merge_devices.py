"""Short tests of the parallel-transistor merge of an extracted netlist (layout/merge_devices.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_devices  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def device(name, d, g, s, b, model=PFET, ad=0.29, as_=0.29, pd=2.29, ps=2.29, w=2, l=10):
    return f"{name} {d} {g} {s} {b} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def netlist(*lines):
    return "\n".join([".subckt core a b c vdda vssa", *lines, "C0 a vssa 1.5e-15", ".ends"]) + "\n"


def transistors(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_known_answer():
    text, count_in, count_out = merge_devices.merge(netlist(
        device("X0", "a", "c", "vdda", "vdda", ad=0.2, pd=2.0),
        device("X1", "vdda", "c", "a", "vdda", as_=0.6, ps=6.0),  # drain and source swapped
        device("X2", "a", "c", "vdda", "vdda", ad=0.4, pd=4.0),
        device("X3", "vdda", "vdda", "vdda", "vdda"),  # shorted dummy
        device("X4", "b", "c", "vssa", "vssa", model=NFET, w=1, l=1),
    ))
    assert (count_in, count_out) == (5, 2)
    merged, single = transistors(text)
    assert merged[:6] == ["X0", "a", "c", "vdda", "vdda", PFET]
    params = dict(field.split("=") for field in merged[6:])
    assert float(params["ad"]) == pytest.approx(0.4)  # (0.2 + 0.6 + 0.4) / 3
    assert float(params["pd"]) == pytest.approx(4.0)
    assert float(params["as"]) == pytest.approx(0.29)
    assert params["mult"] == "3" and params["m"] == "3"
    assert single[0] == "X4" and not any(field.startswith(("m=", "mult=")) for field in single)
    assert "C0 a vssa 1.5e-15" in text.splitlines()


def test_unequal_devices_stay_apart_in_both_orders():
    wide = device("X0", "a", "c", "vdda", "vdda", w=4)
    narrow = device("X1", "a", "c", "vdda", "vdda", w=2)
    other_gate = device("X2", "a", "b", "vdda", "vdda", w=2)
    for order in ((wide, narrow, other_gate), (other_gate, narrow, wide)):
        text, count_in, count_out = merge_devices.merge(netlist(*order))
        assert (count_in, count_out) == (3, 3)
        widths = sorted(dict(field.split("=") for field in fields[6:])["w"] for fields in transistors(text))
        assert widths == ["2", "2", "4"]


def test_suffixed_areas():
    text, _, _ = merge_devices.merge(netlist(
        device("X0", "a", "c", "vdda", "vdda", ps="1.2k"),
        device("X1", "a", "c", "vdda", "vdda", ps="0.8k")))
    params = dict(field.split("=") for field in transistors(text)[0][6:])
    assert float(params["ps"]) == pytest.approx(1000.0)


@pytest.mark.parametrize("text, message", [
    (netlist(device("X0", "a", "c", "vdda", "vdda").replace("w=2", "w2")), "not key=value"),
    (netlist(device("X0", "a", "c", "vdda", "vdda").replace("ad=0.29", "ad=0,29")), "not a number"),
    (netlist(device("X0", "a", "c", "vdda", "vdda").replace(" l=10", "")), "has no l"),
    (netlist(device("X0", "a", "c", "vdda", "vdda") + " m=2"), "already a multiple"),
    (netlist(device("X0", "a", "c", "vdda", "vdda")).replace(".ends\n", ""), "no .ends"),
    (".ends\n", ".ends without .subckt"),
    (netlist("R0 a b 1k"), "no transistors"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        merge_devices.merge(text)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_devices.py"), *args],
                          capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(netlist(device("X0", "a", "c", "vdda", "vdda"), device("X1", "a", "c", "vdda", "vdda")))
    result = run(str(source), str(tmp_path / "out.spice"))
    assert result.returncode == 0 and "2 transistors into 1" in result.stdout
    assert "mult=2 m=2" in (tmp_path / "out.spice").read_text()


def test_command_fails_on_missing_file_and_garbled_netlist(tmp_path):
    assert run(str(tmp_path / "none.spice"), str(tmp_path / "out.spice")).returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist(device("X0", "a", "c", "vdda", "vdda").replace("w=2", "w=2,0")))
    result = run(str(garbled), str(tmp_path / "out.spice"))
    assert result.returncode == 1 and "not a number" in result.stderr
    assert not (tmp_path / "out.spice").exists()
