"""Short tests of the logic's Icarus runs: the reset test and the bench's runner (benches/logic_bench.sh)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pdh_cal.sv"
RESET_TB = ROOT / "benches" / "pdh_cal_reset_tb.sv"


def unknown_outputs(rtl_text, tmp_path):
    rtl = tmp_path / "pdh_cal.sv"
    rtl.write_text(rtl_text)
    vvp = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "pdh_cal_reset_tb", "-o", str(vvp), str(RESET_TB), str(rtl)],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    assert len(found) == 1
    return int(found[0])


def without_line(pattern):
    text = RTL.read_text()
    lines = [line for line in text.splitlines(keepends=True) if not re.search(pattern, line)]
    assert len(lines) == len(text.splitlines()) - 1
    return "".join(lines)


def test_reset_test_is_clean_on_the_rtl(tmp_path):
    assert unknown_outputs(RTL.read_text(), tmp_path) == 0


def test_reset_test_counts_each_bit_left_without_reset(tmp_path):
    assert unknown_outputs(without_line(r"trim_q\s*<= 7'b1000000;"), tmp_path) == 7
    assert unknown_outputs(without_line(r"done_q\s*<= 1'b0;"), tmp_path) == 1


def project_copy(tmp_path, model=True):
    for part in ["benches/logic_bench.sh", "benches/pdh_cal_reset_tb.sv", "benches/pdh_cal_logic_tb.sv",
                 "rtl/pdh_cal.sv"] + (["model/pdh_rnm.sv"] if model else []):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    return tmp_path


def run_bench(root):
    return subprocess.run(["bash", str(root / "benches" / "logic_bench.sh")], capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(root / "run")})


def test_runner_fails_without_the_model(tmp_path):
    result = run_bench(project_copy(tmp_path, model=False))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_runner_fails_on_garbled_rtl(tmp_path):
    root = project_copy(tmp_path)
    rtl = root / "rtl" / "pdh_cal.sv"
    rtl.write_text(rtl.read_text()[:2000])
    result = run_bench(root)
    assert result.returncode != 0
    assert not re.search(r"^(unknown_outputs|failures) = ", result.stdout, re.M)
