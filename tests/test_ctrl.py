"""Tests of the SAR and interleave control."""

import os
import re
import subprocess
from pathlib import Path

from lissar import cells

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lissar_ctrl.sv"
BENCH = ROOT / "tests" / "tb_lissar_ctrl.sv"
COSIM = ROOT / "benches" / "lissar_ctrl_cosim.sv"
LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def run(command, cwd, timeout=300):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result


def test_bench_in_icarus(tmp_path):
    compiled = tmp_path / "tb_lissar_ctrl.vvp"
    build = run(["iverilog", "-g2012", "-Wall", "-o", compiled, *cells.library_arguments(), RTL, BENCH], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not cells.complaints(build.stderr), build.stderr

    simulation = run(["vvp", "-n", compiled], tmp_path)
    output = simulation.stdout + simulation.stderr
    for line in output.splitlines():
        if line.startswith(("tb_lissar_ctrl:", "FAIL")):
            print(line)
    assert simulation.returncode == 0, output
    assert "tb_lissar_ctrl: finished" in output, output

    counts = re.search(r"tb_lissar_ctrl: (\d+) checks passed, (\d+) failed", output)
    assert counts, output
    passed, failed = int(counts.group(1)), int(counts.group(2))
    assert failed == 0, output
    assert passed > 1000, output

    # Every DC input and special frame reports its word
    assert len(re.findall(r"^frame ", output, re.MULTILINE)) == 34, output

    # Count the guarded ph toggles: seven rail codes before the guard section, five in it
    guards = re.search(r"tb_lissar_ctrl: (\d+) guard frames", output)
    assert guards, output
    assert int(guards.group(1)) == 12, output


def test_cosim_wrapper_compiles(tmp_path):
    compiled = tmp_path / "ctrl.vvp"
    build = run(["iverilog", "-g2012", "-Wall", "-o", compiled, *cells.library_arguments(), COSIM, RTL], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    # Only the kit's cell models may warn
    project = [line for line in build.stderr.splitlines()
               if line and not line.startswith(str(cells.models()[0].parent)) and "inherited timescale" not in line]
    assert not project, build.stderr


def test_cosim_ports_fit_the_shim():
    # The Icarus shim of d_cosim hangs on a port wider than 32 bits
    widths = {name: int(msb) + 1 for msb, name in
              re.findall(r"(?:input|output)\s+wire\s+\[(\d+):0\]\s+(\w+)", COSIM.read_text())}
    print("wrapper ports", widths)
    assert widths == {"din": 5, "dout": 28, "word": 9}
    assert sum(widths.values()) - widths["din"] == 37


def test_synthesis_has_no_latch(tmp_path):
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    script = (f"read_liberty -lib {liberty}; read_slang {RTL}; synth -top lissar_ctrl; check -assert; "
              "select -assert-none t:$_DLATCH*_ t:$dlatch t:$adlatch; "
              "select -assert-max 47 t:$_DFF*_; select -assert-count 6 t:sg13g2_lgcp_1")
    synthesis = run(["yosys", "-q", "-p", script], tmp_path)
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
