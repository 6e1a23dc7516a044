#!/usr/bin/env python3
"""Model of errors and noise against the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/model.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import model, spectrum, waveform  # noqa: E402
from saptrim.command import BenchError, signoff_path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

FINS_HZ = (8e9, 9e9, 10e9)
AGREEMENT_FIN_HZ = 9e9
LATE_FIN_HZ = 10e9
IREF_A = 100e-6
CALIBRATED_CODE = 16
TEST_CODE = 8
ROW_LIMIT_DB = 30.0
YIELD_LIMITS_DB = (30.0, 40.0)
DRAWS = 10000
SEED = 20261220
CAL_TEMP_C = -40.0
RUN_TEMP_C = 85.0

# kit mismatch figures: npn13G2 emitter area, rppd, sg13_lv_nmos threshold
AREA_SIGMA = 0.10
RPPD_SIGMA_UM = 0.01
NMOS_AVT_V_UM = 3.9e-3

# core run: window of whole periods after the bias settles, and the split of its bias
CORE_WINDOW_NS = 4.0
CORE_PERIODS = 18
CORE_SPLIT_V = 4e-3

# whole-circuit windows: the test code at fin, then at the late fin, then the calibrated code
WHOLE_PERIODS = 18
FIRST_START_NS = 48.0
LATE_SETTLE_NS = 8.0
CODE_SETTLE_NS = 8.0

# core run's area draws of fixed sample 2, from the failure notes, to print its floor
SAMPLE_AREAS = (4.265 / 4 - 1, 3.799 / 4 - 1)

# Monte Carlo record, written by scripts/review_table.py
RECORD = ROOT / "doc" / "review_runs.md"
RECORD_HEADING = "## Monte Carlo of calibration"
RECORD_WHERE = re.compile(r"ran at (\w+) with a ([\d.]+) GHz input on (\d+) mismatch draws")
RECORD_ROW = re.compile(r"^\| (\d+) \| ([-\d.]+) dB \| ([-\d.]+) dB \| (\d+) \|$")
RECORD_MADE = re.compile(r"^Made on commit (\w+) by `([^`]+)`")

NGSPICE_TIMEOUT_S = 900

# ngspice -b exits 0 after most errors, so its log is searched as well
# A singular matrix on the first iteration of an operating point is only a warning, because gmin
# stepping then solves it; a failed operating point still ends in one of these lines.
LOG_ERROR = re.compile(r"^\s*(error|fatal)|error:|aborted|timestep too small|stepping failed|"
                       r"no such vector|not a valid|unable to open|could not find|unknown subckt|"
                       r"transient op|checkvalid|^warning: (upper|lower) limit",
                       re.IGNORECASE)
REPORT_LINE = re.compile(r"^report (\w+) (\S+)\s*$", re.MULTILINE)
DEVICE_SIZE = re.compile(r"\bw=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)

HEADER = """\
.include {header}
.include {netlist}
"""

CORE_DECK = """\
* model: tripler core currents at the servo's current
{includes}
.param vbias={start_bias} split=0

vcc vcc 0 {{vdd}}

* 0 dBm available from 100 ohm differential
vrf_p src_p 0 sin(0 0.4472 {fin})
vrf_n src_n 0 sin(0 -0.4472 {fin})
rrf_p src_p rf_in_p 50
rrf_n src_n rf_in_n 50
xbalun rf_in_p rf_in_n pin_a pin_b bias_a bias_b 0 input_balun
vbase_a pin_a base_a 0
vbase_b pin_b base_b 0

* base bias through rtrim-sized rppd, split between the halves for the current slope
vbias_a vb_a 0 {{vbias+split/2}}
vbias_b vb_b 0 {{vbias-split/2}}
xrba vb_a bias_a 0 rppd w=4u l=3.6u
xrbb vb_b bias_b 0 rppd w=4u l=3.6u

xdut col_a col_b base_a base_b 0 tripler_core

* collectors held, so only the transport current is read
vcol col_bias 0 {{vdd-0.15}}
vprobe_a col_bias col_a 0
vprobe_b col_bias col_b 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vprobe_a) i(vprobe_b) v(bias_a) v(bias_b) v(base_a) i(vbase_a)

let target = {target}
let bias = {start_bias}
let last_bias = 0
let last_log = 0
let trial = 0
let trials = 10
let error = 1

* find the base bias of the target mean current, by secant on log current
while trial < trials
  let trial = trial + 1
  alterparam vbias = $&bias
  reset
  tran 1p {stop}n 0 1p
  meas tran ia avg i(vprobe_a) from={start}n to={stop}n
  meas tran ib avg i(vprobe_b) from={start}n to={stop}n
  let mean = (ia + ib) / 2
  let error = mean / target - 1
  echo "trial $&trial: bias $&bias V, mean current $&mean A"
  if abs(error) < 0.002
    break
  end
  if mean le 0
    echo "error: no collector current at bias $&bias V"
    quit 1
  end
  let now_log = ln(mean / target)
  * first step from about 20 /V of log current a volt
  let next = bias - 0.05 * now_log
  if trial > 1
    let next = bias - now_log * (bias - last_bias) / (now_log - last_log)
  end
  let last_bias = bias
  let last_log = now_log
  let bias = next
end

if abs(error) ge 0.002
  echo "error: mean current still $&error off its target"
  quit 1
end
echo "report core_bias_v $&bias"
wrdata collector{tag}.txt i(vprobe_a) i(vprobe_b) v(base_a) i(vbase_a)

* split the bias and read the difference at the bias nodes
alterparam split = {split}
reset
tran 1p {stop}n 0 1p
let bias_split = v(bias_a) - v(bias_b)
meas tran split_v avg bias_split from={start}n to={stop}n
echo "report split_v $&split_v"
wrdata collector_split{tag}.txt i(vprobe_a) i(vprobe_b)
.endc
.end
"""

DAC_DECK = """\
* model: trim DAC difference over all codes
{includes}
.param code=16 round=0 iref_scale=1

* starting guess for the operating points
.nodeset v(vb_core)=0.8 v(nbias)=0.55 v(bias_a)=0.8 v(bias_b)=0.8

* supply and the bias generator's reference diode
vcc vcc 0 {{vdd}}
bref vcc nbias i = {{iref_scale*100u}}*tanh(max(v(vcc)-v(nbias)-0.15, 0)/20m)
xref nbias nbias 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* vb_core from a replica of one core device
xrrep vcc vb_core 0 rppd w=4u l=6.5u b=0
xqrep vb_core vb_core 0 0 npn13G2 Nx=8

* code and rounding inputs, logic levels behind 1 kohm
vc4 c4 0 {{vdd*(floor(code/16) - 2*floor(code/32))}}
vc3 c3 0 {{vdd*(floor(code/8) - 2*floor(code/16))}}
vc2 c2 0 {{vdd*(floor(code/4) - 2*floor(code/8))}}
vc1 c1 0 {{vdd*(floor(code/2) - 2*floor(code/4))}}
vc0 c0 0 {{vdd*(code - 2*floor(code/2))}}
vcn4 cn4 0 {{vdd - vdd*(floor(code/16) - 2*floor(code/32))}}
vcn3 cn3 0 {{vdd - vdd*(floor(code/8) - 2*floor(code/16))}}
vcn2 cn2 0 {{vdd - vdd*(floor(code/4) - 2*floor(code/8))}}
vcn1 cn1 0 {{vdd - vdd*(floor(code/2) - 2*floor(code/4))}}
vcn0 cn0 0 {{vdd - vdd*(code - 2*floor(code/2))}}
vrnd rnd 0 {{vdd*round}}
r4 c4 code4 1k
r3 c3 code3 1k
r2 c2 code2 1k
r1 c1 code1 1k
r0 c0 code0 1k
rn4 cn4 code_n4 1k
rn3 cn3 code_n3 1k
rn2 cn2 code_n2 1k
rn1 cn1 code_n1 1k
rn0 cn0 code_n0 1k
rrnd rnd round_en 1k

* DAC into the balun's centre tap and the core's bases
xdac vb_core bias_a bias_b nbias code4 code3 code2 code1 code0
+ code_n4 code_n3 code_n2 code_n1 code_n0 round_en 0 trim_dac
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun
rin_p rf_in_p 0 50
rin_n rf_in_n 0 50
xcore vcc vcc base_a base_b 0 tripler_core

.control
option numdgt=9

* difference at every code, rounding unit off
let index = 0
while index < 32
  alterparam code = $&index
  alterparam round = 0
  reset
  op
  let diff = v(bias_a) - v(bias_b)
  setplot const
  let value = $&op1.diff
  echo "report diff_$&index $&value"
  destroy op1
  let index = index + 1
end

* code 16 with the rounding unit on
alterparam code = 16
alterparam round = 1
reset
op
let diff = v(bias_a) - v(bias_b)
setplot const
let value = $&op1.diff
echo "report diff_round $&value"
destroy op1

* reference diode at 5 % more current, for gm/Id of the unit finger
alterparam round = 0
alterparam iref_scale = 1
reset
op
let vgs = v(nbias)
setplot const
let value = $&op1.vgs
echo "report vgs_low $&value"
destroy op1
alterparam iref_scale = 1.05
reset
op
let vgs = v(nbias)
setplot const
let value = $&op1.vgs
echo "report vgs_high $&value"
destroy op1
.endc
.end
"""

NETWORK_DECK = """\
* model: interstage, driver and output transfer
{includes}

* supply with its bond and board loss
vsupply supply 0 {{vdd}}
rsupply supply vcc 0.2

* reference current from a source that tops out at vcc - 0.15 V
vreflim reflim 0 {{vdd-0.15}}
iref reflim irefpin 100u

* core at its class-C bias without RF as the collectors' load
* Its average current is a bench sink, with the differential test current on top.
vbias vb 0 {vbias}
xrba vb bias_a 0 rppd w=4u l=3.6u
xrbb vb bias_b 0 rppd w=4u l=3.6u
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun
rin_p rf_in_p 0 50
rin_n rf_in_n 0 50
xcore col_a col_b base_a base_b 0 tripler_core
isink_a col_a 0 dc {dc} ac 1 0
isink_b col_b 0 dc {dc} ac 1 180

* interstage, sense resistors, driver and output into 100 ohm
* bias_gen's sense input is grounded, so the servo idles with vb_core low, as with RF, and the
* driver's replica runs
xload col_a col_b ct_a ct_b drv_in_a drv_in_b vb_drv 0 tripler_load
xsense vcc ct_a ct_b sense_a sense_b sense_tap vref 0 sense_resistors
xdriver drv_col_a drv_col_b drv_in_a drv_in_b 0 driver
xout drv_col_a drv_col_b vcc rf_out_p rf_out_n 0 output_transformer
xbias vcc 0 irefpin vref 0 vb_core vb_drv 0 vcc bias_gen
rload_p rf_out_p 0 50
rload_n rf_out_n 0 50

.control
option numdgt=12
op
let drop_a = v(vcc) - v(ct_a)
let drop_b = v(vcc) - v(ct_b)
echo "report drop_a_v $&drop_a"
echo "report drop_b_v $&drop_b"

* transfer at f0, 2 f0 and 3 f0
ac lin 3 {fin} {third}
let z = mag(v(rf_out_p) - v(rf_out_n))
let z1 = z[0]
let z2 = z[1]
let z3 = z[2]
echo "report z1_ohm $&z1"
echo "report z2_ohm $&z2"
echo "report z3_ohm $&z3"
let zc1 = v(col_a)[0]
let zc3 = v(col_a)[2]
let zc1_re = real(zc1)
let zc1_im = imag(zc1)
let zc3_re = real(zc3)
let zc3_im = imag(zc3)
echo "report zc1_re $&zc1_re"
echo "report zc1_im $&zc1_im"
echo "report zc3_re $&zc3_re"
echo "report zc3_im $&zc3_im"
.endc
.end
"""

ADMITTANCE_DECK = """\
* model: small-signal admittance of a core half at its class-C bias
{includes}
.param vbias=0.52

* base a driven, base b held, both collectors held
vbase_a base_a 0 dc {{vbias}} ac 1
vbase_b base_b 0 dc {{vbias}}
xdut col_a col_b base_a base_b 0 tripler_core
vcol col_bias 0 {{vdd-0.15}}
vprobe_a col_bias col_a 0
vprobe_b col_bias col_b 0

.control
option numdgt=12
{sweeps}
.endc
.end
"""

ADMITTANCE_SWEEP = """\
alterparam vbias = {bias}
reset
ac lin 1 {frequency} {frequency}
let y = -i(vbase_a)
let col_a = i(vprobe_a)
let col_b = i(vprobe_b)
let value = real(y)
echo "report y{label}_re $&value"
let value = imag(y)
echo "report y{label}_im $&value"
let value = imag(col_a)
echo "report icol_a{label}_im $&value"
let value = imag(col_b)
echo "report icol_b{label}_im $&value"
destroy all
"""

BALUN_DECK = """\
* model: balun impedance seen from the core's bases
{includes}

* source behind 50 ohm a side, bias network as in the core run
rin_p rf_in_p 0 50
rin_n rf_in_n 0 50
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun
vbias vb 0 0.5
xrba vb bias_a 0 rppd w=4u l=3.6u
xrbb vb bias_b 0 rppd w=4u l=3.6u

* test current into base a
itest 0 base_a dc 0 ac 1

.control
option numdgt=12
{sweeps}
.endc
.end
"""

BALUN_SWEEP = """\
ac lin 1 {frequency} {frequency}
let value = real(v(base_a))
echo "report zaa{label}_re $&value"
let value = imag(v(base_a))
echo "report zaa{label}_im $&value"
let value = real(v(base_b))
echo "report zab{label}_re $&value"
let value = imag(v(base_b))
echo "report zab{label}_im $&value"
destroy all
"""

COMPARATOR_DECK = """\
* model: comparator preamplifier noise and gain
{includes}

* supply and bias reference
vcc vcc 0 {{vdd}}
bref vcc nbias i = 100u*tanh(max(v(vcc)-v(nbias)-0.15, 0)/20m)
xref nbias nbias 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
iref vref 0 100u

* tripler halves at the servo's current
ia ct_a 0 {dc}
ib ct_b 0 {dc}
xsense vcc ct_a ct_b sense_a sense_b sense_cm vref 0 sense_resistors

* test source at input a; clk held high keeps the latch in reset with the preamplifier on
vin sense_a cmp_a dc 0 ac 1
vclk clk 0 {{vdd}}
ven cmp_en 0 {{vdd}}
xcmp vcc 0 cmp_a sense_b clk cmp_en nbias cmp_out comparator
.include {root}/benches/controller_load.inc

.control
option numdgt=12
op
ac lin 1 1k 1k
let gain = mag(v(xcmp.pre_a) - v(xcmp.pre_b))
echo "report gain $&gain"
noise v(xcmp.pre_a, xcmp.pre_b) vin dec 20 1k 100g
print onoise_total
let total = onoise_total
echo "report onoise_v $&total"
.endc
.end
"""

WHOLE_DECK = """\
* model: whole circuit at codes {test_code} and {calibrated_code}, fin {fin_ghz:g} then {late_ghz:g} GHz
{includes}
.param fin={fin} fin_late={fin_late} fin_switch={switch}n iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=1
.param rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
{whole_circuit}

* reset released and the test code loaded by burst edges after the clock's one pulse
* The comparator, enabled since reset, then holds one decision instead of switching at 50 MHz.
* One more edge loads the calibrated code after the window at the late fin.
vrst_n rst_n 0 pwl(0 0 6n 0 6.1n {{vdd}})
venable enable 0 0
vburst clk_burst 0 pwl({burst})
vtest_load test_load 0 {{vdd}}
{code_sources}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf_out_p) v(rf_out_n) v(irefpin) v(code0) v(code1) v(code2) v(code3) v(code4) v(round_en)
tran 1p {stop}n 0 2p
meas tran iref_pin_max max v(irefpin)

* reference compliance
if iref_pin_max gt vcc_bench - 0.15
  echo "error: iref pin above its source's compliance"
  quit 1
end

wrdata rf_out.txt v(rf_out_p) v(rf_out_n)
wrdata code.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(round_en)
.endc
.end
"""

# The input's frequency steps at fin_switch with its phase kept, so the servo resettles in place of a
# second power-up.
RF_SOURCE = re.compile(r"^vrf_([pn]) rf_src_\1 0 sin\(0 \{(-?)0\.4472\*rf_level\} \{fin\} \{rf_delay\}\)$",
                       re.MULTILINE)
RF_STEPPED = ("brf_{side} rf_src_{side} 0 v = {sign}0.4472*rf_level*"
              "sin(2*3.14159265358979*(fin*min(time, fin_switch) + fin_late*max(time - fin_switch, 0)))")


def includes():
    return HEADER.format(header=signoff_path("SIGNOFF_HEADER"), netlist=signoff_path("SIGNOFF_NETLIST"))


# cell sizes

def cell_lines(cell, prefix):
    """Return the device lines of cells/CELL.spice whose instance name starts with prefix."""
    path = CELLS / f"{cell}.spice"
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(prefix)]
    if not lines:
        raise BenchError(f"{path}: no instance starting with {prefix}")
    return lines


def width_length(line):
    """Return W and L in um of one device line."""
    match = DEVICE_SIZE.search(line)
    if not match:
        raise BenchError(f"no w and l in {line!r}")
    return float(match.group(1)), float(match.group(2))


def sense_sizes():
    """Return rref over rsense, and the relative sigmas of rsense and rref."""
    side = [width_length(line) for line in cell_lines("sense_resistors", "xra")]
    other = [width_length(line) for line in cell_lines("sense_resistors", "xrb")]
    reference = [width_length(line) for line in cell_lines("sense_resistors", "xrr")]
    units = set(side + other + reference)
    if len(units) != 1 or len(side) != len(other):
        raise BenchError("rsense_a, rsense_b and rref are not built from one unit in equal counts")

    # rsense of units in parallel, rref of units in series
    width, length = units.pop()
    unit_sigma = RPPD_SIGMA_UM / math.sqrt(width * length)
    return len(side) * len(reference), unit_sigma / math.sqrt(len(side)), unit_sigma / math.sqrt(len(reference))


def dac_sigmas(gm_over_id):
    """Return the relative current sigma of bits 0 to 4, the fixed and the rounding unit."""
    names = [f"xms{bit}" for bit in range(model.BITS)] + ["xmfix", "xmrnd"]
    sigmas = []
    for name in names:
        width, length = width_length(cell_lines("trim_dac", name + " ")[0])
        sigmas.append(gm_over_id * NMOS_AVT_V_UM / math.sqrt(width * length))
    return tuple(sigmas)


def comparator_offset_sigma(gain):
    """Return the comparator's offset sigma at its inputs from its two input pairs."""
    pre = width_length(cell_lines("comparator", "xpa ")[0])
    latch = width_length(cell_lines("comparator", "xia ")[0])
    pre_sigma = math.sqrt(2) * NMOS_AVT_V_UM / math.sqrt(pre[0] * pre[1])
    latch_sigma = math.sqrt(2) * NMOS_AVT_V_UM / math.sqrt(latch[0] * latch[1]) / gain
    return math.hypot(pre_sigma, latch_sigma)


def core_devices():
    """Return the devices of one half of the core."""
    half_a = cell_lines("tripler_core", "xqa")
    if len(half_a) != len(cell_lines("tripler_core", "xqb")):
        raise BenchError("the core's halves have different device counts")
    return len(half_a)


# ngspice

def run(label, folder, text, names):
    """Run ngspice on a deck and return its report values, which must hold names."""
    deck = folder / f"model_{label}.sp"
    logs = (folder / f"model_{label}.log", folder / f"model_{label}.err")
    deck.write_text(text)
    waveform.progress(f"{label}: running ngspice on {deck.name}")

    # keep stderr apart, because its notes split the report lines when both share a file
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with logs[0].open("w") as output, logs[1].open("w") as errors:
        try:
            process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                     stdin=subprocess.DEVNULL, stdout=output, stderr=errors,
                                     timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label}: ngspice took over {NGSPICE_TIMEOUT_S} s") from None
    text = logs[0].read_text()
    errors = [line.strip() for path in logs for line in path.read_text().splitlines() if LOG_ERROR.search(line)]
    if process.returncode != 0 or errors:
        detail = "; ".join(errors)[:400] or "no message"
        raise BenchError(f"{label}: ngspice exited with {process.returncode}: {detail}; see {logs[0]}")

    values = {}
    for name, value in REPORT_LINE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"{logs[0]}: {name} is {value!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{logs[0]}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{label}: no value for {' '.join(missing)} in {logs[0].name}")
    return values


@dataclass
class Windows:
    """Starts of the whole-circuit windows in ns, and the run's end."""

    test: float           # test code at fin
    late: float           # test code at the late fin
    calibrated: float     # calibrated code at the late fin
    switch: float         # the input steps to the late fin
    load: float           # the burst edge that loads the calibrated code
    stop: float


def windows():
    """Return the windows of the whole-circuit run, each of WHOLE_PERIODS input periods."""
    switch = FIRST_START_NS + WHOLE_PERIODS / AGREEMENT_FIN_HZ * 1e9
    late = switch + LATE_SETTLE_NS
    load = late + WHOLE_PERIODS / LATE_FIN_HZ * 1e9 + 0.4
    calibrated = load + CODE_SETTLE_NS
    return Windows(FIRST_START_NS, late, calibrated, switch, load,
                   calibrated + WHOLE_PERIODS / LATE_FIN_HZ * 1e9 + 0.1)


def burst_edges(edges_ns):
    """Return a pwl list of 0.9 ns pulses of vdd rising at each time in edges_ns."""
    points = ["0 0"]
    for edge in edges_ns:
        points += [f"{edge}n 0", f"{edge + 0.1:.4f}n {{vdd}}", f"{edge + 1.0:.4f}n {{vdd}}",
                   f"{edge + 1.1:.4f}n 0"]
    return " ".join(points)


def stepped_input(text):
    """Return the shared whole-circuit text with both input sources stepped to the late fin."""
    text, count = RF_SOURCE.subn(lambda match: RF_STEPPED.format(side=match.group(1), sign=match.group(2)), text)
    if count != 2:
        raise BenchError(f"found {count} of the two input sources in whole_circuit.inc")
    return text


def whole_circuit_text(timing):
    """Return the whole-circuit deck with the project's root filled in and the input stepped."""
    shared = stepped_input((ROOT / "benches" / "whole_circuit.inc").read_text().replace("$ROOT", str(ROOT)))
    image = ROOT / "build" / "logic" / "sar_ctrl.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing; run make logic")

    # each test_code bit steps from the test code to the calibrated code before the last edge
    change = timing.load - 0.4
    sources = []
    for bit in range(model.BITS):
        first = "{vdd}" if (TEST_CODE >> bit) & 1 else "0"
        second = "{vdd}" if (CALIBRATED_CODE >> bit) & 1 else "0"
        sources.append(f"vtest_code{bit} test_code{bit} 0 pwl(0 {first} {change:.4f}n {first} "
                       f"{change + 0.1:.4f}n {second})")
    return WHOLE_DECK.format(test_code=TEST_CODE, calibrated_code=CALIBRATED_CODE, includes=includes(),
                             fin=AGREEMENT_FIN_HZ, fin_late=LATE_FIN_HZ, fin_ghz=AGREEMENT_FIN_HZ / 1e9,
                             late_ghz=LATE_FIN_HZ / 1e9, switch=f"{timing.switch:.4f}",
                             whole_circuit=shared, burst=burst_edges([12.5, 14.5, 16.5, 18.5, timing.load]),
                             code_sources="\n".join(sources), stop=f"{timing.stop:.4f}")


# block runs

def tag(fin):
    return f"_{fin / 1e9:g}g"


def window_coefficients(path, columns, fin, orders):
    """Return the complex Fourier coefficients of each column at each order over the core run's window."""
    data = waveform.read_wrdata(path, columns)
    start = CORE_WINDOW_NS * 1e-9
    coefficients = []
    for column in columns:
        # check the window and the step for the highest order
        spectrum.harmonics(data["time"], data[column], fin, start, CORE_PERIODS, [max(orders)])
        time, values = spectrum.clip_window(*spectrum.check_samples(data["time"], data[column]),
                                            start, start + CORE_PERIODS / fin)
        coefficients.append([spectrum.fourier_coefficient(time, values, order * fin) for order in orders])
    return np.array(coefficients)


def collector_coefficients(path, fin=AGREEMENT_FIN_HZ):
    """Return the complex Fourier coefficients of orders 0 to 3 of each half's collector current."""
    return window_coefficients(path, ["i(vprobe_a)", "i(vprobe_b)"], fin, range(4))


@dataclass
class CoreRun:
    """Currents of the core at the servo's current at one fin."""

    currents: np.ndarray  # Idc, I1, I2 and I3 of a half (mean of the halves), A
    bias: float           # base bias at vb, V
    split: float          # bias difference at the bias nodes in the split run, V
    current_split: float  # Ia - Ib in the split run, A
    second_split: float   # |I2a - I2b| in the split run, A
    base: complex         # fundamental at base a, V
    admittance: complex   # fundamental base current over base voltage of half a, S
    harmonics: dict       # order: collector current of half a against its base's phase, A


def core_run(folder, target, fin, start_bias=0.52):
    """Return the core's currents, its base bias, its current slopes and its drive at fin.

    With the bias split between the halves, the difference at the bias nodes
    gives Ia - Ib and |I2a - I2b|.
    """
    text = CORE_DECK.format(includes=includes(), fin=fin, target=target, split=CORE_SPLIT_V, tag=tag(fin),
                            start_bias=f"{start_bias:.6f}",
                            start=CORE_WINDOW_NS, stop=CORE_WINDOW_NS + CORE_PERIODS / fin * 1e9)
    values = run(f"core{tag(fin)}", folder, text, ["core_bias_v", "split_v"])
    even = collector_coefficients(folder / f"collector{tag(fin)}.txt", fin)
    split = collector_coefficients(folder / f"collector_split{tag(fin)}.txt", fin)
    currents = np.abs(even).mean(axis=0)
    currents[0] = even[:, 0].real.mean()

    # drive of half a and its collector's phases against it
    base, base_current = window_coefficients(folder / f"collector{tag(fin)}.txt", ["v(base_a)", "i(vbase_a)"],
                                             fin, [1])[:, 0]
    rotation = abs(base) / base
    harmonics = {order: even[0, order] * rotation ** order for order in (1, 3)}
    return CoreRun(currents, values["core_bias_v"], values["split_v"], split[0, 0].real - split[1, 0].real,
                   abs(split[0, 2] - split[1, 2]), base, base_current / base, harmonics)


def admittance_run(folder, biases):
    """Return each fin's small-signal admittance of base a and the currents into the collectors.

    biases maps fin to the class-C bias of its core run. Each entry holds, at
    f0 and 3 f0, Y of base a and the imaginary currents into collectors a and
    b per volt on base a.
    """
    sweeps, names = [], []
    for fin, bias in biases.items():
        for order in (1, 3):
            label = f"{tag(fin)}_{order}"
            sweeps.append(ADMITTANCE_SWEEP.format(bias=bias, frequency=order * fin, label=label))
            names += [f"y{label}_re", f"y{label}_im", f"icol_a{label}_im", f"icol_b{label}_im"]
    values = run("admittance", folder, ADMITTANCE_DECK.format(includes=includes(), sweeps="".join(sweeps)),
                 names)
    result = {}
    for fin in biases:
        for order in (1, 3):
            label = f"{tag(fin)}_{order}"
            result[fin, order] = (complex(values[f"y{label}_re"], values[f"y{label}_im"]),
                                  values[f"icol_a{label}_im"], values[f"icol_b{label}_im"])
    return result


def balun_run(folder, fins):
    """Return (Zaa, Zab) of the balun at the bases, at f0 and 3 f0 of each fin."""
    sweeps, names = [], []
    for fin in fins:
        for order in (1, 3):
            label = f"{tag(fin)}_{order}"
            sweeps.append(BALUN_SWEEP.format(frequency=order * fin, label=label))
            names += [f"z{kind}{label}_{part}" for kind in ("aa", "ab") for part in ("re", "im")]
    values = run("balun", folder, BALUN_DECK.format(includes=includes(), sweeps="".join(sweeps)), names)
    return {(fin, order): tuple(complex(values[f"z{kind}{tag(fin)}_{order}_re"],
                                        values[f"z{kind}{tag(fin)}_{order}_im"]) for kind in ("aa", "ab"))
            for fin in fins for order in (1, 3)}


def dac_run(folder):
    names = [f"diff_{code}" for code in range(32)] + ["diff_round", "vgs_low", "vgs_high"]
    return run("dac", folder, DAC_DECK.format(includes=includes()), names)


def network_run(folder, bias, dc, fin):
    text = NETWORK_DECK.format(includes=includes(), vbias=bias, dc=dc, fin=fin, third=3 * fin)
    return run(f"network{tag(fin)}", folder, text,
               ["drop_a_v", "drop_b_v", "z1_ohm", "z2_ohm", "z3_ohm", "zc1_re", "zc1_im", "zc3_re", "zc3_im"])


def comparator_run(folder, dc):
    return run("comparator", folder, COMPARATOR_DECK.format(includes=includes(), root=ROOT, dc=dc), ["gain", "onoise_v"])


def transistor_rejection(folder, code, vdd, fin, start_ns):
    """Return H3 over H2 of the whole circuit at code over the window at start_ns, checking the code held."""
    data = waveform.read_wrdata(folder / "code.txt", waveform.CODE_COLUMNS + ["v(round_en)"])
    end_ns = start_ns + WHOLE_PERIODS / fin * 1e9
    for moment in (start_ns, end_ns):
        held = waveform.code_at(data, moment * 1e-9, vdd)
        if held != code:
            raise BenchError(f"the whole circuit held code {held} at {moment:.2f} ns, not {code}")
    if np.max(data["v(round_en)"]) > 0.5 * vdd:
        raise BenchError("the rounding unit was on during the whole-circuit run")

    output = waveform.read_wrdata(folder / "rf_out.txt", ["v(rf_out_p)", "v(rf_out_n)"])
    difference = spectrum.differential(output["v(rf_out_p)"], output["v(rf_out_n)"])
    amplitudes = spectrum.harmonics(output["time"], difference, fin, start_ns * 1e-9, WHOLE_PERIODS, [2, 3])
    power = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
    waveform.progress(f"whole circuit at code {code} and {fin / 1e9:g} GHz from {start_ns:.2f} ns: "
                      f"H2 {power[2]:.2f} dBm, H3 {power[3]:.2f} dBm")
    return spectrum.rejection_db(power[3], power[2])


def main():
    folder = waveform.run_folder()
    vdd = waveform.setting("SIGNOFF_VDD")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        raise BenchError("SIGNOFF_TEMP is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    waveform.progress(f"corner {corner}, {vdd:g} V, {temp_c:g} C")

    # run the whole circuit on transistors at both fins and codes, then the blocks and the model
    timing = windows()
    run("whole", folder, whole_circuit_text(timing), [])
    transistors = {
        "test": transistor_rejection(folder, TEST_CODE, vdd, AGREEMENT_FIN_HZ, timing.test),
        "late": transistor_rejection(folder, TEST_CODE, vdd, LATE_FIN_HZ, timing.late),
        "calibrated": transistor_rejection(folder, CALIBRATED_CODE, vdd, LATE_FIN_HZ, timing.calibrated),
    }
    curves = predict(folder, temp_c, corner)
    models = {"test": curves[AGREEMENT_FIN_HZ][TEST_CODE], "late": curves[LATE_FIN_HZ][TEST_CODE],
              "calibrated": curves[LATE_FIN_HZ][CALIBRATED_CODE]}

    # agreement at the test code at both fins, and at the calibrated code, where H2 moves fast
    for name, fin, code in (("test", AGREEMENT_FIN_HZ, TEST_CODE), ("late", LATE_FIN_HZ, TEST_CODE),
                            ("calibrated", LATE_FIN_HZ, CALIBRATED_CODE)):
        waveform.progress(f"code {code} at {fin / 1e9:g} GHz: model {models[name]:.2f} dB, "
                          f"transistors {transistors[name]:.2f} dB")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waveform.progress(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    waveform.figure("h2_agreement_db", abs(models["test"] - transistors["test"]))
    waveform.figure("model_h2_rejection_db", models["test"])
    waveform.figure("transistor_h2_rejection_db", transistors["test"])
    waveform.figure("h2_agreement_10g_db", abs(models["late"] - transistors["late"]))
    waveform.figure("model_h2_rejection_10g_db", models["late"])
    waveform.figure("transistor_h2_rejection_10g_db", transistors["late"])
    waveform.figure("h2_agreement_calibrated_10g_db", abs(models["calibrated"] - transistors["calibrated"]))
    waveform.figure("model_h2_rejection_calibrated_10g_db", models["calibrated"])
    waveform.figure("transistor_h2_rejection_calibrated_10g_db", transistors["calibrated"])
    waveform.figure("test_code", TEST_CODE)
    waveform.figure("calibrated_code", CALIBRATED_CODE)


def fin_label(fin):
    return f"{fin / 1e9:g}g"


def half_networks(fin, core, admittance, balun, network):
    """Return the networks around the halves at fin from the block runs."""
    omega = 2 * math.pi * fin
    small = {order: admittance[fin, order] for order in (1, 3)}

    # the large-signal part beyond the junctions: a conductance and a charge that scales with frequency
    excess = core.admittance - small[1][0]
    third = small[3][0] + excess.real + 3j * excess.imag

    # the neutralisation MIM's current leaves through collector b and does not follow the draw
    area = {order: small[order][0] + 1j * small[order][2] for order in (1, 3)}
    cbc = -small[1][1] / omega
    if not cbc > 0:
        raise BenchError(f"no base-collector capacitance read at {fin / 1e9:g} GHz ({cbc:g} F)")
    return model.HalfNetworks(
        fin=fin, balun={order: balun[fin, order] for order in (1, 3)}, core={1: core.admittance, 3: third},
        area=area, cbc=cbc,
        collector={1: complex(network["zc1_re"], network["zc1_im"]),
                   3: complex(network["zc3_re"], network["zc3_im"])},
        base=abs(core.base), current=core.harmonics)


def record_draws():
    """Return the Monte Carlo record's corner, fin, after-calibration rejections and origin."""
    if not RECORD.is_file():
        raise BenchError(f"{RECORD} is missing")
    text = RECORD.read_text()
    if RECORD_HEADING not in text:
        raise BenchError(f"{RECORD} has no section {RECORD_HEADING[3:]!r}")
    section = text[text.index(RECORD_HEADING) + len(RECORD_HEADING):].split("\n## ")[0]
    where = RECORD_WHERE.search(section.replace("\n", " "))
    made = [RECORD_MADE.match(line) for line in section.splitlines()]
    made = [match for match in made if match]
    if not where or not made:
        raise BenchError(f"{RECORD}: the Monte Carlo section names no corner, fin, draw count or run")
    values = [float(match.group(3)) for match in map(RECORD_ROW.match, section.splitlines()) if match]
    if len(values) != int(where.group(3)):
        raise BenchError(f"{RECORD}: {len(values)} draws in the Monte Carlo table, not {where.group(3)}")
    return where.group(1), float(where.group(2)) * 1e9, np.array(values), made[0].groups()


def predict(folder, temp_c, corner):
    """Run the blocks and the model, and return the model's rejection at every code for each fin."""
    # read the drawn sizes
    ratio, sense_sigma, reference_sigma = sense_sizes()
    target = IREF_A * ratio
    waveform.progress(f"rref is {ratio:.3f} rsense, so the servo holds {target * 1e3:.3f} mA a half; "
                      f"rsense sigma {sense_sigma * 100:.4f} %, rref {reference_sigma * 100:.4f} %")

    # fit the pulse to the core's currents at each fin
    cores, fits, start_bias = {}, {}, 0.52
    for fin in FINS_HZ:
        core = cores[fin] = core_run(folder, target, fin, start_bias)
        start_bias = core.bias
        dc, first, second, third = core.currents
        fit = fits[fin] = model.fit_core(third / dc, first / dc, dc, temp_c)
        fitted = model.pulse_ratios(fit.drive, fit.loading)
        angle, clipped_first, clipped_second = model.clipped_cosine_check(third / dc)
        waveform.progress(f"{fin / 1e9:g} GHz: core at {core.bias:.4f} V: Idc {dc * 1e3:.4f} mA, I1/Idc "
                          f"{first / dc:.4f}, I2/Idc {second / dc:.4f}, I3/Idc {third / dc:.4f}, base "
                          f"{abs(core.base) * 1e3:.1f} mV, Y {core.admittance * 1e3:.3f} mS")
        waveform.progress(f"{fin / 1e9:g} GHz: pulse fit x {fit.drive:.3f}, R {fit.resistance:.3f} ohm, "
                          f"I1/Idc {fitted[1]:.4f}, I2/Idc {fitted[2]:.4f}, I3/Idc {fitted[3]:.4f}; clipped "
                          f"cosine of {angle:.2f} degrees: I1/Idc {clipped_first:.4f}, I2/Idc {clipped_second:.4f}")

    # small-signal admittance of a half and the balun's impedance at the bases
    admittance = admittance_run(folder, {fin: cores[fin].bias for fin in FINS_HZ})
    balun = balun_run(folder, FINS_HZ)

    # take the DAC's LSB from its full scale
    dac = dac_run(folder)
    lsb = (dac["diff_31"] - dac["diff_0"]) / 31
    steps = np.diff([dac[f"diff_{code}"] for code in range(32)]) / lsb
    gm_over_id = math.log(1.05) / (dac["vgs_high"] - dac["vgs_low"])
    waveform.progress(f"DAC: LSB {lsb * 1e3:.4f} mV, code 16 at {dac['diff_16'] * 1e3:.4f} mV, rounding "
                      f"{(dac['diff_round'] - dac['diff_16']) / lsb:.3f} LSB, worst step "
                      f"{np.max(np.abs(steps - 1)):.3f} LSB off, unit gm/Id {gm_over_id:.2f} /V")

    # comparator offset from its pairs, noise from .noise (an estimate: no periodic noise analysis)
    dc_nominal = cores[AGREEMENT_FIN_HZ].currents[0]
    comparator = comparator_run(folder, dc_nominal)
    offset_sigma = comparator_offset_sigma(comparator["gain"])
    noise_sigma = comparator["onoise_v"] / comparator["gain"]
    waveform.progress(f"comparator: preamplifier gain {comparator['gain']:.3f}, offset sigma "
                      f"{offset_sigma * 1e3:.4f} mV, noise {noise_sigma * 1e6:.2f} uV rms at its inputs "
                      "(estimate from .noise)")

    # draw mismatch once for every fin
    mismatch = model.Mismatch(area=AREA_SIGMA, devices=core_devices(), sense=sense_sigma,
                              reference=reference_sigma, dac=dac_sigmas(gm_over_id),
                              offset=offset_sigma, noise=noise_sigma)
    draws = model.draw(mismatch, DRAWS, SEED)
    sample_areas = np.array([SAMPLE_AREAS])

    curves, results = {}, {}
    for fin in FINS_HZ:
        label = fin_label(fin)
        core, fit = cores[fin], fits[fin]
        dc, third = core.currents[0], core.currents[3]
        pulse_conductance, second_slope = fit.slopes()

        # take the current slope from the split bias, because the drive falls as a half draws more
        conductance = core.current_split / core.split
        loading = conductance / pulse_conductance
        waveform.progress(f"{fin / 1e9:g} GHz: split of {core.split * 1e3:.4f} mV: Ia - Ib "
                          f"{core.current_split * 1e3:.4f} mA, so dIdc/dVb {conductance * 1e3:.3f} mS against "
                          f"{pulse_conductance * 1e3:.3f} mS of the pulse alone (loading {loading:.3f}); "
                          f"|I2a - I2b|/(Ia - Ib) {core.second_split / core.current_split:.4f}, "
                          f"dI2/dIdc {second_slope:.4f}")

        # read the network's transfer and the sense resistance
        network = network_run(folder, core.bias, dc, fin)
        sense_ohms = (network["drop_a_v"] + network["drop_b_v"]) / 2 / dc
        slopes = model.Slopes(temp_c=temp_c, dc=dc, third=third, conductance=conductance,
                              second_slope=second_slope, lsb=lsb, mid_offset=dac["diff_16"],
                              round_step=dac["diff_round"] - dac["diff_16"], sense_ohms=sense_ohms,
                              z2=network["z2_ohm"], z3=network["z3_ohm"])
        networks = half_networks(fin, core, admittance, balun, network)
        waveform.progress(f"{fin / 1e9:g} GHz: network |Z| {network['z1_ohm']:.3f}, {network['z2_ohm']:.3f} and "
                          f"{network['z3_ohm']:.3f} ohm at f0, 2 f0 and 3 f0, collector "
                          f"{abs(networks.collector[3]):.2f} ohm at 3 f0; rsense {sense_ohms:.3f} ohm; "
                          f"Cbc of a half {networks.cbc * 1e15:.2f} fF; balun {networks.balun[1][0]:.1f} and "
                          f"{networks.balun[3][0]:.1f} ohm at f0 and 3 f0")
        if fin == AGREEMENT_FIN_HZ:
            sensed_step = sense_ohms * conductance * lsb
            waveform.progress(f"sensed step {sensed_step * 1e3:.3f} mV an LSB")
            waveform.figure("lsb_mv", lsb * 1e3)
            waveform.figure("sensed_step_mv", sensed_step * 1e3)
            waveform.figure("pulse_drive", fit.drive)
            waveform.figure("pulse_resistance_ohm", fit.resistance)

        # the code where the nominal circuit balances, which the test code is counted from
        all_codes = np.arange(32)
        differences = model.dac_difference(slopes, all_codes)
        curves[fin] = model.h2_rejection_db(slopes, differences)
        nominal = int(np.argmin(np.abs(differences)))
        waveform.progress(f"{fin / 1e9:g} GHz: the nominal circuit balances nearest code {nominal}, the test "
                          f"code is {TEST_CODE}, counted from code {CALIBRATED_CODE}")
        if fin == AGREEMENT_FIN_HZ:
            waveform.figure("nominal_code", nominal)

        # the residue of fixed sample 2's areas with the trim's balance exact
        response = model.pulse_response(fit)
        sample = model.area_residue(networks, fit, response, loading, sample_areas)
        across = sample.second - second_slope * sample.current
        base_common = np.abs(sample_areas @ model.base_sensitivity(networks, 3).T).mean()
        waveform.progress(f"{fin / 1e9:g} GHz: areas of fixed sample 2 leave {20 * math.log10(2 * slopes.z3 * third / (slopes.z2 * abs(across[0]))):.1f} dB "
                          f"at their balance, {base_common * 1e3:.2f} mV of 3 f0 a base, null "
                          f"{across[0].real / (second_slope * conductance * lsb):+.2f} codes from the balance")

        # draw mismatch, calibrate and count
        residue = model.area_residue(networks, fit, response, loading, draws["area"])
        codes = model.calibrate(slopes, draws, temp_c, residue)
        rejection = model.calibrated_rejection_db(slopes, draws, codes, temp_c, residue)
        cold = model.calibrate(slopes, draws, CAL_TEMP_C, residue)
        drifted = model.calibrated_rejection_db(slopes, draws, cold, RUN_TEMP_C, residue)
        results[fin] = (codes, rejection, drifted)
        waveform.progress(f"{fin / 1e9:g} GHz, {DRAWS} draws: codes {codes.min()} to {codes.max()}, median "
                          f"{np.median(rejection):.2f} dB, 1 % point {np.percentile(rejection, 1):.2f} dB; "
                          f"calibrated at {CAL_TEMP_C:g} C and run at {RUN_TEMP_C:g} C: median "
                          f"{np.median(drifted):.2f} dB, 1 % point {np.percentile(drifted, 1):.2f} dB")
        for limit in YIELD_LIMITS_DB:
            waveform.figure(f"calibrated_yield_{limit:.0f}db_{label}_pct", model.yield_pct(rejection, limit))
        waveform.figure(f"calibrated_h2_median_{label}_db", float(np.median(rejection)))
        waveform.figure(f"calibrated_h2_p1_{label}_db", float(np.percentile(rejection, 1)))

    # figures over the band
    waveform.figure("calibrated_yield_pct", min(model.yield_pct(results[fin][1], ROW_LIMIT_DB) for fin in FINS_HZ))
    waveform.figure("calibrated_h2_median_db", min(float(np.median(results[fin][1])) for fin in FINS_HZ))
    waveform.figure("drift_h2_median_db", min(float(np.median(results[fin][2])) for fin in FINS_HZ))
    waveform.figure("drift_h2_p1_db", min(float(np.percentile(results[fin][2], 1)) for fin in FINS_HZ))
    waveform.figure("drift_yield_pct", min(model.yield_pct(results[fin][2], ROW_LIMIT_DB) for fin in FINS_HZ))
    waveform.figure("comparator_offset_sigma_mv", offset_sigma * 1e3)
    waveform.figure("comparator_noise_uv", noise_sigma * 1e6)

    # set the model against the Monte Carlo record at its corner and fin
    record_corner, record_fin, record, origin = record_draws()
    if corner == record_corner:
        if record_fin not in results:
            raise BenchError(f"the Monte Carlo record is at {record_fin / 1e9:g} GHz, which the model does not run")
        rejection = results[record_fin][1]
        median = float(np.median(record))
        share = 100.0 * float(np.mean(rejection < median))
        waveform.progress(f"Monte Carlo record ({origin[1]} on commit {origin[0]}): {record.size} draws at "
                          f"{record_corner} and {record_fin / 1e9:g} GHz, median {median:.2f} dB, least "
                          f"{record.min():.1f} dB; the model's median {np.median(rejection):.2f} dB, "
                          f"{share:.1f} % of its draws under the record's median")
        waveform.figure("monte_carlo_median_db", median)
        waveform.figure("model_median_at_record_db", float(np.median(rejection)))
        waveform.figure("monte_carlo_median_gap_db", abs(float(np.median(rejection)) - median))
        waveform.figure("monte_carlo_share_pct", share)
    else:
        waveform.progress(f"the Monte Carlo record is at {record_corner}, so no comparison at {corner}")

    # keep the curves and the draws for the datasheet's plots
    all_codes = np.arange(32)
    # the first curve is at the agreement's fin, which the datasheet's code plot reads
    np.savetxt(folder / "model_curve.csv",
               np.column_stack([all_codes, curves[AGREEMENT_FIN_HZ]] + [curves[fin] for fin in FINS_HZ]),
               delimiter=",", comments="", fmt=["%d"] + ["%.4f"] * (1 + len(FINS_HZ)),
               header="code,model_h2_rejection_db," + ",".join(f"model_h2_rejection_{fin_label(fin)}_db"
                                                             for fin in FINS_HZ))
    columns, names = [], []
    for fin in FINS_HZ:
        columns += list(results[fin])
        names += [f"code_{fin_label(fin)}", f"calibrated_h2_rejection_{fin_label(fin)}_db",
                  f"drifted_h2_rejection_{fin_label(fin)}_db"]
    np.savetxt(folder / "model_draws.csv", np.column_stack(columns), delimiter=",", header=",".join(names),
               comments="", fmt=["%d", "%.4f", "%.4f"] * len(FINS_HZ))
    return curves


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
