"""Short tests of the netgen report reader of the schematic comparison (tools/schematic_compare.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import schematic_compare  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netgen"


def report(name):
    return (CASES / f"{name}.out").read_text()


def test_known_answer_with_merged_units():
    result = schematic_compare.parse_report(report("trimdac_match"), "pdh_trimdac")
    assert result == {"verdict": "match", "instances": (263, 263), "devices": (28, 28), "nets": (30, 30)}


def test_width_changed_in_both_orders():
    for name in ("lsdn_width", "lsdn_width_swapped"):
        result = schematic_compare.parse_report(report(name), "pdh_lsdn")
        assert result["verdict"] == "property errors"
        assert result["devices"] == (2, 2) and result["nets"] == (4, 4)


def test_missing_device_in_both_orders():
    first = schematic_compare.parse_report(report("lsdn_missing"), "pdh_lsdn")
    second = schematic_compare.parse_report(report("lsdn_missing_swapped"), "pdh_lsdn")
    assert first["verdict"] == second["verdict"] == "no match"
    assert first["instances"] == (1, 2) and second["instances"] == (2, 1)
    assert first["devices"] == (1, 2) and second["devices"] == (2, 1)
    assert first["nets"] == (3, 4) and second["nets"] == (4, 3)


def test_other_cell_is_not_read():
    with pytest.raises(ValueError, match="no subcircuit summary"):
        schematic_compare.parse_report(report("lsdn_width"), "pdh_lsup")


@pytest.mark.parametrize("cut", ["Final result", "Number of nets"])
def test_garbled_report_fails(cut):
    text = "\n".join(line for line in report("trimdac_match").splitlines() if cut not in line)
    with pytest.raises(ValueError):
        schematic_compare.parse_report(text, "pdh_trimdac")


def test_unknown_summary_line_fails():
    text = report("trimdac_match").replace("Number of devices: 28 ", "Number of gadgets: 28 ", 1)
    with pytest.raises(ValueError, match="unexpected line"):
        schematic_compare.parse_report(text, "pdh_trimdac")


def test_port_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("** sch_path: x\n.subckt pdh_lsdn vddd vss in out\n.ends\n")
    assert schematic_compare.ports(netlist, "pdh_lsdn") == ["vddd", "vss", "in", "out"]
    with pytest.raises(ValueError):
        schematic_compare.ports(netlist, "pdh_lsup")
