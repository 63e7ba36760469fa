import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def top_nets():
    text = (ROOT / "circuit" / "bisphase_bandpass.spice").read_text()
    body = text[text.index(".subckt bisphase_bandpass"):text.index(".ends bisphase_bandpass")]
    nets = set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            nets.update(words[2:])
        elif words[0].lower().startswith("x"):
            nets.update(words[1:-1])
    return nets


def hierarchical_loads(deck):
    return re.findall(r"\bxdut\.(\w+)", deck)


def test_every_wire_load_names_a_net_of_the_top():
    # a misspelt node would make a new floating net that the node shunts keep quiet
    deck = (ROOT / "benches" / "ringdown.sp").read_text()
    names = hierarchical_loads(deck)
    assert len(names) >= 20
    missing = sorted(set(names) - top_nets())
    assert missing == []


def test_a_renamed_net_is_found():
    deck = (ROOT / "benches" / "ringdown.sp").read_text().replace("xdut.sa_p ", "xdut.sa_q ", 1)
    assert "sa_q" in set(hierarchical_loads(deck)) - top_nets()
