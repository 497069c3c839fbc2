import os
import sys

HDR = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def sch(ports, devices, caps, path, title):
    out = [HDR]
    out.append("T {%s} 0 -260 0 0 0.4 0.4 {}\n" % title)
    out.append("T {written by xschem/draw_amplifier_cells.py, change the script and run it again} 0 -320 0 0 0.3 0.3 {}\n")
    for i, p in enumerate(ports):
        out.append("C {iopin.sym} %d %d 0 0 {name=p%d lab=%s}\n" % (-300, -200 + 20 * i, i + 1, p))
    x0, y0, dx, dy, per = 0, 0, 320, 260, 6
    for i, dev in enumerate(devices):
        name, kind, pins, attrs, note = dev
        x = x0 + (i % per) * dx
        y = y0 + (i // per) * dy
        if kind in ("nmos", "pmos"):
            d, g, s, b = pins
            w, l, ng = attrs
            sym = "sg13g2_pr/sg13_hv_%s.sym" % kind
            out.append("C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_%s spiceprefix=X}\n" % (sym, x, y, name, l, w, ng, kind))
            if kind == "nmos":
                pos = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
            else:
                pos = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
            for key, net in (("d", d), ("g", g), ("s", s), ("b", b)):
                px, py = pos[key]
                flip = 0 if key == "g" else 1
                out.append("C {lab_pin.sym} %d %d 0 %d {name=l_%s_%s lab=%s}\n" % (x + px, y + py, flip, name, key, net))
        elif kind == "rppd":
            a, c, body = pins
            w, l = attrs
            out.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1}\n" % (x, y, name, w, l, body))
            out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_a lab=%s}\n" % (x, y - 30, name, a))
            out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_c lab=%s}\n" % (x, y + 30, name, c))
        elif kind == "cmim":
            a, c = pins
            w, l = attrs
            out.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}\n" % (x, y, name, w, l))
            out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_a lab=%s}\n" % (x, y - 30, name, a))
            out.append("C {lab_pin.sym} %d %d 0 1 {name=l_%s_c lab=%s}\n" % (x, y + 30, name, c))
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}\n" % (note, x - 60, y + 50))
    ybase = y0 + ((len(devices) + per - 1) // per) * dy + 60
    out.append("T {estimated wire loads} %d %d 0 0 0.3 0.3 {}\n" % (x0, ybase - 60))
    for i, (net, value) in enumerate(caps):
        x = x0 + i * 120
        out.append("C {capa.sym} %d %d 0 0 {name=CW%d m=1 value=%s lvs_ignore=open}\n" % (x, ybase, i + 1, value))
        out.append("C {lab_pin.sym} %d %d 0 1 {name=l_cw%d_p lab=%s}\n" % (x, ybase - 30, i + 1, net))
        out.append("C {lab_pin.sym} %d %d 0 1 {name=l_cw%d_m lab=VSS}\n" % (x, ybase + 30, i + 1))
    open(path, "w").write("".join(out))

N, P = "nmos", "pmos"
U_N = ("18u", "6u", 2)   # n tail unit
U_P = ("40u", "4u", 4)   # p tail unit
C_N = ("36u", "1u", 2)   # bias sink cascode

bias = [
 ("M1", N, ("VBN", "VBN", "VSS", "VSS"), U_N, "tail unit as diode, VBN for 10 uA"),
 ("M2", N, ("IBIAS", "IBIAS", "VBN", "VSS"), C_N, "wide cascode diode on M1, the sinks' cascode bias"),
 ("M3", N, ("Y1", "VBN", "VSS", "VSS"), U_N, "unit copy, 10 uA for VBP"),
 ("M4", N, ("VBP", "IBIAS", "Y1", "VSS"), C_N, "same as M2, so M3 sees M1's Vds"),
 ("M5", P, ("VBP", "VBP", "VDD", "VDD"), U_P, "p tail unit as diode, VBP"),
 ("M6", N, ("Y2", "VBN", "VSS", "VSS"), U_N, "unit copy, 10 uA for VBP1"),
 ("M7", N, ("VBP1", "IBIAS", "Y2", "VSS"), C_N, "cascode like M4"),
 ("M8", P, ("VBP1", "VBP1", "VDD", "VDD"), ("25u", "2u", 2), "quarter of a top source, 40 uA there"),
 ("M9", N, ("Y3", "VBN", "VSS", "VSS"), U_N, "unit copy, 10 uA for VBPC"),
 ("M10", N, ("VBPC", "IBIAS", "Y3", "VSS"), C_N, "cascode like M4"),
 ("M11", P, ("VBPC", "VBPC", "VDD", "VDD"), ("4u", "4u", 1), "weak diode, top sources keep 0.4 V"),
 ("M12", P, ("VBNC", "VBP", "VDD", "VDD"), U_P, "p unit copy, 10 uA for VBNC"),
 ("M13", N, ("VBNC", "VBNC", "YB", "VSS"), ("15u", "0.6u", 1), "bottom cascode at its own current density"),
 ("R1", "rppd", ("YB", "VSS", "VSS"), ("1u", "192u"), "50 kOhm at 10 uA, the bottom nodes sit 0.44 to 0.58 V up at every corner"),
 ("M21", P, ("VBNCI", "VBP", "VDD", "VDD"), U_P, "p unit copy, 10 uA for VBNCI"),
 ("M22", N, ("VBNCI", "VBNCI", "VSS", "VSS"), ("2u", "4u", 1), "weak diode, copy cascodes clear of node A at 0.7 V"),
 ("M14", N, ("Y5", "VBN", "VSS", "VSS"), U_N, "unit copy, 10 uA for VABP"),
 ("M15", N, ("VABP", "IBIAS", "Y5", "VSS"), C_N, "cascode like M4"),
 ("M16", P, ("VABP", "VABP", "X1", "VDD"), ("10u", "1u", 1), "class-AB p device at 10 uA"),
 ("M17", P, ("X1", "X1", "VDD", "VDD"), ("8.3u", "0.5u", 1), "output pMOS over 24, sets its idle current"),
 ("M18", P, ("VABN", "VBP", "VDD", "VDD"), U_P, "p unit copy, 10 uA for VABN"),
 ("M19", N, ("VABN", "VABN", "X2", "VSS"), ("4u", "1u", 1), "class-AB n device at 10 uA"),
 ("M20", N, ("X2", "X2", "VSS", "VSS"), ("2.5u", "0.6u", 1), "output nMOS over 24, sets its idle current"),
]
bias_caps = [("VBN", "50f"), ("VBP", "50f"), ("VBP1", "20f"), ("VBPC", "30f"), ("VBNC", "30f"), ("VBNCI", "20f"), ("VABP", "20f"), ("VABN", "20f")]

PAIR_N = ("20u", "6u", 2)
PAIR_P = ("34u", "3u", 2)
inp = [
 ("M1", N, ("TR", "IP", "SN", "VSS"), PAIR_N, "n pair, 0.2 V overdrive at 5 uA"),
 ("M2", N, ("TL", "IM", "SN", "VSS"), PAIR_N, "n pair, 120 um2 for 0.9 mV offset"),
 ("M3", P, ("BR", "IP", "SP", "WP"), PAIR_P, "p pair, beta near the n pair's"),
 ("M4", P, ("BL", "IM", "SP", "WP"), PAIR_P, "p pair, well on its source, no body effect over the common mode"),
 ("M5", N, ("SN", "VBN", "VSS", "VSS"), U_N, "n tail, 0.24 V Vdsat at 10 uA spreads the hand-over"),
 ("M6", N, ("SN", "A", "VSS", "VSS"), U_N, "3:1 unit, 108 um2 for 1 % match"),
 ("M7", N, ("SN", "A", "VSS", "VSS"), U_N, "3:1 unit"),
 ("M8", N, ("SN", "A", "VSS", "VSS"), U_N, "3:1 unit"),
 ("M9", P, ("SP", "VBP", "VDD", "VDD"), U_P, "p tail, 0.21 V Vdsat at 10 uA spreads the hand-over"),
 ("M10", P, ("SP", "B", "VDD", "VDD"), U_P, "3:1 unit"),
 ("M11", P, ("SP", "B", "VDD", "VDD"), U_P, "3:1 unit"),
 ("M12", P, ("SP", "B", "VDD", "VDD"), U_P, "3:1 unit"),
 ("M13", N, ("NREP", "IP", "SNR", "VSS"), PAIR_N, "n replica, copy of M1"),
 ("M14", N, ("NREP", "IM", "SNR", "VSS"), PAIR_N, "n replica, copy of M2"),
 ("M15", N, ("SNR", "VBN", "VSS", "VSS"), U_N, "replica tail, exact copy of M5"),
 ("M16", P, ("PREP", "IP", "SPR", "WP"), PAIR_P, "p replica, copy of M3, shares the pair's well"),
 ("M17", P, ("PREP", "IM", "SPR", "WP"), PAIR_P, "p replica, copy of M4"),
 ("M18", P, ("SPR", "VBP", "VDD", "VDD"), U_P, "replica tail, exact copy of M9"),
 ("M19", P, ("XN", "NREP", "VDD", "VDD"), ("20u", "3u", 2), "IBn* diode, 60 um2"),
 ("M20", P, ("NREP", "VBPC", "XN", "VDD"), ("20u", "1u", 2), "diode cascode, matches copy Vds"),
 ("M21", P, ("XNA", "NREP", "VDD", "VDD"), ("20u", "3u", 2), "IBn* copy into A"),
 ("M22", P, ("A", "VBPC", "XNA", "VDD"), ("20u", "1u", 2), "cascode, A swings to VSS"),
 ("M23", P, ("XNB", "NREP", "VDD", "VDD"), ("20u", "3u", 2), "IBn* copy into B"),
 ("M24", P, ("B", "VBPC", "XNB", "VDD"), ("20u", "1u", 2), "cascode, B swings to VDD"),
 ("M25", N, ("XP", "PREP", "VSS", "VSS"), ("8u", "3u", 1), "IBp* diode, 24 um2"),
 ("M26", N, ("PREP", "VBNC", "XP", "VSS"), ("8u", "1u", 1), "diode cascode, matches copy Vds"),
 ("M27", N, ("XPA", "PREP", "VSS", "VSS"), ("8u", "3u", 1), "IBp* copy out of A"),
 ("M28", N, ("A", "VBNC", "XPA", "VSS"), ("8u", "1u", 1), "cascode"),
 ("M29", N, ("XPB", "PREP", "VSS", "VSS"), ("8u", "3u", 1), "IBp* copy out of B"),
 ("M30", N, ("B", "VBNC", "XPB", "VSS"), ("8u", "1u", 1), "cascode"),
 ("M31", N, ("A", "A", "VSS", "VSS"), U_N, "node A diode, one unit so 3 units give 3x"),
 ("M32", P, ("B", "B", "VDD", "VDD"), U_P, "node B diode, one unit so 3 units give 3x"),
 ("M33", N, ("ITN", "VBN", "VSS", "VSS"), U_N, "test copy of M5"),
 ("M34", N, ("ITN", "A", "VSS", "VSS"), U_N, "test copy of a 3:1 unit"),
 ("M35", N, ("ITN", "A", "VSS", "VSS"), U_N, "test copy of a 3:1 unit"),
 ("M36", N, ("ITN", "A", "VSS", "VSS"), U_N, "test copy of a 3:1 unit"),
 ("M37", P, ("ITP", "VBP", "VDD", "VDD"), U_P, "test copy of M9"),
 ("M38", P, ("ITP", "B", "VDD", "VDD"), U_P, "test copy of a 3:1 unit"),
 ("M39", P, ("ITP", "B", "VDD", "VDD"), U_P, "test copy of a 3:1 unit"),
 ("M40", P, ("ITP", "B", "VDD", "VDD"), U_P, "test copy of a 3:1 unit"),
 ("M41", P, ("WP", "P_DISABLE", "SP", "WP"), ("2u", "0.5u", 1), "ties the well to the source while the p tail runs"),
 ("M42", P, ("WP", "P_ENABLE", "VDD", "VDD"), ("2u", "0.5u", 1), "holds the idle pair's well at VDD, the source floats off"),
]
inp_caps = [("SN", "30f"), ("SP", "40f"), ("SNR", "20f"), ("SPR", "20f"), ("NREP", "20f"), ("PREP", "20f"), ("A", "40f"), ("B", "40f"), ("TL", "20f"), ("TR", "20f"), ("BL", "20f"), ("BR", "20f"), ("ITN", "30f"), ("ITP", "30f")]

summ = [
 ("M1", P, ("TL", "VBP1", "VDD", "VDD"), ("100u", "2u", 8), "top source, 40 uA, 20 uA left at 4IB"),
 ("M2", P, ("TR", "VBP1", "VDD", "VDD"), ("100u", "2u", 8), "top source, long for matching"),
 ("M3", P, ("LT", "VBPC", "TL", "VDD"), ("40u", "0.8u", 4), "top cascode"),
 ("M4", P, ("GP", "VBPC", "TR", "VDD"), ("40u", "0.8u", 4), "top cascode, drives the output pMOS gate"),
 ("M5", P, ("LB", "VABP", "LT", "VDD"), ("17u", "1u", 1), "floating source, copy of the class-AB p device"),
 ("M6", N, ("LT", "VABN", "LB", "VSS"), ("7u", "1u", 1), "floating source, copy of the class-AB n device"),
 ("M7", N, ("LB", "VBNC", "BL", "VSS"), ("60u", "0.6u", 4), "wide bottom cascode, low Vgs keeps the mirror saturated"),
 ("M8", N, ("GN", "VBNC", "BR", "VSS"), ("60u", "0.6u", 4), "bottom cascode, drives the output nMOS gate"),
 ("M9", N, ("BL", "LB", "SL", "VSS"), ("40u", "2u", 4), "bottom mirror, 20 to 60 uA with common mode"),
 ("M10", N, ("BR", "LB", "SR", "VSS"), ("40u", "2u", 4), "bottom mirror, 2 um keeps its gate node light"),
 ("R1", "rppd", ("SL", "VSS", "VSS"), ("4u", "18.5u"), "1.2 kOhm degeneration, cuts the mirror error that follows common mode"),
 ("R2", "rppd", ("SR", "VSS", "VSS"), ("4u", "18.5u"), "1.2 kOhm degeneration, matched to R1"),
]
summ_caps = [("LT", "20f"), ("LB", "30f"), ("GP", "30f"), ("GN", "30f")]

outp = [
 ("M1", P, ("GN", "VABP", "GP", "VDD"), ("17u", "1u", 1), "class-AB p device, half the branch current"),
 ("M2", N, ("GP", "VABN", "GN", "VSS"), ("7u", "1u", 1), "class-AB n device, half the branch current"),
 ("M3", P, ("OUT", "GP", "VDD", "VDD"), ("200u", "0.5u", 20), "230 uA idle, gate swings to VSS so 0.5 um"),
 ("M4", N, ("OUT", "GN", "VSS", "VSS"), ("60u", "0.6u", 8), "230 uA idle, gate swings to VDD so 0.6 um"),
 ("C1", "cmim", ("OUT", "TR"), ("28u", "28u"), "Miller, 1.2 pF into the top cascode"),
 ("C2", "cmim", ("OUT", "BR"), ("28u", "28u"), "Miller, 1.2 pF into the bottom cascode"),
]
outp_caps = [("GP", "20f"), ("GN", "20f"), ("OUT", "50f")]



def symbol(path, left, right, order):
    rows = max(len(left), len(right))
    height = 40 * rows + 40
    top = -height // 2
    lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
             f'B 4 -120 {top} 120 {-top} {{fill=false}}']
    position = {}
    for index, pin in enumerate(left):
        position[pin] = (-140, top + 40 + 40 * index, 0)
    for index, pin in enumerate(right):
        position[pin] = (140, top + 40 + 40 * index, 1)

    # pins in port order, so the netlist order matches the schematic
    for pin in order:
        x, y, side = position[pin]
        inner = -120 if x < 0 else 120
        lines.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}')
        lines.append(f'L 4 {x} {y} {inner} {y} {{}}')
        text_x = -110 if x < 0 else 110
        lines.append(f'T {{{pin}}} {text_x} {y - 8} 0 {side} 0.2 0.2 {{}}')
    lines.append(f'T {{@symname}} -120 {top - 50} 0 0 0.3 0.3 {{}}')
    lines.append(f'T {{@name}} -120 {top - 25} 0 0 0.25 0.25 {{}}')
    open(path, "w").write("\n".join(lines) + "\n")


PORTS = {
    "bias": ["VDD", "VSS", "IBIAS", "VBN", "VBP", "VBP1", "VBPC", "VBNC", "VBNCI", "VABP", "VABN"],
    "input_stage": ["VDD", "VSS", "IP", "IM", "TL", "TR", "BL", "BR", "VBN", "VBP", "VBPC", "VBNC", "ITN", "ITP", "P_ENABLE", "P_DISABLE"],
    "summing_stage": ["VDD", "VSS", "TL", "TR", "BL", "BR", "VBP1", "VBPC", "VBNC", "VABP", "VABN", "GP", "GN"],
    "output_stage": ["VDD", "VSS", "GP", "GN", "TR", "BR", "OUT", "VABP", "VABN"],
}
SIDES = {
    "bias": (["IBIAS", "VDD", "VSS"], ["VBN", "VBP", "VBP1", "VBPC", "VBNC", "VBNCI", "VABP", "VABN"]),
    "input_stage": (["IP", "IM", "VBN", "VBP", "VBPC", "VBNC", "P_ENABLE", "P_DISABLE", "VDD", "VSS"], ["TL", "TR", "BL", "BR", "ITN", "ITP"]),
    "summing_stage": (["TL", "TR", "BL", "BR", "VBP1", "VBPC", "VBNC", "VABP", "VABN", "VDD", "VSS"], ["GP", "GN"]),
    "output_stage": (["GP", "GN", "TR", "BR", "VABP", "VABN", "VDD", "VSS"], ["OUT"]),
}
CELLS = {"bias": (bias, bias_caps), "input_stage": (inp, inp_caps),
         "summing_stage": (summ, summ_caps), "output_stage": (outp, outp_caps)}

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for cell, (devices, caps) in CELLS.items():
        sch(PORTS[cell], devices, caps, os.path.join(folder, cell + ".sch"), cell)
        symbol(os.path.join(folder, cell + ".sym"), *SIDES[cell], PORTS[cell])
