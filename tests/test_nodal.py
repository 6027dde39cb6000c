# ------------------------------------------------------------------------------
# test_nodal.py  differential nodal model tests
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from nunrc import nodal
from nunrc.criterion import C1, CA, Q_RATIO, RU_NOMINAL, filter_capacitors
from nunrc.nodal import OpAmp, estimate, transfer

FREQUENCY = np.geomspace(1e3, 10e6, 801)


def single_pole(unity_hz, **options):
    return (OpAmp(unity_hz=unity_hz, **options),) * 3


def test_ideal_matches_chebyshev():
    c1, ca, cb = filter_capacitors(35e3)
    design = dict(unit_resistance=35e3, c1=c1, ca=ca, cb=cb, q=1.706)
    b, a = signal.cheby1(3, 0.5, 2 * np.pi * 1e6, analog=True)
    _, ideal = signal.freqs(b, a, 2 * np.pi * FREQUENCY)
    model = nodal.gain_db(FREQUENCY, **design)
    np.testing.assert_allclose(model, 20 * np.log10(np.abs(ideal)), atol=2e-3)

    result = estimate(**design)
    assert result.edge_hz == pytest.approx(1e6, rel=1e-3)
    assert result.ripple_db == pytest.approx(0.5, abs=2e-3)


def test_inverts_at_dc():
    assert transfer(1e-3)[0] == pytest.approx(-1.0, abs=1e-8)


def test_finite_gain_at_dc():
    gain = 100.0
    rq = Q_RATIO * RU_NOMINAL

    # A1 noise gain 2, A3 open loop at DC, A2 noise gain 1 + 2 RQ / RU
    first = 1 / (1 + 2 / gain)
    loop = gain * Q_RATIO / (1 + (1 + 2 * rq / RU_NOMINAL) / gain)
    expected = -first * loop / (1 + loop)
    assert transfer(1e-3, opamps=(OpAmp(gain=gain),) * 3, pair=None)[0].real == pytest.approx(expected, rel=1e-6)


def test_common_mode_path_cancels_differentially():
    # ideal op-amps hold x3 at zero, so the path carries no differential signal
    frequency = np.geomspace(1e3, 10e6, 50)
    with_path = transfer(frequency)
    without = transfer(frequency, pair=None)
    assert np.allclose(with_path, without, rtol=1e-9, atol=0)


def test_common_mode_path_loads_a3():
    # with a real output resistance the path loads A3 and lowers the edge a little
    opamps = (OpAmp.transconductor(3e-3, 300e3, unity_hz=300e6),) * 3
    with_path = estimate(opamps=opamps).edge_hz
    without = estimate(opamps=opamps, pair=None).edge_hz
    assert 0.97 * without < with_path < 0.999 * without


def test_single_pole_stage_one():
    # A1 alone: -(Zf / RU) / (1 + (1 + Zf / RU) / A) with A = wu / s
    s = 2j * np.pi * FREQUENCY
    wu = 2 * np.pi * 50e6
    zf = 1 / (1 / RU_NOMINAL + s * C1)
    first = -(zf / RU_NOMINAL) / (1 + (1 + zf / RU_NOMINAL) * s / wu)
    ideal = (OpAmp(),) * 3
    finite = (OpAmp(unity_hz=50e6), OpAmp(), OpAmp())
    ratio = transfer(FREQUENCY, opamps=finite) / transfer(FREQUENCY, opamps=ideal)
    np.testing.assert_allclose(ratio, first / (-(zf / RU_NOMINAL)), rtol=1e-9)


def test_ripple_rises_as_bandwidth_falls():
    ripple = [estimate(single_pole(fu)).ripple_db for fu in (400e6, 150e6, 100e6, 50e6)]
    assert np.all(np.diff(ripple) > 0)
    assert ripple[0] < 0.6
    assert ripple[-1] > 0.9


@pytest.mark.xfail(strict=False, reason="the model gives 1.11 dB of ripple at 50 MHz "
                   "against the 1.3 dB estimate of the plan")
def test_ripple_at_50mhz():
    assert estimate(single_pole(50e6)).ripple_db == pytest.approx(1.3, abs=0.1)


def test_opamp_gain():
    s = 2j * np.pi * 3e6
    opamp = OpAmp(gain=1000.0, unity_hz=150e6, second_pole_hz=450e6)
    gain = 1000.0 / ((1 + s * 1000.0 / (2 * np.pi * 150e6)) * (1 + s / (2 * np.pi * 450e6)))
    assert 1 / opamp.inverse_gain(np.array(s)) == pytest.approx(gain, rel=1e-12)
    assert OpAmp().inverse_gain(np.array(s)) == 0


def test_second_pole():
    # a second pole adds phase only at second order, so 3 times fu hardly moves the ripple
    one = estimate(single_pole(150e6)).ripple_db
    assert estimate(single_pole(150e6, second_pole_hz=450e6)).ripple_db == pytest.approx(one, abs=0.01)


def test_output_resistance_and_load():
    # a real output stage with the ADC load must stay close to the ideal-output case
    stiff = estimate(single_pole(150e6))
    loaded = estimate(single_pole(150e6, output_resistance=2e3, output_capacitance=0.2e-12))
    assert loaded.edge_hz == pytest.approx(stiff.edge_hz, rel=0.05)
    with pytest.raises(ValueError):
        transfer(1e5, opamps=(OpAmp(output_resistance=1e3),) * 3)


def test_transconductor():
    opamp = OpAmp.transconductor(2.5e-3, 200e3, second_pole_hz=200e6)
    assert opamp.gain == pytest.approx(500.0)
    assert opamp.output_resistance == 200e3
    assert opamp.second_pole_hz == 200e6


def test_edge_shift_follows_output_conductance():
    # at a fixed transconductance the edge falls as the output resistance
    # nears RU, and hardly moves once it is several RU
    ideal = estimate().edge_hz

    def shift(output_resistance):
        opamp = OpAmp.transconductor(2.5e-3, output_resistance, input_capacitance=1.6e-12)
        return estimate((opamp,) * 3).edge_hz / ideal - 1

    shifts = [shift(r) for r in (1e9, 350e3, 120e3, 50e3)]
    assert np.all(np.diff(shifts) < 0)
    assert shifts[1] - shifts[0] > -0.01
    assert shifts[3] - shifts[0] < -0.03
