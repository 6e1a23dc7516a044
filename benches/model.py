#!/usr/bin/env python3
"""Model of errors and noise against the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/model.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import model, spectrum, waveform  # noqa: E402
from saptrim.command import BenchError, signoff_path  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

FIN_HZ = 9e9
IREF_A = 100e-6
CALIBRATED_CODE = 16
TEST_CODE = 8
ROW_LIMIT_DB = 30.0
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

# whole-circuit window after the servo has settled
WHOLE_START_NS = 60.0
WHOLE_PERIODS = 36
WHOLE_STOP_NS = 64.5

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
.param vbias=0.52 split=0

vcc vcc 0 {{vdd}}

* 0 dBm available from 100 ohm differential
vrf_p src_p 0 sin(0 0.4472 {fin})
vrf_n src_n 0 sin(0 -0.4472 {fin})
rrf_p src_p rf_in_p 50
rrf_n src_n rf_in_n 50
xbalun rf_in_p rf_in_n base_a base_b bias_a bias_b 0 input_balun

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
save i(vprobe_a) i(vprobe_b) v(bias_a) v(bias_b)

let target = {target}
let bias = 0.52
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
  let next = bias - 0.02 * now_log / abs(now_log)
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
wrdata collector.txt i(vprobe_a) i(vprobe_b)

* split the bias and read the difference at the bias nodes
alterparam split = {split}
reset
tran 1p {stop}n 0 1p
let bias_split = v(bias_a) - v(bias_b)
meas tran split_v avg bias_split from={start}n to={stop}n
echo "report split_v $&split_v"
wrdata collector_split.txt i(vprobe_a) i(vprobe_b)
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
xbias vcc 0 irefpin vref 0 vb_core vb_drv bias_gen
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
.endc
.end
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
cout cmp_out 0 5f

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
* model: whole circuit at code {code}
{includes}
.param fin={fin} iref_ua=100 iref_step_at=1 iref_step=1 clk_pulses=3 rf_level=1 rf_delay=0 supply_start=0 supply_rise=5n
{whole_circuit}

* reset released before the first clk edge, the code loaded through test_load on the third
* The clock stops after that edge, so the comparator, enabled since reset, holds one decision
* through the window instead of switching at 50 MHz (7 % less CPU time at tt, same H2).
vrst_n rst_n 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
venable enable 0 0
vburst clk_burst 0 0
vtest_load test_load 0 {{vdd}}
vtest_code4 test_code4 0 {bit4}
vtest_code3 test_code3 0 {bit3}
vtest_code2 test_code2 0 {bit2}
vtest_code1 test_code1 0 {bit1}
vtest_code0 test_code0 0 {bit0}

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


def whole_circuit_text(code):
    """Return the whole-circuit deck at code, with the project's root filled in."""
    shared = (ROOT / "benches" / "whole_circuit.inc").read_text().replace("$ROOT", str(ROOT))
    image = ROOT / "build" / "logic" / "sar_ctrl.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing; run make logic")
    bits = {f"bit{bit}": ("{vdd}" if (code >> bit) & 1 else "0") for bit in range(model.BITS)}
    return WHOLE_DECK.format(code=code, includes=includes(), fin=FIN_HZ, whole_circuit=shared,
                             stop=WHOLE_STOP_NS, **bits)


# block runs

def collector_coefficients(path):
    """Return the complex Fourier coefficients of orders 0 to 3 of each half's collector current."""
    columns = ["i(vprobe_a)", "i(vprobe_b)"]
    data = waveform.read_wrdata(path, columns)
    start = CORE_WINDOW_NS * 1e-9
    coefficients = []
    for column in columns:
        # check the window and the step for order 3
        spectrum.harmonics(data["time"], data[column], FIN_HZ, start, CORE_PERIODS, [3])
        time, values = spectrum.clip_window(*spectrum.check_samples(data["time"], data[column]),
                                            start, start + CORE_PERIODS / FIN_HZ)
        coefficients.append([spectrum.fourier_coefficient(time, values, order * FIN_HZ) for order in range(4)])
    return np.array(coefficients)


def core_run(folder, target):
    """Return the core's currents, its base bias and its current slopes.

    The first three are Idc, I1, I2 and I3 of a half (mean of the halves), the
    bias, and, with the bias split between the halves, the difference at the
    bias nodes with Ia - Ib and |I2a - I2b| that it gives.
    """
    text = CORE_DECK.format(includes=includes(), fin=FIN_HZ, target=target, split=CORE_SPLIT_V,
                            start=CORE_WINDOW_NS, stop=CORE_WINDOW_NS + CORE_PERIODS / FIN_HZ * 1e9)
    values = run("core", folder, text, ["core_bias_v", "split_v"])
    even = collector_coefficients(folder / "collector.txt")
    split = collector_coefficients(folder / "collector_split.txt")
    currents = np.abs(even).mean(axis=0)
    currents[0] = even[:, 0].real.mean()
    current_difference = split[0, 0].real - split[1, 0].real
    second_difference = abs(split[0, 2] - split[1, 2])
    return currents, values["core_bias_v"], values["split_v"], current_difference, second_difference


def dac_run(folder):
    names = [f"diff_{code}" for code in range(32)] + ["diff_round", "vgs_low", "vgs_high"]
    return run("dac", folder, DAC_DECK.format(includes=includes()), names)


def network_run(folder, bias, dc):
    text = NETWORK_DECK.format(includes=includes(), vbias=bias, dc=dc, fin=FIN_HZ, third=3 * FIN_HZ)
    return run("network", folder, text, ["drop_a_v", "drop_b_v", "z1_ohm", "z2_ohm", "z3_ohm"])


def comparator_run(folder, dc):
    return run("comparator", folder, COMPARATOR_DECK.format(includes=includes(), dc=dc), ["gain", "onoise_v"])


def transistor_rejection(folder, code, vdd):
    """Return H3 over H2 of the whole circuit at code, checking the code that was held."""
    data = waveform.read_wrdata(folder / "code.txt", waveform.CODE_COLUMNS + ["v(round_en)"])
    held = waveform.code_at(data, WHOLE_START_NS * 1e-9, vdd)
    if held != code:
        raise BenchError(f"the whole circuit held code {held} in its window, not {code}")
    if np.max(data["v(round_en)"]) > 0.5 * vdd:
        raise BenchError("the rounding unit was on during the whole-circuit run")

    output = waveform.read_wrdata(folder / "rf_out.txt", ["v(rf_out_p)", "v(rf_out_n)"])
    difference = spectrum.differential(output["v(rf_out_p)"], output["v(rf_out_n)"])
    amplitudes = spectrum.harmonics(output["time"], difference, FIN_HZ, WHOLE_START_NS * 1e-9,
                                    WHOLE_PERIODS, [2, 3])
    power = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
    waveform.progress(f"whole circuit at code {code}: H2 {power[2]:.2f} dBm, H3 {power[3]:.2f} dBm")
    return spectrum.rejection_db(power[3], power[2])


def main():
    folder = waveform.run_folder()
    vdd = waveform.setting("SIGNOFF_VDD")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        raise BenchError("SIGNOFF_TEMP is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    waveform.progress(f"corner {corner}, {vdd:g} V, {temp_c:g} C")

    # run the whole circuit on transistors at the test code, then the blocks and the model
    run("whole", folder, whole_circuit_text(TEST_CODE), [])
    transistor_db = transistor_rejection(folder, TEST_CODE, vdd)
    model_db = predict(folder, temp_c)

    waveform.progress(f"code {TEST_CODE}: model {model_db:.2f} dB, transistors {transistor_db:.2f} dB")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    waveform.progress(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    waveform.figure("h2_agreement_db", abs(model_db - transistor_db))
    waveform.figure("model_h2_rejection_db", model_db)
    waveform.figure("transistor_h2_rejection_db", transistor_db)
    waveform.figure("test_code", TEST_CODE)


def predict(folder, temp_c):
    """Run the blocks and the model, and return the model's rejection at the test code."""
    # read the drawn sizes
    ratio, sense_sigma, reference_sigma = sense_sizes()
    target = IREF_A * ratio
    waveform.progress(f"rref is {ratio:.3f} rsense, so the servo holds {target * 1e3:.3f} mA a half; "
                      f"rsense sigma {sense_sigma * 100:.4f} %, rref {reference_sigma * 100:.4f} %")

    # fit the pulse to the core's currents
    currents, bias, split, current_split, second_split = core_run(folder, target)
    dc, first, second, third = currents
    fit = model.fit_core(third / dc, first / dc, dc, temp_c)
    pulse_conductance, second_slope = fit.slopes()
    fitted = model.pulse_ratios(fit.drive, fit.loading)
    angle, clipped_first, clipped_second = model.clipped_cosine_check(third / dc)
    waveform.progress(f"core at {bias:.4f} V: Idc {dc * 1e3:.4f} mA, I1/Idc {first / dc:.4f}, "
                      f"I2/Idc {second / dc:.4f}, I3/Idc {third / dc:.4f}")
    waveform.progress(f"pulse fit: x {fit.drive:.3f}, R {fit.resistance:.3f} ohm, I1/Idc {fitted[1]:.4f}, "
                      f"I2/Idc {fitted[2]:.4f}, I3/Idc {fitted[3]:.4f}, dI2/dIdc {second_slope:.4f}")
    waveform.progress(f"clipped cosine of {angle:.2f} degrees: I1/Idc {clipped_first:.4f}, "
                      f"I2/Idc {clipped_second:.4f}")

    # take the current slope from the split bias, because the drive falls as a half draws more
    conductance = current_split / split
    waveform.progress(f"split of {split * 1e3:.4f} mV: Ia - Ib {current_split * 1e3:.4f} mA, so dIdc/dVb "
                      f"{conductance * 1e3:.3f} mS against {pulse_conductance * 1e3:.3f} mS of the pulse alone; "
                      f"|I2a - I2b|/(Ia - Ib) {second_split / current_split:.4f}")

    # take the DAC's LSB from its full scale
    dac = dac_run(folder)
    lsb = (dac["diff_31"] - dac["diff_0"]) / 31
    steps = np.diff([dac[f"diff_{code}"] for code in range(32)]) / lsb
    gm_over_id = math.log(1.05) / (dac["vgs_high"] - dac["vgs_low"])
    waveform.progress(f"DAC: LSB {lsb * 1e3:.4f} mV, code 16 at {dac['diff_16'] * 1e3:.4f} mV, rounding "
                      f"{(dac['diff_round'] - dac['diff_16']) / lsb:.3f} LSB, worst step "
                      f"{np.max(np.abs(steps - 1)):.3f} LSB off, unit gm/Id {gm_over_id:.2f} /V")

    # read the network's transfer and the sense resistance
    network = network_run(folder, bias, dc)
    sense_ohms = (network["drop_a_v"] + network["drop_b_v"]) / 2 / dc
    waveform.progress(f"network: |Z| {network['z1_ohm']:.3f}, {network['z2_ohm']:.3f} and "
                      f"{network['z3_ohm']:.3f} ohm at f0, 2 f0 and 3 f0; rsense {sense_ohms:.3f} ohm")

    # comparator offset from its pairs, noise from .noise (an estimate: no periodic noise analysis)
    comparator = comparator_run(folder, dc)
    offset_sigma = comparator_offset_sigma(comparator["gain"])
    noise_sigma = comparator["onoise_v"] / comparator["gain"]
    waveform.progress(f"comparator: preamplifier gain {comparator['gain']:.3f}, offset sigma "
                      f"{offset_sigma * 1e3:.4f} mV, noise {noise_sigma * 1e6:.2f} uV rms at its inputs "
                      "(estimate from .noise)")

    slopes = model.Slopes(temp_c=temp_c, dc=dc, third=third, conductance=conductance,
                          second_slope=second_slope, lsb=lsb, mid_offset=dac["diff_16"],
                          round_step=dac["diff_round"] - dac["diff_16"], sense_ohms=sense_ohms,
                          z2=network["z2_ohm"], z3=network["z3_ohm"])
    sensed_step = sense_ohms * conductance * lsb
    waveform.progress(f"sensed step {sensed_step * 1e3:.3f} mV an LSB")

    # print the code where the nominal circuit balances, which the test code is counted from
    all_codes = np.arange(32)
    differences = model.dac_difference(slopes, all_codes)
    curve = model.h2_rejection_db(slopes, differences)
    nominal = int(np.argmin(np.abs(differences)))
    waveform.progress(f"the nominal circuit balances nearest code {nominal}, the test code is "
                      f"{TEST_CODE}, counted from code {CALIBRATED_CODE}")
    waveform.figure("nominal_code", nominal)

    # draw mismatch, calibrate and count
    mismatch = model.Mismatch(area=AREA_SIGMA, devices=core_devices(), sense=sense_sigma,
                              reference=reference_sigma, dac=dac_sigmas(gm_over_id),
                              offset=offset_sigma, noise=noise_sigma)
    draws = model.draw(mismatch, DRAWS, SEED)
    codes = model.calibrate(slopes, draws, temp_c)
    rejection = model.calibrated_rejection_db(slopes, draws, codes, temp_c)
    waveform.progress(f"{DRAWS} draws: codes {codes.min()} to {codes.max()}, median rejection "
                      f"{np.median(rejection):.2f} dB, 1 % point {np.percentile(rejection, 1):.2f} dB")

    # calibrate cold, run hot
    cold_codes = model.calibrate(slopes, draws, CAL_TEMP_C)
    drifted = model.calibrated_rejection_db(slopes, draws, cold_codes, RUN_TEMP_C)
    waveform.progress(f"calibrated at {CAL_TEMP_C:g} C and run at {RUN_TEMP_C:g} C: median "
                      f"{np.median(drifted):.2f} dB, 1 % point {np.percentile(drifted, 1):.2f} dB")

    # keep the curve and the draws for the datasheet's plots
    np.savetxt(folder / "model_curve.csv", np.column_stack([all_codes, curve]), delimiter=",",
               header="code,model_h2_rejection_db", comments="", fmt=["%d", "%.4f"])
    np.savetxt(folder / "model_draws.csv", np.column_stack([codes, rejection, drifted]), delimiter=",",
               header="code,calibrated_h2_rejection_db,drifted_h2_rejection_db", comments="",
               fmt=["%d", "%.4f", "%.4f"])

    # figures of the model
    waveform.figure("calibrated_yield_pct", model.yield_pct(rejection, ROW_LIMIT_DB))
    waveform.figure("calibrated_h2_median_db", float(np.median(rejection)))
    waveform.figure("drift_h2_median_db", float(np.median(drifted)))
    waveform.figure("drift_h2_p1_db", float(np.percentile(drifted, 1)))
    waveform.figure("drift_yield_pct", model.yield_pct(drifted, ROW_LIMIT_DB))
    waveform.figure("lsb_mv", lsb * 1e3)
    waveform.figure("sensed_step_mv", sensed_step * 1e3)
    waveform.figure("comparator_offset_sigma_mv", offset_sigma * 1e3)
    waveform.figure("comparator_noise_uv", noise_sigma * 1e6)
    waveform.figure("pulse_drive", fit.drive)
    waveform.figure("pulse_resistance_ohm", fit.resistance)

    return float(curve[TEST_CODE])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
