"""1.5-bit bandpass delta-sigma loop with LFSR dither."""

import numpy as np

from . import ntf

# maximal-length Fibonacci taps, of four different lengths
LFSR_TAPS = {17: (17, 14), 19: (19, 6, 2, 1), 23: (23, 18), 29: (29, 27)}
LFSR_SEEDS = {17: 0x1ACE5, 19: 0x5EED1, 23: 0x2BEEF7, 29: 0x0C0FFEE}
DITHER_RMS = 0.25
WORD_BITS = 8


class Lfsr:
    def __init__(self, length, seed):
        self.length = length
        self.taps = LFSR_TAPS[length]
        self.state = seed & ((1 << length) - 1)
        if self.state == 0:
            raise ValueError("an LFSR seed must not be zero")

    def step(self):
        feedback = 0
        for tap in self.taps:
            feedback ^= (self.state >> (tap - 1)) & 1
        self.state = ((self.state << 1) | feedback) & ((1 << self.length) - 1)
        return feedback

    def word(self, bits=WORD_BITS):
        value = 0
        for _ in range(bits):
            value = (value << 1) | self.step()
        return value


def dither(count, rms=DITHER_RMS, seeds=None):
    """Sum of four uniform words, near-Gaussian, zero mean, in LSB."""
    seeds = seeds or LFSR_SEEDS
    registers = [Lfsr(length, seeds[length]) for length in sorted(LFSR_TAPS)]
    levels = 1 << WORD_BITS
    uniform_rms = np.sqrt((levels**2 - 1) / 12.0) / levels
    scale = rms / (uniform_rms * np.sqrt(len(registers)))
    values = np.empty(count)
    for n in range(count):
        total = sum((r.word() + 0.5) / levels - 0.5 for r in registers)
        values[n] = scale * total
    return values


def quantize(value):
    if value >= 0.5:
        return 1
    if value <= -0.5:
        return -1
    return 0


def run(signal_in, zeros=None, poles=None, dither_rms=DITHER_RMS, seeds=None):
    """Codes in {-1, 0, 1} for an input in LSB (full scale is 1)."""
    if zeros is None or poles is None:
        zeros, poles = ntf.design()
    numerator, denominator = ntf.coefficients(zeros, poles)
    feedback = numerator - denominator
    order = len(denominator) - 1
    count = len(signal_in)
    noise = dither(count, dither_rms, seeds) if dither_rms > 0 else np.zeros(count)

    errors = np.zeros(order)
    filtered = np.zeros(order)
    codes = np.empty(count, dtype=int)
    for n in range(count):
        # (NTF - 1) e, strictly causal because both polynomials start at 1
        shaped = feedback[1:] @ errors - denominator[1:] @ filtered
        value = signal_in[n] + shaped
        code = quantize(value + noise[n])
        codes[n] = code
        errors = np.concatenate(([code - value], errors[:-1]))
        filtered = np.concatenate(([shaped], filtered[:-1]))
    return codes


def tones(count, frequencies_over_fs, amplitudes, phases=None):
    n = np.arange(count)
    phases = phases if phases is not None else np.zeros(len(frequencies_over_fs))
    return sum(a * np.cos(2 * np.pi * f * n + p)
               for f, a, p in zip(frequencies_over_fs, amplitudes, phases))
