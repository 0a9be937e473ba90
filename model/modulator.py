# ---------------------------------------------------------------------------
# modulator.py  Behavioural model of the second-order CT modulator
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

STEPS_PER_CLOCK = 4


@dataclass
class Result:
    bits: np.ndarray       # decision of each clock, +1 with YP high
    x1: np.ndarray         # X1 differential at each rising edge, V, one more than bits
    x2: np.ndarray         # X2 differential at each rising edge, V
    x1_peak: float         # largest |X1| at any step, V
    x2_peak: float
    unit1: float           # ID1 T / C1, V
    unit2: float           # ID2 T / C2, V


def noise_sigma(parameters):
    """Standard deviation of the input noise held over each clock, so that its
    density matches vn_rms spread evenly over noise_band."""
    low, high = parameters["noise_band"][:2]
    density = parameters["vn_rms"] ** 2 / (high - low)
    return math.sqrt(density / (2 * parameters["period"]))


def horner(coefficients):
    reverse = list(reversed(coefficients))

    def value(x):
        total = 0.0
        for coefficient in reverse:
            total = total * x + coefficient
        return total
    return value


def simulate(parameters, clocks, dc=0.0, amplitude=0.0, frequency=2e3, seed=1, noise=True):
    """Run the loop for a number of clocks from zero states.

    The input is dc + amplitude sin(2 pi f t), differential, in volts.
    """
    period = parameters["period"]
    delay = parameters["comparator_delay"]
    step = (period - delay) / STEPS_PER_CLOCK

    # Step nodes in a clock: the old bit until the delay, then the new one
    offsets = [0.0, delay / 2, delay]
    for index in range(STEPS_PER_CLOCK):
        offsets += [delay + (index + 0.5) * step, delay + (index + 1) * step]

    # Gm1 current at every node, the input and its noise known in advance
    rng = np.random.default_rng(seed)
    sigma = noise_sigma(parameters) if noise else 0.0
    held = rng.normal(0.0, sigma, clocks) if sigma > 0 else np.zeros(clocks)
    times = (np.arange(clocks)[:, None] + np.array(offsets)[None, :] / period) * period
    vin = dc + amplitude * np.sin(2 * np.pi * frequency * times) + held[:, None]
    span = parameters["gm1_range"]
    current1 = np.polynomial.polynomial.polyval(np.clip(vin, -span, span), parameters["gm1_coefficients"])
    current1 = current1.tolist()

    # Integrator and comparator constants
    id1, id2 = parameters["id1"], parameters["id2"]
    g1, g2 = parameters["g1"], parameters["g2"]
    inverse1, inverse2 = 1.0 / parameters["c1"], 1.0 / parameters["c2"]
    gm2 = horner(parameters["gm2_coefficients"])
    range2 = parameters["gm2_range"]
    offset = parameters["comparator_offset"]
    limit = parameters["vdd"]

    def rates(x1, x2, input_current, bit):
        """C1 dx1/dt = Gm1(vin) - ID1 y - g1 x1 and C2 dx2/dt = Gm2(x1) - ID2 y - g2 x2."""
        drive = x1 if -range2 <= x1 <= range2 else math.copysign(range2, x1)
        return ((input_current - id1 * bit - g1 * x1) * inverse1,
                (gm2(drive) - id2 * bit - g2 * x2) * inverse2)

    def rk4(x1, x2, length, currents, bit):
        start, middle, end = currents
        a1, a2 = rates(x1, x2, start, bit)
        b1, b2 = rates(x1 + 0.5 * length * a1, x2 + 0.5 * length * a2, middle, bit)
        c1, c2 = rates(x1 + 0.5 * length * b1, x2 + 0.5 * length * b2, middle, bit)
        d1, d2 = rates(x1 + length * c1, x2 + length * c2, end, bit)
        return (x1 + length * (a1 + 2 * b1 + 2 * c1 + d1) / 6,
                x2 + length * (a2 + 2 * b2 + 2 * c2 + d2) / 6)

    bits = np.empty(clocks, dtype=np.int8)
    x1_edges = np.empty(clocks + 1)
    x2_edges = np.empty(clocks + 1)
    x1 = x2 = 0.0
    previous = 1
    peak1 = peak2 = 0.0

    for clock in range(clocks):
        x1_edges[clock], x2_edges[clock] = x1, x2

        # decision on the rising edge, DAC drivers after the delay
        bit = 1 if x2 > offset else -1
        bits[clock] = bit
        nodes = current1[clock]
        if delay > 0:
            x1, x2 = rk4(x1, x2, delay, nodes[0:3], previous)
        for index in range(STEPS_PER_CLOCK):
            first = 2 + 2 * index
            x1, x2 = rk4(x1, x2, step, nodes[first:first + 3], bit)
            peak1 = max(peak1, abs(x1))
            peak2 = max(peak2, abs(x2))
        previous = bit

        # differential swing ends at the rails
        x1 = min(max(x1, -limit), limit)
        x2 = min(max(x2, -limit), limit)

    x1_edges[clocks], x2_edges[clocks] = x1, x2
    return Result(bits=bits, x1=x1_edges, x2=x2_edges, x1_peak=peak1, x2_peak=peak2,
                  unit1=id1 * period * inverse1, unit2=id2 * period * inverse2)
