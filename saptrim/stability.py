"""Two-port stability from S-parameters."""

import numpy as np
import skrf

REFERENCE_OHMS = 50.0


def check_matrices(s, ports):
    """Return s as a complex array of shape (frequencies, ports, ports) after checking it.

    A single matrix of shape (ports, ports) is taken as one frequency.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (ports, ports) or s.shape[0] < 1:
        raise ValueError(f"S-parameters of shape {s.shape}, expected (frequencies, {ports}, {ports})")
    if not np.isfinite(s).all():
        bad = int(np.flatnonzero(~np.isfinite(s).all(axis=(1, 2)))[0])
        raise ValueError(f"S-parameters are not finite at frequency index {bad}")
    return s


def mu(s):
    """Return the Edwards-Sinsky stability factor of a 2-port at each frequency.

    mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|), and mu > 1 at a
    frequency means no passive termination can make the 2-port oscillate there,
    provided it is stable itself when every port is matched.
    A matched and isolated 2-port gives a zero denominator and is returned as
    infinity. A single matrix gives a float.
    """
    single = np.ndim(s) == 2
    s = check_matrices(s, 2)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)

    # keep the sign of the numerator when the denominator vanishes
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1.0),
                          np.copysign(np.inf, numerator))
    return float(result[0]) if single else result


def mixed_mode(s, frequency, z0=REFERENCE_OHMS):
    """Return the differential and common-mode 2-ports of a single-ended 4-port.

    Ports 1 and 2 (indices 0 and 1) are the input pair and ports 3 and 4 the
    output pair, each pair with its positive side first. The differential
    reference is 2 z0 and the common-mode one z0 / 2. Returns (dd, cc), each of
    shape (frequencies, 2, 2).
    """
    s = check_matrices(s, 4)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != (s.shape[0],):
        raise ValueError(f"{frequency.size} frequencies for {s.shape[0]} S-matrices")
    if not (np.isfinite(frequency).all() and (frequency > 0).all()):
        raise ValueError("frequencies must be finite and positive")
    if not (np.diff(frequency) > 0).all():
        raise ValueError("frequencies must increase")

    # scikit-rf pairs ports 0-1 and 2-3 and returns the order d0 d1 c0 c1
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    mixed = network.s
    return mixed[:, 0:2, 0:2].copy(), mixed[:, 2:4, 2:4].copy()


def read_touchstone(path):
    """Return (frequency in Hz, S-matrices) of a touchstone file."""
    network = skrf.Network(str(path))
    return network.f.copy(), network.s.copy()


def write_touchstone(path, frequency, s, z0=REFERENCE_OHMS):
    """Write S-matrices over frequency in Hz to a touchstone file, whose suffix follows the port count."""
    s = np.asarray(s, dtype=complex)
    if s.ndim < 2:
        raise ValueError(f"S-parameters of shape {s.shape} are not matrices")
    ports = s.shape[-1]
    s = check_matrices(s, ports)
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz"),
                           s=s, z0=z0)
    stem = str(path)
    suffix = f".s{ports}p"
    if stem.endswith(suffix):
        stem = stem[:-len(suffix)]
    network.write_touchstone(stem, form="ri", skrf_comment=False)
    return stem + suffix
