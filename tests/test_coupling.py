import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("coupling", os.path.join(ROOT, "layout", "coupling.py"))
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_values_and_units():
    assert coupling.femtofarads("28.8643f") == pytest.approx(28.8643)
    assert coupling.femtofarads("0.14548p") == pytest.approx(145.48)
    assert coupling.femtofarads("1e-15") == pytest.approx(1.0)
    assert coupling.femtofarads("350a") == pytest.approx(0.35)
    assert coupling.femtofarads("0") == 0.0
    for text in ("", "f", "2.0ff", "1,5f", "abc"):
        with pytest.raises(coupling.CouplingError):
            coupling.femtofarads(text)


def test_twins():
    assert coupling.twin("c1_p_right") == "c1_n_right"
    assert coupling.twin("sa_n") == "sa_p"
    assert coupling.twin("p1eb") == "p1eb"
    assert coupling.twin("vss") == "vss"


def test_couplings_sum_and_skip_comments():
    found = coupling.couplings(case("coupling_twins.spice"))
    assert found[frozenset(("sa_p", "p2eb"))] == pytest.approx(2.99975)
    assert found[frozenset(("p1e", "vss"))] == pytest.approx(28.0402)
    assert found[frozenset(("p1b", "cin_p_left"))] == pytest.approx(0.5)


def test_unequal_twins_in_both_orders():
    rows = coupling.unequal_twins(coupling.couplings(case("coupling_twins.spice")))
    expected = [
        ("p1", "sb_p", "sb_n", 0.0, 0.1),
        ("p1b", "cin_p_left", "cin_n_left", 0.5, 0.0),
        ("p1eb", "c1_p_right", "c1_n_right", 2.02034, 1.41785),
        ("p2", "oa_p", "oa_n", 0.0, 0.3),
        ("p2b", "sb_p", "sb_n", 0.0, 0.5),
        ("p2e", "sb_p", "sb_n", 1.0, 0.0),
        ("p2eb", "c1_p_right", "c1_n_right", 1.41785, 2.02034),
        ("p2eb", "sa_p", "sa_n", 2.99975, 1.6422),
    ]
    assert [row[:3] for row in rows] == [row[:3] for row in expected]
    for row, want in zip(rows, expected):
        assert row[3:] == pytest.approx(want[3:])


def test_equal_twins_are_left_out():
    rows = coupling.unequal_twins(coupling.couplings(case("coupling_twins.spice")))
    assert not [row for row in rows if row[1] == "ob_p"]


def test_garbled_or_empty_netlists_fail():
    with pytest.raises(coupling.CouplingError, match="line 3"):
        coupling.couplings(case("coupling_garbled.spice"))
    with pytest.raises(coupling.CouplingError, match="no capacitors"):
        coupling.couplings("* nothing\nX0 a b cap_cmim l=16u w=16u\n")
    without_rst = "\n".join(line for line in case("coupling_twins.spice").splitlines() if " rst " not in line)
    with pytest.raises(coupling.CouplingError, match="rst"):
        coupling.couplings(without_rst)


def test_charge_per_cycle_with_offset_and_drift():
    # 1 V per pC: an offset of 3.2 mV and 2.246 fC a cycle
    samples = [3.2e-3 + 2.246e-3 * k for k in range(5)]
    assert coupling.charge_per_cycle(samples) == pytest.approx(2.246, abs=1e-6)
    assert coupling.charge_per_cycle([-value for value in samples]) == pytest.approx(-2.246, abs=1e-6)

    # a slow drift inside the spread
    drifting = [value + 1e-6 * k * k for k, value in enumerate(samples)]
    assert coupling.charge_per_cycle(drifting) == pytest.approx(2.246 + 0.004, abs=1e-3)


def test_unsettled_or_short_records_fail():
    settling = [0.0, 2e-3, 3e-3, 3.5e-3, 3.7e-3]
    with pytest.raises(coupling.CouplingError, match="differ"):
        coupling.charge_per_cycle(settling)
    with pytest.raises(coupling.CouplingError):
        coupling.charge_per_cycle([0.0, 1e-3])


def test_samples_read_from_the_log():
    lines = []
    for k, t in enumerate(coupling.SAMPLES_NS):
        lines.append(f"qa_{t} = {1e-3 + 5e-4 * k:e}")
        lines.append(f"qb_{t} = {-2e-5 * k:e}")
    figures = coupling.read_samples("\n".join(lines))
    assert figures["qa"] == pytest.approx(0.5)
    assert figures["qb"] == pytest.approx(-0.02)
    with pytest.raises(coupling.CouplingError, match="qb_5490"):
        coupling.read_samples("\n".join(lines[:-1]))


def test_deck_holds_the_steps_at_vcm():
    with open(coupling.RATIOS_DECK) as handle:
        ratios = handle.read()
    deck = coupling.charge_deck(ratios, case("coupling_twins.spice"), "/models")
    assert deck.splitlines()[0] == ratios.splitlines()[0]
    assert "pwl(" not in deck
    assert ".include" not in deck
    assert "voa_p oa_source_p 0 {vcm}" in deck
    assert ".lib /models/cornerMOSlv.lib mos_tt" in deck
    assert "C4 p2eb sa_p 2.59975f" in deck
    assert "FLOATING" not in deck and "C17 " not in deck
    assert deck.count(".control") == 1 and "print qa_1490" in deck
    with pytest.raises(coupling.CouplingError):
        coupling.charge_deck(ratios.replace(".include", "* .include"), "", "/models")


def test_known_charge_through_the_simulator(tmp_path):
    figures = coupling.simulate(case("coupling_switched.spice"), str(tmp_path))
    assert figures["qa"] == pytest.approx(120.0, rel=0.03)
    assert figures["qb"] == pytest.approx(0.0, abs=0.01)


def test_table_names_each_run():
    found = coupling.couplings(case("coupling_twins.spice"))
    run = {"couplings": found, "twins": coupling.unequal_twins(found), "charge": {"qa": 2.246, "qb": 0.0}}
    text = coupling.table({"before": run, "after": run})
    assert "| p2eb | sa_p, sa_n | 3.000 | 1.642 | 3.000 | 1.642 |" in text
    assert "| into integrator A | 2.2460 | 2.2460 |" in text


def test_missing_gds_fails(tmp_path, capsys):
    assert coupling.main([f"before={tmp_path}/none.gds", "--out", str(tmp_path)]) == 1
    assert "no GDS" in capsys.readouterr().err
    assert coupling.main(["before", "--out", str(tmp_path)]) == 1
