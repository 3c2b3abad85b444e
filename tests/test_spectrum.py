"""SNDR, harmonics and noise slope on records with known answers"""
import numpy as np
import pytest

from model import spectrum

RATE = 312.5e3
LENGTH = 31250
FULL_SCALE = 1000.0
AMPLITUDE = FULL_SCALE / np.sqrt(2)
TONE_BIN = 1009
TONE_HZ = TONE_BIN * RATE / LENGTH

# Power share of each bin of a coherent tone's lobe, from the window's coefficients
CENTRE_SHARE = 0.35875 ** 2 / (0.35875 ** 2 + (0.48829 ** 2 + 0.14128 ** 2 + 0.01168 ** 2) / 2)
HALF_LOBE_SHARE = (1 - CENTRE_SHARE) / 2


def tone(amplitude=AMPLITUDE, bin_index=TONE_BIN, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(length) / length + 0.4)


def white(sigma, seed=7, length=LENGTH):
    return sigma * np.random.default_rng(seed).standard_normal(length)


def test_white_floor_in_closed_form():
    sigma = 2e-2
    result = spectrum.analyse(tone() + white(sigma), RATE, FULL_SCALE, tone_hz=TONE_HZ)

    # Count noise bins: 100 Hz to 100 kHz at 10 Hz, less the lobes of the tone and of
    # harmonics 2 to 9, which the noise alone leaves out
    lobe = 2 * spectrum.LOBE_BINS + 1
    bins = (10000 - 10 + 1) - lobe
    per_bin = 2 * sigma ** 2 / LENGTH
    expected_sndr = 10 * np.log10(AMPLITUDE ** 2 / 2 / (bins * per_bin))
    expected_noise = 10 * np.log10((bins - 8 * lobe) * per_bin / (FULL_SCALE ** 2 / 2))
    print(f"sndr {result['sndr_db']:.3f} dB against {expected_sndr:.3f} dB, "
          f"noise {result['inband_noise_dbfs']:.3f} dBFS against {expected_noise:.3f} dBFS")
    assert result["sndr_db"] == pytest.approx(expected_sndr, abs=0.3)
    assert result["inband_noise_dbfs"] == pytest.approx(expected_noise, abs=0.3)
    assert result["signal_dbfs"] == pytest.approx(-3.01, abs=0.02)
    assert result["tone_hz"] == pytest.approx(TONE_HZ, abs=0.1)


@pytest.mark.parametrize("spur_bin, share", [
    (10000, CENTRE_SHARE + HALF_LOBE_SHARE),
    (10001, HALF_LOBE_SHARE),
    (10, CENTRE_SHARE + HALF_LOBE_SHARE),
    (9, HALF_LOBE_SHARE),
])
def test_band_edges(spur_bin, share):
    spur = 1e-2 * AMPLITUDE
    record = tone() + tone(spur, spur_bin) + white(1e-6)
    result = spectrum.analyse(record, RATE, FULL_SCALE, tone_hz=TONE_HZ)
    expected = -10 * np.log10(share * (spur / AMPLITUDE) ** 2)
    print(f"spur at bin {spur_bin}: sndr {result['sndr_db']:.2f} dB against {expected:.2f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("second, third", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_harmonics_in_both_orders(second, third):
    record = tone() + tone(second * AMPLITUDE, 2 * TONE_BIN) + tone(third * AMPLITUDE, 3 * TONE_BIN)
    result = spectrum.analyse(record + white(1e-4), RATE, FULL_SCALE)
    print(f"hd2 {result['hd2_dbc']:.2f} dBc, hd3 {result['hd3_dbc']:.2f} dBc")
    assert result["hd2_dbc"] == pytest.approx(20 * np.log10(second), abs=0.1)
    assert result["hd3_dbc"] == pytest.approx(20 * np.log10(third), abs=0.1)
    total = second ** 2 + third ** 2
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(total), abs=0.1)


def test_truncated_record_fails():
    record = tone() + white(1e-2)
    with pytest.raises(spectrum.SpectrumError, match="bins"):
        spectrum.analyse(record[: LENGTH // 2], RATE, FULL_SCALE)
    with pytest.raises(spectrum.SpectrumError, match="DC lobe"):
        spectrum.analyse(record[: LENGTH // 2], RATE, FULL_SCALE, max_bin_hz=50)


def test_empty_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="empty"):
        spectrum.analyse(np.array([]), RATE, FULL_SCALE)
    with pytest.raises(spectrum.SpectrumError, match="empty"):
        spectrum.noise_slope([], 40e6, 0.5e6, 5e6)


def test_garbled_record_fails():
    record = tone() + white(1e-2)
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="non-finite"):
        spectrum.analyse(record, RATE, FULL_SCALE)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.analyse(white(1.0), RATE, FULL_SCALE)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.analyse(tone() + white(1e-2), RATE, FULL_SCALE, tone_hz=50e3)


@pytest.mark.parametrize("differences, expected", [(0, 0.0), (1, 20.0), (2, 40.0)])
def test_noise_slope(differences, expected):
    record = white(1.0, length=2 ** 20 + differences)
    record = np.diff(record, n=differences) if differences else record
    slope = spectrum.noise_slope(record, 40e6, 50e3, 500e3)
    print(f"{differences} differences: {slope:.2f} dB a decade")
    assert slope == pytest.approx(expected, abs=0.5)
