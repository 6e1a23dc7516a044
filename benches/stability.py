#!/usr/bin/env python3
"""Driver stability factor and ring after a kick."""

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
BELOW_HZ = 150e9
KICK_AT_S = 100e-12
KICK_WINDOW_S = 2e-9
KICK_TAIL_S = 1e-9
KICK_DECAY_DB = 40.0
KICK_COLUMNS = ["v(rf_out_p)", "v(rf_out_n)", "v(drv_in_a)", "v(drv_in_b)", "v(drv_col_a)", "v(drv_col_b)"]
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
xbias vcc 0 irefpin vref 0 vb_core vb_drv 0 vcc bias_gen

{ports}

* start the operating point near the driver's bias
* From zero, the first Newton pass of the outer deck met a singular matrix at fast_hot.
.nodeset v(vb_drv)=0.9 v(drv_in_a)=0.9 v(drv_in_b)=0.9

.control
set wr_singlescale
set wr_vecnames
* The plain Newton pass from the nodeset met zero pivots in the bias generator's resistor
* chains in some netlist orders, so the operating point starts with gmin stepping.
option numdgt=12 noopiter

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

{analysis}
.endc
.end
"""

SWEEP = """\
* sweep the S-parameters
sp dec {points} {start} {stop}
wrdata {data} {columns}"""

# A tight reltol resolves the ring 40 dB down on nodes that sit near 1 V.
KICK = """\
* kick one base and follow the ring
option reltol=1e-5
tran 0.25p {stop} 0 0.5p
wrdata {data} {columns}"""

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

# the LO is off and the driver biased as with RF, so only the kick moves it
KICK_PORTS = f"""\
* 100 ohm load, ground referenced
rload_p rf_out_p 0 50
rload_n rf_out_n 0 50

* 10 fC in 1 ps into the base of side a
ikick 0 drv_in_a pulse(0 10m {KICK_AT_S:.4g} 0.25p 0.25p 0.75p 1)"""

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


def run_deck(label, folder, vdd, ports, analysis):
    """Write and run one deck and return its operating point."""
    deck = folder / f"stability_{label}.sp"
    log = folder / f"stability_{label}.log"
    deck.write_text(CIRCUIT.format(label=label, header=signoff_path("SIGNOFF_HEADER"), cells=CELLS,
                                   netlist=signoff_path("SIGNOFF_NETLIST"), ports=ports, analysis=analysis))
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
    return bias


def simulate(label, folder, vdd):
    """Run the sweep of one port placement and return its frequency and S-matrices."""
    data = folder / f"stability_{label}.txt"
    data.unlink(missing_ok=True)
    analysis = SWEEP.format(points=POINTS_PER_DECADE, start=f"{START_HZ:.6e}", stop=f"{sweep_stop():.6e}",
                            data=data.name, columns=" ".join(sparameter_columns()))
    run_deck(label, folder, vdd, RUNS[label], analysis)
    frequency, s = read_sparameters(data)
    waveform.progress(f"{label}: read {frequency.size} frequencies from {data.name}")
    return frequency, s


def kick_signals(data):
    """Return the differential and common-mode signals of the kick run, each from its value before the kick."""
    time = data["time"]
    before = time < KICK_AT_S
    if not before.any():
        raise BenchError("kick run has no sample before the kick")
    signals = {"output differential": data["v(rf_out_p)"] - data["v(rf_out_n)"]}
    for name, positive, negative in (("base", "v(drv_in_a)", "v(drv_in_b)"),
                                     ("collector", "v(drv_col_a)", "v(drv_col_b)")):
        signals[f"{name} differential"] = data[positive] - data[negative]
        signals[f"{name} common mode"] = (data[positive] + data[negative]) / 2

    # The output's common mode is left out: the secondary's centre tap floats, and it stays near 1e-14 V.
    return time, {name: value - value[before][-1] for name, value in signals.items()}


def ring_decay(time, values):
    """Return the decay in dB from the peak after the kick to the largest swing from KICK_WINDOW_S on,
    and the time from the kick until the swing last stands above KICK_DECAY_DB under the peak."""
    after = time >= KICK_AT_S
    late = time >= KICK_AT_S + KICK_WINDOW_S
    if time[-1] < KICK_AT_S + KICK_WINDOW_S + KICK_TAIL_S * (1 - 1e-6) or not late.any():
        raise BenchError(f"kick run ends at {time[-1] * 1e9:.3f} ns, before its window closes")
    swing = np.abs(values)
    peak = swing[after].max()
    tail = swing[late].max()
    if not peak > 0 or not tail > 0:
        raise BenchError(f"kick run reads a peak of {peak:.3g} V and a tail of {tail:.3g} V")
    above = np.flatnonzero(after & (swing > peak * 10 ** (-KICK_DECAY_DB / 20)))
    return 20 * math.log10(peak / tail), time[above[-1]] - KICK_AT_S


def kick(folder, vdd):
    """Kick one driver base and return the least decay over the signals and the longest time to decay."""
    data_file = folder / "stability_kick.txt"
    data_file.unlink(missing_ok=True)
    analysis = KICK.format(stop=f"{KICK_AT_S + KICK_WINDOW_S + KICK_TAIL_S:.6e}", data=data_file.name,
                           columns=" ".join(KICK_COLUMNS))
    run_deck("kick", folder, vdd, KICK_PORTS, analysis)
    time, signals = kick_signals(waveform.read_wrdata(data_file, KICK_COLUMNS))
    decays = {}
    for name, values in signals.items():
        decays[name] = ring_decay(time, values)
        waveform.progress(f"kick: {name} falls {decays[name][0]:.1f} dB by {KICK_WINDOW_S * 1e9:g} ns, "
                          f"{KICK_DECAY_DB:g} dB down after {decays[name][1] * 1e9:.3f} ns")
    return decays


def lowest(name, frequency, values, top_hz=STOP_HZ):
    """Return the least value at or below top_hz and its frequency."""
    inside = np.flatnonzero(frequency <= top_hz * (1 + 1e-9))
    if inside.size == 0:
        raise BenchError(f"{name}: no point at or below {top_hz / 1e9:g} GHz")
    index = inside[int(np.argmin(values[inside]))]
    waveform.progress(f"{name}: least {values[index]:.5f} at {frequency[index] / 1e9:.3f} GHz "
                      f"up to {top_hz / 1e9:g} GHz")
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
    # The sweep's last point lies past STOP_HZ, and only the points up to it are read.
    outer_frequency, (outer_dd, _) = results["outer"]
    inner_frequency, (inner_dd, inner_cc) = results["inner"]
    modes = {
        "mu_dd_outer_min": ("differential, outer ports", outer_frequency, stability.mu(outer_dd)),
        "mu_dd_inner_min": ("differential, driver ports", inner_frequency, stability.mu(inner_dd)),
        "mu_cc_inner_min": ("common mode, driver ports", inner_frequency, stability.mu(inner_cc)),
    }
    least = {name: lowest(*mode) for name, mode in modes.items()}
    below = {name: lowest(*mode, top_hz=BELOW_HZ) for name, mode in modes.items()}
    worst = min(least, key=lambda name: least[name][0])
    worst_below = min(below, key=lambda name: below[name][0])
    waveform.progress(f"worst case is {worst}, and {worst_below} below {BELOW_HZ / 1e9:g} GHz")

    # kick one base with the LO off
    decays = kick(folder, vdd)
    slowest = min(decays, key=lambda name: decays[name][0])
    waveform.progress(f"slowest ring is the {slowest}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waveform.progress(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.2f} s")

    waveform.figure("mu_min", least[worst][0])
    waveform.figure("mu_min_ghz", least[worst][1] / 1e9)
    waveform.figure("mu_min_below_150ghz", below[worst_below][0])
    waveform.figure("mu_min_below_150ghz_at_ghz", below[worst_below][1] / 1e9)
    for name, (value, _) in least.items():
        waveform.figure(name, value)
    waveform.figure("kick_decay_db", decays[slowest][0])
    waveform.figure("kick_ring_ns", max(ring for _, ring in decays.values()) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"stability: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
