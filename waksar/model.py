"""Behavioural model of waksar: boxcar sampling, charge sharing, monotonic SAR and comparator."""

from dataclasses import dataclass, field

import numpy as np

from .measure import CODES, LSB_INPUT, LSB_NODE, sndr_db

UNIT_FF = 9.25
BANK_UNITS = 128
DAC_UNITS = [256, 128, 64, 32, 16, 8, 4, 2, 1]
K_BOLTZMANN = 1.380649e-23


@dataclass
class Parameters:
    vref: float = 1.2
    temperature_c: float = 27.0
    # capacitors in fF, per side: DAC bits MSB first then the dummy, banks [bank][capacitor]
    dac_p: np.ndarray = field(default_factory=lambda: np.array(DAC_UNITS + [1]) * UNIT_FF)
    dac_n: np.ndarray = field(default_factory=lambda: np.array(DAC_UNITS + [1]) * UNIT_FF)
    bank_p: np.ndarray = field(default_factory=lambda: np.full((2, 4), BANK_UNITS * UNIT_FF))
    bank_n: np.ndarray = field(default_factory=lambda: np.full((2, 4), BANK_UNITS * UNIT_FF))
    node_parasitic_ff: float = 0.0
    comparator_offset_v: float = 0.0
    comparator_noise_v: float = 0.0
    sampling_noise_v: float | None = None

    @classmethod
    def with_mismatch(cls, sigma, seed, **values):
        rng = np.random.default_rng(seed)
        base = cls(**values)

        def drawn(units):
            units = np.asarray(units, dtype=float)
            return units * UNIT_FF * (1 + rng.normal(0, sigma / np.sqrt(np.maximum(units, 1))))

        base.dac_p = drawn(DAC_UNITS + [1])
        base.dac_n = drawn(DAC_UNITS + [1])
        base.bank_p = drawn(np.full((2, 4), BANK_UNITS))
        base.bank_n = drawn(np.full((2, 4), BANK_UNITS))
        return base


def kt_over_c_v(parameters, capacitance_ff):
    return np.sqrt(K_BOLTZMANN * (parameters.temperature_c + 273.15) / (capacitance_ff * 1e-15))


def shared_node(samples, bank, dac, parasitic_ff, vref):
    """Node voltage once a bank holding `samples` is shared onto a DAC reset to VREF."""
    charge = np.dot(bank, samples) + (dac.sum() + parasitic_ff) * vref
    return charge / (bank.sum() + dac.sum() + parasitic_ff)


def convert(parameters, positive, negative, bank=0, rng=None):
    """One conversion of four samples per side; returns (code, residue at the node in V)."""
    p = parameters
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if rng is not None:
        sigma = p.sampling_noise_v
        if sigma is None:
            sigma = kt_over_c_v(p, p.bank_p[bank].mean())
        positive = positive + rng.normal(0, sigma, 4)
        negative = negative + rng.normal(0, sigma, 4)
    total_p = p.bank_p[bank].sum() + p.dac_p.sum() + p.node_parasitic_ff
    total_n = p.bank_n[bank].sum() + p.dac_n.sum() + p.node_parasitic_ff
    node_p = shared_node(positive, p.bank_p[bank], p.dac_p, p.node_parasitic_ff, p.vref)
    node_n = shared_node(negative, p.bank_n[bank], p.dac_n, p.node_parasitic_ff, p.vref)

    code = 0
    for step in range(10):
        difference = node_p - node_n + p.comparator_offset_v
        if rng is not None and p.comparator_noise_v > 0:
            difference += rng.normal(0, p.comparator_noise_v)
        decision = difference > 0
        code = 2 * code + int(decision)
        if step < 9:
            if decision:
                node_p -= p.vref * p.dac_p[step] / total_p
            else:
                node_n -= p.vref * p.dac_n[step] / total_n
    return code, node_p - node_n + p.comparator_offset_v


def dc_transfer(parameters, inputs, common_mode=0.9, bank=0):
    """Code plus residue at DC differential inputs, noiseless, as the linearity bench reads it."""
    from .measure import code_with_residue

    points = []
    for value in inputs:
        code, residue = convert(parameters, [common_mode + value / 2] * 4, [common_mode - value / 2] * 4, bank)
        points.append(code_with_residue(code, residue))
    return np.array(points)


def boxcar_response(parameters, frequency, amplitude, phase, common_mode=0.9, bank=0):
    """Differential shared node voltage for a tone sampled four times, 250 ns apart."""
    times = np.arange(4) * 250e-9
    signal = amplitude / 2 * np.sin(2 * np.pi * frequency * times + phase)
    node_p = shared_node(common_mode + signal, parameters.bank_p[bank], parameters.dac_p,
                         parameters.node_parasitic_ff, parameters.vref)
    node_n = shared_node(common_mode - signal, parameters.bank_n[bank], parameters.dac_n,
                         parameters.node_parasitic_ff, parameters.vref)
    return node_p - node_n


def sine_sndr(parameters, frequency=20e3, level_dbfs=-1.0, count=4096, seed=1):
    """SNDR of a coherent tone near `frequency`, converted at 1 MS/s with the boxcar in front."""
    rate = 1e6
    cycles = int(round(frequency / rate * count)) | 1
    tone = cycles / count * rate
    amplitude = 10 ** (level_dbfs / 20) * parameters.vref
    rng = np.random.default_rng(seed)
    codes = np.empty(count)
    for index in range(count):
        times = index / rate + np.arange(4) * 250e-9
        value = amplitude * np.sin(2 * np.pi * tone * times)
        codes[index], _ = convert(parameters, 0.9 + value / 2, 0.9 - value / 2, index % 2, rng)
    return sndr_db(codes, rate, tone), tone
