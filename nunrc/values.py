# ------------------------------------------------------------------------------
# values.py  filter values read from the netlist
# ------------------------------------------------------------------------------
import pathlib
import re

VALUES_PATH = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "nunrc_values.spice"

# nominal kit figures at tt, 27 C
RES_OHM_PER_UM   = 471.0        # res_high_po 0.69 um wide
RES_END_OHM      = 520.0        # both contact ends together
CAP_FARAD_PER_UM2 = 2.0e-15     # cap_mim_m3_1

NAMES = ("ru_l", "rin_l", "rq_l", "rc_l", "c1_w", "c1_l", "cab_w", "cab_l",
         "c1x_w", "c1x_l", "cax_w", "cax_l", "cbx_w", "cbx_l")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*(\$.*)?$", re.IGNORECASE)


class ValuesError(ValueError):
    pass


def read_values(path=VALUES_PATH):
    """Every .param of the values netlist, in um, keyed by its lower-case name."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped.lower().startswith(".param"):
            continue
        match = PARAM.match(stripped)
        if not match:
            raise ValuesError(f"{path}:{number}: cannot read '{stripped}'")
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValuesError(f"{path}: no value for {', '.join(missing)}")
    return values


def resistance(length_um):
    """Nominal res_high_po resistance in ohms of one 0.69 um segment."""
    return RES_OHM_PER_UM * length_um + RES_END_OHM


def capacitance(width_um, length_um):
    """Nominal cap_mim_m3_1 capacitance in farads."""
    return CAP_FARAD_PER_UM2 * width_um * length_um


def nominal(path=VALUES_PATH):
    """Nominal RU, RQ / RU, RC / RU, C1, CA and CB of the netlist."""
    values = read_values(path)
    ru = resistance(values["ru_l"])
    return {
        "ru": ru,
        "q": resistance(values["rq_l"]) / ru,
        "pair": resistance(values["rc_l"]) / ru,
        "c1": capacitance(values["c1_w"], values["c1_l"]),
        "ca": capacitance(values["cab_w"], values["cab_l"]),
        "cb": capacitance(values["cab_w"], values["cab_l"]),
    }
