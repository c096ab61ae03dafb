"""Figures of the whole filter from the eleven-phase model with the block figures of one corner."""

from dataclasses import replace

import numpy as np

from reeve import model, netlist, ook, synthesis
from reeve.common import ORDER, SAMPLE_RATE

GAIN_FREQUENCIES_HZ = (20e3, 90e3)

STOPBAND_HZ = (150e3, 250e3)
STOPBAND_POINTS = 2001
ATTENUATION_MIN_DB = 56.0
YIELD_DRAWS = 200
YIELD_SEED = 20
# The stopband grid is a run of bins of one FFT of the impulse response, 50 Hz apart.
STOPBAND_STEP_HZ = (STOPBAND_HZ[1] - STOPBAND_HZ[0]) / (STOPBAND_POINTS - 1)
STOPBAND_FFT = round(SAMPLE_RATE / STOPBAND_STEP_HZ)
STOPBAND_FIRST_BIN = round(STOPBAND_HZ[0] / STOPBAND_STEP_HZ)

THD_FREQUENCY_HZ = 20e3
THD_PEAK_V = 0.4
THD_SAMPLES = 1000

SLICER_THRESHOLD_V = 0.1


def switches(table):
    """Widths of the switches whose charge the model places, as the netlist draws them."""
    feedback = tuple(netlist.switch_counts(table.integrating(i).value()).summing for i in range(1, ORDER + 2))
    top = {}
    for dump, caps in netlist.dump_groups(table).items():
        for sample, units in netlist.dump_counts(caps).samples.items():
            top[(dump, sample)] = units
    # one unit on each plate of C6, and only the top plate's charge reaches the island
    return model.Switches(feedback, top, 1)


def gain_deviation_db(table, parameters, frequency_hz, design):
    """Small-signal gain of the model less the synthesized response, dB, at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    linear = model.linear_map(table, parameters, disturbances=False, switches=switches(table))
    modelled = linear.response(frequencies)[:, model.PHASES - 1]
    reference = design.realization.response(frequencies)
    deviation = 20 * np.log10(np.abs(modelled)) - 20 * np.log10(np.abs(reference))
    return float(deviation[0]) if np.ndim(frequency_hz) == 0 else deviation


def least_attenuation_db(linear):
    """Least attenuation from 150 to 250 kHz on the stopband grid, from a small-signal model."""
    impulse = linear.impulse()[:, linear.inputs.index(("u",))]
    spectrum = np.fft.rfft(impulse, STOPBAND_FFT)[STOPBAND_FIRST_BIN:STOPBAND_FIRST_BIN + STOPBAND_POINTS]
    return float(np.min(-20 * np.log10(np.abs(spectrum))))


def stopband_yield_pct(table, parameters, draws=YIELD_DRAWS, seed=YIELD_SEED, sigma_scale=1.0):
    """Share of capacitor-mismatch draws whose stopband holds 56 dB, and the worst draw's least
    attenuation in dB. Each draw replaces the capacitor errors of parameters."""
    if draws < 1:
        raise ValueError("the yield needs at least one draw")
    rng = np.random.default_rng(seed)
    widths = switches(table)
    attenuations = []
    for _ in range(draws):
        errors = model.draw_cap_errors(table, rng, parameters.ca, parameters.dw, sigma_scale)
        linear = model.linear_map(table, replace(parameters, cap_errors=errors), disturbances=False, switches=widths)
        attenuations.append(least_attenuation_db(linear))
    attenuations = np.array(attenuations)
    return 100.0 * np.mean(attenuations >= ATTENUATION_MIN_DB), float(np.min(attenuations))


def output_spectrum(table, parameters, frequency_hz=THD_FREQUENCY_HZ, peak_v=THD_PEAK_V, samples=THD_SAMPLES):
    """FFT of the output for a sine through the time-domain model after its start-up, and the
    bin of the fundamental."""
    periods = frequency_hz * samples / SAMPLE_RATE
    if abs(periods - round(periods)) > 1e-9 or round(periods) < 1 or 2 * round(periods) >= samples:
        raise ValueError(f"{samples} samples do not hold a whole number of periods of {frequency_hz:g} Hz")
    k = np.arange(synthesis.TAIL_SAMPLES + samples)
    u = peak_v * np.sin(2 * np.pi * frequency_hz / SAMPLE_RATE * k)
    y = model.simulate(table, u, parameters, switches(table))[synthesis.TAIL_SAMPLES:]
    return np.fft.rfft(y), int(round(periods))


def thd_dbc(table, parameters, frequency_hz=THD_FREQUENCY_HZ, peak_v=THD_PEAK_V):
    """Every harmonic against the fundamental, dBc. The harmonics fold onto the multiples of the
    fundamental's bin below half the sample rate."""
    spectrum, fundamental = output_spectrum(table, parameters, frequency_hz, peak_v)
    harmonics = spectrum[2 * fundamental::fundamental]
    return float(10 * np.log10(np.sum(np.abs(harmonics) ** 2) / np.abs(spectrum[fundamental]) ** 2))


def noise_uvrms(table, parameters):
    return float(np.sqrt(model.output_noise_v2(table, parameters, switches(table))) * 1e6)


def ook_decisions(table, parameters):
    """Output of the 32-bit OOK pattern at each bit's decision sample, the pattern and the delay."""
    pattern = synthesis.ook_long_pattern()
    widths = switches(table)
    y = model.simulate(table, synthesis.ook_input(pattern), parameters, widths)

    # the model's own step response at the OOK level, scaled to a unit step
    length = synthesis.TAIL_SAMPLES
    step = (model.simulate(table, np.full(length, synthesis.OOK_STEP_V), parameters, widths)
            - model.simulate(table, np.zeros(length), parameters, widths)) / synthesis.OOK_STEP_V
    delay = ook.decision_delay(step, synthesis.OOK_SAMPLES_PER_BIT)
    samples = synthesis.STEP_SAMPLE + synthesis.OOK_SAMPLES_PER_BIT * np.arange(len(pattern)) + delay
    return y[samples], pattern, delay


def ook_bits_correct(table, parameters):
    """Bits of the 32-bit OOK pattern that the slicer, with its offset, decides right."""
    levels, pattern, _ = ook_decisions(table, parameters)
    decided = levels > SLICER_THRESHOLD_V + parameters.slicer_offset_v
    return int(np.sum(decided == np.array([bit == "1" for bit in pattern])))
