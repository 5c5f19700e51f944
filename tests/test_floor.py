import itertools
import math

import numpy as np
import pytest

from efidel.channels import ExpChannel, involution_floor
from efidel.channels.floor import feasible, pair_floor

PS = 1e-12


def test_the_nand3_pair_by_hand():
    # the fall (-2.44, 4.09) ps is the point (-4.09, 2.44) of delta_up, right of and below the rise (-7.58, 8.25):
    # 3.49 ps across over the fall's 2 ps bound, or 5.81 ps down over the rise's, so 1.745
    samples = {"rise": [(-7.58 * PS, 8.25 * PS)], "fall": [(-2.44 * PS, 4.09 * PS)]}
    assert involution_floor(samples) == pytest.approx(1.745, abs=1e-9)


def test_three_samples_by_hand():
    # rise A (0, 10) and B (20, 6) ps run the wrong way: 4 ps over two 2 ps bounds is 1
    # fall C (-12, 30) ps is the point (-30, 12): 2 ps above A (1) and 6 ps above B (3), against 30 and 50 ps across
    samples = {"rise": [(0.0, 10 * PS), (20 * PS, 6 * PS)], "fall": [(-12 * PS, 30 * PS)]}
    assert involution_floor(samples) == pytest.approx(3.0, abs=1e-9)
    assert not feasible(samples, 2.999) and feasible(samples, 3.001)


def test_exact_exp_samples_have_no_floor():
    channel = ExpChannel(8e-12, 30e-12, 22e-12, 0.43)
    samples = {edge: [(channel.domain_edge(edge) + offset, float(channel.delta(edge, channel.domain_edge(edge) + offset)))
                      for offset in np.geomspace(2 * PS, 800 * PS, 20)] for edge in ("rise", "fall")}
    assert involution_floor(samples) < 1e-6


def test_a_shifted_edge_makes_a_floor():
    channel = ExpChannel(8e-12, 30e-12, 22e-12, 0.43)
    offsets = np.geomspace(2 * PS, 800 * PS, 20)
    samples = {"rise": [(channel.edge_up + x, float(channel.delta_up(channel.edge_up + x))) for x in offsets],
               "fall": [(channel.edge_down + x, float(channel.delta_down(channel.edge_down + x)) + 6 * PS)
                        for x in offsets]}
    assert involution_floor(samples) > 0.5


def test_both_orders_give_one_floor():
    samples = {"rise": [(0.0, 10 * PS), (20 * PS, 6 * PS), (5 * PS, 11 * PS)], "fall": [(-12 * PS, 30 * PS), (3 * PS, 9 * PS)]}
    reversed_samples = {edge: points[::-1] for edge, points in samples.items()}
    assert involution_floor(samples) == involution_floor(reversed_samples)


def test_tied_samples():
    # two falls at one T: a strictly increasing delta_up passes their height once, so 8 ps over two 2 ps bounds
    samples = {"rise": [(0.0, 10 * PS)], "fall": [(2 * PS, -4 * PS), (2 * PS, 4 * PS)]}
    assert involution_floor(samples) == pytest.approx(2.0, abs=1e-9)
    # two rises at one T likewise
    samples = {"rise": [(0.0, 10 * PS), (0.0, 14 * PS)], "fall": [(30 * PS, 30 * PS)]}
    assert involution_floor(samples) == pytest.approx(1.0, abs=1e-9)
    # equal delays at two T need only an arbitrarily small move
    samples = {"rise": [(0.0, 10 * PS), (5 * PS, 10 * PS)], "fall": [(30 * PS, 30 * PS)]}
    assert involution_floor(samples) < 1e-12


@pytest.mark.parametrize("seed, count, grid", [(7, 20, False), (11, 200, True)])
def test_the_sweep_against_every_pair(seed, count, grid):
    # an increasing curve meets point bounds exactly when every pair of them allows it, so the two agree;
    # the 1 ps grid makes ties, which the measured samples do not have
    generator = np.random.default_rng(seed)
    for _ in range(count):
        if grid:
            times = generator.integers(-5, 6, (2, 4, 2)) * PS
        else:
            times = np.stack([generator.uniform(-50, 300, (2, 6)), generator.uniform(-20, 80, (2, 6))], axis=-1) * PS
        samples = {edge: [(float(t), float(d)) for t, d in times[k]] for k, edge in enumerate(("rise", "fall"))}
        points = [(edge,) + point for edge in samples for point in samples[edge]]
        pairs = max(pair_floor(a, b) for a, b in itertools.combinations(points, 2))
        assert involution_floor(samples) == pytest.approx(pairs, rel=1e-9, abs=1e-12)


def test_a_ratio_just_past_the_floor():
    samples = {"rise": [(-7.58 * PS, 8.25 * PS)], "fall": [(-2.44 * PS, 4.09 * PS)]}
    assert not feasible(samples, 1.745 - 1e-6) and feasible(samples, 1.745 + 1e-6)


@pytest.mark.parametrize("samples", [
    {"rise": [], "fall": []},
    {"rise": [(0.0, 1e-11)], "fall": []},
    {"rise": [(0.0, 1e-11)]},
    {"rise": [(0.0, math.nan)], "fall": [(0.0, 1e-11)]},
    {"rise": [(0.0, 1e-11, 2.0)], "fall": [(0.0, 1e-11)]},
    {"rise": [(0.0, "1e-11")], "fall": [(0.0, 1e-11)]},
    [(0.0, 1e-11)],
])
def test_empty_or_garbled_samples_fail(samples):
    with pytest.raises(ValueError):
        involution_floor(samples)
