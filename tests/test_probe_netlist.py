from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuits(text):
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [word.lower() for word in words[2:]], "lines": []}
        elif head == ".ends":
            name = None
        elif name is not None:
            cells[name]["lines"].append([word.lower() for word in words])
    return cells


def without_probes(cell):
    # a zero-volt probe joins its two nets; the loop probe's current source goes altogether
    joined, kept = {}, []
    for words in cell["lines"]:
        if words[0].startswith("vprobe_") or words[0] == "vloop":
            if words[3:] not in (["0"], ["dc", "0", "ac", "0"]):
                raise AssertionError(f"probe {words[0]} is not a zero-volt source")
            # the shorter name is the design's own (tl against tl_pair, out against out_opamp)
            short, long = sorted(words[1:3], key=len)
            joined[long] = short
        elif words[0] == "iloop":
            continue
        else:
            kept.append(words)

    def net(word):
        while word in joined:
            word = joined[word]
        return word

    lines = set()
    for words in kept:
        lines.add(" ".join([words[0]] + [net(word) for word in words[1:]]))
    return {"ports": [net(port) for port in cell["ports"]], "lines": lines}


def renamed(cell, names):
    lines = {" ".join(names.get(word, word) for word in line.split()) for line in cell["lines"]}
    return {"ports": cell["ports"], "lines": lines}


def compare(design_text, probe_text):
    design = subcircuits(design_text)
    probe = subcircuits(probe_text)
    names = {"span_opamp_probe": "span_opamp", "span_probe": "span_amp"}
    for probe_name, design_name in names.items():
        if probe_name not in probe or design_name not in design:
            raise AssertionError(f"{probe_name} or {design_name} is missing")
        plain = renamed(without_probes(probe[probe_name]), names)
        reference = without_probes(design[design_name])
        if plain != reference:
            extra = sorted(plain["lines"] - reference["lines"])
            missing = sorted(reference["lines"] - plain["lines"])
            raise AssertionError(f"{probe_name} differs from {design_name}: ports {plain['ports']} against "
                                 f"{reference['ports']}, extra {extra}, missing {missing}")


def design_text():
    return (ROOT / "spice/span_opamp.spice").read_text() + (ROOT / "spice/span_amp.spice").read_text()


def test_probe_top_equals_span_amp_but_for_its_probes():
    compare(design_text(), (ROOT / "benches/span_probe.spice").read_text())


@pytest.mark.parametrize("old, new", [
    ("xsumming VDD VSS TL TR BL BR VBP1", "xsumming VDD VSS TR TL BL BR VBP1"),
    ("cwire_ip IP VSS 40f", "cwire_ip IP VSS 80f"),
    ("vprobe_tl TL TL_PAIR 0", "vprobe_tl TL TL_PAIR 1m"),
    ("xnetwork INP INN REF OUT TAP SIG VSS gain_network\n", ""),
    ("xclock VDD VSS CHOP CLK PH1 PH1B PH2 chop_clock", "xclock VDD VSS CHOP CLK PH2 PH1B PH1 chop_clock"),
])
def test_a_changed_probe_top_is_caught(old, new):
    probe = (ROOT / "benches/span_probe.spice").read_text()
    assert old in probe
    with pytest.raises(AssertionError):
        compare(design_text(), probe.replace(old, new, 1))


def test_a_missing_cell_is_caught():
    probe = (ROOT / "benches/span_probe.spice").read_text().replace(".subckt span_probe", ".subckt span_top")
    with pytest.raises(AssertionError, match="missing"):
        compare(design_text(), probe)
