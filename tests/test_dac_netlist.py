"""The committed DAC netlist is the writer's output."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_writer():
    spec = importlib.util.spec_from_file_location("dac_netlist", ROOT / "spice/dac_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_matches_writer():
    print("comparing spice/dac.sp with spice/dac_netlist.py")
    assert (ROOT / "spice/dac.sp").read_text() == load_writer().netlist()


def test_every_unit_capacitor_is_its_own_instance():
    text = load_writer().netlist()
    units = [line for line in text.splitlines() if line.startswith(("xcp", "xcn", "xclp", "xcln"))]
    print(f"{len(units)} unit capacitor instances")
    assert len(units) == 2 * (16 + 15)
    assert all(line.endswith(" m=1") for line in units)
