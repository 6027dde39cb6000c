# ------------------------------------------------------------------------------
# criterion.py  common-mode stability model and criterion
# ------------------------------------------------------------------------------
import math

import numpy as np
from scipy.linalg import eigvals
from scipy.optimize import brentq

from nunrc import values

# ------------------------------------------------------------------------------
# Filter values
# ------------------------------------------------------------------------------
EDGE_HZ        = 1e6
DESIGN_RU      = 35e3              # first estimate of the plan
REAL_POLE      = 0.6265            # A1 pole over the edge
PAIR_MAGNITUDE = 1.0689            # biquad pole magnitude over the edge
ADC_LOAD       = 2e-12             # per side, behind the sampling switch

GROWTH_CONSTANTS   = 8             # outside-bound run length, growth time constants
SETTLING_CONSTANTS = 5             # inside-bound run length, slowest time constants

# bound search, ohms and grid points
R_MIN = 100.0
R_MAX = 1e9
GRID  = 600

# reference ladder, Stability Analysis of Fully Differential Active-RC Filters, section 2
LADDER_C13 = 2.54e-12
LADDER_C2  = 1.7e-12


class CriterionError(ValueError):
    pass


def filter_capacitors(unit_resistance=DESIGN_RU, edge_hz=EDGE_HZ):
    """Return (C1, CA, CB) in farads for the given unit resistor and edge."""
    omega = 2 * math.pi * edge_hz
    c1 = 1 / (REAL_POLE * omega * unit_resistance)
    ca = 1 / (PAIR_MAGNITUDE * omega * unit_resistance)
    return c1, ca, ca


# as drawn in the netlist, nominal kit values
_DRAWN     = values.nominal()
RU_NOMINAL = _DRAWN["ru"]
Q_RATIO    = _DRAWN["q"]           # RQ / RU
PAIR_RATIO = _DRAWN["pair"]        # RC / RU, A3 common-mode path
C1, CA, CB = _DRAWN["c1"], _DRAWN["ca"], _DRAWN["cb"]


# ------------------------------------------------------------------------------
# Nodal networks
# ------------------------------------------------------------------------------
class Network:
    """Conductance and capacitance matrices of a small common-mode half circuit.

    Every op-amp is a transconductor that drives Gmc * v(in) - Goc * v(out)
    into its output node and draws no input current. Node voltages v obey
    (G + s C) v = 0, so the poles are the generalised eigenvalues of (-G, C).
    """

    def __init__(self, names):
        self.index = {name: i for i, name in enumerate(names)}
        size = len(names)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _stamp(self, matrix, a, b, value):
        i = self.index[a]
        matrix[i, i] += value
        if b is not None:
            j = self.index[b]
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

    def resistor(self, a, b, resistance):
        self._stamp(self.g, a, b, 1.0 / resistance)

    def capacitor(self, a, b, capacitance):
        self._stamp(self.c, a, b, capacitance)

    def opamp(self, x, y, gmc, goc):
        i, j = self.index[y], self.index[x]
        self.g[i, j] -= gmc
        self.g[i, i] += goc


def _per_opamp(value):
    values = np.broadcast_to(np.asarray(value, dtype=float), (3,))
    if np.any(values < 0):
        raise CriterionError("negative output capacitance")
    return values


def _add_opamps(net, gmc, goc, output_capacitance):
    # op-amp n drives yn from xn, with its own output capacitance
    for stage, load in zip((1, 2, 3), _per_opamp(output_capacitance)):
        net.opamp(f"x{stage}", f"y{stage}", gmc, goc)
        if load > 0:
            net.capacitor(f"y{stage}", None, load)


def nunrc_network(resistance, gmc, goc, c1=C1, ca=CA, cb=CB,
                  output_capacitance=0.0, adc_load=ADC_LOAD, q=Q_RATIO, pair=PAIR_RATIO):
    """Return (G, C) of the NUNRC common-mode half circuit.

    All resistors scale together with resistance (RIN, RF, R1, R4 and R3 equal
    it, RQ is q times it and each RC of A3's common-mode path pair times
    it), while C1, CA and CB stay fixed. RIN includes the source resistance.
    The crossed R4 is an ordinary connection in common mode, and so are the
    four RC, which join y3 to x3 as two in parallel per side. pair=None
    leaves the path out. output_capacitance is one value or one per op-amp (A1, A2, A3), and
    adc_load sits on the A3 output. Nodes are x1, x2, x3 (virtual grounds) and
    y1, y2, y3 (outputs).
    """
    net = Network(("x1", "x2", "x3", "y1", "y2", "y3"))
    r = resistance

    # A1 lossy integrator
    net.resistor("x1", None, r)
    net.resistor("y1", "x1", r)
    net.capacitor("y1", "x1", c1)

    # A2 lossy integrator
    net.resistor("y1", "x2", r)
    net.resistor("y2", "x2", q * r)
    net.capacitor("y2", "x2", ca)
    net.resistor("y3", "x2", r)

    # A3 integrator and its common-mode path
    net.resistor("y2", "x3", r)
    net.capacitor("y3", "x3", cb)
    if pair is not None:
        net.resistor("y3", "x3", pair * r / 2)

    # op-amps and loads
    _add_opamps(net, gmc, goc, output_capacitance)
    if adc_load > 0:
        net.capacitor("y3", None, adc_load)
    return net.g, net.c


def ladder_network(resistance, gmc, goc, c13=LADDER_C13, c2=LADDER_C2,
                   output_capacitance=0.0):
    """Return (G, C) of the reference paper's ladder filter in common mode.

    The filter of Stability Analysis of Fully Differential Active-RC Filters
    (sections 2 and 3) is taken as a third-order doubly terminated ladder
    simulated by three integrators with every resistor equal: lossy end
    integrators (C1 = C3 = c13) and a lossless middle one (C2 = c2), each
    end fed back from the middle and the middle fed from both ends. The paper
    gives its component values and figures but not its schematic, so the
    topology is a reconstruction.
    """
    net = Network(("x1", "x2", "x3", "y1", "y2", "y3"))
    r = resistance

    # input integrator, terminated
    net.resistor("x1", None, r)
    net.resistor("y1", "x1", r)
    net.capacitor("y1", "x1", c13)
    net.resistor("y2", "x1", r)

    # middle integrator
    net.resistor("y1", "x2", r)
    net.resistor("y3", "x2", r)
    net.capacitor("y2", "x2", c2)

    # output integrator, terminated
    net.resistor("y2", "x3", r)
    net.resistor("y3", "x3", r)
    net.capacitor("y3", "x3", c13)

    _add_opamps(net, gmc, goc, output_capacitance)
    return net.g, net.c


# ------------------------------------------------------------------------------
# Poles
# ------------------------------------------------------------------------------
def poles(resistance, gmc, goc, model=nunrc_network, **values):
    """Finite poles in rad/s of model(resistance, gmc, goc, **values).

    The poles are the finite generalised eigenvalues of det(G + sC) = 0.
    Infinite ones, from nodes without capacitance, are dropped.
    """
    g, c = model(resistance, gmc, goc, **values)

    # scale to ohms of resistance and microseconds to keep QZ well conditioned
    unit = 1e-6
    alpha, beta = eigvals(-g * resistance, c * resistance / unit,
                          homogeneous_eigvals=True)
    finite = np.abs(beta) > 1e-10 * np.abs(alpha)
    return alpha[finite] / beta[finite] / unit


def max_real_part(resistance, gmc, goc, model=nunrc_network, **values):
    found = poles(resistance, gmc, goc, model, **values)
    if found.size == 0:
        raise CriterionError("model has no finite pole")
    return float(found.real.max())


def _first_unstable(function, grid):
    # walk the grid and refine the first sign change, so a narrow unstable
    # window above the first one can never hide it
    previous = None
    for point in grid:
        value = function(point)
        if value > 0:
            if previous is None:
                raise CriterionError(f"already unstable at {point:.4g}")
            return brentq(function, previous, point, xtol=1e-12 * point, rtol=1e-10)
        previous = point
    return math.inf


def largest_stable_r(gmc, goc, model=nunrc_network, r_min=R_MIN, r_max=R_MAX,
                     grid=GRID, **values):
    """Largest stable R in ohms for the given Gmc and Goc (A/V).

    This is the smallest R at which any pole of the common-mode model enters
    the right half-plane, searched on a logarithmic grid from r_min to r_max
    and refined by root finding. Returns math.inf when no pole crosses within
    that range, which means the criterion sets no bound there. Raises
    CriterionError when the model is already unstable at r_min.
    """
    function = lambda r: max_real_part(r, gmc, goc, model, **values)
    return _first_unstable(function, np.geomspace(r_min, r_max, grid))


def margin(resistance, gmc, goc, model=nunrc_network, **values):
    """Largest stable R over the chosen R (the criterion.margin figure)."""
    return largest_stable_r(gmc, goc, model, **values) / resistance


def boundary_product(goc_r=0.0, model=nunrc_network, **values):
    """|Gmc| R at the stability boundary for a given Goc R (1.40 at Goc R = 0).

    Evaluated on the model at R = RU_NOMINAL with Gmc swept negative, so the
    capacitors only matter if a complex pair crosses first.
    """
    r = RU_NOMINAL
    goc = goc_r / r
    function = lambda magnitude: max_real_part(r, -magnitude / r, goc, model, **values)
    found = _first_unstable(function, np.linspace(1e-3, 100.0, 20001))
    return found


def ratio_threshold(q=Q_RATIO, pair=PAIR_RATIO):
    """Smallest |Gmc| / Goc for which a right-half-plane pole exists at some R.

    Closed form for the NUNRC common-mode half circuit. At large R each
    op-amp output is -(|Gmc| / Goc) times its input, and the dividers set
    x2 = (y1 + y2/q + y3) / (2 + 1/q) and x3 = (y2 + p y3) / (1 + p), where
    p = 2 / pair is the common-mode path's conductance over 1/R. The DC
    determinant changes sign at the positive root of
    (1 - p/q) r^2 - ((2 + 1/q) p + (1 + p)/q) r - (2 + 1/q)(1 + p) = 0,
    which is r = 1.93 for q = 1.706 without the path and 2.92 with RC = 8 RU.
    Below it the determinant keeps its sign for every R, so largest_stable_r
    returns math.inf.
    """
    p = 0.0 if pair is None else 2 / pair
    middle = 2 + 1 / q
    if p >= q:
        raise CriterionError("the common-mode path is too strong for any bound")
    roots = np.roots([1 - p / q, -(middle * p + (1 + p) / q), -middle * (1 + p)])
    return float(max(root.real for root in roots if abs(root.imag) < 1e-12))


def stable_gmc_range(resistance, goc, model=nunrc_network, span=1e-3, grid=2001,
                     **values):
    """(lowest, highest) Gmc in A/V around zero that keeps every pole stable at R.

    Either end is -inf or +inf when no boundary lies within span.
    """
    ends = []
    for sign in (-1.0, 1.0):
        function = lambda magnitude: max_real_part(
            resistance, sign * magnitude, goc, model, **values)
        found = _first_unstable(function, np.linspace(0.0, span, grid))
        ends.append(sign * found)
    return tuple(ends)


# ------------------------------------------------------------------------------
# Time constants and run lengths
# ------------------------------------------------------------------------------
def growth_time_constant(resistance, gmc, goc, model=nunrc_network, **values):
    """1 / Re(p) in seconds of the fastest right-half-plane pole at R.

    Raises CriterionError when R is inside the bound.
    """
    rate = max_real_part(resistance, gmc, goc, model, **values)
    if rate <= 0:
        raise CriterionError(f"R = {resistance:.4g} ohm is inside the bound")
    return 1 / rate


def slowest_time_constant(resistance, gmc, goc, model=nunrc_network, **values):
    """1 / |Re(p)| in seconds of the least damped common-mode pole at a stable R.

    Raises CriterionError when R is outside the bound.
    """
    rate = max_real_part(resistance, gmc, goc, model, **values)
    if rate >= 0:
        raise CriterionError(f"R = {resistance:.4g} ohm is outside the bound")
    return -1 / rate


def outside_run_time(resistance, gmc, goc, model=nunrc_network, **values):
    """Shortest transient in seconds for an R outside the bound (8 growth time constants)."""
    return GROWTH_CONSTANTS * growth_time_constant(resistance, gmc, goc, model, **values)


def inside_run_time(resistance, gmc, goc, model=nunrc_network, **values):
    """Shortest transient in seconds for an R inside the bound (5 slowest time constants)."""
    return SETTLING_CONSTANTS * slowest_time_constant(resistance, gmc, goc, model, **values)


def required_run_time(resistance, gmc, goc, model=nunrc_network, **values):
    """Shortest transient for R by whichever run-length rule applies to it."""
    if max_real_part(resistance, gmc, goc, model, **values) > 0:
        return outside_run_time(resistance, gmc, goc, model, **values)
    return inside_run_time(resistance, gmc, goc, model, **values)


def resistance_for_growth(gmc, goc, growth_tau=10e-6, model=nunrc_network,
                          limit=100.0, **values):
    """Smallest R in ohms outside the bound whose growth time constant is growth_tau.

    Searched from the largest stable R up to limit times it. Raises
    CriterionError when the criterion sets no bound or the growth never gets
    that fast within the range.
    """
    bound = largest_stable_r(gmc, goc, model, **values)
    if math.isinf(bound):
        raise CriterionError("no right-half-plane pole at any R")
    target = 1 / growth_tau
    function = lambda r: max_real_part(r, gmc, goc, model, **values) - target
    grid = np.geomspace(bound * (1 + 1e-6), bound * limit, 400)
    previous = grid[0]
    for point in grid[1:]:
        if function(point) >= 0:
            return brentq(function, previous, point, xtol=1e-9 * point)
        previous = point
    raise CriterionError(f"growth time constant stays above {growth_tau:.3g} s")


def fastest_growth_resistance(gmc, goc, model=nunrc_network, low=1.5, high=20.0,
                              points=200, **values):
    """R in ohms, from low to high times the bound, where the growth is fastest.

    Far outside the bound the resistors slow every node down again, so the
    growth rate has a peak. Raises CriterionError when the criterion sets no
    bound.
    """
    bound = largest_stable_r(gmc, goc, model, **values)
    if math.isinf(bound):
        raise CriterionError("no right-half-plane pole at any R")
    grid = bound * np.geomspace(low, high, points)
    rates = [max_real_part(r, gmc, goc, model, **values) for r in grid]
    return float(grid[int(np.argmax(rates))])
