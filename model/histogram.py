"""Photon-counting histogram"""
import math

import numpy as np

# a peak counts as resolved where the valley on each side falls below this fraction of it
VALLEY_FRACTION = 0.9

# the histogram of a mean signal of a few electrons, and the peaks that photon counting asks for
MEAN_ELECTRONS = 3.0
PEAKS_WANTED = 3

# histogram grid, in electrons
POINTS_PER_ELECTRON = 200


def _check(mean_electrons, read_noise):
    if not (isinstance(mean_electrons, (int, float)) and math.isfinite(mean_electrons) and mean_electrons > 0):
        raise ValueError(f"the mean signal must be a positive number of electrons, got {mean_electrons!r}")
    if not (isinstance(read_noise, (int, float)) and math.isfinite(read_noise) and read_noise > 0):
        raise ValueError(f"the read noise must be a positive number of electrons, got {read_noise!r}")


def poisson(count, mean):
    """Probability of count photoelectrons at a mean of mean."""
    return math.exp(count * math.log(mean) - mean - math.lgamma(count + 1))


def histogram(mean_electrons, read_noise, conversion_gain=1.0):
    """Output levels and probability density of a Poisson mixture of Gaussians.

    The k-th Gaussian sits at k*CG with sigma read_noise*CG and weight Poisson(k; mean).
    With the default CG of 1 the levels are in electrons.
    """
    _check(mean_electrons, read_noise)
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise ValueError(f"the conversion gain must be positive, got {conversion_gain!r}")
    counts = np.arange(0, math.ceil(mean_electrons + 8 * math.sqrt(mean_electrons) + 8))
    electrons = np.arange(-5 * read_noise - 1, counts[-1] + 5 * read_noise + 1, 1 / POINTS_PER_ELECTRON)

    # sum each count's Gaussian
    weights = np.array([poisson(int(count), mean_electrons) for count in counts])
    spread = np.exp(-0.5 * ((electrons[:, None] - counts[None, :]) / read_noise) ** 2)
    density = spread @ weights / (read_noise * math.sqrt(2 * math.pi))
    return electrons * conversion_gain, density / conversion_gain


def resolved_peaks(levels, density, conversion_gain=1.0):
    """Photoelectron counts whose peak is resolved.

    The peak of count k is the density's highest local maximum within half an electron
    of k. It is resolved when the lowest density between it and the peak of each
    neighbouring count lies below VALLEY_FRACTION of it. A neighbour with no peak of
    its own leaves no valley on that side, so the peak is not resolved. At a 16 e- mean
    this rule resolves peaks up to 0.41 e- rms, near the 0.42 e- rms that the letter by
    Han and Theuwissen (section III) gives as the threshold for discrete peaks.
    """
    levels = np.asarray(levels, dtype=float)
    density = np.asarray(density, dtype=float)
    if levels.ndim != 1 or levels.shape != density.shape or len(levels) < 3:
        raise ValueError("levels and density must be equal rows of at least three points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(density))) or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must be finite and rising, and the density finite")
    if not (math.isfinite(conversion_gain) and conversion_gain > 0):
        raise ValueError(f"the conversion gain must be positive, got {conversion_gain!r}")
    electrons = levels / conversion_gain

    # find the local maximum near each count
    inner = np.arange(1, len(density) - 1)
    maxima = inner[(density[inner] > density[inner - 1]) & (density[inner] >= density[inner + 1])]
    peaks = {}
    for index in maxima:
        count = round(electrons[index])
        if abs(electrons[index] - count) <= 0.5 and count >= 0:
            if count not in peaks or density[index] > density[peaks[count]]:
                peaks[count] = index

    # keep each peak that clears the valley on both sides
    resolved = []
    for count, here in sorted(peaks.items()):
        valleys = []
        for neighbour in (count - 1, count + 1):
            if neighbour < 0:
                continue
            if neighbour not in peaks:
                valleys.append(density[here])
                continue
            low, high = sorted((here, peaks[neighbour]))
            valleys.append(density[low:high + 1].min())
        if max(valleys) < VALLEY_FRACTION * density[here]:
            resolved.append(count)
    return resolved


def peak_count(mean_electrons, read_noise):
    """Number of resolved photoelectron peaks, counted from 0."""
    return len(resolved_peaks(*histogram(mean_electrons, read_noise)))


def noise_for_peaks(mean_electrons, peaks, low=0.05, high=1.0, steps=40):
    """Largest read noise in e- rms at which at least peaks peaks are resolved, by bisection."""
    if peak_count(mean_electrons, low) < peaks:
        raise ValueError(f"{peaks} peaks are not resolved even at {low} e- rms")
    if peak_count(mean_electrons, high) >= peaks:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if peak_count(mean_electrons, middle) >= peaks:
            low = middle
        else:
            high = middle
    return low
