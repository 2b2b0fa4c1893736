# ------------------------------------------------------------------------------
# ctloop.py : CIFF loop filter, ELD fit and pulse-response check
# ------------------------------------------------------------------------------
"""Time is in clocks (tau = t / Ts); a loop in volts holds volts_per_unit."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy import integrate, linalg

from .dtloop import STABILITY_LIMIT, full_scale, quantize

PULSE_SAMPLES = 64
PULSE_LIMIT = 1e-6
FIT_LIMIT = 1e-9
ODE_RTOL = 1e-11
ODE_ATOL = 1e-13


class CtLoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loop description
# ------------------------------------------------------------------------------

@dataclass
class CiffLoop:
    a: np.ndarray
    b1: float
    c: np.ndarray
    g: np.ndarray
    volts_per_unit: float = 1.0
    labels: dict = field(default_factory=dict)

    @property
    def order(self):
        return len(self.c)

    def resonators(self):
        """Index pairs (j, j + 1) of the states that close each resonator."""
        first = self.order % 2
        return [(j, j + 1) for j in range(first, self.order - 1, 2)]

    def matrices(self):
        """State matrix, input column, DAC column, output row and direct path."""
        order = self.order
        a_matrix = np.zeros((order, order))
        for j in range(1, order):
            a_matrix[j, j - 1] = self.c[j]
        for gain, (j, k) in zip(self.g, self.resonators()):
            a_matrix[j, k] = -gain
        b_input = np.zeros(order)
        b_input[0] = self.b1
        b_dac = np.zeros(order)
        b_dac[0] = -self.c[0]
        return a_matrix, b_input, b_dac, np.asarray(self.a[1:], dtype=float), float(self.a[0])

    def coefficients(self):
        """Named coefficients: a0..aN, b1, c1..cN, g1.."""
        names = {f"a{i}": float(value) for i, value in enumerate(self.a)}
        names["b1"] = float(self.b1)
        names |= {f"c{i + 1}": float(value) for i, value in enumerate(self.c)}
        names |= {f"g{i + 1}": float(value) for i, value in enumerate(self.g)}
        return names

    def to_dict(self):
        return {"coefficients": self.coefficients(), "volts_per_unit": self.volts_per_unit}

    @classmethod
    def from_dict(cls, data):
        try:
            names = data["coefficients"]
            order = sum(1 for key in names if key.startswith("c"))
            return cls(a=np.array([names[f"a{i}"] for i in range(order + 1)]),
                       b1=float(names["b1"]),
                       c=np.array([names[f"c{i + 1}"] for i in range(order)]),
                       g=np.array([names[f"g{i + 1}"] for i in range(order // 2)]),
                       volts_per_unit=float(data["volts_per_unit"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CtLoopError(f"loop record is incomplete or garbled: {error}") from error


# ------------------------------------------------------------------------------
# Exact discretisation
# ------------------------------------------------------------------------------

def hold_response(a_matrix, column, span=1.0):
    """exp(A span) and the state reached from rest under a held unit input."""
    order = len(column)
    block = np.zeros((order + 1, order + 1), dtype=np.result_type(a_matrix, column))
    block[:order, :order] = a_matrix * span
    block[:order, order] = column * span
    exponential = linalg.expm(block)
    return exponential[:order, :order], exponential[:order, order]


def pulse_response(loop, length=PULSE_SAMPLES):
    """Sampled response at y, in quantizer units, to v[0] = 1 unit."""
    a_matrix, _, b_dac, output, direct = loop.matrices()
    transition, state = hold_response(a_matrix, b_dac * loop.volts_per_unit)
    response = np.zeros(length)
    response[1] = -direct * loop.volts_per_unit
    for n in range(2, length):
        response[n] = output @ state
        state = transition @ state
    return response / loop.volts_per_unit


def fit(ntf):
    """CIFF coefficients whose pulse response equals L1 = 1 - 1/NTF."""
    order = ntf.order
    angles = np.sort(np.angle(ntf.zeros))
    positive = angles[angles > 1e-12]
    if len(positive) != order // 2 or not np.allclose(np.abs(ntf.zeros), 1.0):
        raise CtLoopError("the CIFF fit needs NTF zeros on the unit circle in conjugate pairs")

    ones = np.ones(order)
    loop = CiffLoop(a=np.zeros(order + 1), b1=1.0, c=ones.copy(), g=np.zeros(order // 2))
    loop.g = np.array([w ** 2 / loop.c[k] for w, (_, k) in zip(positive, loop.resonators())])

    # Each weight's column is the pulse response with that weight alone at one.
    length = 4 * order + 8
    columns = []
    for index in range(order + 1):
        probe = replace(loop, a=np.eye(order + 1)[index])
        columns.append(pulse_response(probe, length))
    system = np.array(columns).T
    target = ntf.loop_filter_response(length)
    weights, *_ = np.linalg.lstsq(system, target, rcond=None)

    residual = np.max(np.abs(system @ weights - target)) / np.max(np.abs(target))
    if residual > FIT_LIMIT:
        raise CtLoopError(f"no CIFF weights match L1: residual {residual:.3g}")
    loop.a = weights
    return loop


# ------------------------------------------------------------------------------
# Pulse-response check
# ------------------------------------------------------------------------------

def integrated_pulse_response(loop, length=PULSE_SAMPLES):
    """Pulse response from the ODE solver, piecewise over the DAC edges."""
    a_matrix, _, b_dac, output, direct = loop.matrices()
    unit = loop.volts_per_unit

    def derivative(level):
        return lambda tau, x: a_matrix @ x + b_dac * unit * level

    state = np.zeros(loop.order)
    samples = {0: output @ state}
    pieces = [(0.0, 1.0, 0.0), (1.0, 2.0, 1.0), (2.0, float(length - 1), 0.0)]
    for start, stop, level in pieces:
        times = np.arange(start, stop + 0.5)
        solution = integrate.solve_ivp(derivative(level), (start, stop), state, method="DOP853",
                                       t_eval=times, rtol=ODE_RTOL, atol=ODE_ATOL)
        if not solution.success:
            raise CtLoopError(f"ODE solver failed on [{start}, {stop}]: {solution.message}")
        for time, column in zip(solution.t, solution.y.T):
            samples[int(round(time))] = output @ column
        state = solution.y[:, -1]

    response = np.array([samples[n] for n in range(length)])
    response[1] -= direct * unit
    return response / unit


def pulse_error(loop, ntf, length=PULSE_SAMPLES):
    """Largest error of the integrated pulse response, relative to L1's largest sample."""
    target = ntf.loop_filter_response(length)
    response = integrated_pulse_response(loop, length)
    return float(np.max(np.abs(response - target)) / np.max(np.abs(target)))


# ------------------------------------------------------------------------------
# Loop simulation
# ------------------------------------------------------------------------------

@dataclass
class CtRun:
    v: np.ndarray
    peaks: np.ndarray
    stable: bool


def simulate(loop, amplitude, tone, points, levels, substeps=16, settle=0, phase=0.0):
    """CT loop under a sine of `amplitude` units on bin `tone`, `substeps` per clock.

    The sine enters exactly through the augmented matrix exponential, and the
    states are sampled at every sub-step for their peaks (in the loop's units).
    """
    limit = STABILITY_LIMIT * (full_scale(levels) + 1)
    a_matrix, b_input, b_dac, output, direct = loop.matrices()
    unit = loop.volts_per_unit
    omega = 2.0 * np.pi * tone / points
    span = 1.0 / substeps

    # Sub-step maps within one clock, from the start of the clock
    transition, dac_step = hold_response(a_matrix, b_dac * unit, span)
    powers = [np.eye(loop.order)]
    dac = [np.zeros(loop.order)]
    for _ in range(substeps):
        powers.append(transition @ powers[-1])
        dac.append(transition @ dac[-1] + dac_step)
    powers = np.array(powers[1:])
    dac = np.array(dac[1:])

    # Sine response from rest over k sub-steps, for a tone of phase zero
    block = np.zeros((loop.order + 1, loop.order + 1), dtype=complex)
    block[:loop.order, :loop.order] = a_matrix
    block[:loop.order, loop.order] = b_input * unit
    block[loop.order, loop.order] = 1j * omega
    sine = np.array([linalg.expm(block * span * k)[:loop.order, loop.order]
                     for k in range(1, substeps + 1)])

    total = settle + points
    clocks = np.arange(total)
    drive = np.imag(amplitude * np.exp(1j * (omega * clocks + phase))[:, None, None] * sine[None])

    state = np.zeros(loop.order)
    held = 0.0
    peaks = np.zeros(loop.order)
    v = np.zeros(total)
    for n in range(total):
        y = (output @ state) / unit - direct * held
        if abs(y) > limit:
            return CtRun(v[:n], peaks, False)
        v[n] = quantize(y, levels)
        path = powers @ state + dac * held + drive[n]
        if n >= settle:
            peaks = np.maximum(peaks, np.max(np.abs(path), axis=0))
        state = path[-1]
        held = v[n]
    return CtRun(v[settle:], peaks, True)
