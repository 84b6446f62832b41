"""Sampler schematic writer: xschem/sampler.sch."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sizes = dict(
    ms=("8u", "0.13u", 4), mi=("2u", "0.13u", 1), mb=("6u", "0.13u", 3),
    mt=("1u", "0.13u", 1), mtg=("2u", "0.13u", 1), mh=("0.5u", "0.13u", 1),
    mn2=("1u", "0.13u", 1), mn3=("1u", "0.13u", 1),
    mpd1=("2u", "0.13u", 1), mpd2=("1u", "0.13u", 1), mpx=("0.5u", "0.13u", 1),
    invn=("1u", "0.13u", 1), invp=("2u", "0.13u", 1),
    slown=("0.3u", "0.13u", 1), slowp=("0.5u", "0.13u", 1), delay=("2u", "1u", 1), mcx=("2u", "0.5u", 1),
    latep=("0.3u", "0.5u", 1), laten=("1u", "0.13u", 1), cb=("26u", "26u"))
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    f = v.split(",")
    sizes[k] = tuple(f[:2]) + ((int(f[2]),) if len(f) > 2 else sizes[k][2:])

out = []
def C(sym, x, y, rot, attrs):
    out.append(f"C {{{sym}}} {x} {y} {rot} 0 {{{attrs}}}")
def lab(x, y, net, rot=0):
    C("devices/lab_pin.sym", x, y, rot, f"name=l{len(out)} sig_type=std_logic lab={net}")
def text(s, x, y):
    out.append(f"T {{{s}}} {x} {y} 0 0 0.3 0.3 {{}}")
def mos(kind, name, x, y, d, g, s, b, key, note=None):
    w, l, ng = sizes[key]
    C(f"sg13g2_pr/sg13_lv_{kind}.sym", x, y, 0,
      f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X")
    top, bot = (d, s) if kind == "nmos" else (s, d)
    lab(x + 20, y - 30, top, 2); lab(x + 20, y + 30, bot, 2)
    lab(x - 20, y, g, 0); lab(x + 20, y, b, 2)
    if note:
        text(note, x + 90, y - 20)
def cap(name, x, y, plus, minus, note=None):
    w, l = sizes["cb"]
    C("sg13g2_pr/cap_cmim.sym", x, y, 0, f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X")
    lab(x, y - 30, plus, 2); lab(x, y + 30, minus, 2)
    if note:
        text(note, x + 90, y - 20)

# ports
for i, (p, kind) in enumerate([("inp", "ipin"), ("inn", "ipin"), ("trk", "ipin"),
        ("busp", "iopin"), ("busn", "iopin"), ("vgp", "opin"), ("vgn", "opin"),
        ("vdd", "iopin"), ("vss", "iopin")]):
    C(f"devices/{kind}.sym", -400, -600 + 40 * i, 0, f"name=p{i + 1} lab={p}")
    lab(-400, -600 + 40 * i, p, 2 if kind != "opin" else 0)

notes = {
    "ms": "sampling switch",
    "mi": "lifts the boot capacitor with the input",
    "mb": "boot capacitor bottom to ground in hold",
    "mt": "charges the boot capacitor in hold\nwell on the boosted node",
    "mtg": "boot capacitor onto vg in track\nkept at 2 um to limit the kick into the\nboot capacitor bottom at track start",
    "mh": "turns the vg switch off in hold",
    "mn2": "keeps the vg switch on in track",
    "mn3": "starts the vg switch at track start",
    "mpd1": "cascode, so the trkb device never sees vg",
    "mpd2": "vg pull-down to the boot capacitor bottom\nrather than ground, so vg stays within VDD of it",
    "mpx": "parks the cascode source at VDD in track",
    "mcx": "holds the cascode source against the trkb edge",
    "cb": "boot capacitor, 1 pF",
}
# inverter
mos("pmos", "M1", -500, -100, "trkb", "trk", "vdd", "vdd", "invp")
mos("nmos", "M2", -500, 60, "trkb", "trk", "vss", "vss", "invn")
text("trk inverted for the hold devices", -1300, -80)
mos("pmos", "M3", -500, 220, "trk_late", "trkb", "vdd", "vdd", "slowp")
mos("nmos", "M4", -500, 380, "trk_late", "trkb", "vss", "vss", "slown")
mos("pmos", "M5", -500, 540, "trkb_late", "trk_late", "vdd", "vdd", "latep")
mos("nmos", "M6", -500, 700, "trkb_late", "trk_late", "vss", "vss", "laten")
mos("nmos", "M7", -500, 860, "vss", "trk_late", "vss", "vss", "delay")
text("trkb_late releases the boot capacitor bottom only after vg\nhas taken its charge, and rises slowly in hold so that vg\ncan follow the bottom down within VDD", -1300, 240)

# one bootstrapped switch per side
n = 8
for side, x0 in (("p", 0), ("n", 2600)):
    inp, bus, vg = f"in{side}", f"bus{side}", f"vg{side}"
    top, bot, gs, casc = f"boost{side}", f"base{side}", f"pass{side}", f"cascode{side}"
    rows = [
        ("nmos", "ms", inp, vg, bus, "vss"),
        ("nmos", "mi", inp, vg, bot, "vss"),
        ("nmos", "mb", bot, "trkb_late", "vss", "vss"),
        ("pmos", "mt", top, vg, "vdd", top),
        ("pmos", "mtg", vg, gs, top, top),
        ("pmos", "mh", gs, vg, top, top),
        ("nmos", "mn2", gs, vg, bot, "vss"),
        ("nmos", "mn3", gs, "trk", bot, "vss"),
        ("nmos", "mpd1", vg, "vdd", casc, "vss"),
        ("nmos", "mpd2", casc, "trkb", bot, "vss"),
        ("pmos", "mpx", casc, "trkb", "vdd", "vdd"),
        ("pmos", "mcx", "vdd", casc, "vdd", "vdd"),
    ]
    for i, (kind, key, d, g, s, b) in enumerate(rows):
        x = x0 + (i // 6) * 900
        y = -500 + (i % 6) * 160
        mos(kind, f"M{n}", x, y, d, g, s, b, key, notes[key] if side == "p" else None)
        n += 1
    cap(f"C{side == 'n' and 2 or 1}", x0 + 1800, -500, top, bot, notes["cb"] if side == "p" else None)
text("Written by scripts/sampler_schematic.py. Edit the script, not this file.", 0, -700)
text("P side", 0, -620)
text("N side", 2600, -620)

head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
open(ROOT / "xschem/sampler.sch", "w").write("\n".join(head + out) + "\n")
