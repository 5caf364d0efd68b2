"""Sample-by-sample model of the modulator loop, in full-scale units."""
import dataclasses

import numpy as np

LEVELS = 8


@dataclasses.dataclass
class Loop:
    c1: float                   # input into the first integrator
    g: float                    # x2 back into the first integrator
    c: float                    # x1 into the second integrator
    a1: float
    a2: float
    dac: np.ndarray = None      # each thermometer unit's weight; nominal c1 / 7
    thresholds: np.ndarray = None   # quantizer thresholds in units of y

    def __post_init__(self):
        if self.dac is None:
            self.dac = np.full(LEVELS - 1, self.c1 / (LEVELS - 1))
        if self.thresholds is None:
            self.thresholds = (2 * np.arange(LEVELS - 1) - (LEVELS - 2)) / (LEVELS - 1)

    def run(self, u):
        """States x1[n], x2[n], quantizer input y[n] and output level v[n] for input u[n], from zero."""
        u = np.asarray(u, dtype=float)
        count = u.size
        x1 = np.zeros(count + 1)
        x2 = np.zeros(count + 1)
        y = np.zeros(count)
        v = np.zeros(count)
        for n in range(count):
            y[n] = self.a1 * x1[n] + self.a2 * x2[n] + u[n]
            bits = y[n] > self.thresholds
            v[n] = (2 * bits.sum() - (LEVELS - 1)) / (LEVELS - 1)
            feedback = np.sum(self.dac * (2 * bits - 1))
            x1[n + 1] = x1[n] + self.c1 * u[n] - feedback - self.g * x2[n]
            x2[n + 1] = x2[n] + self.c * x1[n + 1]
        return x1, x2, y, v


def from_netlist(ratios, codes):
    """A Loop whose coefficients are the netlist's capacitor ratios at the given bank codes."""
    g = float(np.dot(ratios["g_bits"], [codes["g"] >> bit & 1 for bit in range(ratios["g_bits"].size)]))
    c = float(np.dot(ratios["c_bits"], [codes["c"] >> bit & 1 for bit in range(ratios["c_bits"].size)]))
    a2 = float(np.dot(ratios["a2_bits"], [codes["a2"] >> bit & 1 for bit in range(ratios["a2_bits"].size)]))
    if codes["a2neg"]:
        a2 = -a2
    return Loop(c1=ratios["c1"], g=g, c=c, a1=ratios["a1"], a2=a2, dac=ratios["dac_units"])
