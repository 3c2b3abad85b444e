"""Spectrum of a record"""
import numpy as np

BAND_HZ = (100.0, 100e3)
MAX_BIN_HZ = 10.0

# Bins either side of a tone, or above DC, that belong to its lobe. The 4-term
# Blackman-Harris main lobe is 4 bins wide either side; one more takes the skirt.
LOBE_BINS = 5

# A tone must stand this far above the median in-band bin
TONE_MARGIN = 100.0


class SpectrumError(ValueError):
    pass


def _checked(record):
    values = np.asarray(record, dtype=float)
    if values.ndim != 1:
        raise SpectrumError("record must be one-dimensional")
    if values.size == 0:
        raise SpectrumError("record is empty")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("record holds a non-finite value")
    return values


def blackman_harris(length):
    """4-term Blackman-Harris window, periodic form"""
    angle = 2 * np.pi * np.arange(length) / length
    return (0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle)
            - 0.01168 * np.cos(3 * angle))


def power_spectrum(record, sample_rate_hz):
    """One-sided power a bin, scaled so that the bins of any signal sum to its mean square"""
    values = _checked(record)
    if values.size < 2 * LOBE_BINS + 2:
        raise SpectrumError(f"record of {values.size} samples is too short for a spectrum")
    window = blackman_harris(values.size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (values.size * np.sum(window ** 2))
    power[0] /= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    frequency = np.fft.rfftfreq(values.size, 1.0 / sample_rate_hz)
    return frequency, power


def _lobe(centre, count):
    return slice(max(centre - LOBE_BINS, 0), min(centre + LOBE_BINS + 1, count))


def _alias(frequency_hz, sample_rate_hz):
    folded = np.mod(frequency_hz, sample_rate_hz)
    return min(folded, sample_rate_hz - folded)


def _db(ratio):
    return 10 * np.log10(ratio)


def analyse(record, sample_rate_hz, full_scale, tone_hz=None, band_hz=BAND_HZ,
            max_bin_hz=MAX_BIN_HZ, harmonics=range(2, 10)):
    """SNDR, harmonics and in-band noise of a record holding one tone

    full_scale is the peak of a full-scale sine in the record's units. Noise and
    distortion are every in-band bin outside the DC and tone lobes, and the noise alone
    leaves out the harmonics' lobes as well.
    """
    values = _checked(record)
    if full_scale <= 0:
        raise SpectrumError("full scale must be positive")
    low_hz, high_hz = band_hz
    bin_hz = sample_rate_hz / values.size
    if bin_hz > max_bin_hz * (1 + 1e-9):
        raise SpectrumError(f"record of {values.size} samples gives {bin_hz:.4g} Hz bins, "
                            f"wider than {max_bin_hz:g} Hz")
    if high_hz > sample_rate_hz / 2:
        raise SpectrumError("band reaches beyond half the sample rate")
    frequency, power = power_spectrum(values, sample_rate_hz)
    count = power.size

    # Band bins, clear of the DC lobe
    first = int(np.ceil(low_hz / bin_hz - 1e-9))
    last = int(np.floor(high_hz / bin_hz + 1e-9))
    if first <= LOBE_BINS:
        raise SpectrumError(f"band's lowest bin {first} lies inside the DC lobe "
                            f"({bin_hz:.4g} Hz bins)")
    in_band = np.zeros(count, dtype=bool)
    in_band[first:last + 1] = True

    # Find the tone
    search = in_band.copy()
    if tone_hz is not None:
        near = int(round(tone_hz / bin_hz))
        search &= np.abs(np.arange(count) - near) <= 2 * LOBE_BINS
    if not np.any(search):
        raise SpectrumError(f"no in-band bin to search for a tone near {tone_hz} Hz")
    peak = int(np.flatnonzero(search)[np.argmax(power[search])])
    median = np.median(power[in_band])
    if not power[peak] > TONE_MARGIN * median:
        raise SpectrumError(f"no tone found: largest bin at {frequency[peak]:.1f} Hz stands "
                            f"{_db(power[peak] / median) if median > 0 else 0:.1f} dB above the median")
    tone_lobe = _lobe(peak, count)
    if tone_lobe.start < first or tone_lobe.stop > last + 1:
        raise SpectrumError(f"tone at {frequency[peak]:.1f} Hz is too near a band edge")
    signal = power[tone_lobe].sum()
    tone_bins = np.arange(count)[tone_lobe]
    refined_hz = float(np.sum(frequency[tone_lobe] * power[tone_lobe]) / signal)

    # Noise and distortion outside the tone
    rest = in_band.copy()
    rest[tone_lobe] = False
    noise_and_distortion = power[rest].sum()

    # Harmonics, folded into the first Nyquist zone
    distortion = {}
    noise_only = rest.copy()
    for order in harmonics:
        centre = int(round(_alias(order * refined_hz, sample_rate_hz) / bin_hz))
        lobe = _lobe(centre, count)
        if np.intersect1d(np.arange(count)[lobe], tone_bins).size:
            raise SpectrumError(f"harmonic {order} falls on the tone")
        distortion[order] = power[lobe].sum()
        noise_only[lobe] = False
    if not noise_and_distortion > 0 or not power[noise_only].sum() > 0:
        raise SpectrumError("no noise in band; the record is not a measurement")

    full_scale_power = full_scale ** 2 / 2
    return {
        "tone_hz": refined_hz,
        "bin_hz": bin_hz,
        "signal_dbfs": _db(signal / full_scale_power),
        "sndr_db": _db(signal / noise_and_distortion),
        "snr_db": _db(signal / power[noise_only].sum()),
        "hd2_dbc": _db(distortion[2] / signal) if 2 in distortion else None,
        "hd3_dbc": _db(distortion[3] / signal) if 3 in distortion else None,
        "inband_noise_dbfs": _db(power[noise_only].sum() / full_scale_power),
        "inband_noise_distortion_dbfs": _db(noise_and_distortion / full_scale_power),
    }


def noise_density(record, sample_rate_hz, segment=2 ** 16):
    """Noise power a bin, averaged over half-overlapping segments"""
    values = _checked(record)
    if values.size < segment:
        raise SpectrumError(f"record of {values.size} samples is shorter than one segment of {segment}")
    starts = range(0, values.size - segment + 1, segment // 2)
    density = np.zeros(segment // 2 + 1)
    for start in starts:
        frequency, power = power_spectrum(values[start:start + segment], sample_rate_hz)
        density += power
    return frequency, density / len(starts)


def fit_slope(frequency, density, low_hz, high_hz, bands_per_decade=10):
    """Slope in dB a decade of a straight line in dB against log frequency, over log-spaced bands"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    bin_hz = frequency[1] - frequency[0]
    if not 0 < low_hz < high_hz <= frequency[-1]:
        raise SpectrumError("fit range must lie between 0 and half the sample rate")
    if low_hz < 2 * LOBE_BINS * bin_hz:
        raise SpectrumError("fit range starts inside the DC lobe")

    # Average log-spaced bands
    decades = np.log10(high_hz / low_hz)
    edges = low_hz * 10 ** (np.arange(int(np.ceil(decades * bands_per_decade)) + 1) / bands_per_decade)
    edges[-1] = high_hz
    centres, levels = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (frequency >= lower) & (frequency < upper)
        if not np.any(inside):
            continue
        mean = density[inside].mean()
        if not mean > 0:
            raise SpectrumError(f"no noise between {lower:.4g} Hz and {upper:.4g} Hz")
        centres.append(np.log10(np.sqrt(lower * upper)))
        levels.append(_db(mean))
    if len(centres) < 3:
        raise SpectrumError("fewer than three bands in the fit range")

    # Fit the line
    slope, _ = np.polyfit(centres, levels, 1)
    return float(slope)


def noise_slope(record, sample_rate_hz, low_hz, high_hz, segment=2 ** 16, bands_per_decade=10):
    """Slope of a record's noise density in dB a decade, from low_hz to high_hz"""
    frequency, density = noise_density(record, sample_rate_hz, segment)
    return fit_slope(frequency, density, low_hz, high_hz, bands_per_decade)
