"""Photon-counting histogram of the model."""
import math

import numpy as np
import pytest

from model import histogram


def comb_threshold(fraction):
    """Noise at which an even comb of unit Gaussians has valley/peak = fraction."""
    def ratio(sigma):
        k = np.arange(-20, 21)
        peak = np.sum(np.exp(-k ** 2 / (2 * sigma ** 2)))
        valley = np.sum(np.exp(-(k + 0.5) ** 2 / (2 * sigma ** 2)))
        return valley / peak
    low, high = 0.1, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) < fraction else (low, middle)
    return low


def test_histogram_is_a_density_with_the_poisson_mean():
    levels, density = histogram.histogram(3.0, 0.3, conversion_gain=500e-6)
    area = np.trapezoid(density, levels)
    mean = np.trapezoid(levels * density, levels) / area
    variance = np.trapezoid((levels - mean) ** 2 * density, levels) / area
    print(f"area {area:.5f}, mean {mean * 1e6:.2f} uV, variance {variance * 1e12:.4f} uV^2")
    assert area == pytest.approx(1.0, rel=1e-4)
    assert mean == pytest.approx(3.0 * 500e-6, rel=1e-4)
    assert variance == pytest.approx((3.0 + 0.3 ** 2) * 500e-6 ** 2, rel=1e-3)


def test_low_noise_resolves_many_peaks():
    peaks = histogram.resolved_peaks(*histogram.histogram(3.0, 0.2))
    print(f"0.2 e- rms at 3 e-: peaks {peaks}")
    assert peaks[:8] == list(range(8))
    assert len(peaks) >= 10


def test_one_electron_resolves_none():
    assert histogram.peak_count(3.0, 1.0) == 0
    assert histogram.peak_count(16.0, 1.0) == 0


def test_counts_do_not_depend_on_the_gain_scale():
    levels, density = histogram.histogram(3.0, 0.3, conversion_gain=700e-6)
    assert histogram.resolved_peaks(levels, density, 700e-6) == histogram.resolved_peaks(*histogram.histogram(3.0, 0.3))


def test_threshold_at_a_large_mean_follows_the_even_comb():
    expected = comb_threshold(histogram.VALLEY_FRACTION)
    found = histogram.noise_for_peaks(16.0, 3)
    print(f"16 e- mean: three peaks up to {found:.3f} e- rms, even comb {expected:.3f}")
    assert found == pytest.approx(expected, abs=0.02)


def test_fewer_peaks_as_noise_grows():
    counts = [histogram.peak_count(3.0, sigma) for sigma in (0.2, 0.3, 0.35, 0.5)]
    print(f"peaks at 0.2, 0.3, 0.35, 0.5 e-: {counts}")
    assert counts[0] > counts[1] > counts[2] > counts[3] == 0
    limit = histogram.noise_for_peaks(3.0, 3)
    assert histogram.peak_count(3.0, limit) >= 3
    assert histogram.peak_count(3.0, limit + 0.01) < 3


def test_a_lone_maximum_is_no_resolved_peak():
    levels = np.linspace(-3, 3, 601)
    density = np.exp(-levels ** 2 / 2)
    assert histogram.resolved_peaks(levels, density) == []


@pytest.mark.parametrize("call", [
    lambda: histogram.histogram(0, 0.3),
    lambda: histogram.histogram(3.0, -0.1),
    lambda: histogram.histogram(3.0, math.nan),
    lambda: histogram.resolved_peaks([0, 1], [1, 2]),
    lambda: histogram.resolved_peaks([0, 2, 1], [1, 2, 1]),
    lambda: histogram.resolved_peaks([0, 1, 2], [1, math.nan, 1]),
    lambda: histogram.noise_for_peaks(3.0, 3, low=0.6),
])
def test_bad_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
