#!/usr/bin/env python3
"""Driver stability factor."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/stability.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import stability, waveform  # noqa: E402
from saptrim.command import BenchError, signoff_path  # noqa: E402

# neighbours of the driver, which sign-off does not supply
CELLS = Path(__file__).resolve().parents[1] / "cells"

START_HZ = 1e8
STOP_HZ = 2e11
POINTS_PER_DECADE = 50
PORTS = 4
IREF_HEADROOM_V = 0.15
DRIVER_ON_MA = 10.0
NGSPICE_TIMEOUT_S = 600

# ngspice -b exits 0 after most errors, so its log is searched as well
LOG_ERROR = re.compile(r"^\s*(error|fatal)|error:|aborted|singular matrix|timestep too small|"
                       r"no such vector|not a valid|unable to open|could not find|unknown subckt",
                       re.IGNORECASE)
BIAS_LINE = re.compile(r"^bias (\w+) (\S+)\s*$", re.MULTILINE)
BIAS_NAMES = ["irefpin_v", "vb_drv_v", "drv_col_a_v", "drv_col_b_v", "supply_ma"]

CIRCUIT = """\
* driver stability, {label}
.include {header}
.include {netlist}
.include {cells}/tripler_load.spice
.include {cells}/sense_resistors.spice
.include {cells}/output_transformer.spice
.include {cells}/bias_gen.spice

* supply with its bond and board loss
vsupply supply 0 {{vdd}}
rsupply supply vcc 0.2

* reference current from a source that tops out at vcc - 0.15 V
vreflim reflim 0 {{vdd-0.15}}
iref reflim irefpin 100u

* driver between its transformers
* bias_gen's sense input is grounded, so the servo idles with vb_core low, as with RF, and the
* driver's replica runs. With vb_core at its no-RF level the driver would be held off.
xload col_a col_b ct_a ct_b drv_in_a drv_in_b vb_drv 0 tripler_load
xsense vcc ct_a ct_b sense_a sense_b sense_tap vref 0 sense_resistors
xdriver drv_col_a drv_col_b drv_in_a drv_in_b 0 driver
xout drv_col_a drv_col_b vcc rf_out_p rf_out_n 0 output_transformer
xbias vcc 0 irefpin vref 0 vb_core vb_drv bias_gen

{ports}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* report the bias
op
let irefpin_v = v(irefpin)
let vb_drv_v = v(vb_drv)
let drv_col_a_v = v(drv_col_a)
let drv_col_b_v = v(drv_col_b)
let supply_ma = -1000 * i(vsupply)
echo "bias irefpin_v $&irefpin_v"
echo "bias vb_drv_v $&vb_drv_v"
echo "bias drv_col_a_v $&drv_col_a_v"
echo "bias drv_col_b_v $&drv_col_b_v"
echo "bias supply_ma $&supply_ma"

* sweep the S-parameters
sp dec {points} {start} {stop}
wrdata {data} {columns}
.endc
.end
"""

# the ports are the 100 ohm load, so they need no coupling capacitor
OUTER_PORTS = """\
* ports 1 and 2 on the interstage primary, AC coupled
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cport1 port1 col_a 1u
cport2 port2 col_b 1u

* ports 3 and 4 as the ground-referenced load
vport3 rf_out_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 rf_out_n 0 dc 0 ac 1 portnum 4 z0 50"""

# the tripler core's collectors are high impedance, so the primary is left open
INNER_PORTS = """\
* 100 ohm load, ground referenced
rload_p rf_out_p 0 50
rload_n rf_out_n 0 50

* ports 1 and 2 on the driver bases, 3 and 4 on its collectors, AC coupled
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cport1 port1 drv_in_a 1u
cport2 port2 drv_in_b 1u
cport3 port3 drv_col_a 1u
cport4 port4 drv_col_b 1u"""

RUNS = {"outer": OUTER_PORTS, "inner": INNER_PORTS}


def sparameter_columns():
    return [f"{part}(s_{row}_{column})" for row in range(1, PORTS + 1)
            for column in range(1, PORTS + 1) for part in ("real", "imag")]


def expected_points():
    return int(math.ceil(math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE - 1e-9)) + 1


def sweep_stop():
    """Return the first grid point at or above STOP_HZ.

    A decade sweep ends on its last grid point below its stop value, so the
    sweep is asked to run half a step past this point.
    """
    steps = expected_points() - 1
    return START_HZ * 10 ** ((steps + 0.5) / POINTS_PER_DECADE)


def read_sparameters(path):
    """Return (frequency, S of shape (points, 4, 4)) from the wrdata file of one sweep."""
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: file is empty")

    # check the header and the table
    header = [name.lower() for name in lines[0]]
    wanted = ["frequency"] + sparameter_columns()
    if header != wanted:
        raise BenchError(f"{path}: header is {' '.join(lines[0][:4])} ..., "
                         f"expected {' '.join(wanted[:4])} ... in {len(wanted)} columns")
    rows = lines[1:]
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows, a sweep needs at least 2")
    for number, tokens in enumerate(rows, start=2):
        if len(tokens) != len(wanted):
            raise BenchError(f"{path}:{number}: {len(tokens)} values, header names {len(wanted)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if not np.isfinite(table).all():
        row = int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0])
        raise BenchError(f"{path}:{row + 2}: value is not finite")

    # check the sweep
    frequency = table[:, 0]
    if not (np.diff(frequency) > 0).all():
        raise BenchError(f"{path}: frequency does not increase")
    if len(rows) != expected_points() or not (math.isclose(frequency[0], START_HZ, rel_tol=1e-6)
                                              and frequency[-1] >= STOP_HZ * (1 - 1e-9)):
        raise BenchError(f"{path}: sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                         f"in {len(rows)} points, expected {START_HZ:.4g} Hz to at least "
                         f"{STOP_HZ:.4g} Hz in {expected_points()}")

    values = table[:, 1::2] + 1j * table[:, 2::2]
    return frequency, values.reshape(-1, PORTS, PORTS)


def read_bias(text, log):
    """Return the operating-point values that the deck echoed."""
    found = {name: value for name, value in BIAS_LINE.findall(text)}
    bias = {}
    for name in BIAS_NAMES:
        if name not in found:
            raise BenchError(f"{log}: no operating-point value {name}")
        try:
            bias[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{log}: {name} is {found[name]!r}, not a number") from None
        if not math.isfinite(bias[name]):
            raise BenchError(f"{log}: {name} is not finite")
    return bias


def check_bias(label, bias, vdd):
    """Refuse an operating point whose reference is out of compliance or whose driver is off."""
    if bias["irefpin_v"] > vdd - IREF_HEADROOM_V:
        raise BenchError(f"{label}: iref pin at {bias['irefpin_v']:.4f} V, above its source's compliance")

    # an unbiased driver is passive, and its mu would pass for the wrong reason
    if bias["supply_ma"] < DRIVER_ON_MA:
        raise BenchError(f"{label}: supply {bias['supply_ma']:.2f} mA, under the {DRIVER_ON_MA:g} mA "
                         f"of a driver that is on")


def simulate(label, folder, vdd):
    """Write and run the deck of one port placement and return its frequency and S-matrices."""
    deck = folder / f"stability_{label}.sp"
    log = folder / f"stability_{label}.log"
    data = folder / f"stability_{label}.txt"
    for stale in (log, data):
        stale.unlink(missing_ok=True)
    deck.write_text(CIRCUIT.format(label=label, header=signoff_path("SIGNOFF_HEADER"), cells=CELLS,
                                   netlist=signoff_path("SIGNOFF_NETLIST"), ports=RUNS[label],
                                   points=POINTS_PER_DECADE, start=f"{START_HZ:.6e}", stop=f"{sweep_stop():.6e}",
                                   data=data.name, columns=" ".join(sparameter_columns())))
    waveform.progress(f"{label}: running ngspice on {deck.name}")

    # run single-threaded and read the whole log
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: ngspice took over {NGSPICE_TIMEOUT_S} s on {deck}") from None
    log.write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.splitlines() if LOG_ERROR.search(line)]
    if done.returncode != 0 or errors:
        detail = "; ".join(errors)[:400] or "no message"
        raise BenchError(f"{label}: ngspice exited with {done.returncode}: {detail}; see {log}")

    bias = read_bias(done.stdout, log)
    check_bias(label, bias, vdd)
    waveform.progress(f"{label}: supply {bias['supply_ma']:.2f} mA, vb_drv {bias['vb_drv_v']:.4f} V, "
                      f"driver collectors {bias['drv_col_a_v']:.4f} V and {bias['drv_col_b_v']:.4f} V, "
                      f"iref pin {bias['irefpin_v']:.4f} V")

    frequency, s = read_sparameters(data)
    waveform.progress(f"{label}: read {frequency.size} frequencies from {data.name}")
    return frequency, s


def lowest(name, frequency, values):
    index = int(np.argmin(values))
    waveform.progress(f"{name}: least {values[index]:.4f} at {frequency[index] / 1e9:.3f} GHz")
    return values[index], frequency[index]


def main():
    folder = waveform.run_folder()
    vdd = waveform.setting("SIGNOFF_VDD")
    results = {}

    # simulate both port placements and keep their touchstone files
    for label in RUNS:
        frequency, s = simulate(label, folder, vdd)
        written = stability.write_touchstone(folder / f"stability_{label}.s4p", frequency, s)
        frequency, s = stability.read_touchstone(written)
        waveform.progress(f"{label}: wrote {Path(written).name}")
        results[label] = (frequency, stability.mixed_mode(s, frequency))

    # reduce to mu of each mode
    outer_frequency, (outer_dd, _) = results["outer"]
    inner_frequency, (inner_dd, inner_cc) = results["inner"]
    least = {
        "mu_dd_outer_min": lowest("differential, outer ports", outer_frequency, stability.mu(outer_dd)),
        "mu_dd_inner_min": lowest("differential, driver ports", inner_frequency, stability.mu(inner_dd)),
        "mu_cc_inner_min": lowest("common mode, driver ports", inner_frequency, stability.mu(inner_cc)),
    }
    worst = min(least, key=lambda name: least[name][0])
    waveform.progress(f"worst case is {worst}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waveform.progress(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.2f} s")

    waveform.figure("mu_min", least[worst][0])
    waveform.figure("mu_min_ghz", least[worst][1] / 1e9)
    for name, (value, _) in least.items():
        waveform.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"stability: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
