# ------------------------------------------------------------------------------
# nodal.py  differential-mode nodal model of the filter
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from nunrc import response
from nunrc.criterion import ADC_LOAD, C1, CA, CB, PAIR_RATIO, Q_RATIO, RU_NOMINAL


@dataclass(frozen=True)
class OpAmp:
    """Differential op-amp seen by the half circuit.

    The gain is gain / ((1 + s gain / wu)(1 + s / wp2)), so with the default
    infinite DC gain the op-amp is an integrator of unity-gain frequency
    unity_hz. The defaults give an ideal op-amp. output_resistance of zero
    makes the output an ideal voltage source.
    """
    gain: float = math.inf
    unity_hz: float = math.inf
    second_pole_hz: float = math.inf
    input_capacitance: float = 0.0
    output_resistance: float = 0.0
    output_capacitance: float = 0.0

    @classmethod
    def transconductor(cls, transconductance, output_resistance, **figures):
        """Op-amp given by its short-circuit transconductance and output resistance.

        This is the form that a folded cascode is measured in, with the
        outputs held. The DC gain is their product.
        """
        return cls(gain=transconductance * output_resistance,
                   output_resistance=output_resistance, **figures)

    @property
    def ideal(self):
        return math.isinf(self.gain) and math.isinf(self.unity_hz)

    def inverse_gain(self, s):
        """1 / A(s), which stays finite for an ideal op-amp."""
        inverse = np.zeros_like(s)
        if not math.isinf(self.unity_hz):
            inverse = inverse + s / (2 * math.pi * self.unity_hz)
        if not math.isinf(self.gain):
            inverse = inverse + 1 / self.gain
        if not math.isinf(self.second_pole_hz):
            inverse = inverse * (1 + s / (2 * math.pi * self.second_pole_hz))
        return inverse


IDEAL = OpAmp()


def transfer(frequency, opamps=(IDEAL, IDEAL, IDEAL), unit_resistance=RU_NOMINAL,
             c1=C1, ca=CA, cb=CB, q=Q_RATIO, adc_load=ADC_LOAD, pair=PAIR_RATIO):
    """Complex differential gain from the source EMF to the filter output.

    RIN (source resistance included), RF, R1, R3 and R4 equal unit_resistance,
    RQ is q times it and each RC of A3's common-mode path pair times it
    (pair=None leaves the path out). opamps gives A1, A2 and A3 in order. The sign of
    the result follows the half circuit, which inverts at DC.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    r, rq = unit_resistance, q * unit_resistance
    rc = math.inf if pair is None else pair * unit_resistance
    x1, x2, x3, y1, y2, y3 = range(6)
    result = np.empty(frequency.size, dtype=complex)

    for n, f in enumerate(frequency):
        s = 2j * math.pi * f
        y = np.zeros((6, 6), dtype=complex)
        rhs = np.zeros(6, dtype=complex)

        def branch(a, b, admittance, crossed=False):
            # b of None is ground, and a crossed branch lands on the mirror of b
            y[a, a] += admittance
            if b is not None:
                y[a, b] += admittance if crossed else -admittance

        # virtual grounds
        branch(x1, None, 1 / r)
        rhs[x1] = 1 / r
        branch(x1, y1, 1 / r + s * c1)
        branch(x2, y1, 1 / r)
        branch(x2, y2, 1 / rq + s * ca)
        branch(x2, y3, 1 / r, crossed=True)
        branch(x3, y2, 1 / r)
        branch(x3, y3, s * cb)
        branch(x3, y3, 1 / rc)
        branch(x3, y3, 1 / rc, crossed=True)
        for node, opamp in zip((x1, x2, x3), opamps):
            branch(node, None, s * opamp.input_capacitance)

        # op-amp outputs
        loads = {
            y1: [(x1, 1 / r + s * c1, False), (x2, 1 / r, False)],
            y2: [(x2, 1 / rq + s * ca, False), (x3, 1 / r, False)],
            y3: [(x3, s * cb, False), (x2, 1 / r, True), (None, s * adc_load, False),
                 (x3, 1 / rc, False), (x3, 1 / rc, True)],
        }
        for x, out, opamp in zip((x1, x2, x3), (y1, y2, y3), opamps):
            if opamp.output_resistance == 0:
                # ideal output y = -A x, written as x + y / A = 0 to allow A = inf
                y[out, x] = 1.0
                y[out, out] = opamp.inverse_gain(np.array(s))
                continue
            if opamp.ideal:
                raise ValueError("an ideal op-amp needs zero output resistance")
            conductance = 1 / opamp.output_resistance
            for other, admittance, crossed in loads[out]:
                branch(out, other, admittance, crossed)
            branch(out, None, conductance + s * opamp.output_capacitance)
            y[out, x] += conductance / opamp.inverse_gain(np.array(s))

        result[n] = np.linalg.solve(y, rhs)[y3]
    return result


def gain_db(frequency, **options):
    return 20 * np.log10(np.abs(transfer(frequency, **options)))


def estimate(opamps=(IDEAL, IDEAL, IDEAL), f_start=1e3, f_stop=10e6, points=4001,
             **options):
    """Edge, ripple and 4 MHz attenuation of the model, as the ac bench measures them."""
    frequency = np.geomspace(f_start, f_stop, points)
    return response.measure(frequency, gain_db(frequency, opamps=opamps, **options))
