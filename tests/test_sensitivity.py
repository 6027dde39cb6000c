# ------------------------------------------------------------------------------
# test_sensitivity.py  common-mode sensitivity arithmetic
# ------------------------------------------------------------------------------
import math

import pytest

from nunrc import sensitivity
from nunrc.sensitivity import SensitivityError


def unit_gain(scale=1.0):
    # each output sees only its own op-amp, ROUT moves all three
    gain = {}
    for output in sensitivity.OUTPUTS:
        for site in sensitivity.SITES:
            gain[output, site] = 0.0
        gain[output, output] = 100.0 * scale
        gain[output, "ROUT"] = -40.0 * scale
    return gain


def test_shares_follow_gain_and_sigma():
    groups = {"A2 folding sources": ("A2", 0.2), "replica tail": ("ROUT", 0.1)}
    shares = sensitivity.contributions(unit_gain(), groups)
    assert shares["A2 folding sources"] == {"A1": 0.0, "A2": pytest.approx(20.0), "A3": 0.0}
    assert shares["replica tail"] == {"A1": pytest.approx(4.0), "A2": pytest.approx(4.0), "A3": pytest.approx(4.0)}
    assert sensitivity.total(shares)["A2"] == pytest.approx(math.hypot(20.0, 4.0))


FIGURES = {
    "fold": 0.2, "sink": 0.1, "tail": 0.12, "rtail": 0.12,
    "pair_vt": 1e-3, "rpair_vt": 1e-3, "tail_gds": 40.0, "rtail_gds": 40.0,
    "casp_vt": 2e-3, "casn_vt": 2e-3, "fold_gds": 10.0, "pair_gds": 5.0, "sink_gds": 2.0,
    "ea_vos": 2e-3, "rload": 0.04,
}


def test_equivalent_currents_of_sides_and_tails():
    groups = sensitivity.equivalent_currents(FIGURES)
    assert groups["A1 folding sources"] == ("A1", pytest.approx(0.2 / math.sqrt(2)))
    assert groups["A3 tail"] == ("A3", pytest.approx(0.06))
    assert groups["replica folding sources"] == ("ROUT", pytest.approx(0.2 * math.sqrt(2)))
    assert groups["replica tail"] == ("ROUT", pytest.approx(0.12))
    assert groups["replica error amplifier"] == ("ROUT", pytest.approx(0.05))
    assert groups["A2 cascodes"][1] == pytest.approx(math.hypot(2e-3 * 10.0, 2e-3 * 2.0) / math.sqrt(2))


def test_missing_gain_fails():
    gain = unit_gain()
    del gain["A3", "ROUT"]
    with pytest.raises(SensitivityError, match="no gain from ROUT to A3"):
        sensitivity.contributions(gain, {"replica tail": ("ROUT", 0.1)})


def test_missing_device_figure_fails():
    with pytest.raises(SensitivityError, match="ea_vos"):
        sensitivity.equivalent_currents({key: value for key, value in FIGURES.items() if key != "ea_vos"})


def test_bad_sigma_fails():
    with pytest.raises(SensitivityError, match="not a finite"):
        sensitivity.contributions(unit_gain(), {"A1 tail": ("A1", float("nan"))})


def test_gain_matrix_from_both_signs():
    runs = {0: {"ocm1": -5.0, "ocm2": -6.0, "ocm3": -7.0,
                "v(vdda)": 1.8, "v(xdut.xbias.tap)": 0.898, "v(xdut.xbias.rout)": 0.895}}
    for code in range(1, 5):
        runs[code] = {"ocm1": -5.0 + 15.0, "ocm2": -6.0 + 1.5 * code, "ocm3": -7.0}
        runs[-code] = {"ocm1": -5.0 - 15.0, "ocm2": -6.0 - 1.5 * code, "ocm3": -7.0}
    gain, linearity, mean = sensitivity.gain_matrix(runs, inject_ua=0.15)
    assert gain["A1", "A2"] == pytest.approx(100.0)
    assert gain["A2", "ROUT"] == pytest.approx(40.0)
    assert max(linearity.values()) == pytest.approx(0.0)
    assert mean == {"A1": -5.0, "A2": -6.0, "A3": -7.0, "TAP": pytest.approx(-2.0), "ROUT": pytest.approx(-5.0)}
