#!/usr/bin/env python3
# writes wk_idac_i.sch beside it; edit the devices here, not in xschem
import os

out = []
n_lab = [0]
def lab(x, y, name):
    n_lab[0] += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{n_lab[0]} lab={name}}}")
def text(x, y, s, size=0.18):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
def fet(kind, x, y, name, d, g, s, b, L, W, mult, note=None):
    model = kind
    out.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf=1 mult={mult} model={model} spiceprefix=X}}")
    if kind.startswith("pfet"):
        lab(x + 20, y - 30, s); lab(x + 20, y + 30, d)
    else:
        lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
    lab(x - 20, y, g); lab(x + 20, y, b)
    if note:
        text(x + 60, y - 20, note)
def inv(x, y, name, a, yout):
    out.append(f"C {{sky130_stdcells/inv_1.sym}} {x} {y} 0 0 {{name={name} VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}}")
    lab(x - 40, y, a); lab(x + 40, y, yout)
def cap(x, y, name, a, b, W, L, note=None):
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
    lab(x, y - 30, a); lab(x, y + 30, b)
    if note:
        text(x + 40, y - 20, note)

hdr = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}"""
out.append(hdr)
for k, (sym, name) in enumerate((("ipin", "vfp"), ("ipin", "icode[6:0]"), ("iopin", "vring"), ("iopin", "vdd"), ("iopin", "vss"))):
    out.append(f"C {{devices/{sym}.sym}} {120 * k} -900 0 0 {{name=p{k + 1} lab={name}}}")
text(0, -820, """integral dac: II = IF * icode / 2048, written by wk_idac_i_draw.py
bit i = 5 * 2^i unit fingers, IF = 10240 fingers in wk_idac_f
Each bit keeps its own cascode and steers below it into one shared cascode to vring (aa) or one
to the dump (bb), so no bit's cascode source is left without current. The amplifier holds bb at aa,
because a steered bit's drain would otherwise carry the difference into vring at every carry.""", 0.2)

# bias
text(-20, 110, "cascode bias", 0.2)
fet("pfet_01v8", 0, 300, "MBP", "nbc", "vfp", "vdd", "vdd", 0.5, 0.5, 64, "64 fingers: IF/160 (2.9..11 uA)")
fet("nfet_01v8", 0, 500, "MBN", "nbc", "nbc", "vss", "vss", 1, 1, 8, "nbc 0.69 V")
fet("nfet_01v8", 0, 700, "MBS", "vcp", "nbc", "vss", "vss", 1, 1, 8, "IF/160 from the vcp diode")
fet("pfet_01v8", 0, 900, "MCD", "vcp", "vcp", "vdd", "vdd", 1, 0.5, 2, "32 units a finger, 6x the bit cascodes: mirror Vsd 0.26..0.32 V")
cap(0, 1100, "CP", "vdd", "vcp", 32, 32, "2 pF decap")
fet("nfet_01v8", 400, 700, "MBS2", "vcs", "nbc", "vss", "vss", 1, 1, 8, "IF/160 from the vcs diode")
fet("pfet_01v8", 400, 900, "MCD2", "vcs", "vcs", "vdd", "vdd", 1, 0.5, 1, "one finger: the bit cascodes keep 0.27..0.29 V")

# shared cascodes
text(880, 110, "shared cascodes", 0.2)
fet("pfet_01v8", 900, 300, "MCA", "vring", "vcs", "aa", "vdd", 1, 0.5, 635, "635 fingers, the bits' sum: aa 1.10..1.35 V")
fet("pfet_01v8", 900, 500, "MCB", "vss", "vcsb", "bb", "vdd", 1, 0.5, 635)

# amplifier holding bb at aa
text(1480, 110, "bb held at aa", 0.2)
fet("pfet_01v8_lvt", 1500, 300, "MOL", "od", "od", "vdd", "vdd", 1, 1, 1, "lvt: the pair keeps 0.7 V")
fet("pfet_01v8_lvt", 1800, 300, "MOM", "oo", "od", "vdd", "vdd", 1, 1, 1)
fet("nfet_01v8", 1500, 500, "MOA", "od", "aa", "ot", "vss", 1, 1, 2)
fet("nfet_01v8", 1800, 500, "MOB", "oo", "bb", "ot", "vss", 1, 1, 2, "bb within 3 mV of aa")
fet("nfet_01v8", 1650, 700, "MOT", "ot", "nbc", "vss", "vss", 1, 1, 1, "IF/1280")
cap(2100, 500, "CC", "oo", "vss", 20, 20, "0.8 pF: 3 MHz loop")
fet("nfet_01v8", 2400, 300, "MFS", "vdd", "oo", "vcsb", "vss", 4, 0.42, 1, "level shift to vcsb 0.17..0.24 V, oo near od")
fet("nfet_01v8", 2400, 500, "MFB", "vcsb", "nbc", "vss", "vss", 1, 1, 1)

# bits
text(880, 1250, """Both switches of a bit open within 8 ps of their icode edge (a pass gate against an inverter).
A steered current follows the switch that opens, so each bit's time in aa is its code's within those 8 ps.""", 0.2)
for i in range(7):
    x = 900 + 700 * i
    f = 5 * 2 ** i
    m = 2 ** i
    fet("pfet_01v8", x, 1500, f"MB{i}", f"s{i}", "vfp", "vdd", "vdd", 0.5, 0.5, f, f"bit {i}: {f} fingers")
    fet("pfet_01v8", x, 1700, f"MCT{i}", f"y{i}", "vcp", f"s{i}", "vdd", 1, 0.5, m, f"{m} finger{'s' if m > 1 else ''}")
    fet("pfet_01v8", x - 100, 1900, f"MSA{i}", "aa", f"ga{i}", f"y{i}", "vdd", 0.15, 0.42, m)
    fet("pfet_01v8", x + 100, 1900, f"MSB{i}", "bb", f"gb{i}", f"y{i}", "vdd", 0.15, 0.42, m)
    inv(x, 2100, f"xUA{i}", f"icode[{i}]", f"u{i}")
    inv(x, 2250, f"xPB{i}", f"u{i}", f"gb{i}")
    fet("nfet_01v8", x - 100, 2400, f"MTN{i}", f"xd{i}", "vdd", f"icode[{i}]", "vss", 0.15, 0.42, 1)
    fet("pfet_01v8", x + 100, 2400, f"MTP{i}", f"xd{i}", "vss", f"icode[{i}]", "vdd", 0.15, 0.42, 1)
    inv(x, 2600, f"xPA{i}", f"xd{i}", f"ga{i}")
text(880, 2750, "switches scale with 2^i: the same drop and the same channel charge on every bit", 0.2)
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "wk_idac_i.sch"), "w").write("\n".join(out) + "\n")
