"""Reading ngspice waveform files."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CODE_COLUMNS = [f"v(code{bit})" for bit in range(5)]

SPICE_SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


class WaveformError(ValueError):
    """A waveform file or run setting that cannot be used."""


def read_wrdata(path, columns):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The header must name time first and must hold every name in columns. Names
    are compared in lower case, as ngspice writes them. Returns a dict of float
    arrays keyed by time and the requested names.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")

    # split into lines of tokens, keeping file line numbers
    with path.open() as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # check the header
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise WaveformError(f"{path}: first header name is {lines[0][1][0]!r}, expected time "
                            "(set wr_singlescale and wr_vecnames before wrdata)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: repeated column names {' '.join(repeated)}")
    wanted = [name.lower() for name in columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing column {' '.join(missing)} "
                            f"(header holds {' '.join(header)})")

    # check the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    for number, tokens in rows:
        if len(tokens) != len(header):
            raise WaveformError(f"{path}:{number}: {len(tokens)} values, header names {len(header)}")

    # convert, locating the first bad token on failure
    try:
        table = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        for number, tokens in rows:
            for token in tokens:
                try:
                    float(token)
                except ValueError:
                    raise WaveformError(f"{path}:{number}: {token!r} is not a number") from None
        raise
    finite = np.isfinite(table)
    if not finite.all():
        row = int(np.flatnonzero(~finite.all(axis=1))[0])
        raise WaveformError(f"{path}:{rows[row][0]}: value is not finite")

    # check time
    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        row = int(backward[0]) + 1
        raise WaveformError(f"{path}:{rows[row][0]}: time {time[row]:.6e} does not increase "
                            f"past {time[row - 1]:.6e}")

    data = {"time": time}
    for name in wanted:
        data[name] = table[:, header.index(name)]
    return data


def spice_number(text):
    """Parse a number that may carry a SPICE scale suffix (9e9, 9g, 1.2)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                         text.lower())
    if not match:
        raise WaveformError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def setting(name):
    """Return a positive number from the environment variable name."""
    text = os.environ.get(name, "")
    if not text.strip():
        raise WaveformError(f"{name} is not set")
    value = spice_number(text)
    if not math.isfinite(value) or value <= 0:
        raise WaveformError(f"{name} is {text!r}, a positive number is needed")
    return value


def run_folder():
    """Return the run folder named by SIGNOFF_DIR."""
    text = os.environ.get("SIGNOFF_DIR", "")
    if not text:
        raise WaveformError("SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise WaveformError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def logic_level(value, vdd, name):
    """Return 0 or 1 for a logic voltage, split at half of vdd.

    A value between a quarter and three quarters of vdd is refused, because it
    means the net was sampled during an edge or never reached a rail.
    """
    if value > 0.75 * vdd:
        return 1
    if value < 0.25 * vdd:
        return 0
    raise WaveformError(f"{name} is {value:.4f} V, neither low nor high at vdd {vdd:g} V")


def code_at(data, moment, vdd):
    """Return the 5-bit code held by v(code0) to v(code4) at time moment."""
    time = data["time"]
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"code sampled at {moment * 1e9:.3f} ns, outside the data "
                            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    code = 0
    for bit, name in enumerate(CODE_COLUMNS):
        value = float(np.interp(moment, time, data[name]))
        code += logic_level(value, vdd, f"{name} at {moment * 1e9:.3f} ns") << bit
    return code


def rising_edges(time, values, level, band):
    """Return the times where values rise through level.

    An edge counts only after the signal has been below level - band and then
    above level + band, so ringing near the threshold is not counted twice. The
    time is interpolated at the last upward crossing of level.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values < level - band
    above = values > level + band
    outside = np.flatnonzero(below | above)
    state = above[outside]
    starts = np.flatnonzero(~state[:-1] & state[1:])

    edges = []
    for start in starts:
        first, last = outside[start], outside[start + 1]
        under = first + int(np.flatnonzero(values[first:last + 1] < level)[-1])
        t0, t1 = time[under], time[under + 1]
        v0, v1 = values[under], values[under + 1]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def progress(message):
    """Print a progress line that the figure parser will not take for a figure."""
    print(f"{Path(sys.argv[0]).stem}: {message.replace('=', ' ')}", flush=True)


def figure(name, value):
    """Print one figure as name = number."""
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
        return
    if not math.isfinite(value):
        raise WaveformError(f"{name} is {value}, not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def run_post(main):
    """Run a post script's main and turn a failure into a message and exit status 1."""
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


FIGURE_LINE = re.compile(r"^\s*(?:\w+\.)?([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$",
                         re.IGNORECASE)


def run_figures(folder, logs=("run.log", "post.log")):
    """Return the last value of every 'name = number' line of a run folder's logs."""
    found = {}
    for name in logs:
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    found[match[1].lower()] = float(match[2])
    return found


PARAMETER_LINE = re.compile(r"^\.param (\w+)=(\S+)$")


def run_settings(folder):
    """Return the parameters and the mismatch seed that sign-off set at the head of run.sp.

    The seed is None for a run without mismatch.
    """
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    found = {"seed": None}
    for line in path.read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        match = PARAMETER_LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
        if line.startswith(".lib ") and line.endswith("_mismatch"):
            found["seed"] = True
        match = re.match(r"\.option seed=(\d+)", line)
        if match and found["seed"]:
            found["seed"] = int(match[1])
    return found


def mismatch_sample(seed, draw):
    """Return the sample that sign-off's --seed draws as its draw-th sample, from 1."""
    return seed % 100_000 * 10_000 + draw

