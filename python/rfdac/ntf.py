"""Fourth-order inverse Chebyshev band-reject NTF notched at fs/4."""

import numpy as np
from scipy import optimize, signal

PROTOTYPE_ORDER = 2
OSR = 64
OUT_OF_BAND_GAIN = 1.5


def lowpass_ntf(stopband_db, order=PROTOTYPE_ORDER, osr=OSR):
    """Highpass inverse Chebyshev prototype with NTF(z = inf) = 1."""
    edge = 1.0 / osr
    zeros, poles, _ = signal.cheby2(order, stopband_db, edge, btype="high", output="zpk")
    return np.asarray(zeros), np.asarray(poles)


def peak_gain(zeros, poles, points=4096):
    _, response = signal.freqz_zpk(zeros, poles, 1.0, worN=points)
    return float(np.max(np.abs(response)))


def design(order=2 * PROTOTYPE_ORDER, osr=OSR, out_of_band_gain=OUT_OF_BAND_GAIN):
    """Zeros and poles of the band-reject NTF, with z^-1 -> -z^-2 mapping DC to fs/4."""
    if order % 2:
        raise ValueError("a band-reject NTF has even order")

    def gain_error(stopband_db):
        zeros, poles = lowpass_ntf(stopband_db, order // 2, osr)
        return peak_gain(zeros, poles) - out_of_band_gain

    stopband_db = optimize.brentq(gain_error, 5.0, 150.0, xtol=1e-6)
    zeros, poles = lowpass_ntf(stopband_db, order // 2, osr)

    # each root r of the prototype becomes the two roots of z^2 = -r
    band_zeros = np.concatenate([np.sqrt(-zeros.astype(complex)), -np.sqrt(-zeros.astype(complex))])
    band_poles = np.concatenate([np.sqrt(-poles.astype(complex)), -np.sqrt(-poles.astype(complex))])
    return band_zeros, band_poles


def coefficients(zeros, poles):
    """Numerator and denominator in powers of z^-1, both starting at 1."""
    numerator = np.real_if_close(np.poly(zeros), tol=1e6).real
    denominator = np.real_if_close(np.poly(poles), tol=1e6).real
    return numerator, denominator


def response(zeros, poles, frequency_over_fs):
    z = np.exp(2j * np.pi * np.asarray(frequency_over_fs))
    numerator = np.prod([z - zero for zero in zeros], axis=0)
    denominator = np.prod([z - pole for pole in poles], axis=0)
    return numerator / denominator
