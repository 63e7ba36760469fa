import collections
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = (ROOT / "layout" / "bias.tcl").read_text()


def schematic_devices(cell):
    """Drain, gate, source, finger width, length and finger count of each MOS of a schematic."""
    devices = {}
    for line in (ROOT / "circuit" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        values = dict(word.split("=") for word in words[6:])
        width = float(values["w"].rstrip("u"))
        fingers = int(values["ng"])
        devices[words[0]] = (words[1], words[2], words[3], width / fingers, float(values["l"].rstrip("u")), fingers)
    return devices


def matched_rows():
    """The column maps of layout/bias.tcl, with the size that sized gives each and the spec of every letter."""
    sizes = dict((name, (float(width), float(length))) for name, width, length in
                 re.findall(r"sized \$(\w+) [np]mos ([\d.]+) ([\d.]+)", SCRIPT))
    rows = {}
    for name, letters, body in re.findall(r"set (\w+) \[columns (\w+) [\d.]+ [\d.]+ \{\n(.*?)\n\s*\}\]", SCRIPT, re.S):
        spec = {}
        for letter, entry in re.findall(r"^\s*(\w) \{(.*)\}\s*$", body, re.M):
            names = re.match(r"\{([^}]*)\}|(\S+)", entry)
            rest = entry[names.end():].split()
            spec[letter] = ((names.group(1) or names.group(2)).split(), rest)
        rows[name] = (letters, spec, sizes[name])
    return rows


ROWS = matched_rows()


def test_every_matched_row_is_read():
    assert sorted(ROWS) == ["cascodes", "mirror", "tops"]


@pytest.mark.parametrize("row", ["mirror", "tops"])
def test_mirror_rows_are_symmetric_with_dummy_ends(row):
    letters, _, _ = ROWS[row]
    assert letters[0] == letters[-1] == "D"
    assert letters == letters[::-1]


@pytest.mark.parametrize("row", sorted(ROWS))
def test_matched_fingers_follow_the_schematic(row):
    """Each device of a map gets the schematic's finger count, finger width, length and nets."""
    devices = schematic_devices("bias_core")
    letters, spec, (width, length) = ROWS[row]
    count = collections.Counter()
    for letter in letters:
        names, _ = spec[letter]
        if letter != "D":
            count[names[count[letter] % len(names)]] += 1
            count[letter] += 1
    for letter, (names, rest) in spec.items():
        if letter == "D":
            continue
        gate, source, drain = rest[:3]
        drawn = float(rest[3]) if len(rest) > 3 else width
        for name in names:
            assert devices[name][:3] == (drain, gate, source), name
            assert devices[name][3:5] == pytest.approx((drawn, length)), name
            assert count[name] == devices[name][5], name


def test_single_fingers_follow_the_schematic():
    devices = dict(schematic_devices("bias_core"), **schematic_devices("bias_start"))
    drawn = re.findall(r"\{(x\w+) [np]mos ([\d.]+) ([\d.]+) [\d.]+ (\w+) (\w+) (\w+)\}", SCRIPT)
    drawn += re.findall(r"list (x\w+) [np]mos ([\d.]+) ([\d.]+) \[expr \{[^}]*\}\] (\w+) (\w+) (\w+)\]", SCRIPT)
    names = sorted(name for name, *_ in drawn)
    assert names == ["xdbcn", "xdbcp", "xdcm", "xinvn", "xinvp", "xm2c", "xoffcm", "xoffcn", "xoffcp", "xoffn",
                     "xoffp", "xsdn", "xsic", "xsip", "xsoff", "xsup", "xswc", "xswn"]
    for name, width, length, gate, source, drain in drawn:
        assert devices[name] == (drain, gate, source, float(width), float(length), 1), name


def test_resistor_segments_are_drawn_as_written():
    segments = re.findall(r"^xr\d+ \S+ \S+ vss rsil w=0.5u l=([\d.]+)u b=0$",
                          (ROOT / "circuit" / "bias_core.spice").read_text(), re.M)
    assert len(segments) == 10
    drawn = re.search(r"set segment ([\d.]+)", SCRIPT).group(1)
    assert set(segments) == {drawn}
    assert re.search(r"gencell sg13g2::rsil xr w 0.5 l \$segment nx 12 ", SCRIPT)
