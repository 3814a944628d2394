import pytest

from fanlight import kit, ngspice
from fanlight.bank import plan_bank
from fanlight.inputs import read_settings


def bench_deck(root, corner="cap_typ"):
    lines = (root / "benches" / "bank.sp").read_text().splitlines(keepends=True)
    models = kit.models() / "cornerCAP.lib"
    netlist = root / "netlist" / "feedback_bank.spice"
    return lines[0] + f".lib {models} {corner}\n.include {netlist}\n" + "".join(lines[1:])


def test_bank_bench_against_hand_calculation(root, tmp_path):
    bank = plan_bank(read_settings(root / "inputs" / "settings.toml"))
    carea, cperi = kit.mim_constants()
    side = bank.side_um
    unit = carea * side * side + cperi * 4 * side
    figures = ngspice.run(bench_deck(root), tmp_path, ["c150_ff", "c300_ff", "c600_ff", "ratio_600_150"])
    for group in bank.groups:
        hand_ff = group.units * unit * 1e15
        assert figures[f"c{group.name}_ff"] == pytest.approx(hand_ff, rel=2e-3)
    assert figures["ratio_600_150"] == pytest.approx(4.0, rel=1e-6)


def test_bank_bench_follows_the_cap_corner(root, tmp_path):
    typical = ngspice.run(bench_deck(root), tmp_path / "typ", ["c150_ff"])["c150_ff"]
    worst = ngspice.run(bench_deck(root, "cap_wcs"), tmp_path / "wcs", ["c150_ff"])["c150_ff"]
    assert worst / typical == pytest.approx(1.1, rel=2e-3)
