"""Stability factor and mixed-mode tests."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saptrim import stability  # noqa: E402

Z0 = 50.0
FREQUENCY = np.array([1e9, 10e9, 100e9])


def load_bench():
    spec = importlib.util.spec_from_file_location("stability_bench", ROOT / "benches" / "stability.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def z_to_s(z):
    identity = np.eye(z.shape[0])
    return (z - Z0 * identity) @ np.linalg.inv(z + Z0 * identity)


def y_to_s(y):
    identity = np.eye(y.shape[0])
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * math.radians(degrees))


def conductance(y, first, second, ohms):
    """Stamp a resistor into nodal matrix y; None is ground."""
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if row is not None and column is not None:
            y[row, column] += sign / ohms


def balanced_network(series=20.0, across=100.0, tail=80.0, common=30.0, gm=0.01):
    """Return the single-ended S of a balanced 4-port and its two half circuits.

    Ports 1 and 2 are the input pair and 3 and 4 the output pair. Each side runs
    through a series resistor with a transconductance from its input to its
    output. The input pair is bridged by across, which only differential
    signals load, and each output goes through tail to a node that common
    returns to ground, which only common-mode signals see.
    """
    y = np.zeros((5, 5))
    conductance(y, 0, 2, series)
    conductance(y, 1, 3, series)
    conductance(y, 0, 1, across)
    conductance(y, 2, 4, tail)
    conductance(y, 3, 4, tail)
    conductance(y, 4, None, common)
    y[2, 0] += gm
    y[3, 1] += gm

    # eliminate the tail node
    outer, inner = slice(0, 4), slice(4, 5)
    ports = y[outer, outer] - y[outer, inner] @ np.linalg.inv(y[inner, inner]) @ y[inner, outer]

    def half(input_ohms, output_ohms):
        shunt_in = 0.0 if input_ohms is None else 1 / input_ohms
        return y_to_s(np.array([[shunt_in + 1 / series, -1 / series],
                                [gm - 1 / series, 1 / series + 1 / output_ohms]]))

    differential = half(across / 2, tail)
    common_mode = half(None, tail + 2 * common)
    return y_to_s(ports), differential, common_mode


def repeat(matrix, count=FREQUENCY.size):
    return np.repeat(matrix[np.newaxis], count, axis=0)


def test_matched_attenuator():
    # 6.02 dB T pad, K = 2: series 50/3 ohm, shunt 200/3 ohm
    series, shunt = Z0 / 3, 4 * Z0 / 3
    s = z_to_s(np.array([[series + shunt, shunt], [shunt, series + shunt]]))
    print(f"pad S11 {abs(s[0, 0]):.2e}, S21 {s[1, 0].real:.6f}")
    assert abs(s[0, 0]) < 1e-12 and s[1, 0] == pytest.approx(0.5)

    # matched, so mu = 1 / |S21|^2 = K^2
    assert stability.mu(s) == pytest.approx(4.0, rel=1e-12)


def test_lossless_line_is_marginal():
    s = np.array([[0, -1j], [-1j, 0]])
    assert stability.mu(s) == pytest.approx(1.0, rel=1e-12)


def test_unilateral_amplifier():
    # S12 = 0, so S22 - conj(S11) Delta = S22 (1 - |S11|^2) and mu = 1 / |S22|
    s = np.array([[polar(0.6, 30), 0], [polar(3.0, 100), polar(0.8, -60)]])
    assert stability.mu(s) == pytest.approx(1 / 0.8, rel=1e-12)


def test_negative_input_resistance():
    # Delta = 0.4, |0.5 - 1.2 * 0.4| + 0.2 = 0.22, so mu = -0.44 / 0.22
    s = np.array([[1.2, 0.1], [2.0, 0.5]])
    assert stability.mu(s) == pytest.approx(-2.0, rel=1e-12)
    assert stability.mu(s) < 1


def test_mu_over_frequency():
    pad = np.array([[0, 0.5], [0.5, 0]])
    active = np.array([[1.2, 0.1], [2.0, 0.5]])
    values = stability.mu(np.stack([pad, active, pad]))
    assert values.shape == (3,)
    np.testing.assert_allclose(values, [4.0, -2.0, 4.0], rtol=1e-12)


def test_matched_isolator_is_infinite():
    assert stability.mu(np.zeros((2, 2))) == math.inf


def test_mixed_mode_of_balanced_network():
    single_ended, differential, common_mode = balanced_network()
    print(f"half circuits: Sdd21 {differential[1, 0].real:.6f}, Scc21 {common_mode[1, 0].real:.6f}")
    assert not np.allclose(differential, common_mode, atol=1e-3)

    dd, cc = stability.mixed_mode(repeat(single_ended), FREQUENCY)
    assert dd.shape == cc.shape == (FREQUENCY.size, 2, 2)
    np.testing.assert_allclose(dd, repeat(differential), atol=1e-12)
    np.testing.assert_allclose(cc, repeat(common_mode), atol=1e-12)


def test_mixed_mode_halves_the_sum():
    single_ended, _, _ = balanced_network()
    dd, cc = stability.mixed_mode(single_ended, FREQUENCY[:1])

    # Sdd11 and Sdd21 from the single-ended entries, with the factor 1/2
    s = single_ended
    assert dd[0, 0, 0] == pytest.approx((s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2, abs=1e-12)
    assert dd[0, 1, 0] == pytest.approx((s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2, abs=1e-12)
    assert cc[0, 1, 0] == pytest.approx((s[2, 0] + s[2, 1] + s[3, 0] + s[3, 1]) / 2, abs=1e-12)


def test_swapped_port_order_differs():
    single_ended, differential, _ = balanced_network()

    # interleaved numbering pairs an input with an output
    order = [0, 2, 1, 3]
    swapped = single_ended[np.ix_(order, order)]
    dd, _ = stability.mixed_mode(swapped, FREQUENCY[:1])
    print(f"mu of the true pair {stability.mu(differential):.4f}, interleaved {stability.mu(dd[0]):.4f}")
    assert not np.allclose(dd[0], differential, atol=1e-3)
    assert stability.mu(dd[0]) != pytest.approx(stability.mu(differential), rel=1e-3)


def test_touchstone_round_trip(tmp_path):
    single_ended, _, _ = balanced_network()
    s = repeat(single_ended) * np.exp(1j * np.array([0.1, 0.7, 2.0]))[:, None, None]
    written = stability.write_touchstone(tmp_path / "network.s4p", FREQUENCY, s)
    assert written.endswith(".s4p")
    frequency, read = stability.read_touchstone(written)
    np.testing.assert_allclose(frequency, FREQUENCY)
    np.testing.assert_allclose(read, s, atol=1e-12)


@pytest.mark.parametrize("bad", [
    np.full((2, 2), np.nan),
    np.array([[0.5, 0.1], [np.inf, 0.5]]),
    np.zeros((3, 3)),
    np.zeros((4, 2, 3)),
    np.zeros(4),
    np.zeros((0, 2, 2)),
])
def test_mu_refuses(bad):
    with pytest.raises(ValueError):
        stability.mu(bad)


def test_mixed_mode_refuses():
    single_ended, _, _ = balanced_network()
    with pytest.raises(ValueError):
        stability.mixed_mode(np.zeros((3, 2, 2)), FREQUENCY)
    with pytest.raises(ValueError):
        stability.mixed_mode(repeat(single_ended), FREQUENCY[:2])
    with pytest.raises(ValueError):
        stability.mixed_mode(repeat(single_ended), FREQUENCY[::-1])
    broken = repeat(single_ended)
    broken[1, 2, 3] = np.nan
    with pytest.raises(ValueError):
        stability.mixed_mode(broken, FREQUENCY)


def write_sweep(path, bench, frequency, s):
    names = ["frequency"] + bench.sparameter_columns()
    table = np.column_stack([frequency] + [part(s[:, row, column]) for row in range(4)
                                           for column in range(4) for part in (np.real, np.imag)])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


@pytest.fixture
def sweep(tmp_path):
    """Return the bench module, a sweep file written as wrdata does, and its contents."""
    bench = load_bench()
    points = bench.expected_points()
    frequency = bench.START_HZ * 10 ** (np.arange(points) / bench.POINTS_PER_DECADE)
    single_ended, _, _ = balanced_network()
    s = repeat(single_ended, points)
    path = tmp_path / "sweep.txt"
    write_sweep(path, bench, frequency, s)
    return bench, path, frequency, s


def test_sweep_file_is_read(sweep):
    bench, path, frequency, s = sweep
    read_frequency, read = bench.read_sparameters(path)
    print(f"read {read_frequency.size} points up to {read_frequency[-1] / 1e9:.1f} GHz")
    assert read_frequency[-1] >= bench.STOP_HZ
    np.testing.assert_allclose(read_frequency, frequency)
    np.testing.assert_allclose(read, s, atol=1e-11)


def test_sweep_file_refused(sweep):
    bench, path, frequency, s = sweep
    lines = path.read_text().splitlines()
    cases = {
        "missing": None,
        "empty": "",
        "short row": "\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]),
        "not a number": "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[3], "garbage")] + lines[6:]),
        "nan": "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:]),
        "truncated": "\n".join(lines[:-3]),
        "wrong header": "\n".join([lines[0].replace("imag(s_2_1)", "imag(s_1_2)")] + lines[1:]),
    }
    for name, text in cases.items():
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.read_sparameters(path)
        print(f"{name}: refused")


def test_bias_of_a_running_driver_is_taken():
    bench = load_bench()
    bias = {"irefpin_v": 0.58, "vb_drv_v": 0.82, "drv_col_a_v": 1.19, "drv_col_b_v": 1.19,
            "supply_ma": 21.5}
    bench.check_bias("outer", bias, 1.2)


@pytest.mark.parametrize("name, value", [("supply_ma", 1.4), ("irefpin_v", 1.1)])
def test_bias_refused(name, value):
    # a driver held off draws about 1.4 mA, and an iref pin at 1.1 V is out of compliance
    bench = load_bench()
    bias = {"irefpin_v": 0.58, "vb_drv_v": 0.82, "drv_col_a_v": 1.19, "drv_col_b_v": 1.19,
            "supply_ma": 21.5}
    bias[name] = value
    with pytest.raises(bench.BenchError):
        bench.check_bias("outer", bias, 1.2)


def test_least_mu_is_read_up_to_the_row_top():
    bench = load_bench()
    frequency = bench.START_HZ * 10 ** (np.arange(bench.expected_points()) / bench.POINTS_PER_DECADE)
    values = 1.1 - 0.05 * frequency / frequency[-1]
    value, at = bench.lowest("falling", frequency, values)
    print(f"least {value:.5f} at {at / 1e9:.2f} GHz, sweep ends at {frequency[-1] / 1e9:.2f} GHz")
    assert frequency[-1] > bench.STOP_HZ
    assert at <= bench.STOP_HZ
    assert at == frequency[frequency <= bench.STOP_HZ][-1]
    value, at = bench.lowest("falling", frequency, values, top_hz=bench.BELOW_HZ)
    assert at <= bench.BELOW_HZ
    with pytest.raises(bench.BenchError):
        bench.lowest("falling", frequency, values, top_hz=bench.START_HZ / 2)


def ringing(bench, decay_ns, step=0.5e-12, frequency=30e9):
    time = np.arange(0.0, bench.KICK_AT_S + bench.KICK_WINDOW_S + bench.KICK_TAIL_S + step / 2, step)
    since = np.clip(time - bench.KICK_AT_S, 0.0, None)
    return time, np.where(time >= bench.KICK_AT_S,
                          0.05 * np.exp(-since / (decay_ns * 1e-9)) * np.sin(2 * np.pi * frequency * since), 0.0)


@pytest.mark.parametrize("decay_ns", [0.2, 0.4, 0.6])
def test_ring_decay_of_a_damped_sine(decay_ns):
    bench = load_bench()
    time, values = ringing(bench, decay_ns)
    decay_db, ring_s = bench.ring_decay(time, values)
    expected = 20 * math.log10(math.e) * bench.KICK_WINDOW_S / (decay_ns * 1e-9)
    print(f"time constant {decay_ns} ns: {decay_db:.1f} dB by 2 ns (expected {expected:.1f}), "
          f"40 dB down after {ring_s * 1e9:.3f} ns")
    assert decay_db == pytest.approx(expected, abs=1.5)
    assert ring_s == pytest.approx(math.log(100) * decay_ns * 1e-9, abs=0.05e-9)


def test_ring_decay_refuses_a_short_run_and_no_response():
    bench = load_bench()
    time, values = ringing(bench, 0.3)
    with pytest.raises(bench.BenchError):
        bench.ring_decay(time[: time.size // 2], values[: time.size // 2])
    with pytest.raises(bench.BenchError):
        bench.ring_decay(time, np.zeros_like(values))


def test_kick_signals_start_from_the_bias():
    bench = load_bench()
    time, values = ringing(bench, 0.3)
    data = {"time": time, "v(rf_out_p)": values, "v(rf_out_n)": -values,
            "v(drv_in_a)": 0.9 + values, "v(drv_in_b)": 0.9 + 0.5 * values,
            "v(drv_col_a)": 1.2 - values, "v(drv_col_b)": 1.2 + values}
    _, signals = bench.kick_signals(data)
    print("signals: " + ", ".join(signals))
    assert "output common mode" not in signals
    np.testing.assert_allclose(signals["base common mode"], 0.75 * values, atol=1e-12)
    np.testing.assert_allclose(signals["collector differential"], -2 * values, atol=1e-12)
    np.testing.assert_allclose(signals["collector common mode"], 0.0, atol=1e-12)
