"""Short tests of the coupling table from an extracted netlist (layout/coupling.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "coupling_small.spice"
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402


def test_known_answer():
    rows = coupling.coupling(coupling.read_capacitors(CASE.read_text()), "h")
    assert [name for name, _ in rows] == ["vss", "g", "x"]
    found = dict(rows)
    assert found["vss"] == pytest.approx(400e-15)
    assert found["g"] == pytest.approx(1.2e-15)
    assert found["x"] == pytest.approx(0.5e-15)  # C0 and the continued C4 add up


def test_net_on_either_end_of_a_capacitor():
    pairs = coupling.read_capacitors(CASE.read_text())
    assert dict(coupling.coupling(pairs, "g"))["h"] == pytest.approx(1.2e-15)  # written "g h"
    assert dict(coupling.coupling(pairs, "x"))["h"] == pytest.approx(0.5e-15)  # written "h x"


def test_largest_first_in_both_orders():
    low_first = "C0 h a 1e-16\nC1 h b 9e-16\nC2 h c 4e-16\n"
    high_first = "C1 h b 9e-16\nC2 h c 4e-16\nC0 h a 1e-16\n"
    for text in (low_first, high_first, "\n".join(reversed(low_first.splitlines()))):
        rows = coupling.coupling(coupling.read_capacitors(text), "h")
        assert [name for name, _ in rows] == ["b", "c", "a"]
        assert rows[0][1] == pytest.approx(9e-16)


@pytest.mark.parametrize("text, value", [
    ("C0 a b 2p", 2e-12), ("C0 a b 2.5e-15", 2.5e-15), ("C0 a b 3fF", 3e-15),
    ("C0 a b 1meg", 1e6), ("C0 a b 4m", 4e-3), ("C0 a b .5u", 0.5e-6),
])
def test_spice_suffixes(text, value):
    assert coupling.read_capacitors(text)[("a", "b")] == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("C0 h x 1e-15\nC1 h g 1.2.3f\n", "line 2: C1: not a number"),
    ("C0 h x\n", "needs two nets and a value"),
    ("C0 h h 1f\n", "both ends on h"),
    ("C0 h x -1f\n", "negative"),
    ("+ 1f\n", "continuation"),
    ("X0 a b c d nfet w=1 l=1\n", "no capacitors"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        coupling.read_capacitors(text)


def test_unknown_net_fails():
    with pytest.raises(ValueError, match="net q has no capacitor"):
        coupling.coupling(coupling.read_capacitors(CASE.read_text()), "q")


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), *args],
                          capture_output=True, text=True)


def test_command_prints_chosen_nets_in_ff():
    result = run(str(CASE), "h", "--nets", "x,g,vdd")
    assert result.returncode == 0
    lines = result.stdout.splitlines()[1:]
    assert [line.split() for line in lines] == [
        ["x", "0.500"], ["g", "1.200"], ["vdd", "0.000"], ["all", "nets", "401.700"]]


def test_command_fails_on_missing_file_and_garbled_netlist(tmp_path):
    assert run(str(tmp_path / "none.spice"), "h").returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("1.2f", "1,2f"))
    result = run(str(garbled), "h")
    assert result.returncode == 1 and "not a number" in result.stderr
