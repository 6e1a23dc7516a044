"""Clipped-cosine conduction angle."""

import math

from scipy.optimize import brentq

# I3/Idc falls from 2 towards 0 as the angle opens from 0 to 180 degrees
SMALLEST_DEG = 1.0
LARGEST_DEG = 179.0


def harmonic_currents(angle_deg, peak=1.0):
    """Return Idc, I1, I2 and I3 of a clipped cosine pulse of conduction angle angle_deg.

    These are the closed forms of section 1, equation 2 of "A Silicon-Based CMOS
    24~30 GHz Tripler" (Wan, Wan and Zhao), for a pulse of height peak.
    """
    if not SMALLEST_DEG <= angle_deg <= 360.0:
        raise ValueError(f"conduction angle must lie in {SMALLEST_DEG:g} to 360 degrees, got {angle_deg!r}")
    theta = math.radians(angle_deg)
    half = theta / 2
    scale = peak / (math.pi * (1 - math.cos(half)))
    dc = scale * (math.sin(half) - half * math.cos(half))
    first = scale * (half - math.sin(half) * math.cos(half))
    second = scale / 6 * (3 * math.sin(half) - math.sin(3 * half))
    third = scale / 6 * (1 - math.cos(theta)) * math.sin(theta)
    return dc, first, second, third


def third_to_dc(angle_deg):
    """Return I3/Idc of a clipped cosine pulse."""
    dc, _, _, third = harmonic_currents(angle_deg)
    return third / dc


def angle_from_third_to_dc(ratio):
    """Return the conduction angle in degrees whose clipped cosine gives I3/Idc = ratio."""
    low, high = third_to_dc(LARGEST_DEG), third_to_dc(SMALLEST_DEG)
    if not (math.isfinite(ratio) and low < ratio < high):
        raise ValueError(f"I3/Idc of {ratio!r} lies outside {low:.4f} to {high:.4f}, "
                         "so no clipped cosine gives it")
    return brentq(lambda angle: third_to_dc(angle) - ratio, SMALLEST_DEG, LARGEST_DEG, xtol=1e-9)
