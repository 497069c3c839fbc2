import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
UNIT = "w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1"
PITCH = 100
COLUMN = 11
GAP = 700


def string(lines, x0, title, first, top, tap, second, bottom, note_first, note_second):
    # two units of the first group, then twenty of the second, down one column and up the next
    lines.append(f"T {{{title}}} {x0 - 60} -200 0 0 0.3 0.3 {{}}")
    units = [f"{first}_{k}" for k in (1, 2)] + [f"{second}_{k}" for k in range(1, 21)]
    turn = (COLUMN - 1) * PITCH + 80
    for index, name in enumerate(units):
        column, row = divmod(index, COLUMN)
        x = x0 + column * GAP
        y = row * PITCH if column == 0 else (COLUMN - 1 - row) * PITCH
        rotation = 0 if column == 0 else 2
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} {rotation} 0 {{name={name} {UNIT}}}")

        # wires in chain order, because xschem numbers the unnamed nets in the order of their wires
        if index == len(units) - 1:
            continue
        if row < COLUMN - 1 and column == 0:
            lines.append(f"N {x} {y + 30} {x} {y + PITCH - 30} {{}}")
        elif row < COLUMN - 1:
            lines.append(f"N {x} {y - 30} {x} {y - PITCH + 30} {{}}")
        else:
            lines.append(f"N {x0} {turn - 50} {x0} {turn} {{}}")
            lines.append(f"N {x0} {turn} {x0 + GAP} {turn} {{}}")
            lines.append(f"N {x0 + GAP} {turn} {x0 + GAP} {turn - 50} {{}}")

    lines.append(f"N {x0} -30 {x0} -80 {{}}")
    lines.append(f"C {{devices/lab_pin.sym}} {x0} -80 0 0 {{name=l_{top} lab={top}}}")
    lines.append(f"N {x0 + GAP} -30 {x0 + GAP} -80 {{}}")
    lines.append(f"C {{devices/lab_pin.sym}} {x0 + GAP} -80 0 1 {{name=l_{bottom} lab={bottom}}}")
    lines.append(f"C {{devices/lab_pin.sym}} {x0} {PITCH + 30} 0 0 {{name=l_{tap} lab={tap}}}")

    lines.append(f"T {{{note_first}}} {x0 - 60} 10 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{{note_second}}} {x0 - 60} {2 * PITCH - 20} 0 1 0.2 0.2 {{}}")


def main(folder):
    lines = [HEAD,
             "T {written by xschem/draw_gain_network.py, change the script and run it again} -700 -400 0 0 0.3 0.3 {}",
             "T {every unit takes VSS as its body (body=VSS)} -700 -340 0 0 0.2 0.2 {}"]
    for index, net in enumerate(["INP", "INN", "REF", "OUT", "TAP", "IP", "VSS"]):
        lines.append(f"C {{devices/iopin.sym}} -700 {-200 + 40 * index} 0 1 {{name=p{index + 1} lab={net}}}")
    string(lines, 0, "inverting divider", "R1", "INN", "TAP", "R2", "OUT",
           "R1: same unit as R2,\nso the ratio is set by count",
           "R2: 4 um by 154 um, about\n10 kOhm, wide for matching")
    string(lines, GAP + 400, "reference divider", "R3", "INP", "IP", "R4", "REF",
           "R3: same unit as R4,\nso the ratio is set by count",
           "R4: 4 um by 154 um, about\n10 kOhm, wide for matching")
    (folder / "gain_network.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
