import numpy as np
import pytest

from fanlight.gmid.tables import QUANTITIES
from fanlight.integrator import model, sizer
from fanlight.integrator.model import Evaluation
from fanlight.integrator.model import NODES

# the search's result at the time of writing, and a second candidate with a long M1 and few fingers
VECTORS = np.array([[8.53851802, 5.0, 0.45828492, 133.99483587, 49.73503105, 297.78164017, 1.92851935],
                    [5.2, 7.0, 1.6, 40.0, 25.0, 60.0, 6.0]])


@pytest.fixture(scope="module")
def evaluation(sizer_inputs):
    conditions, tables, _, _, _ = sizer_inputs
    return Evaluation(tables, conditions, sizer.design_of(VECTORS), sizer.SCALES)


def test_noise_on_the_search_grid_within_a_tenth_of_a_percent_of_a_fine_one(evaluation):
    coarse, _ = evaluation.output_noise(300)
    fine, _ = evaluation.output_noise(300, np.geomspace(*model.NOISE_BAND_HZ, 4001))
    assert np.all(np.abs(coarse / fine - 1) < 1e-3)
    assert np.all((fine > 0.3e-3) & (fine < 3e-3))


def test_noise_from_the_transposed_system_matches_a_direct_injection(evaluation):
    frequencies = np.array([1e5, 2e6])
    density = evaluation.noise_density(300, frequencies)
    network = evaluation.network("integrate", 300)
    network.inject("out", -1.0)
    network.inject("cascode", 1.0)
    out = network.solve(frequencies)["out"]
    white, _ = density["cascoden"]
    assert np.allclose(white, np.abs(out) ** 2 * evaluation.cascoden["sid"][..., None], rtol=1e-9)


def test_phase_margins_match_a_fine_grid_and_bisection(evaluation, monkeypatch):
    pairs = [(state, value) for state in model.STATES for value in (150, 600)]
    margins, crossovers = evaluation.phase_margins(pairs)
    monkeypatch.setattr(model, "MARGIN_FREQUENCIES", np.geomspace(1e5, 2e9, 97))
    monkeypatch.setattr(model, "REFINEMENTS", 40)
    fine, fine_crossovers = evaluation.phase_margins(pairs)
    assert np.all(np.isfinite(margins))
    assert np.max(np.abs(margins - fine)) < 1e-3
    assert np.max(np.abs(crossovers / fine_crossovers - 1)) < 1e-4


def test_a_return_ratio_that_never_crosses_gives_no_margin(evaluation, monkeypatch):
    monkeypatch.setattr(model, "MARGIN_FREQUENCIES", np.geomspace(1e11, 1e12, 4))
    margins, crossovers = evaluation.phase_margins([("reset", 150)])
    assert np.all(np.isnan(margins)) and np.all(np.isnan(crossovers))


def test_one_scale_sliced_equals_one_scale_evaluated(sizer_inputs, evaluation):
    conditions, tables, _, _, _ = sizer_inputs
    sliced = evaluation.at_scale(1.0)
    fresh = Evaluation(tables, conditions, sizer.design_of(VECTORS), (1.0,))
    assert sliced.shape == fresh.shape
    for name in ("m1", "cascodep", "sink_cascode"):
        for quantity, value in getattr(fresh, name).items():
            assert np.array_equal(getattr(sliced, name)[quantity], value), (name, quantity)
    assert np.array_equal(sliced.phase_margins([("autozero", 300)])[0], fresh.phase_margins([("autozero", 300)])[0])
    assert np.array_equal(sliced.sense_capacitance(150), fresh.sense_capacitance(150))


def test_the_sense_capacitance_is_kept_per_setting(evaluation):
    first = evaluation.sense_capacitance(150)
    assert evaluation.sense_capacitance(150) is first
    assert not np.array_equal(evaluation.sense_capacitance(600), first)


def test_a_copied_network_leaves_its_source_alone(evaluation):
    network = evaluation.network("integrate", 150)
    before = network.conductances.copy()
    copy = network.copy()
    copy.conductance("out", "ground", 1.0)
    assert np.array_equal(network.conductances, before)
    assert not np.array_equal(copy.conductances, before)


def test_each_state_and_setting_builds_its_own_network(evaluation):
    integrate = evaluation.network("integrate", 150).conductances
    reset = evaluation.network("reset", 150).conductances
    out, sense = NODES.index("out"), NODES.index("sense")
    assert np.all(reset[..., out, sense] < integrate[..., out, sense])
    assert np.array_equal(evaluation.network("integrate", 150).conductances, integrate)


def test_the_iterations_lookup_gives_the_full_lookups_vgs(sizer_inputs):
    _, tables, _, _, _ = sizer_inputs
    density, length = np.array([1e-7, 2e-6]), np.array([0.5, 1.5])
    full = tables.by_density_vector("pmos", density, length, 0.9, 0.3, corner=np.array([0, 1]))
    bare = tables.by_density_vector("pmos", density, length, 0.9, 0.3, corner=np.array([0, 1]), quantities=())
    assert np.array_equal(bare["vgs"], full["vgs"]) and set(bare) == {"vgs"}
    some = tables.by_density_vector("pmos", density, length, 0.9, 0.3, corner=np.array([0, 1]),
                                    quantities=("gm", "ids"))
    assert np.allclose(some["gm"], full["gm"], rtol=1e-6) and np.allclose(some["gmid"], full["gmid"], rtol=1e-6)
    with pytest.raises(Exception, match="not a quantity"):
        tables.by_density_vector("pmos", density, length, 0.9, 0.3, corner=np.array([0, 1]), quantities=("gain",))
    assert len(QUANTITIES) == 15
