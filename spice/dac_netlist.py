#!/usr/bin/env python3
"""Split capacitor DAC netlist writer."""
import sys
from pathlib import Path

UNIT = 10.0            # um, 10 x 10 um cap_cmim = 150 fF
TOP_WIRE_FF = 40       # estimated wiring on each top plate
LSB_WIRE_FF = 15       # estimated parasitic on each LSB node (MIM top plates, short wiring)
# Wiring plus the reset switch's drain on each LSB node. Steps read against the
# units' own steps in the model bench's DAC deck put the node near this figure.
LSB_NODE_FF = 20
BUS_WIRE_FF = 50       # estimated sampling bus wiring
CR_WIRE_FF = 5         # estimated wiring on each residue capacitor node
ENABLE_DELAY = "sg13g2_dlygate4sd3_1"   # plate drivers' NMOS halves after their PMOS halves, codes after dac_en


def bridge_side_um():
    """Side of the bridge capacitor, Ca = Cu + Cp_L / 15, on a 5 nm grid."""
    area = UNIT * UNIT * (1 + LSB_NODE_FF / 150 / 15)
    return round(area ** 0.5 / 0.005) * 0.005


def side(s, bus, vg, top, buf, cr, code_b, code_lsb):
    lines = [f"* {s.upper()} side units, dummy last"]
    for i in range(16):
        bit = code_b(i) if i < 15 else "vdd"
        lines.append(f"xu{s}{i} bot{s}{i} {bus} {vg} {bit} en en_b vref vdd vss dac_unit_sw")
        lines.append(f"xc{s}{i} {top} bot{s}{i} cap_cmim w={UNIT}u l={UNIT}u m=1")

    lines.append(f"* {s.upper()} side bridge, its bottom plate on the top plate to keep the LSB node clean")
    ca = bridge_side_um()
    lines.append(f"xca{s} lsb{s} {top} cap_cmim w={ca:.3f}u l={ca:.3f}u m=1")

    lines.append(f"* {s.upper()} side LSBs, k Cu each")
    for k in range(3, -1, -1):
        lines.append(f"xl{s}{k} lbot{s}{k} {code_lsb(k)} en vref vdd vss dac_lsb_sw")
        for j in range(2 ** k):
            lines.append(f"xcl{s}{k}_{j} lsb{s} lbot{s}{k} cap_cmim w={UNIT}u l={UNIT}u m=1")

    lines.append(f"* {s.upper()} side LSB node reset to ground in track")
    lines.append("* Ground, not Vct: the LSB nodes fall by 0.8 V in every frame, and Vct's divider")
    lines.append("* could not return that charge.")
    lines.append(f"xmr{s} lsb{s} trk_top_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1")

    lines.append(f"* {s.upper()} side top plate to the buffer output in track")
    lines.append("* The NMOS alone barely conducts at ss_cold once a kick lifts the plate above a")
    lines.append("* buffer output near 0.53 V, so a PMOS carries that direction. Its 0.3 um length")
    lines.append("* gives more drive at ss_cold and less leakage at ff and 105 C than 0.13 um.")
    lines.append(f"xmt{s} {top} trk_top_g {buf} vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1")
    lines.append(f"xmtq{s} {top} trk_top_gb {buf} vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1")

    lines.append(f"* {s.upper()} side residue capacitors")
    for r in (1, 2):
        lines.append(f"xcr{r}{s} cr{r}{s} vss cap_cmim w={UNIT}u l={UNIT}u m=1")
        lines.append(f"xmc{r}{s} cr{r}{s} cr{r}_top_g {top} vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
        lines.append(f"xmh{r}{s} cr{r}{s} cr{r}_in_g {cr} vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
        lines.append(f"cw_cr{r}{s} cr{r}{s} vss {CR_WIRE_FF}f")

    lines.append(f"* {s.upper()} side estimated wiring")
    lines.append(f"cw_top{s} {top} vss {TOP_WIRE_FF}f")
    lines.append(f"cw_lsb{s} lsb{s} vss {LSB_WIRE_FF}f")
    lines.append(f"cw_bus{s} {bus} vss {BUS_WIRE_FF}f")
    return lines


def netlist():
    msb = " ".join(f"msb{i}" for i in range(14, -1, -1))
    lsb = " ".join(f"lsb{k}" for k in range(3, -1, -1))
    out = [
        "* Split capacitor DAC",
        "* Written by spice/dac_netlist.py; edit the script, not this file.",
        "",
        f".subckt dac busp busn vgp vgn topp topn bufp bufn crp crn {msb} {lsb}",
        "+ dac_en trk_top cr_on ph vref vdd vss",
        "",
        "* enable, for 32 unit gates and 8 NAND inputs each way",
        "* en rises a delay cell after en_b falls and falls with it. The PMOS halves pull up from",
        "* VREF with little overdrive, and when the NMOS halves led them at the mid-scale load the",
        "* top plates dipped below ground.",
        "xenb en_b dac_en vdd vss sg13g2_inv_8",
        f"xend dac_en_d dac_en vdd vss {ENABLE_DELAY}",
        "xenn en_n dac_en dac_en_d vdd vss sg13g2_nand2_1",
        "xen en en_n vdd vss sg13g2_inv_8",
        "",
        "* code drivers",
        "* A unit's plate driver inverts, so the P unit takes the complement and the N unit the bit.",
        "* Each bit passes a delay cell so that at fall 11 the drivers are off before the",
        "* mid-scale reload reaches them. Without it the NMOS halves moved the top plates below ground.",
    ]
    out += [f"xmsbd{i} msbd{i} msb{i} vdd vss {ENABLE_DELAY}" for i in range(15)]
    out += [f"xmsbb{i} msbb{i} msbd{i} vdd vss sg13g2_inv_1" for i in range(15)]
    out += [f"xlsbn{k} lsbn{k} lsb{k} vdd vss sg13g2_inv_1" for k in range(4)]
    out += [
        "",
        "* track switch gates",
        "xtt trk_top_g trk_top vdd vss sg13g2_buf_4",
        "* The PMOS gates' inverter runs from VREF, so a top plate that dips below ground at the",
        "* mid-scale load leaves well under 1.42 V across a PMOS whose gate is high.",
        "xttb trk_top_gb trk_top vref vss sg13g2_inv_2",
        "",
        "* residue capacitor selection",
        "* Cr1 is in the array while ph is low and Cr2 is held; cr_on is low whenever ph moves.",
        "xcrb cr_on_b cr_on vdd vss sg13g2_inv_1",
        "xphb ph_b ph vdd vss sg13g2_inv_1",
        "xc1t cr1_top_g cr_on_b ph vdd vss sg13g2_nor2_1",
        "xc2t cr2_top_g cr_on_b ph_b vdd vss sg13g2_nor2_1",
        "* Break the held connection before making the other, through about 1 ns of delay each way.",
        "xc1h cr1_in_g ph_b cr2_in_d vdd vss sg13g2_nor2_1",
        "xc2h cr2_in_g ph cr1_in_d vdd vss sg13g2_nor2_1",
        "xd1 cr1_in_d cr1_in_g vdd vss sg13g2_dlygate4sd1_1",
        "xd2 cr2_in_d cr2_in_g vdd vss sg13g2_dlygate4sd1_1",
        "",
    ]
    out += side("p", "busp", "vgp", "topp", "bufp", "crp", lambda i: f"msbb{i}", lambda k: f"lsb{k}")
    out.append("")
    out += side("n", "busn", "vgn", "topn", "bufn", "crn", lambda i: f"msbd{i}", lambda k: f"lsbn{k}")
    out += ["", ".ends dac", ""]
    return "\n".join(out)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("dac.sp")
    target.write_text(netlist())
    print(f"wrote {target}")
