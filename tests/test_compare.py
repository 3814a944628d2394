import json

import pytest

from fanlight import files
from fanlight.compare import compare, main, place, read_misses, read_predictions, read_values
from fanlight.errors import InputError
from fanlight.limits import Corner, read_limits, read_own_rows


@pytest.fixture(scope="module")
def rows(root):
    return read_limits(root / files.LIMITS)[1]


def values_of(pairs):
    return {key: [(value, "schematic")] for key, value in pairs.items()}


@pytest.mark.parametrize("predicted, inside", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_relative_tolerance_both_ways(rows, predicted, inside):
    lines, faults = compare({"extracted": {"zt.ratio_150": {"tt": predicted}}}, values_of({("zt_150", "tt"): 1.0}),
                            rows)
    assert (not faults) == inside
    assert len(lines) == 1


@pytest.mark.parametrize("predicted, inside", [(41.99, True), (42.01, False), (38.01, True), (37.99, False)])
def test_decibels_both_ways(rows, predicted, inside):
    _, faults = compare({"extracted": {"psrr.atten_150_db": {"tt": predicted}}},
                        values_of({("psrr_150", "tt"): 40.0}), rows)
    assert (not faults) == inside


def test_a_prediction_without_a_measurement_fails(rows):
    _, faults = compare({"extracted": {"supply.idd_max_ua": {"tt": 40.0, "ss_cwcs_2v97_85c": 48.0}}},
                        values_of({("idd", "tt"): 40.0}), rows)
    assert faults == ["supply.idd_max_ua at ss_cwcs_2v97_85c: predicted 48, no measurement"]


def test_a_figure_that_no_row_measures_fails(rows):
    _, faults = compare({"extracted": {"zt.ratio_450": {"tt": 1.0}}}, {}, rows)
    assert faults == ["zt.ratio_450: no row of the limits measures it"]


def test_a_figure_without_tolerance_is_an_error(rows):
    with pytest.raises(InputError):
        compare({"extracted": {"counting.resolution_ppm": {"tt": 1.0}}}, {}, rows)


@pytest.mark.parametrize("text, key", [
    ("row,where,value,netlist\nzt_150,tt,high,layout\n", "line 2"),
    ("row,where,value,netlist\nzt_150,tt,nan,layout\n", "line 2"),
    ("row,value,netlist\nzt_150,1,layout\n", "line 2"),
    ("row,where,value\nzt_150,tt,1\n", "line 2"),
    ("row,where,value,netlist\nzt_150,tt,1,layout\nzt_150,ss,1,extracted\n", "line 3"),
    ("row,where,value,netlist\nzt_150,tt,1,\n", "line 2"),
    ("row,where,value,netlist\nzt_150,tt,1\n", "line 2"),
])
def test_garbled_values(tmp_path, text, key):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(InputError) as caught:
        read_values(path)
    assert caught.value.key == key and caught.value.path == str(path)


def test_missing_files(tmp_path):
    with pytest.raises(InputError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(InputError):
        read_predictions(tmp_path / "none.json")
    (tmp_path / "sizes.json").write_text(json.dumps({"predictions": {}}))
    with pytest.raises(InputError):
        read_predictions(tmp_path / "sizes.json")


def test_command(root, tmp_path):
    sizes = tmp_path / "sizes.json"
    values = tmp_path / "values.csv"
    sizes.write_text(json.dumps({"predictions": {"zt.ratio_150": {"tt": 0.9}}}))
    values.write_text("row,where,value,unit,netlist\nzt_150,tt,0.91,ratio,schematic\n")
    misses, pending = write_misses(tmp_path, [])
    common = ["--values", str(values), "--limits", str(root / files.LIMITS), "--misses", str(misses),
              "--pending", str(pending)]
    assert main(["--sizes", str(sizes), *common]) == 0
    values.write_text("row,where,value,unit,netlist\nzt_150,tt,0.99,ratio,schematic\n")
    assert main(["--sizes", str(sizes), *common]) == 1
    assert main(["--sizes", str(tmp_path / "none.json"), *common]) == 2
    misses.write_text("[[miss]]\nfigure = 1\n")
    assert main(["--sizes", str(sizes), *common]) == 2


@pytest.mark.parametrize("predicted, inside", [(0.5249, True), (0.5251, False), (0.4751, True), (0.4749, False)])
def test_noise_tolerance_both_ways(rows, predicted, inside):
    _, faults = compare({"extracted": {"noise.vout_rms_300_mv": {"tt": predicted}}},
                        values_of({("noise_300", "tt"): 0.5}), rows)
    assert (not faults) == inside


def test_each_measurement_meets_the_predictions_of_its_netlist(rows):
    predictions = {"extracted": {"zt.ratio_150": {"tt": 0.90}}, "schematic": {"zt.ratio_150": {"tt": 1.00}}}
    on_schematic = {("zt_150", "tt"): [(1.02, "schematic")]}
    extracted = {("zt_150", "tt"): [(0.88, "layout")]}
    lines, faults = compare(predictions, on_schematic, rows)
    assert faults == [] and "-1.96 %" in lines[0] and "(schematic)" in lines[0]
    lines, faults = compare(predictions, extracted, rows)
    assert faults == [] and "+2.27 %" in lines[0] and "(layout)" in lines[0]

    # each against the other set is over 10 % out
    swapped = {"extracted": predictions["schematic"], "schematic": predictions["extracted"]}
    assert compare(swapped, on_schematic, rows)[1] == [
        "zt.ratio_150 at tt: predicted 0.9, measured 1.02, -11.76 % against 5 %"]
    assert compare(swapped, extracted, rows)[1] == [
        "zt.ratio_150 at tt: predicted 1, measured 0.88, +13.64 % against 5 %"]

    # without a schematic set, a schematic measurement is held to the extracted one
    assert compare({"extracted": {"zt.ratio_150": {"tt": 1.00}}}, on_schematic, rows)[1] == []
    assert compare({"extracted": predictions["extracted"]}, on_schematic, rows)[1]


@pytest.mark.parametrize("first, last", [(0.99, 0.91), (0.91, 0.99)])
def test_every_value_of_a_repeated_row_is_compared(rows, tmp_path, first, last):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nzt_150,tt,{first},ratio,schematic\n"
                    f"zt_150,tt,{last},ratio,schematic\n")
    values = read_values(path)
    assert values == {("zt_150", "tt"): [(first, "schematic"), (last, "schematic")]}
    lines, faults = compare({"extracted": {"zt.ratio_150": {"tt": 0.9}}}, values, rows)
    assert len(lines) == 2
    assert faults == ["zt.ratio_150 at tt: predicted 0.9, measured 0.99, -9.09 % against 5 %"]


@pytest.mark.parametrize("netlist, held", [("schematic", "schematic"), ("layout", "extracted"),
                                           ("configured", "extracted")])
def test_each_netlist_that_signoff_writes(rows, tmp_path, netlist, held):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nzt_150,tt,1.0,ratio,{netlist}\n")
    predictions = {"extracted": {"zt.ratio_150": {"tt": 0.90}}, "schematic": {"zt.ratio_150": {"tt": 1.00}}}
    lines, faults = compare(predictions, read_values(path), rows)
    assert bool(faults) == (held == "extracted")
    assert lines[0].endswith(f"({netlist})")


def test_an_unknown_netlist_names_file_and_line(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nzt_150,tt,1.0,ratio,schematic\nzt_150,ss,1.0,ratio,extracted\n")
    with pytest.raises(InputError, match="'extracted' is not one of schematic, layout, configured") as caught:
        read_values(path)
    assert caught.value.key == "line 3" and caught.value.path == str(path)


@pytest.mark.parametrize("predicted, inside", [(-1.99, True), (-2.01, False), (1.99, True), (2.01, False)])
def test_the_level_within_two_millivolts_both_ways(rows, predicted, inside):
    _, faults = compare({"extracted": {"ringdown.level_err_150_mv": {"tt": predicted}}},
                        values_of({("level_150", "tt"): 0.0}), rows)
    assert (not faults) == inside


@pytest.mark.parametrize("predicted, inside", [(-12.99, True), (-13.01, False), (-7.01, True), (-6.99, False)])
def test_the_level_within_thirty_percent_both_ways(rows, predicted, inside):
    _, faults = compare({"extracted": {"ringdown.level_err_150_mv": {"tt": predicted}}},
                        values_of({("level_150", "tt"): -10.0}), rows)
    assert (not faults) == inside


def write_misses(folder, entries, pending="unbuilt:check:predictions   the level prediction misses\n"):
    misses, rows_open = folder / "misses.toml", folder / "pending"
    misses.write_text("".join(f'[[miss]]\n{entry}\n' for entry in entries))
    rows_open.write_text(pending)
    return misses, rows_open


MISS = ('figure = "ringdown.level_err_150_mv"\ncorner = "tt"\nrow = "unbuilt:check:predictions"\n'
        'reason = "the model misses the drift"')


def test_a_listed_miss_outside_passes_and_inside_fails(rows, tmp_path):
    misses = read_misses(*write_misses(tmp_path, [MISS]))
    predictions = {"extracted": {"ringdown.level_err_150_mv": {"tt": 3.0}}}
    lines, faults = compare(predictions, values_of({("level_150", "tt"): 0.0}), rows, misses)
    assert faults == [] and "MISS (unbuilt:check:predictions)" in lines[0]
    _, faults = compare(predictions, values_of({("level_150", "tt"): 2.0}), rows, misses)
    assert faults == ["ringdown.level_err_150_mv at tt: listed as a miss but within 2.00 mV; take it off the list"]


def test_a_listed_miss_that_is_not_compared_fails(rows, tmp_path):
    misses = read_misses(*write_misses(tmp_path, [MISS.replace('"tt"', '"ss_cwcs_2v97_85c"')]))
    _, faults = compare({"extracted": {"ringdown.level_err_150_mv": {"tt": 0.0}}},
                        values_of({("level_150", "tt"): 0.0}), rows, misses)
    assert faults == ["ringdown.level_err_150_mv at ss_cwcs_2v97_85c: listed as a miss but not compared"]


@pytest.mark.parametrize("entry, pending, key", [
    (MISS, "unbuilt:check:other   another row\n", "miss[1].row"),
    (MISS.replace('reason = "the model misses the drift"', ''), None, "miss[1]"),
    (MISS + '\nwhy = "no"', None, "miss[1]"),
    (MISS.replace('corner = "tt"', 'corner = 3'), None, "miss[1]"),
    ('figure = "ringdown.level_err_150_mv"\ncorner = [', None, "(file)"),
])
def test_garbled_misses(tmp_path, entry, pending, key):
    paths = write_misses(tmp_path, [entry], *([pending] if pending else []))
    with pytest.raises(InputError) as caught:
        read_misses(*paths)
    assert caught.value.key == key and caught.value.path == str(paths[0])


def test_missing_misses_or_pending(tmp_path):
    misses, pending = write_misses(tmp_path, [MISS])
    with pytest.raises(InputError):
        read_misses(tmp_path / "none.toml", pending)
    with pytest.raises(InputError):
        read_misses(misses, tmp_path / "none")


CORNERS = {"tt": Corner("tt", "tt", "typ", 3.3, 27)}


@pytest.mark.parametrize("where, key", [
    ("tt, 3sigma of 30 samples", "tt 3sigma"),
    ("tt ringdown_setting=150.0 temp=85.0 vdd=2.97, 3sigma of 30 samples", "tt_ctyp_2v97_85c 3sigma"),
    ("tt vdd=3.63 temp=0.0 ringdown_setting=150.0, 3sigma of 30 samples", "tt_ctyp_3v63_0c 3sigma"),
    ("tt ringdown_setting=150.0, 3sigma of 30 samples", "tt 3sigma"),
    ("ss_cwcs_2v97_85c", "ss_cwcs_2v97_85c"),
])
def test_the_place_of_a_row_with_samples(where, key):
    assert place(where, CORNERS) == key


@pytest.mark.parametrize("where", ["nokit vdd=2.97, 3sigma of 30 samples", "tt vdd=high, 3sigma of 30 samples"])
def test_a_garbled_place_fails(tmp_path, where):
    path = tmp_path / "values.csv"
    path.write_text(f'row,where,value,unit,netlist\nlevel_mc_150,"{where}",1.0,mV,schematic\n')
    with pytest.raises(InputError) as caught:
        read_values(path, CORNERS)
    assert caught.value.key == "line 2"


@pytest.mark.parametrize("low, high, inside", [(-5.99, 0.99, True), (-6.01, -1.0, False), (-4.0, 1.01, False),
                                               (-2.01, -2.99, True)])
def test_the_bounds_of_a_row_with_samples_both_ways(rows, low, high, inside):
    # the prediction is -4 to -1 mV; each bound is held within 2 mV, matched low to low in either order of lines
    predictions = {"extracted": {"ringdown.level_err_150_mv": {"tt 3sigma": [-1.0, -4.0]}}}
    for order in ((high, low), (low, high)):
        values = {("level_mc_150", "tt 3sigma"): [(value, "schematic") for value in order]}
        lines, faults = compare(predictions, values, rows)
        assert (not faults) == inside and len(lines) == 2


def test_bounds_against_a_row_with_another_count_fail(rows):
    predictions = {"extracted": {"ringdown.level_err_150_mv": {"tt 3sigma": [-6.0, -2.0]}}}
    _, faults = compare(predictions, {("level_mc_150", "tt 3sigma"): [(-4.0, "schematic")]}, rows)
    assert faults == ["ringdown.level_err_150_mv at tt 3sigma: 2 values predicted, 1 measured by level_mc_150"]


def test_own_rows_beside_the_locked_ones(root, tmp_path):
    own = read_own_rows(root / files.CONFIG, read_limits(root / files.LIMITS)[1])
    assert {"own_level_mc_150_2v97_85c", "own_level_mc_150_3v63_0c"} <= set(own)
    path = tmp_path / "frontend.toml"
    path.write_text('[[spec]]\nname = "level_150"\nfigure = "ringdown.level_err_150_mv"\nmax = 15\n')
    with pytest.raises(InputError) as caught:
        read_own_rows(path, read_limits(root / files.LIMITS)[1])
    assert caught.value.key == "spec[0].name"
    path.write_text('[[spec]]\nname = "own"\nfigure = "ringdown.level_err_150_mv"\n')
    with pytest.raises(InputError):
        read_own_rows(path)


def test_the_listed_misses_read_against_the_pending_list(root):
    misses = read_misses(root / "signoff" / "compare_misses.toml", root / "signoff" / "pending")
    assert all(row.startswith("unbuilt:") or ":spec:" in row for row in misses.values())
