"""Kedrin behavioural model

Output A carries

    i_A(t) = sum_k I_k (1 + e_k) [a_k(t) + r_k(t) s_k(t)]
             - d/dt Q_A(x_A(t), v_A(t)) - J_A(x_A(t), v_A(t)) + n_A(t)

and output B the same with a and b exchanged and s_k replaced by 1 - s_k. a_k
and b_k are the shares of cell k's current that its two switches pass. Each
moves as a ramp of width w centred on the launching clock edge t_n plus the
segment's on or off delay, the IOUTA side plus half the true-to-complement
skew and the IOUTB side minus half, plus the cell's own error of that edge
and the charge transfer's advance:

    turn to IOUTA:  a_k at t_n + on + skew / 2 + da_on_k - g (v_B(t_n) - v_mid)
                    b_k at t_n + off - skew / 2 + db_off_k - g (v_B(t_n) - v_mid)
    turn to IOUTB:  a_k at t_n + off + skew / 2 + da_off_k - g (v_A(t_n) - v_mid)
                    b_k at t_n + on - skew / 2 + db_on_k - g (v_A(t_n) - v_mid)

A cell's common node settles at a level that follows the output it is steered
to, so each turn moves a charge C_n kappa (v_F - v_mid) from the output F that
the cell leaves to the one it joins, beyond what Q_A holds. Both steps of the
turn carry it by moving earlier by g (v_F - v_mid), where g = C_n kappa / I_k
is the segment's, v_F is F's settled voltage before the edge and v_mid is half
the full-scale swing. e_k is the cell's relative current error, and every
error is 0 unless the record is given its own. What neither switch passes,
h_k = 1 - a_k - b_k, is held back on the common node and returned as r_k, h_k
low-passed with the return time, to the side that the cell turns to (s_k is 1
from the start of a turn to IOUTA and 0 from the start of a turn to IOUTB).
x_A is the share of full scale steered to A, and v_A the voltage of A's load.
Q_A and J_A are the integrals from 0 V of the output capacitance and
conductance that the admittance block simulation gives over code and voltage,
taken bin by bin at the bin's own frequency. n_A is noise drawn from the
.noise density of bias and array, an estimate for a clocked circuit.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.signal import lfilter

from kedrin.measure.linearity import steering
from kedrin.measure.spectrum import tone_figures

BITS = 10
TOP = 2**BITS - 1
CELLS = 25
WEIGHTS = np.array([128] * 7 + [8] * 15 + [4, 2, 1], dtype=float)
SEGMENT_OF_CELL = ["msb"] * 7 + ["mid"] * 15 + ["lsb4", "lsb2", "lsb1"]
SEGMENTS = ("msb", "mid", "lsb4", "lsb2", "lsb1")
LOAD = 100.0
LOAD_CAPACITANCE = 2e-12
VOLTAGE_STEPS = 101


class ModelError(Exception):
    pass


def thermometer(codes):
    """Cell states (1 steers to IOUTA), cells by rows, one column a code."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ModelError("codes must be a non-empty flat list")
    if np.any((codes < 0) | (codes > TOP)) or np.any(codes != np.round(codes)):
        raise ModelError(f"codes must be integers from 0 to {TOP}")
    return steering()[codes.astype(int)].T.astype(float)


@dataclass
class Transition:
    on_delay: float
    off_delay: float
    skew: float
    edge: float
    return_time: float

    def check(self, segment, period):
        for name in ("on_delay", "off_delay", "skew", "edge", "return_time"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise ModelError(f"transition {segment}: {name} is not a number")
        if self.edge <= 0 or self.return_time <= 0:
            raise ModelError(f"transition {segment}: edge and return time must be positive")
        latest = max(self.on_delay, self.off_delay) + abs(self.skew) / 2 + self.edge / 2
        earliest = min(self.on_delay, self.off_delay) - abs(self.skew) / 2 - self.edge / 2
        if earliest < 0 or latest > period:
            raise ModelError(f"transition {segment}: a ramp leaves its own sample "
                             f"({earliest * 1e12:.1f} to {latest * 1e12:.1f} ps)")


class Admittance:
    """Output admittance of one side over code share, voltage and frequency."""

    def __init__(self, shares, volts, frequencies, values):
        self.shares = np.asarray(shares, dtype=float)
        self.volts = np.asarray(volts, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.values = np.asarray(values, dtype=complex)
        expected = (self.frequencies.size, self.shares.size, self.volts.size)
        if self.values.shape != expected:
            raise ModelError(f"admittance: table of shape {self.values.shape}, expected {expected}")
        if not np.all(np.isfinite(self.values)):
            raise ModelError("admittance: table holds values that are not numbers")
        for name, axis in (("shares", self.shares), ("volts", self.volts),
                           ("frequencies", self.frequencies)):
            if axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"admittance: {name} must rise, with two values at least")
        capacitance = self.values.imag / (2 * np.pi * self.frequencies[:, None, None])
        conductance = self.values.real

        # Integrate capacitance and conductance over voltage from 0 V
        grid = np.linspace(self.volts[0], self.volts[-1], VOLTAGE_STEPS)
        self.charge, self.current = [], []
        for index in range(self.frequencies.size):
            for table, store in ((capacitance[index], self.charge), (conductance[index], self.current)):
                dense = np.array([np.interp(grid, self.volts, row) for row in table])
                integral = np.concatenate(
                    [np.zeros((dense.shape[0], 1)),
                     np.cumsum(0.5 * (dense[:, 1:] + dense[:, :-1]) * np.diff(grid), axis=1)], axis=1)
                store.append(RegularGridInterpolator((self.shares, grid), integral))
        self._capacitance = RegularGridInterpolator((self.shares, self.volts), capacitance[1])

    @classmethod
    def from_parameters(cls, table):
        try:
            real, imag = np.asarray(table["real"], dtype=float), np.asarray(table["imag"], dtype=float)
            if real.shape != imag.shape:
                raise ModelError(f"admittance: real part of shape {real.shape}, imaginary {imag.shape}")
            values = real + 1j * imag
            shares = np.asarray(table["codes"], dtype=float) / TOP
            return cls(shares, table["volts"], table["frequencies"], values)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"admittance: the block simulation's table is incomplete ({error})") from None

    def capacitance(self, share, volts):
        """Output capacitance at the tone, at one share of full scale and voltage."""
        return float(self._capacitance([[share, self._clip(volts)]])[0])

    def _clip(self, volts):
        return np.clip(volts, self.volts[0], self.volts[-1])

    def drawn(self, share, volts, frequencies):
        """Spectrum of the current that the DAC draws from its own output, bin by bin.

        The charge and conductance waveforms are formed with the table of each
        simulated frequency, and each bin takes their spectra interpolated
        linearly to its own frequency.
        """
        points = np.column_stack([np.clip(share, self.shares[0], self.shares[-1]), self._clip(volts)])
        size = share.size
        spectra = []
        for charge, current in zip(self.charge, self.current):
            q = np.fft.rfft(charge(points)) / size
            j = np.fft.rfft(current(points)) / size
            spectra.append(2j * np.pi * frequencies * q + j)
        spectra = np.array(spectra)
        result = np.empty(frequencies.size, dtype=complex)
        for part in (np.real, np.imag):
            values = part(spectra)
            interpolated = np.array([np.interp(f, self.frequencies, values[:, m])
                                     for m, f in enumerate(frequencies)])
            if part is np.real:
                result.real = interpolated
            else:
                result.imag = interpolated
        return result


class Parameters:
    """Every parameter of the model, from the block simulations at one corner."""

    def __init__(self, cell_currents, transitions, admittance=None, noise=None, gm_over_id=None, transfer=None):
        self.cell_currents = np.asarray(cell_currents, dtype=float)
        if self.cell_currents.shape != (CELLS,) or not np.all(self.cell_currents > 0):
            raise ModelError(f"cell currents: expected {CELLS} positive currents")
        missing = [segment for segment in SEGMENTS if segment not in transitions]
        if missing:
            raise ModelError(f"transitions missing for {', '.join(missing)}")
        self.transitions = transitions
        self.admittance = admittance
        self.noise = noise
        self.gm_over_id = gm_over_id or {}
        self.transfer = {segment: 0.0 for segment in SEGMENTS} if transfer is None else dict(transfer)
        lost = [segment for segment in SEGMENTS if not np.isfinite(self.transfer.get(segment, np.nan))]
        if lost:
            raise ModelError(f"charge transfer missing for {', '.join(lost)}")

    @classmethod
    def from_dict(cls, data):
        """Parameters from the block simulations' record, checked item by item."""
        for key in ("cell_currents", "transitions", "admittance", "noise", "transfer"):
            if key not in data:
                raise ModelError(f"the block simulations give no '{key}'")
        transitions = {}
        for segment, values in data["transitions"].items():
            try:
                transitions[segment] = Transition(
                    float(values["on_delay"]), float(values["off_delay"]), float(values["skew"]),
                    float(values["edge"]), float(values["return_time"]))
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"transition {segment}: bad or missing value ({error})") from None

        # The 2 LSB cell is not stepped, so it takes the mean of the 4 and 1 LSB cells
        if "lsb2" not in transitions and {"lsb4", "lsb1"} <= set(transitions):
            four, one = transitions["lsb4"], transitions["lsb1"]
            transitions["lsb2"] = Transition(*[0.5 * (getattr(four, name) + getattr(one, name))
                                               for name in Transition.__dataclass_fields__])
        noise = data["noise"]
        try:
            frequencies = np.asarray(noise["frequencies"], dtype=float)
            density = np.asarray(noise["current_density"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"noise: bad or missing density ({error})") from None
        if frequencies.size < 2 or frequencies.shape != density.shape or np.any(density < 0):
            raise ModelError("noise: the density must be a non-negative list over rising frequency")
        try:
            transfer = {segment: float(value) for segment, value in data["transfer"].items()}
        except (AttributeError, TypeError, ValueError) as error:
            raise ModelError(f"charge transfer: bad value ({error})") from None
        if "lsb2" not in transfer and {"lsb4", "lsb1"} <= set(transfer):
            transfer["lsb2"] = 0.5 * (transfer["lsb4"] + transfer["lsb1"])
        return cls(data["cell_currents"], transitions, Admittance.from_parameters(data["admittance"]),
                   (frequencies, density), data.get("gm_over_id"), transfer)

    @classmethod
    def ideal(cls, full_scale=2e-3, period=5e-9):
        """A DAC with exact currents, no delay spread, no admittance and no noise."""
        step = Transition(period / 4, period / 4, 0.0, period / 100, period / 100)
        return cls(full_scale * WEIGHTS / TOP, {segment: step for segment in SEGMENTS})

    def check(self, period):
        for segment in SEGMENTS:
            self.transitions[segment].check(segment, period)


EDGE_ERRORS = ("a_on", "b_off", "a_off", "b_on")


@dataclass
class CellErrors:
    """Each cell's own errors: relative current, and the shift of each of its four switch edges in seconds.

    a_on and b_off are the edges of a turn to IOUTA, a_off and b_on those of a
    turn to IOUTB.
    """

    current: np.ndarray = None
    a_on: np.ndarray = None
    b_off: np.ndarray = None
    a_off: np.ndarray = None
    b_on: np.ndarray = None

    def __post_init__(self):
        for name in self.__dataclass_fields__:
            value = getattr(self, name)
            value = np.zeros(CELLS) if value is None else np.array(value, dtype=float)
            if value.shape != (CELLS,) or not np.all(np.isfinite(value)):
                raise ModelError(f"cell errors: {name} must be {CELLS} numbers")
            setattr(self, name, value)

    def edges(self, cell):
        return tuple(getattr(self, name)[cell] for name in EDGE_ERRORS)

    def check(self, parameters, period, advances=None):
        """Fail if a cell's ramps leave their own sample with its errors and the transfer's advances."""
        for cell in range(CELLS):
            nominal = parameters.transitions[SEGMENT_OF_CELL[cell]]
            shifts = self.edges(cell)
            advance = np.zeros(1) if advances is None else np.asarray(advances[cell])
            latest = (max(nominal.on_delay, nominal.off_delay) + abs(nominal.skew) / 2 + max(shifts)
                      - advance.min())
            earliest = (min(nominal.on_delay, nominal.off_delay) - abs(nominal.skew) / 2 + min(shifts)
                        - advance.max())
            if earliest - nominal.edge / 2 < 0 or latest + nominal.edge / 2 > period:
                raise ModelError(f"cell {cell}: its errors move a ramp out of its own sample")


def cell_shares(t, states, period, transition, edges=(0.0, 0.0, 0.0, 0.0), advance=None):
    """a(t), b(t) and the returned share r(t) of one cell.

    edges shifts the cell's a_on, b_off, a_off and b_on ramps, and advance[n]
    moves both ramps of a turn at sample n earlier.
    """
    previous = np.roll(states, 1)
    changes = np.nonzero(states != previous)[0]
    launch = period * changes
    to_a = states[changes] > previous[changes]
    half = transition.edge / 2
    a_on, b_off, a_off, b_on = edges
    common = 0.0 if advance is None else -np.asarray(advance)[changes]
    a_centre = (launch + np.where(to_a, transition.on_delay + a_on, transition.off_delay + a_off)
                + transition.skew / 2 + common)
    b_centre = (launch + np.where(to_a, transition.off_delay + b_off, transition.on_delay + b_on)
                - transition.skew / 2 + common)
    a = ramps(t, previous[0], a_centre, half, states[changes])
    b = ramps(t, 1 - previous[0], b_centre, half, 1 - states[changes])

    # Return what the common node held back to the side that the cell now steers to
    held = 1.0 - a - b
    decay = np.exp(-(t[1] - t[0]) / transition.return_time)
    returned = lfilter([1 - decay], [1, -decay], held)
    start = np.minimum(a_centre, b_centre) - half
    to_side_a = ramps(t, previous[0], start, 0.0, states[changes])
    return a, b, returned * to_side_a, returned * (1 - to_side_a)


def ramps(t, start, centres, half, targets):
    """Piecewise-linear level that ramps to each target, centred on each time."""
    if np.size(centres) == 0:
        return np.full(t.shape, float(start))
    knots_t = np.concatenate([[t[0]], np.ravel(np.column_stack([centres - half, centres + half]))])
    levels = np.concatenate([[start], np.ravel(np.column_stack([np.r_[start, targets[:-1]], targets]))])
    return np.interp(t, knots_t, levels)


def load_impedance(frequencies):
    return LOAD / (1 + 2j * np.pi * frequencies * LOAD * LOAD_CAPACITANCE)


def output_spectra(codes, period, parameters, points=1000, seed=1, noise=True, errors=None):
    """Spectra of both output currents over one period of a repeating code record.

    Coefficient m is (1 / record length) times the integral against
    exp(-j 2 pi m t / length), so a cosine of amplitude A gives A / 2.
    errors, a CellErrors, adds each cell's own current and timing errors.
    """
    return state_spectra(thermometer(codes), period, parameters, points, seed, noise, errors)


def state_spectra(states, period, parameters, points=1000, seed=1, noise=True, errors=None):
    """Spectra of both output currents for cell states given directly, cells by rows."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[0] != CELLS or not np.all((states == 0) | (states == 1)):
        raise ModelError(f"cell states must be {CELLS} rows of 0 and 1")
    parameters.check(period)
    errors = CellErrors() if errors is None else errors
    currents = parameters.cell_currents * (1 + errors.current)

    # Advance each turn by the charge transfer, from the settled load voltages before its edge
    before = {"a": LOAD * (currents @ np.roll(states, 1, axis=1)),
              "b": LOAD * (currents @ (1 - np.roll(states, 1, axis=1)))}
    middle = LOAD * currents.sum() / 2
    advances = [parameters.transfer[SEGMENT_OF_CELL[cell]]
                * (np.where(states[cell] > 0, before["b"], before["a"]) - middle) for cell in range(CELLS)]
    errors.check(parameters, period, advances)
    size = states.shape[1] * points
    t = np.arange(size) * (period / points)
    frequencies = np.fft.rfftfreq(size, period / points)
    current = {"a": np.zeros(size), "b": np.zeros(size)}
    share = {"a": np.zeros(size), "b": np.zeros(size)}
    for cell in range(CELLS):
        transition = parameters.transitions[SEGMENT_OF_CELL[cell]]
        a, b, return_a, return_b = cell_shares(t, states[cell], period, transition, errors.edges(cell),
                                               advances[cell])
        current["a"] += currents[cell] * (a + return_a)
        current["b"] += currents[cell] * (b + return_b)
        share["a"] += WEIGHTS[cell] * a / TOP
        share["b"] += WEIGHTS[cell] * b / TOP

    spectra = {}
    generator = np.random.default_rng(seed)
    for side in ("a", "b"):
        spectrum = np.fft.rfft(current[side]) / size

        # Subtract what the DAC's own admittance draws at the load's voltage
        if parameters.admittance is not None:
            volts = np.fft.irfft(spectrum * size * load_impedance(frequencies), n=size)
            spectrum = spectrum - parameters.admittance.drawn(share[side], volts, frequencies)

        # Add noise of the .noise density, one independent draw a side
        if noise and parameters.noise is not None:
            noise_frequencies, density = parameters.noise
            level = np.interp(frequencies, noise_frequencies, density)
            sigma = np.sqrt(level**2 / (size * period / points) / 4)
            drawn = sigma * (generator.standard_normal(frequencies.size)
                             + 1j * generator.standard_normal(frequencies.size))
            drawn[0] = 0
            spectrum = spectrum + drawn
        spectra[side] = spectrum
    return spectra


def power(coefficients, half):
    """Single-sided power of bins 0 to half."""
    result = np.abs(coefficients[: half + 1]) ** 2
    result[1:] *= 2
    return result


def tone_record(codes, cycles, period, parameters, points=1000, seed=1, noise=True, errors=None):
    """Differential and single-ended figures of a one-tone record, DC to half the rate."""
    spectra = output_spectra(codes, period, parameters, points, seed, noise, errors)
    half = len(codes) // 2
    differential = tone_figures(power(spectra["a"] - spectra["b"], half), cycles)
    single = tone_figures(power(spectra["a"], half), cycles)
    return differential, single


def multitone_codes(bins, samples, seed=1):
    """Codes of equal tones at the given bins, fixed-seed phases, the sum scaled to full scale."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    n = np.arange(samples)
    wave = sum(np.cos(2 * np.pi * k * n / samples + phase) for k, phase in zip(bins, phases))
    wave = (wave - wave.min()) / (wave.max() - wave.min())
    return np.round(wave * TOP).astype(int)


def multitone_sfdr(codes, bins, period, parameters, points=500, seed=1, noise=True):
    """SFDR of a multitone record against its weakest tone, differential, DC to half the rate."""
    spectra = output_spectra(codes, period, parameters, points, seed, noise)
    half = len(codes) // 2
    levels = power(spectra["a"] - spectra["b"], half)
    tones = levels[list(bins)]
    spurs = np.delete(levels[1:], [k - 1 for k in bins])
    return float(10 * np.log10(tones.min() / spurs.max()))


def static_levels(parameters, errors=None):
    """IOUTA current at every code on its load, settled, with the DC admittance."""
    currents = parameters.cell_currents * (1 + (0 if errors is None else errors))
    codes = np.arange(TOP + 1)
    levels = currents @ thermometer(codes)
    if parameters.admittance is None:
        return levels
    shares = WEIGHTS @ thermometer(codes) / TOP

    # Solve v = R (I_cells - J(x, v)) with the near-DC conductance, a few fixed-point steps
    conductance = parameters.admittance.current[0]
    volts = LOAD * levels
    for _ in range(5):
        drawn = conductance(np.column_stack([shares, parameters.admittance._clip(volts)]))
        volts = LOAD * (levels - drawn)
    return volts / LOAD
