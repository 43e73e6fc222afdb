import numpy as np
import pytest

from rfdac import FC_HZ, FS_HZ, PERIOD_S, TS_S, modulator, spectrum


def uneven_time(stop, count=40000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_carrier_of_known_tone():
    time = uneven_time(200e-9)
    amplitude = 0.1
    common = 0.38 + 0.05 * np.cos(2 * np.pi * FC_HZ * time)
    outp = common + amplitude / 2 * np.cos(2 * np.pi * FC_HZ * time + 0.3)
    outn = common - amplitude / 2 * np.cos(2 * np.pi * FC_HZ * time + 0.3)
    expected = 10 * np.log10(amplitude**2 / (2 * 100) / 1e-3)
    assert spectrum.carrier_dbm(time, outp, outn, 50e-9) == pytest.approx(expected, abs=0.02)


def test_carrier_ignores_other_lines():
    time = uneven_time(200e-9)
    tone = 0.1 * np.cos(2 * np.pi * FC_HZ * time)
    other = 0.3 * np.cos(2 * np.pi * FS_HZ / 4 * time) + 0.2 * np.cos(2 * np.pi * 5 * FS_HZ / 4 * time)
    alone = spectrum.carrier_dbm(time, tone, 0 * time, 50e-9)
    mixed = spectrum.carrier_dbm(time, tone + other, 0 * time, 50e-9)
    assert mixed == pytest.approx(alone, abs=0.01)


def test_carrier_needs_twelve_periods_and_a_record():
    time = uneven_time(100e-9)
    tone = np.cos(2 * np.pi * FC_HZ * time)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.carrier_dbm(time, tone, 0 * tone, 10e-9, periods=11)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.carrier_dbm(time, tone, 0 * tone, 50e-9, periods=12)


def held_waveform(codes, step, first_edge=0.0):
    count = int(len(codes) * TS_S / step)
    times = first_edge + step * np.arange(count)
    return times, spectrum.held_codes(codes, first_edge, times)


def linear_network(codes, current, impedance, step):
    """Load voltage of a current DAC into impedance(f), by circular convolution."""
    times, drive = held_waveform(codes, step)
    frequencies = np.fft.rfftfreq(len(drive), step)
    voltage = np.fft.irfft(np.fft.rfft(current * drive) * impedance(frequencies), len(drive))
    return times, voltage


def tank(frequencies, resistance=25.0, quality=6.0, centre=FC_HZ):
    detune = quality * (frequencies / centre - centre / np.maximum(frequencies, 1.0))
    return resistance / (1 + 1j * detune)


def test_rejection_of_a_linear_network_with_its_load_resistor():
    load = 50.0
    step = TS_S / 72
    frequencies = (FC_HZ, FC_HZ - 50e6, FC_HZ + 50e6)
    codes = modulator.run(modulator.tones(1400, [0.25, 0.25 - 50e6 / FS_HZ, 0.25 + 50e6 / FS_HZ], [0.2] * 3))

    def whole(f):
        z = tank(f)
        return load * z / (load + z)

    times, voltage = linear_network(codes, 15e-3, whole, step)
    h = spectrum.transfer(times, voltage, codes, 0.0, frequencies, 400e-9, 2000e-9)

    expected = whole(np.array(frequencies))
    assert abs(h[0]) == pytest.approx(15e-3 * abs(expected[0]), rel=0.02)
    for index in (1, 2):
        true_db = 20 * np.log10(abs(expected[0]) / abs(expected[index]))
        assert spectrum.rejection_db(h[0], h[index]) == pytest.approx(true_db, abs=0.3)

    # the port current leaves out R_L, so V over it reads the tank alone (finding R3)
    port = tank(np.array(frequencies))
    port_db = 20 * np.log10(abs(port[0]) / abs(port[1]))
    measured_db = spectrum.rejection_db(h[0], h[1])
    known_factor_db = 20 * np.log10(abs(load / (load + port[0])) / abs(load / (load + port[1])))
    assert measured_db == pytest.approx(port_db + known_factor_db, abs=0.3)
    assert abs(measured_db - port_db) > 1.0


def test_transfer_refuses_a_window_outside_the_codes():
    codes = np.ones(100)
    times = np.linspace(0, 100 * TS_S, 5000)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.transfer(times, np.cos(times), codes, 0.0, [FC_HZ], 0.0, 150 * TS_S)


def square_law_reading(time, signal, offset=0.5, gain=0.8):
    return offset + gain * np.mean(signal**2)


def test_detector_error_with_two_lines():
    time = np.arange(0, 400e-9, TS_S / 72)
    full = 0.1 * np.cos(2 * np.pi * FC_HZ * time)
    carrier = 0.05 * np.cos(2 * np.pi * FC_HZ * time)
    extra = 0.03 * np.cos(2 * np.pi * 3 * FS_HZ / 8 * time)
    zero = square_law_reading(time, 0 * time)
    reading_full = square_law_reading(time, full)
    reading_half = square_law_reading(time, carrier + extra)
    power = lambda amplitude: 10 * np.log10(amplitude**2 / 200 / 1e-3)
    error = spectrum.detector_error_db(zero, reading_full, reading_half, power(0.1), power(0.05))
    assert error == pytest.approx(10 * np.log10(1 + 0.03**2 / 0.05**2), abs=0.01)

    exact = spectrum.detector_error_db(zero, reading_full, square_law_reading(time, carrier), power(0.1), power(0.05))
    assert exact == pytest.approx(0.0, abs=0.01)


def test_detector_error_refuses_readings_that_do_not_shift():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.detector_error_db(0.5, 0.5, 0.6, -13.0, -19.0)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.detector_error_db(0.5, 0.6, 0.4, -13.0, -19.0)


def test_supply_power_sign_and_value():
    time = np.linspace(0, 10e-9, 101)
    current = -10e-3 * np.ones_like(time)
    assert spectrum.mean_power_mw(time, current, 1.8, 0, 10e-9) == pytest.approx(18.0)
    ramp = -np.linspace(0, 20e-3, 101)
    assert spectrum.mean_power_mw(time, ramp, 1.8, 0, 10e-9) == pytest.approx(18.0)


def test_crossings_of_a_known_sine():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.sin(2 * np.pi * 1e9 * (time - 0.1e-9))
    found = spectrum.crossings(time, wave, 0.5e-9, 3e-9)
    assert found == pytest.approx([0.6e-9, 1.1e-9, 1.6e-9, 2.1e-9, 2.6e-9], abs=1e-13)


def test_nearest_offsets_sign_and_order():
    boundaries = [1.0e-9, 1.5e-9, 2.0e-9]
    edges = [1.47e-9, 1.56e-9]
    forward = spectrum.nearest_offsets(edges, boundaries)
    backward = spectrum.nearest_offsets(edges, boundaries[::-1])
    assert forward == pytest.approx([-0.03e-9, 0.06e-9])
    assert backward == pytest.approx(forward)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.nearest_offsets([], boundaries)


def test_window_coherent_gain():
    times = spectrum.grid(0, 36 * PERIOD_S, TS_S / 72)
    wave = 0.7 * np.cos(2 * np.pi * FC_HZ * times)
    for kind in ("rectangular", "blackman-harris"):
        assert abs(spectrum.line(times, wave, FC_HZ, kind)) == pytest.approx(0.7, rel=1e-3)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.window("hann", 10)
