# ------------------------------------------------------------------------------
# op_state.py  operating-point states written by a bench
# ------------------------------------------------------------------------------
from nunrc.waveform import WaveformError, read_wrdata

FILE_NAME = "op_state.txt"
FILTER    = (1, 2, 3)


class StateError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def read(path, opamps=FILTER):
    """Output common modes from VDDA/2 and the replica's ROUT less TAP, in mV.

    The file holds one operating point with the columns supply, ocmN for each
    op-amp in opamps, rout and tap, all in volts. A missing file or column, a
    line that is not numeric or more than one row raises an error.
    """
    names = ("supply", *(f"ocm{number}" for number in opamps), "rout", "tap")
    data = read_wrdata(path, names, min_rows=1)
    rows = len(data["supply"])
    if rows != 1:
        raise StateError(f"{path}: {rows} rows, one operating point expected")
    value = {name: float(column[0]) for name, column in data.items()}
    if value["supply"] <= 0:
        raise StateError(f"{path}: supply {value['supply']:g} V is not positive")

    middle = value["supply"] / 2
    figures = {f"op_ocm{number}_mv": 1e3 * (value[f"ocm{number}"] - middle)
               for number in opamps}
    figures["op_replica_mv"] = 1e3 * (value["rout"] - value["tap"])
    return figures


# ------------------------------------------------------------------------------
# Control lines for the decks built in Python
# ------------------------------------------------------------------------------
def control_lines(outputs, bias="xbias", file_name=FILE_NAME):
    """ngspice lines that write the states of the plot just run into file_name.

    outputs maps an op-amp's number to its two output nodes. The lines need
    wr_singlescale and wr_vecnames set, and leave the current plot unchanged.
    """
    lets = ["let supply = v(vdda)"]
    lets += [f"let ocm{number} = (v({positive}) + v({negative}))/2"
             for number, (positive, negative) in outputs.items()]
    lets += [f"let rout = v({bias}.rout)", f"let tap = v({bias}.tap)"]
    names = [line.split()[1] for line in lets]

    # a plot of its own, so that wrdata writes a single row
    copy = ["set stateplot = $curplot", "setplot new", "let point = 0",
            f"foreach name {' '.join(names)}", "  let $name = {$stateplot}.$name", "end",
            f"wrdata {file_name} {' '.join(names)}", "setplot $stateplot"]
    return "\n".join(lets + copy)
