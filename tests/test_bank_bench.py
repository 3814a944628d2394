import pytest

from fanlight import files, kit, ngspice
from fanlight.feedback_bank.plan import plan_bank
from fanlight.inputs import read_settings

GROUPS = ("150", "300", "600")
PLANTED_FF = 40.0


def bench_deck(root, cap="typ"):
    lines = (root / "benches" / "bank.sp").read_text().splitlines(keepends=True)
    header = [*kit.model_lines(cap=cap), f".include {root / 'netlist' / 'feedback_bank.spice'}"]
    return lines[0] + "".join(f"{line}\n" for line in header) + "".join(lines[1:])


def unit_cap(w_um, l_um, corner):
    carea, cperi = kit.mim_constants(corner)
    return carea * w_um * l_um + cperi * 2 * (w_um + l_um)


def test_bank_bench_against_hand_calculation(root, tmp_path):
    bank = plan_bank(read_settings(root / files.SETTINGS))
    assert tuple(group.name for group in bank.groups) == GROUPS
    unit = unit_cap(bank.side_um, bank.side_um, "cap_typ")
    figures = ngspice.run(bench_deck(root), tmp_path, ["c150_ff", "c300_ff", "c600_ff", "ratio_600_150"])
    for group in bank.groups:
        hand_ff = group.units * unit * 1e15
        assert figures[f"c{group.name}_ff"] == pytest.approx(hand_ff, rel=1e-5), group.name
    assert figures["ratio_600_150"] == pytest.approx(4.0, rel=1e-6)


def test_bank_bench_follows_the_cap_corner(root, tmp_path):
    side = plan_bank(read_settings(root / files.SETTINGS)).side_um
    expected = unit_cap(side, side, "cap_wcs") / unit_cap(side, side, "cap_typ")
    typical = ngspice.run(bench_deck(root), tmp_path / "typ", ["c150_ff"])["c150_ff"]
    worst = ngspice.run(bench_deck(root, "wcs"), tmp_path / "wcs", ["c150_ff"])["c150_ff"]
    assert worst / typical == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("planted", GROUPS)
def test_bank_bench_reads_a_planted_bottom_plate(root, tmp_path, planted):
    # each d net is the bottom-plate pin of the copy that drives that group
    source = f"v{planted} d{planted} 0 dc 0 ac 1\n"
    deck = bench_deck(root)
    assert deck.count(source) == 1
    deck = deck.replace(source, f"{source}cplant d{planted} 0 {PLANTED_FF:g}f\n")
    figures = ngspice.run(deck, tmp_path, [f"bottom{group}_ff" for group in GROUPS])
    for group in GROUPS:
        expected = PLANTED_FF if group == planted else 0.0
        assert figures[f"bottom{group}_ff"] == pytest.approx(expected, abs=0.05), group
