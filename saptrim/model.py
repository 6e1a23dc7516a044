"""Error and noise model of the calibrated tripler."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import iv, lambertw

from saptrim import conduction

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# phase points of one input period for the pulse's Fourier sums
PHASE_POINTS = 512

# relative step of the pulse's bias for its slopes
SLOPE_STEP = 1e-4

# largest log error of the fitted I3/Idc and I1/Idc
FIT_TOLERANCE = 0.05

BITS = 5
MID_CODE = 1 << (BITS - 1)


def thermal_voltage(temp_c):
    """Return kT/q in volts at temp_c degrees Celsius."""
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# harmonic currents of one half

def fourier_ratios(samples, orders):
    """Return the peak amplitude of each order over the mean, for samples over one period.

    The last axis of samples is the phase, taken on PHASE_POINTS equal steps
    from 0. Order 0 gives 1.
    """
    spectrum = np.fft.rfft(samples, axis=-1) / samples.shape[-1]
    mean = spectrum[..., 0].real
    return {order: (1.0 if order == 0 else 2 * np.abs(spectrum[..., order]) / mean) for order in orders}


def bessel_ratio(order, drive):
    """Return In/Idc of the pure exponential pulse exp(x cos phi).

    exp(x cos phi) = I0(x) + 2 sum In(x) cos(n phi), so the peak amplitude of
    order n over the mean is 2 In(x) / I0(x), whatever the bias.
    """
    if order == 0:
        return 1.0
    return 2 * iv(order, drive) / iv(0, drive)


def pulse(drive, loading, points=PHASE_POINTS):
    """Return one period of the exponential pulse with series resistance, in units of VT/R.

    With i = Is exp((Vb + V cos phi - R i)/VT), the product u = R Is exp(Vb/VT)/VT
    and x = V/VT set the shape, and R i/VT = W(u exp(x cos phi)) (Lambert's W).
    For small u the pulse tends to u exp(x cos phi).
    """
    phase = 2 * np.pi * np.arange(points) / points
    argument = loading * np.exp(drive * np.cos(phase))
    return lambertw(argument).real


def pulse_ratios(drive, loading, orders=(0, 1, 2, 3)):
    """Return In/Idc of the pulse of drive x and loading u."""
    return fourier_ratios(pulse(drive, loading), orders)


@dataclass
class CoreFit:
    """Exponential pulse fitted to one half's simulated currents."""

    drive: float          # x = V/VT
    loading: float        # u = R Is exp(Vb/VT)/VT
    resistance: float     # series resistance in ohms
    thermal: float        # VT in volts at the fit's temperature
    dc: float             # average current of a half in amperes

    def currents(self, loading):
        """Return Idc, I1, I2 and I3 of a half in amperes at loading u."""
        samples = pulse(self.drive, loading) * self.thermal / self.resistance
        spectrum = np.fft.rfft(samples) / samples.size
        return spectrum[0].real, *(2 * np.abs(spectrum[1:4]))

    def slopes(self):
        """Return dIdc/dVb (siemens) and dI2/dIdc of a half at its own bias.

        The bias Vb enters only through u, and dVb = VT du/u.
        """
        low = self.currents(self.loading * (1 - SLOPE_STEP))
        high = self.currents(self.loading * (1 + SLOPE_STEP))
        bias_step = self.thermal * math.log((1 + SLOPE_STEP) / (1 - SLOPE_STEP))
        conductance = (high[0] - low[0]) / bias_step
        second_slope = (high[2] - low[2]) / (high[0] - low[0])
        return conductance, second_slope


def fit_core(third_to_dc, first_to_dc, dc, temp_c):
    """Fit x and the series resistance to I3/Idc and I1/Idc of a simulated half."""
    for name, value in (("I3/Idc", third_to_dc), ("I1/Idc", first_to_dc), ("Idc", dc)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")

    # start from the pure exponential that gives I3/Idc
    try:
        start = brentq(lambda x: bessel_ratio(3, x) - third_to_dc, 0.5, 150.0)
    except ValueError:
        raise ValueError(f"no exponential pulse gives I3/Idc = {third_to_dc:.4f}") from None

    # fit the shape in logs, drive and log10 of the loading
    def residual(parameters):
        ratios = pulse_ratios(parameters[0], 10.0 ** parameters[1], (0, 1, 3))
        return [math.log(ratios[3] / third_to_dc), math.log(ratios[1] / first_to_dc)]

    solution = least_squares(residual, [start, -3.0], bounds=([0.1, -8.0], [150.0, 4.0]),
                             xtol=1e-12, ftol=1e-12)
    drive, loading = solution.x[0], 10.0 ** solution.x[1]
    error = max(abs(value) for value in residual(solution.x))
    if error > FIT_TOLERANCE:
        raise ValueError(f"the pulse fits I3/Idc and I1/Idc only within {error * 100:.1f} %")

    # scale to the simulated current
    thermal = thermal_voltage(temp_c)
    resistance = thermal * float(np.mean(pulse(drive, loading))) / dc
    return CoreFit(drive, loading, resistance, thermal, dc)


def clipped_cosine_check(third_to_dc):
    """Return the clipped cosine's angle in degrees and its I1/Idc and I2/Idc at that I3/Idc."""
    angle = conduction.angle_from_third_to_dc(third_to_dc)
    dc, first, second, _ = conduction.harmonic_currents(angle)
    return angle, first / dc, second / dc


# differential output

@dataclass
class Slopes:
    """Figures of one corner, each from a block run at that corner."""

    temp_c: float
    dc: float             # average current of a half held by the servo, A
    third: float          # I3 of a half at that current, A peak
    conductance: float    # dIdc/dVb of a half, S
    second_slope: float   # dI2/dIdc of a half
    lsb: float            # DAC full scale over 31 codes, V of bias_a - bias_b
    mid_offset: float     # bias_a - bias_b at code 16, V
    round_step: float     # change of bias_a - bias_b with the rounding unit on, V
    sense_ohms: float     # rsense of one side
    z2: float             # |transimpedance| from differential collector current to output, 2 f0
    z3: float             # the same at 3 f0


def dac_difference(slopes, code, rounding=0.0, errors=None):
    """Return bias_a - bias_b in volts at code, with rounding the rounding unit's state.

    The code moves the difference by one LSB a step about its value at code
    16. errors holds the relative current error of each source (bits 0 to 4,
    the fixed unit and the rounding unit, along the last axis), or None.
    """
    code = np.asarray(code)
    difference = slopes.mid_offset + slopes.lsb * (code - MID_CODE) + rounding * slopes.round_step
    if errors is None:
        return difference

    # bit k > 0 steers 2^(k-1) LSB to either side, bit 0 adds 1 LSB to side b, the fixed unit 1 LSB to a
    weight = np.zeros_like(difference, dtype=float)
    for bit in range(1, BITS):
        state = (code >> bit) & 1
        weight = weight + (1 << (bit - 1)) * (2 * state - 1) * errors[..., bit]
    weight = weight + (code & 1) * errors[..., 0] - errors[..., BITS]
    return difference + slopes.lsb * weight + rounding * slopes.round_step * errors[..., BITS + 1]


def current_difference(slopes, bias_difference):
    """Return Ia - Ib of the halves in amperes for a base-bias difference in volts."""
    return slopes.conductance * bias_difference


def h2_rejection_db(slopes, bias_difference, scale=1.0, residue=None):
    """Return H3 over H2 at the output in dB.

    The odd harmonics of the halves add and the even ones cancel, so the
    differential output carries Z3 I3 at 3 f0 and Z2 (I2a - I2b)/2 at 2 f0,
    with I2a - I2b = dI2/dIdc (Ia - Ib) from the bias and the residue's own
    I2a - I2b (complex, see area_residue). scale is the mean current over the
    nominal one (rsense and rref mismatch), which scales both halves' pulses.
    """
    second = slopes.second_slope * current_difference(slopes, bias_difference)
    if residue is not None:
        second = second + residue.second
    third = slopes.third * scale
    with np.errstate(divide="ignore"):
        return 20 * np.log10(2 * slopes.z3 * third / (slopes.z2 * np.abs(second) * scale))


# halves with their own area draws

@dataclass
class HalfNetworks:
    """Linear networks around the core's halves at one input frequency, each from a block run.

    Every dict is keyed by the order n of fin. Phases are taken against the
    fundamental at base a, and half b runs in antiphase.
    """

    fin: float
    balun: dict           # n: (Zaa, Zab) of the balun seen from the bases, core removed, ohm
    core: dict            # n: admittance of a half at its base in class C, S
    area: dict            # n: the part of it that follows the half's emitter area, S
    cbc: float            # base-collector capacitance of a half's devices, F
    collector: dict       # n: collector a over the differential collector current (a in, b out), ohm
    base: float           # fundamental at each base, V peak
    current: dict         # n: collector current of half a, A peak, phase against its base


@dataclass
class PulseResponse:
    """Changes of a half's Idc and I2 for a small base perturbation, from the fitted pulse.

    The perturbation Re(p exp(j n phi)) is added to x cos phi in the exponent,
    in units of VT at the junction. dc[n] and second[n] hold the derivatives
    by Re p and by Im p.
    """

    dc: dict
    second: dict
    drive_ratio: float    # dI2/dIdc along the drive x


@dataclass
class Residue:
    """What each draw's areas leave besides the bias shift, as differences of the halves."""

    current: np.ndarray   # Ia - Ib, A
    second: np.ndarray    # I2a - I2b, complex, A peak


RESIDUE_ORDERS = (1, 3)
PERTURBATION_STEP = 1e-4


def pulse_spectrum(fit, perturbation):
    """Return Idc and the complex I2 of a half whose exponent carries perturbation.

    perturbation maps order n to the complex p of Re(p exp(j n phi)).
    """
    phase = 2 * np.pi * np.arange(PHASE_POINTS) / PHASE_POINTS
    exponent = fit.drive * np.cos(phase)
    for order, value in perturbation.items():
        exponent = exponent + np.real(value * np.exp(1j * order * phase))
    samples = lambertw(fit.loading * np.exp(exponent)).real * fit.thermal / fit.resistance
    spectrum = np.fft.rfft(samples) / samples.size
    return spectrum[0].real, 2 * spectrum[2]


def pulse_response(fit):
    """Return the derivatives of Idc and I2 by each perturbation, by central differences."""
    dc, second = {}, {}
    for order in RESIDUE_ORDERS:
        dc[order], second[order] = [], []
        for direction in (1.0, 1j):
            high = pulse_spectrum(fit, {order: PERTURBATION_STEP * direction})
            low = pulse_spectrum(fit, {order: -PERTURBATION_STEP * direction})
            dc[order].append((high[0] - low[0]) / (2 * PERTURBATION_STEP))
            second[order].append((high[1] - low[1]) / (2 * PERTURBATION_STEP))
    return PulseResponse(dc, second, (second[1][0] / dc[1][0]).real)


def base_sensitivity(networks, order):
    """Return the 2x2 change of the base voltages at order n for each half's relative area.

    A half of area 1 + a has the admittance Y + a Yarea and its devices' Cbc
    grows by a Cbc, which feeds j n w a Cbc Vc from its collector into its base
    (the neutralisation MIMs do not follow the draw). With the balun's Z,

        dV = (1 + Z Y)^-1 Z (j n w Cbc Vc - Yarea V0) a

    where Vc = Zc In (1, -1) are the collectors and V0 = Vb (1, -1) the bases
    at order n. V0 is taken as zero at 3 f0, where the neutralisation holds
    the bases' differential swing small. Column k is for the area of half k.
    """
    self_z, mutual_z = networks.balun[order]
    impedance = np.array([[self_z, mutual_z], [mutual_z, self_z]])
    loaded = np.linalg.solve(np.eye(2) + impedance * networks.core[order], impedance)
    omega = 2 * np.pi * networks.fin * order
    antiphase = np.array([1.0, -1.0])
    collector = networks.collector[order] * networks.current[order] * antiphase
    base = networks.base * antiphase if order == 1 else np.zeros(2)
    drive = 1j * omega * networks.cbc * collector - networks.area[order] * base
    return loaded * drive[np.newaxis, :]


def area_residue(networks, fit, response, loading, areas):
    """Return Ia - Ib and I2a - I2b that each draw's areas give through drive and Cbc.

    Each half's base change dV at order n enters its pulse as p = x dV / Vb,
    the pin swing scaled to the fitted junction swing x, with the sign (-1)^n
    for half b, whose phase runs half a period behind. Its own current then
    loads the drive: the split run's dIdc/dVb over the pulse's, loading, scales
    Ia - Ib, and the drive that falls with it adds (loading - 1) dI2/dIdc|x of
    I2. areas holds each half's relative area, shape (draws, 2).
    """
    scale = fit.drive / networks.base
    current = np.zeros(areas.shape[0])
    second = np.zeros(areas.shape[0], dtype=complex)
    for order in RESIDUE_ORDERS:
        change = areas @ base_sensitivity(networks, order).T
        for half, sign in ((0, 1.0), (1, (-1.0) ** order)):
            perturbation = sign * scale * change[:, half]
            dc = response.dc[order][0] * perturbation.real + response.dc[order][1] * perturbation.imag
            two = response.second[order][0] * perturbation.real + response.second[order][1] * perturbation.imag
            current = current + (dc if half == 0 else -dc)
            second = second + (two if half == 0 else -two)
    return Residue(loading * current, second + (loading - 1) * response.drive_ratio * current)


# mismatch draws

@dataclass
class Mismatch:
    """Sigmas of the mismatch draws, each from the kit's figure and the drawn sizes."""

    area: float           # relative emitter area of one device
    devices: int          # devices of a half
    sense: float          # relative rsense of one side
    reference: float      # relative rref
    dac: tuple            # relative current of bits 0 to 4, the fixed and the rounding unit
    offset: float         # comparator offset, V at the sense inputs
    noise: float          # comparator noise of one decision, V rms (from .noise, an estimate)


def draw(mismatch, count, seed):
    """Return count fixed-seed draws as a dict of arrays."""
    generator = np.random.default_rng(seed)
    areas = 1 + mismatch.area * generator.standard_normal((count, 2, mismatch.devices))
    return {
        "area_log_ratio": np.log(areas[:, 0].sum(axis=1) / areas[:, 1].sum(axis=1)),
        "area": areas.mean(axis=2) - 1,
        "sense": 1 + mismatch.sense * generator.standard_normal((count, 2)),
        "reference": 1 + mismatch.reference * generator.standard_normal(count),
        "dac": np.asarray(mismatch.dac) * generator.standard_normal((count, len(mismatch.dac))),
        "offset": mismatch.offset * generator.standard_normal(count),
        "noise": mismatch.noise * generator.standard_normal((count, BITS)),
    }


def current_scale(draws):
    """Return the mean half current over its nominal value: the servo holds the mean drop at iref rref."""
    return draws["reference"] / draws["sense"].mean(axis=1)


# calibration

def sar_search(decide, count):
    """Return the codes that the controller reaches, as it does it.

    Code 16 is the first trial. decide(code, step) gives True where half a
    draws more current, and the controller then clears the trial bit; the
    next bit is set on the same edge. Five decisions end the search.
    """
    code = np.full(count, MID_CODE, dtype=int)
    trial = MID_CODE
    for step in range(BITS):
        higher = decide(code, step)
        code = np.where(higher, code & ~trial, code) | (trial >> 1)
        trial >>= 1
    return code


def sensed_difference(slopes, draws, bias_difference, residue=None):
    """Return drop_a - drop_b on rsense in volts, positive where half a draws more."""
    mean = slopes.dc * current_scale(draws)
    difference = current_difference(slopes, bias_difference)
    if residue is not None:
        difference = difference + residue.current
    difference = difference * current_scale(draws)
    drop_a = slopes.sense_ohms * draws["sense"][:, 0] * (mean + difference / 2)
    drop_b = slopes.sense_ohms * draws["sense"][:, 1] * (mean - difference / 2)
    return drop_a - drop_b


def calibrate(slopes, draws, temp_c, residue=None):
    """Return the codes found at temp_c, with the rounding unit on during the trials."""
    hbt = thermal_voltage(temp_c) * draws["area_log_ratio"]

    def decide(code, step):
        bias = hbt + dac_difference(slopes, code, 1.0, draws["dac"])
        return sensed_difference(slopes, draws, bias, residue) + draws["offset"] + draws["noise"][:, step] > 0

    return sar_search(decide, draws["offset"].size)


def calibrated_rejection_db(slopes, draws, codes, temp_c, residue=None):
    """Return H2 rejection of every draw at its code, rounding unit off, running at temp_c."""
    hbt = thermal_voltage(temp_c) * draws["area_log_ratio"]
    bias = hbt + dac_difference(slopes, codes, 0.0, draws["dac"])
    return h2_rejection_db(slopes, bias, current_scale(draws), residue)


def yield_pct(rejection, limit_db):
    """Return the percentage of draws whose rejection is at least limit_db."""
    return 100.0 * float(np.mean(rejection >= limit_db))
