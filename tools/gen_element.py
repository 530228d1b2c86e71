#!/usr/bin/env python3
"""Write cells/element.spice from the sizes below.

Usage: python3 tools/gen_element.py [NAME=VALUE ...]
"""
import sys
from pathlib import Path

CELL = Path(__file__).resolve().parent.parent / "cells" / "element.spice"

# rppd heads of one 1 um x 4.55 um unit, as body length (typical: 70 ohm at 257 ohm/um)
HEAD_UM = 0.2727

P = dict(
    n1=106,        # R1 units
    n0=110,        # R0 units
    n2=79,         # R2 units
    nfix=59,       # R3 units below tap 0
    ntop=1,        # R3 units above tap 15
    ru_w=1.0, ru_l=4.55,       # resistor unit (um)
    core_w=2.0, core_l=8.0,   # core mirror unit (I1/2), two devices in series
    out_w=4.0, out_l=8.0,     # output unit (I1), two devices in series
    stack=2,
    m6_w=640.0, m6_l=1.0, m6_ng=64,
    dif_w=20.0, dif_l=10.0, dif_ng=2, dif_stack=3,
    load_w=1.5, load_l=8.0,
    nb_w=1.0, nb_l=4.0,
    ntail=2,
    cc_side=40.0,   # compensation cap side (um), 0 = none
    m1_w=320.0, m1_l=1.0, m1_ng=32,
    n5=6, n7=6, nlift=2,
    piece=27,      # most units merged into one untapped resistor piece
)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = type(P[k])(float(v)) if not isinstance(P[k], int) else int(float(v))

def ad(w, ng=1):
    # one finger: as=ad=w*0.34u, ps=pd=2*w+0.68u; ng fingers share inner diffusions
    wf = w / ng
    n_ext = ng // 2 + 1
    a = wf * 0.34 * n_ext
    p = 2 * wf * n_ext + 0.68 * n_ext
    return f"as={a:.4g}p ad={a:.4g}p ps={p:.4g}u pd={p:.4g}u"

def pmos(name, d, g, s, b, w, l, ng=1):
    return f"XM{name} {d} {g} {s} {b} sg13_lv_pmos w={w:g}u l={l:g}u ng={ng} {ad(w, ng)}"

def nmos(name, d, g, s, b, w, l, ng=1):
    return f"XM{name} {d} {g} {s} {b} sg13_lv_nmos w={w:g}u l={l:g}u ng={ng} {ad(w, ng)}"

def series(device, name, d, g, s, b, w, l, ng=1, count=1):
    """Return count devices of w/l in series from s to d, which act as one of length count*l."""
    nodes = [s] + [f"{name}_{k}" for k in range(1, count)] + [d]
    names = [f"{name}{'abcdefgh'[k]}" for k in range(count)] if count > 1 else [name]
    return [device(names[k], nodes[k + 1], g, nodes[k], b, w, l, ng) for k in range(count)]


def unit(name, d, w, l):
    """Return one mirror unit from vdd to d, gate on the mirror gates."""
    return series(pmos, name, d, "pg", "vdd", "vdd", w, l, 1, P["stack"])


def res(name, a, b):
    return f"XR{name} {a} {b} vss rppd w={P['ru_w']:g}u l={P['ru_l']:g}u b=0"

def piece(name, a, b, units):
    """Return one rppd piece as long as `units` units in series, heads included."""
    length = units * P["ru_l"] + (units - 1) * HEAD_UM
    return f"XR{name} {a} {b} vss rppd w={P['ru_w']:g}u l={length:.4g}u b=0"


def string(prefix, top, bottom, n):
    """Return n series units from top to bottom, merged into near-equal pieces."""
    count = -(-n // P["piece"])
    sizes = [n // count + (1 if i < n % count else 0) for i in range(count)]
    lines, a = [], top
    for i, units in enumerate(sizes):
        b = bottom if i == count - 1 else f"{prefix}_{i + 1}"
        lines.append(piece(f"{prefix}_{i}", a, b, units))
        a = b
    return lines

L = []
out = L.append
out("* sensing element")
out("* Written by tools/gen_element.py; change the sizes there.")
out(".subckt element vdd vss vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 amp pg")
out("")
out("* sensing pair, W/L = 320 at I1 = 0.5 uA keeps both in weak inversion")
out("* The drains return to vss_sense, so VSD stays above 6 kT/q at the fast corner and 125 C.")
out(pmos("1", "vss_sense", "lift", "s1", "s1", P["m1_w"], P["m1_l"], P["m1_ng"]))
out(pmos("2", "vss_sense", "lift", "sb", "sb", P["m1_w"], P["m1_l"], P["m1_ng"]))
out("")
out(f"* R1, {P['n1']} units in pieces, sets I1 = dVGS/R1")
L.extend(string("r1", "sa", "s1", P["n1"]))
out("")
out(f"* lift resistor, {P['n0']} units on {P['nlift']} output units, raises both amplifier inputs by about 0.15 V")
L.extend(string("r0", "lift", "vss_sense", P["n0"]))
for i in range(P["nlift"]):
    L.extend(unit(f"lf_{i}", "lift", P["out_w"], P["out_l"]))
out("")
cw, cl = P["core_w"], P["core_l"]
out("* core mirror 2:16, unit carries I1/2, 16 um long so its 1/f noise stays small")
for i in range(2):
    L.extend(unit(f"3_{i}", "sa", cw, cl))
for i in range(16):
    L.extend(unit(f"4_{i}", "sb", cw, cl))
out("")
dw, dl, dng = P["dif_w"], P["dif_l"], P["dif_ng"]
out("* error amplifier input pair, 30 um long so the drain voltages barely move its offset")
L.extend(series(nmos, "a", "na", "sa", "tail", "vss", dw, dl, dng, P["dif_stack"]))
L.extend(series(nmos, "b", "amp", "sb", "tail", "vss", dw, dl, dng, P["dif_stack"]))
out("* amplifier load, 1.5 times the core density so it can always lift the output")
out(pmos("c", "na", "na", "vdd", "vdd", P["load_w"], P["load_l"]))
out(pmos("d", "amp", "na", "vdd", "vdd", P["load_w"], P["load_l"]))
out(f"* tail, {P['ntail']} units of the bias diode")
for i in range(P["ntail"]):
    out(nmos(f"t_{i}", "tail", "nb", "vss", "vss", P["nb_w"], P["nb_l"]))
out("* amplifier bias, one core unit into an nMOS diode")
L.extend(unit("bp", "nb", cw, cl))
out(nmos("bn", "nb", "nb", "vss", "vss", P["nb_w"], P["nb_l"]))
if P["cc_side"] > 0:
    out("* dominant pole on the mirror gates, 2.4 pF")
    out(f"XCc vdd pg cap_cmim w={P['cc_side']:g}u l={P['cc_side']:g}u")
out("")
out("* start-up: always-on pull-up of about 0.1 uA against a detector of four bias units")
out("* The pull-down returns to the lift node, so it is reverse biased once the core runs.")
pu = ["vdd"] + [f"su_{i}" for i in range(1, 6)] + ["su"]
for i in range(6):
    out(pmos(f"pu_{i}", pu[i + 1], "vss", pu[i], "vdd", 0.15, 10))
for i in range(4):
    out(nmos(f"det_{i}", "su", "nb", "vss", "vss", P["nb_w"], P["nb_l"]))
out(nmos("st", "pg", "su", "lift", "vss", 0.5, 2))
out("")
ow, ol = P["out_w"], P["out_l"]
out(f"* Vptat source, {P['n5']} units of I1")
for i in range(P["n5"]):
    L.extend(unit(f"5_{i}", "ladder", ow, ol))
out(f"* Vref source, {P['n7']} units of I1")
for i in range(P["n7"]):
    L.extend(unit(f"7_{i}", "vref", ow, ol))
for k in range(1, 5):
    out(f"* bias output ib{k}, one unit of I1")
    L.extend(unit(f"ib{k}", f"ib{k}", ow, ol))
out("")
out(f"* Vref: R2, {P['n2']} units, over diode M6")
out("* M6 at W/L = 640 runs in weak inversion, whose bow offsets that of Vptat")
L.extend(string("r2", "vref", "s6", P["n2"]))
out(pmos("6", "vss_sense", "vss_sense", "s6", "s6", P["m6_w"], P["m6_l"], P["m6_ng"]))
out("")
nfix, ntop = P["nfix"], P["ntop"]
out(f"* R3 ladder: {nfix} fixed units, 15 tap steps of one unit, {ntop} above")
# nodes from bottom: tap0 at nfix units above vss_sense
L.extend(string("r3f", "tap0", "vss_sense", nfix))
chain = [f"tap{k}" for k in range(16)] + [f"r3t_{i}" for i in range(1, ntop)] + ["ladder"]
for i in range(len(chain) - 1):
    out(res(f"3_{i}", chain[i + 1], chain[i]))
out("")
out("* trim bit inverters")
for k in range(4):
    out(pmos(f"ip{k}", f"trim{k}b", f"trim{k}", "vdd", "vdd", 0.3, 0.13))
    out(nmos(f"in{k}", f"trim{k}b", f"trim{k}", "vss", "vss", 0.15, 0.13))
out("* tap tree, nMOS carries the 0.2 to 0.5 V levels, W for a few kohm per level")
sw_n, sw_p = 1.0, 1.0
nodes = [f"tap{k}" for k in range(16)]
for lev in range(4):
    nxt = []
    for j in range(len(nodes) // 2):
        o = "vptat" if lev == 3 else f"m{lev}_{j}"
        lo, hi = nodes[2 * j], nodes[2 * j + 1]
        out(nmos(f"s{lev}_{j}l", lo, f"trim{lev}b", o, "vss", sw_n, 0.13))
        out(pmos(f"s{lev}_{j}lp", lo, f"trim{lev}", o, "vdd", sw_p, 0.13))
        out(nmos(f"s{lev}_{j}h", hi, f"trim{lev}", o, "vss", sw_n, 0.13))
        out(pmos(f"s{lev}_{j}hp", hi, f"trim{lev}b", o, "vdd", sw_p, 0.13))
        nxt.append(o)
    nodes = nxt
out("")
out("* estimated wire loads")
out("Cw_pg pg vss 20f")
out("Cw_vptat vptat vss 10f")
out("Cw_vref vref vss 10f")
out("Cw_ladder ladder vss 5f")
out(".ends element")
CELL.write_text("\n".join(L) + "\n")
print(f"wrote {CELL} ({len(L)} lines)")
