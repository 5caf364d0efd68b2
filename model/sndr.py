"""In-band SNDR of a modulator output with a coherent tone."""
import numpy as np

TONE_BINS = 1                   # a Hann window spreads a coherent tone over its bin and one each side
DC_BINS = 2                     # bins that the Hann window leaves an offset in


class SndrError(ValueError):
    """The sequence or the band can't give an SNDR."""


def band_bins(length, centre_fs, osr=64):
    """First and last FFT bin of the band fs/(2 osr) wide about centre_fs, from DC at the DC setting."""
    width = length / (2 * osr)
    if centre_fs < 0 or centre_fs > 0.5:
        raise SndrError(f"centre {centre_fs} fs lies outside 0 to fs/2")
    low = centre_fs * length - width / 2
    if low < 0:
        low = 0.0
    high = low + width
    return int(np.ceil(low)), int(np.floor(high))


def tone_bin(length, centre_fs, osr=64):
    """An odd bin near the centre frequency; at the DC setting a quarter of the way into the band."""
    if centre_fs * length < length / (2 * osr) / 2:
        target = length / (2 * osr) / 4
    else:
        target = centre_fs * length
    candidate = int(round(target))
    return candidate if candidate % 2 else candidate + 1


def sndr_db(output, tone, centre_fs, osr=64):
    """SNDR in dB over the band, the tone taking its bin and one bin each side.

    The noise is the mean power of the other in-band bins, times the number of
    in-band bins, so the bins the tone takes count at the average.
    """
    x = np.asarray(output, dtype=float)
    if x.ndim != 1 or x.size < 16 * osr:
        raise SndrError(f"expected a 1-D sequence of at least {16 * osr} samples, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise SndrError("the sequence holds values that are not finite")
    low, high = band_bins(x.size, centre_fs, osr)
    if not low + TONE_BINS <= tone <= high - TONE_BINS:
        raise SndrError(f"tone bin {tone} does not lie inside the band, bins {low} to {high}")
    power = np.abs(np.fft.rfft((x - x.mean()) * np.hanning(x.size))) ** 2
    band = np.arange(low, high + 1)
    signal = (band >= tone - TONE_BINS) & (band <= tone + TONE_BINS)
    rest = ~signal & (band >= DC_BINS + 1)
    if signal.sum() == 0 or rest.sum() < 4:
        raise SndrError("too few bins in the band")
    noise = power[band[rest]].mean() * band.size
    if noise <= 0:
        raise SndrError("the band holds no noise")
    return float(10 * np.log10(power[band[signal]].sum() / noise))


def band_power(output, centre_fs, osr=64):
    """In-band power of a sequence (its units squared), offset bins left out at the DC setting."""
    x = np.asarray(output, dtype=float)
    if x.ndim != 1 or x.size < 16 * osr or not np.all(np.isfinite(x)):
        raise SndrError(f"expected a finite 1-D sequence of at least {16 * osr} samples")
    window = np.hanning(x.size)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    low, high = band_bins(x.size, centre_fs, osr)
    counted = np.arange(max(low, DC_BINS + 1), high + 1)
    # a one-sided bin of a Hann-windowed record holds N sum(w^2) / 2 of its power
    return float(power[counted].mean() * (high - low + 1) * 2 / (x.size * np.sum(window ** 2)))


def tone(amplitude, bin_index, length, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(length) / length + phase)


def peak_sndr(run, centre_fs, amplitudes, length, osr=64, phases=1):
    """Highest SNDR over a sweep of tone amplitudes (FS), and the amplitude that gave it.

    run(u) returns the output sequence for an input sequence, or None where the
    loop overloads at that amplitude, which then takes no part in the peak.
    With phases above 1, each amplitude's SNDR comes from the error power
    averaged over tones of that many starting phases.
    """
    amplitudes = list(amplitudes)
    if not amplitudes:
        raise SndrError("no amplitudes to sweep")
    where = tone_bin(length, centre_fs, osr)
    results = []
    for amplitude in amplitudes:
        errors = []
        for phase in 2 * np.pi * np.arange(phases) / phases:
            output = run(tone(amplitude, where, length, phase))
            if output is None:
                break
            errors.append(10 ** (-sndr_db(output, where, centre_fs, osr) / 10))
        else:
            results.append((float(-10 * np.log10(np.mean(errors))), amplitude))
    if not results:
        raise SndrError("the loop overloads at every amplitude of the sweep")
    return max(results)
