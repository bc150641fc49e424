"""Decision noise as a seeded sequence, one sample a clock period, shaped from the .noise spectrum."""
import numpy as np


def spectrum_at(freq, table_freq, table_psd):
    """Log-log interpolation of the table; 1/f below its first point, nothing above its last."""
    table_freq = np.asarray(table_freq, float)
    table_psd = np.maximum(np.asarray(table_psd, float), 1e-60)
    freq = np.asarray(freq, float)
    psd = np.exp(np.interp(np.log(freq), np.log(table_freq), np.log(table_psd)))
    below = freq < table_freq[0]
    psd[below] = table_psd[0] * table_freq[0] / freq[below]
    psd[freq > table_freq[-1]] = 0.0
    return psd


def power_above(f_low, table_freq, table_psd):
    """Noise power of the table above f_low (trapezoids in log-log segments)."""
    grid = np.concatenate(([f_low], [f for f in table_freq if f > f_low]))
    if len(grid) < 2:
        return 0.0
    psd = spectrum_at(grid, table_freq, table_psd)
    return float(np.trapezoid(psd, grid))


def sampled_psd(freq, period_s, table_freq, table_psd):
    """One-sided PSD of the sampled noise in 0..fs/2. What lies above fs/2 folds down,
    and the sampler spreads it flat over the band, so it is added as a white floor."""
    nyquist = 0.5 / period_s
    floor = power_above(nyquist, table_freq, table_psd) / nyquist
    return spectrum_at(freq, table_freq, table_psd) + floor


def noise_sequence(params, count, seed):
    """count decision-noise samples in volts at RE."""
    rng = np.random.default_rng(seed)
    samples = np.zeros(count)
    if params.ff_noise_v > 0:
        samples += rng.normal(0.0, params.ff_noise_v, count)
    if params.noise_freq_hz and count > 1:
        fs = 1.0 / params.period_s
        size = count + (count & 1)
        bins = np.arange(1, size // 2 + 1) * fs / size
        psd = sampled_psd(bins, params.period_s, params.noise_freq_hz, params.noise_psd_v2_hz)
        sigma = np.sqrt(psd * fs * size / 4.0)
        spectrum = np.zeros(size // 2 + 1, complex)
        spectrum[1:] = rng.normal(0.0, 1.0, size // 2) * sigma + 1j * rng.normal(0.0, 1.0, size // 2) * sigma
        # the Nyquist bin is real
        spectrum[-1] = spectrum[-1].real * np.sqrt(2.0)
        samples += np.fft.irfft(spectrum, n=size)[:count]
    return samples
