"""Committed netlists, schematics and decks are their writers' output."""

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


def run_writer(script, tmp_path, target):
    """Run a writer on a copy of the files it reads, and return what it wrote."""
    import shutil
    import subprocess
    copy = tmp_path / "tree"
    for folder in ("scripts", "xschem", "benches", "build/xschem"):
        if (ROOT / folder).exists():
            shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["python3", str(copy / script)], check=True, capture_output=True)
    return (copy / target).read_text()


def test_committed_stress_deck_matches_writer(tmp_path):
    print("comparing benches/stress.sp with scripts/stress_deck.py")
    assert (ROOT / "build/xschem/sampler.spice").exists(), "run make netlists first"
    written = run_writer("scripts/stress_deck.py", tmp_path, "benches/stress.sp")
    assert written == (ROOT / "benches/stress.sp").read_text()


def test_committed_sampler_deck_matches_writer(tmp_path):
    print("comparing benches/sampler.sp with scripts/sampler_deck.py")
    written = run_writer("scripts/sampler_deck.py", tmp_path, "benches/sampler.sp")
    assert written == (ROOT / "benches/sampler.sp").read_text()
