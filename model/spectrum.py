# ---------------------------------------------------------------------------
# spectrum.py  In-band SNDR of a bitstream
# ---------------------------------------------------------------------------
import math

import numpy as np

# Seven-term Blackman-Harris, side lobes near -180 dB and a main lobe of +-7
# bins. The four-term window's -92 dB side lobes of a 2 kHz sine, which is not
# coherent with 2^16 clocks, summed to a floor near 84 dB over the band.
WINDOW = (0.27105140069342, -0.43329793923448, 0.21812299954311, -0.06592544638803,
          0.01081174209837, -0.00077658482522, 0.00001388721735)
LOBE = 7


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum(weight * np.cos(order * phase) for order, weight in enumerate(WINDOW))


def sndr_db(samples, rate, band, frequency=None):
    """SNDR in dB over 0 to band Hz.

    The signal is the main lobe at frequency (or the largest in-band bin).
    Everything else in band counts as noise and distortion, and the bins
    taken by the DC and signal lobes are filled in at the band's average
    density, because a low noise floor must not read higher for them.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    top = int(math.floor(band * count / rate))
    if top <= 4 * LOBE:
        raise ValueError(f"band of {band:g} Hz holds only {top} bins of {rate / count:g} Hz")
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window(count))) ** 2

    if frequency is None:
        centre = LOBE + 1 + int(np.argmax(power[LOBE + 1:top + 1]))
    else:
        centre = int(round(frequency * count / rate))
    if not LOBE < centre - LOBE and centre + LOBE <= top:
        raise ValueError(f"signal bin {centre} too close to DC or the band edge")

    signal_bins = np.arange(centre - LOBE, centre + LOBE + 1)
    noise_bins = np.setdiff1d(np.arange(LOBE + 1, top + 1), signal_bins)
    signal = power[signal_bins].sum()
    noise = power[noise_bins].mean() * top
    if noise <= 0:
        return math.inf
    return 10 * math.log10(signal / noise)
