import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net, rot=0, flip=0):
        self.label_count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def wire(self, x1, y1, x2, y2):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def text(self, x, y, s, size=0.25):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def iopin(self, x, y, index, net):
        self.lines.append(f"C {{devices/iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def mos(self, kind, name, x, y, w, l, d, g, s, b, note, ng=1):
        model = f"sg13_hv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x - 20, y, g)
        self.wire(x + 20, y - 30, x + 20, y - 50)
        self.label(x + 20, y - 50, top, 0, 1)
        self.wire(x + 20, y + 30, x + 20, y + 50)
        self.label(x + 20, y + 50, bottom, 0, 1)
        self.wire(x + 20, y, x + 100, y)
        self.label(x + 100, y, b, 0, 1)
        self.text(x + 170, y - 8, note, 0.2)

    def rppd(self, name, x, y):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                          f"{{name={name} w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}")

    def cap(self, name, x, y, net, value, note):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 "
                          f"{{name={name} m=1 value={value} lvs_ignore=open}}")
        self.wire(x, y - 30, x, y - 50)
        self.label(x, y - 50, net, 0, 1)
        self.wire(x, y + 30, x, y + 50)
        self.label(x, y + 50, "VSS", 0, 1)
        self.text(x + 70, y - 8, note, 0.2)

    def write(self, path):
        self.text(-900, -1300, "written by xschem/draw_mux_network.py, change the script and run it again", 0.3)
        Path(path).write_text(HEAD + "\n".join(self.lines) + "\n")


def symbol(path, left, right, order, pin_dir, width=240):
    rows = max(len(left), len(right))
    height = 40 * rows + 40
    top = -height // 2
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    half = width // 2
    out.append(f"B 4 {-half} {top} {half} {top + height} {{fill=false}}")
    where = {}
    for side, names in ((-1, left), (1, right)):
        for i, pin in enumerate(names):
            where[pin] = (side, top + 40 + 40 * i)
    for pin in order:
        side, y = where[pin]
        xp = side * (half + 20)
        out.append(f"B 5 {xp - 2.5} {y - 2.5} {xp + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
        out.append(f"L 4 {xp} {y} {side * half} {y} {{}}")
        if side < 0:
            out.append(f"T {{{pin}}} {-half + 10} {y - 8} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"T {{{pin}}} {half - 10} {y - 8} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} {-half} {top - 50} 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} {-half} {top - 25} 0 0 0.25 0.25 {{}}")
    Path(path).write_text("\n".join(out) + "\n")


def ports(sheet, names, x=-800, y=-1000):
    for i, net in enumerate(names):
        sheet.iopin(x, y + 40 * i, i + 1, net)


def gain_network(folder):
    sheet = Sheet()
    order = ["INP", "INN", "REF", "OUT", "TAP", "IP", "VSS"]
    ports(sheet, order, -600, -700)
    sheet.text(-610, -420, "every unit takes VSS as its body (body=VSS)", 0.2)
    strings = [("R1", "INN", "TAP", 2, 0), ("R2", "TAP", "OUT", 20, 0),
               ("R3", "INP", "IP", 2, 1), ("R4", "IP", "REF", 20, 1)]
    notes = {"R1": "same unit as R2, so the ratio is set by count",
             "R2": "4 x 154 um, about 10 kOhm, wide for matching",
             "R3": "same unit as R4, so the ratio is set by count",
             "R4": "4 x 154 um, about 10 kOhm, wide for matching"}
    titles = {0: "inverting divider", 1: "reference divider"}
    for column in (0, 1):
        x = column * 900
        y = -700
        sheet.text(x - 150, y - 110, titles[column], 0.3)
        for group, start, end, count, string_column in strings:
            if string_column != column:
                continue
            sheet.label(x, y - 30, start)
            for k in range(count):
                sheet.rppd(f"{group}_{k + 1}", x, y)
                sheet.text(x + 310, y - 8, notes[group], 0.2)
                if k < count - 1:
                    sheet.wire(x, y + 30, x, y + 70)
                    y += 100
            sheet.label(x, y + 30, end)
            y += 140
    sheet.write(folder / "gain_network.sch")
    symbol(folder / "gain_network.sym", ["INP", "INN", "REF", "VSS"], ["OUT", "TAP", "IP"], order,
           {"INP": "in", "INN": "in", "REF": "in", "OUT": "inout", "TAP": "inout", "IP": "out",
            "VSS": "inout"})


def test_mux(folder):
    sheet = Sheet()
    order = ["VDD", "VSS", "TM1", "TM0", "TAP", "OUT", "IM", "VBN_IN", "VBP_IN", "VBN_TAIL",
             "VBP_TAIL", "ITN", "ITP", "ATEST", "P_ENABLE", "P_DISABLE"]
    ports(sheet, order, -900, -1000)
    count = [0]

    def name():
        count[0] += 1
        return f"M{count[0]}"

    def nmos(x, y, w, l, d, g, s, note, b="VSS", ng=1):
        sheet.mos("nmos", name(), x, y, w, l, d, g, s, b, note, ng)

    def pmos(x, y, w, l, d, g, s, note, b="VDD", ng=1):
        sheet.mos("pmos", name(), x, y, w, l, d, g, s, b, note, ng)

    pitch = 160
    column = 520

    # pull-downs
    for pin_index, pin in enumerate(("TM1", "TM0")):
        x = pin_index * column
        sheet.text(x - 60, -1100, f"{pin} pull-down", 0.3)
        for k in range(8):
            drain = pin if k == 0 else f"{pin.lower()}_pull{k}"
            source = "VSS" if k == 7 else f"{pin.lower()}_pull{k + 1}"
            nmos(x, -1000 + k * pitch, "0.3u", "10u", drain, "VDD", source,
                 "8 x 10 um in series limits the pin current to about 2 uA")

    # input buffers
    x0 = 2 * column
    y0 = -1000
    sheet.text(x0 - 60, y0 - 100, "input buffers", 0.3)
    inverter_note_n = "1 um, length set by the full-rail gate"
    inverter_note_p = "2 um puts the trip point near mid-rail"

    def inverter(x, y, a, z):
        pmos(x, y, "2u", "0.5u", z, a, "VDD", inverter_note_p)
        nmos(x, y + pitch, "1u", "0.6u", z, a, "VSS", inverter_note_n)

    for pin_index, pin in enumerate(("TM1", "TM0")):
        low = pin.lower()
        inverter(x0, y0 + pin_index * 4 * pitch, pin, f"{low}_b")
        inverter(x0 + column, y0 + pin_index * 4 * pitch, f"{low}_b", f"{low}_buf")

    # decode
    x1 = x0 + 2 * column
    sheet.text(x1 - 60, y0 - 100, "decode", 0.3)
    series_note = "series pair, 2 um matches the inverter drive"
    parallel_note = "parallel leg, same as the inverter"
    # normal = nor(tm1, tm0)
    pmos(x1, y0, "4u", "0.5u", "normal_mid", "tm1_buf", "VDD", "series pair, 4 um matches the inverter drive")
    pmos(x1, y0 + pitch, "4u", "0.5u", "normal", "tm0_buf", "normal_mid", "series pair, 4 um matches the inverter drive")
    nmos(x1, y0 + 2 * pitch, "1u", "0.6u", "normal", "tm1_buf", "VSS", parallel_note)
    nmos(x1, y0 + 3 * pitch, "1u", "0.6u", "normal", "tm0_buf", "VSS", parallel_note)
    inverter(x1 + column, y0, "normal", "normal_b")
    # p_enable = nand(tm1_b, tm0), low in n-only
    y2 = y0 + 5 * pitch
    pmos(x1, y2, "2u", "0.5u", "P_ENABLE", "tm1_b", "VDD", parallel_note)
    pmos(x1, y2 + pitch, "2u", "0.5u", "P_ENABLE", "tm0_buf", "VDD", parallel_note)
    nmos(x1, y2 + 2 * pitch, "2u", "0.6u", "P_ENABLE", "tm1_b", "p_enable_mid", series_note)
    nmos(x1, y2 + 3 * pitch, "2u", "0.6u", "p_enable_mid", "tm0_buf", "VSS", series_note)
    inverter(x1 + column, y2, "P_ENABLE", "P_DISABLE")
    # n_enable = nand(tm1, tm0_b), low in p-only
    y3 = y0 + 10 * pitch
    pmos(x1, y3, "2u", "0.5u", "n_enable", "tm1_buf", "VDD", parallel_note)
    pmos(x1, y3 + pitch, "2u", "0.5u", "n_enable", "tm0_b", "VDD", parallel_note)
    nmos(x1, y3 + 2 * pitch, "2u", "0.6u", "n_enable", "tm1_buf", "n_enable_mid", series_note)
    nmos(x1, y3 + 3 * pitch, "2u", "0.6u", "n_enable_mid", "tm0_b", "VSS", series_note)
    inverter(x1 + column, y3, "n_enable", "n_disable")

    # switches
    x2 = x1 + 2 * column + 100
    sheet.text(x2 - 60, y0 - 100, "feedback select", 0.3)
    feedback_n = "24 um, three times the first cut, whose 1.4 kOhm cost buffer margin"
    feedback_p = "48 um, twice n for the lower hole mobility"
    nmos(x2, y0, "24u", "0.6u", "IM", "normal", "TAP", feedback_n, ng=2)
    pmos(x2, y0 + pitch, "48u", "0.5u", "IM", "normal_b", "TAP", feedback_p, ng=4)
    nmos(x2, y0 + 2 * pitch, "24u", "0.6u", "IM", "normal_b", "OUT", feedback_n, ng=2)
    pmos(x2, y0 + 3 * pitch, "48u", "0.5u", "IM", "normal", "OUT", feedback_p, ng=4)

    sheet.text(x2 - 60, y0 + 4 * pitch + 40, "tail disable", 0.3)
    tail_n = "2 um, the tail gate line is capacitive only"
    tail_p = "2 um, the tail gate line is capacitive only"
    y4 = y0 + 5 * pitch
    nmos(x2, y4, "2u", "0.6u", "VBN_TAIL", "n_enable", "VBN_IN", tail_n)
    pmos(x2, y4 + pitch, "2u", "0.5u", "VBN_TAIL", "n_disable", "VBN_IN", tail_p)
    nmos(x2, y4 + 2 * pitch, "1u", "0.6u", "VBN_TAIL", "n_disable", "VSS", "holds the idle gate line at VSS, no dc load")
    nmos(x2, y4 + 3 * pitch, "2u", "0.6u", "VBP_TAIL", "P_ENABLE", "VBP_IN", tail_n)
    pmos(x2, y4 + 4 * pitch, "2u", "0.5u", "VBP_TAIL", "P_DISABLE", "VBP_IN", tail_p)
    pmos(x2, y4 + 5 * pitch, "1u", "0.5u", "VBP_TAIL", "P_ENABLE", "VDD", "holds the idle gate line at VDD, no dc load")

    x3 = x2 + column + 100
    sheet.text(x3 - 60, y0 - 100, "test pin", 0.3)
    atest_n = "16 um keeps the 40 uA drop near 20 mV"
    atest_p = "32 um, twice n for the lower hole mobility"
    nmos(x3, y0, "16u", "0.6u", "ATEST", "tm0_buf", "ITN", atest_n)
    pmos(x3, y0 + pitch, "32u", "0.5u", "ATEST", "tm0_b", "ITN", atest_p)
    nmos(x3, y0 + 2 * pitch, "16u", "0.6u", "ATEST", "n_disable", "ITP", atest_n)
    pmos(x3, y0 + 3 * pitch, "32u", "0.5u", "ATEST", "n_enable", "ITP", atest_p)
    nmos(x3, y0 + 4 * pitch, "8u", "0.6u", "ITN", "tm0_b", "VSS", "holds the unselected n copy at VSS")
    pmos(x3, y0 + 5 * pitch, "16u", "0.5u", "ITP", "n_disable", "VDD", "holds the unselected p copy at VDD")

    # wire loads
    sheet.text(x3 - 60, y0 + 6 * pitch + 40, "wire loads", 0.3)
    loads = [("tm1_b", "5f", "decoder local"), ("tm1_buf", "10f", "runs to both decode rows"),
             ("tm0_b", "15f", "runs to decode and test-pin gates"),
             ("tm0_buf", "15f", "runs to decode and test-pin gates"),
             ("normal", "10f", "runs to the feedback gates"), ("normal_b", "10f", "runs to the feedback gates"),
             ("P_ENABLE", "10f", "runs to the p tail switches"), ("P_DISABLE", "10f", "runs to the p tail switches"),
             ("n_enable", "15f", "runs to the n tail and test-pin gates"),
             ("n_disable", "15f", "runs to the n tail and test-pin gates")]
    for i, (net, value, note) in enumerate(loads):
        sheet.cap(f"C{i + 1}", x3 + (i % 2) * column, y0 + 7 * pitch + (i // 2) * 200, net, value, note)
    sheet.write(folder / "test_mux.sch")
    left = ["VDD", "VSS", "TM1", "TM0", "TAP", "OUT", "VBN_IN", "VBP_IN", "ITN", "ITP"]
    right = ["IM", "VBN_TAIL", "VBP_TAIL", "ATEST", "P_ENABLE", "P_DISABLE"]
    directions = {p: "in" for p in left}
    directions.update({"VDD": "inout", "VSS": "inout", "ITN": "inout", "ITP": "inout",
                       "IM": "out", "VBN_TAIL": "out", "VBP_TAIL": "out", "ATEST": "inout",
                       "P_ENABLE": "out", "P_DISABLE": "out"})
    symbol(folder / "test_mux.sym", left, right, order, directions, 260)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    gain_network(folder)
    test_mux(folder)
