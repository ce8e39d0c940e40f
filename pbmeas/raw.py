"""ngspice raw files"""
import re
import tempfile
from collections import Counter
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __getitem__(self, key):
        lowered = [n.lower() for n in self.names]
        for name in (key.lower(), f"v({key.lower()})", f"i({key.lower()})"):
            if name in lowered:
                return self.data[:, lowered.index(name)]
        raise RawError(f"no vector {key} in plot {self.name}; it has {', '.join(self.names)}")


# what spicelib raises on a short or garbled file
READ_ERRORS = (SpiceReadException, ValueError, KeyError, IndexError, AssertionError, NotImplementedError)

VARIABLES = re.compile(rb"^Variables:\r?\n.*?^(?:Binary|Values):", re.MULTILINE | re.DOTALL)
VARIABLE = re.compile(rb"^\t\d+\t([^\t\r\n]+)", re.MULTILINE)
REPEAT = re.compile(r" \d+$")


def numbered(blob):
    """The file's bytes with every repeat of a vector name in a plot followed by its count."""
    def plot(variables):
        seen = Counter()

        def variable(line):
            seen[line.group(1)] += 1
            count = seen[line.group(1)]
            return line.group(0) + (b" %d" % count if count > 1 else b"")
        return VARIABLE.sub(variable, variables.group(0))
    return VARIABLES.sub(plot, blob)


def spicelib_plots(path):
    plots = []
    for plot in RawRead(path, dialect="ngspice", verbose=False).plots:
        names = plot.get_trace_names()
        plot.read_trace_data(names)
        data = np.column_stack([plot.get_trace(name).data for name in names])
        # drop the counts again; ngspice names hold no spaces
        plots.append(Plot(plot.get_plot_name(), [REPEAT.sub("", name) for name in names], data))
    return plots


def read(path):
    """Every plot of a raw file; a short or garbled file raises RawError."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()

    # refuse ASCII files, because spicelib 1.6 loops forever on an ASCII file whose
    # values run past its point count; the benches write binary, ngspice's default
    first = re.search(rb"^(Binary|Values):\r?$", blob, re.MULTILINE)
    if first and first.group(1) == b"Values":
        raise RawError(f"{path}: ASCII raw file; write it in binary")

    # number repeated names in a copy, because spicelib keys vectors by name and refuses a
    # repeat; ngspice names two flicker sources of every kit MOS alike in a noise plot
    copy = numbered(blob)
    try:
        if copy == blob:
            plots = spicelib_plots(path)
        else:
            with tempfile.TemporaryDirectory() as folder:
                renamed = Path(folder) / path.name
                renamed.write_bytes(copy)
                plots = spicelib_plots(renamed)
    except READ_ERRORS as error:
        raise RawError(f"{path}: {error}") from None
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def last(path, kind=None):
    """The last plot of a raw file, optionally the last whose name holds kind."""
    plots = read(path)
    if kind:
        plots = [p for p in plots if kind.lower() in p.name.lower()]
        if not plots:
            raise RawError(f"{path}: no {kind} plot")
    return plots[-1]
