"""Pump mismatch of the spur and jitter rows."""

import hashlib
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/synth.toml"
ROW = "pump_static_mismatch"

# Worst static UP/DN mismatch after trim over the pump bench's samples, and the run that measured it
# The figure holds only for the pump it was measured on. A test fails as soon as any of these files differs
# from its digest, so measure the samples again after every change of the pump and type in the new figure,
# run and digests together. The merge of the extraction's fingers is among them, because it alone moved the
# worst sample from 14.72 % (CI run of 781bb0d, flat extraction) to 16.02 %. So are the pump bench, the
# PFD's charge path and the pins' sources: the kit draws each device's mismatch in the order of the bench's
# netlist. With the kit-cell charge path the worst sample was 18.17 % (ss sample 10, CI run of 636fcaf); with
# the hand-sized charge path and matched inv_16 drivers 10.62 % (ss sample 5); with the pins' receivers and
# the chip's sources it is 8.15 % (ss sample 9).
WORST_SAMPLE_PCT = 8.15
WORST_SAMPLE_RUN = ("pump bench, ss, sample 9, merged extraction, from 10 samples at each of tt, ss and ff, the bench "
                    "with the PFD's pin receivers and the chip's pin sources (signoff sim on the tree of 692a104, and "
                    "the same in the CI runs of c8cbe16 and 54090aa; runs/pfd_pins.md); the digests of "
                    "spice/pfd_core.spice and spice/pin_sources.spice are of a later commit that changed comments "
                    "alone, so the devices and their order are the run's")
PUMP_FILES = {
    "spice/pump.spice": "08e471c9637d01a3cf5ef1bc97c937e69cfb3c4d489ec22fe3a45c294ede0144",
    "layout/pump.tcl": "87cee8965998987a143748270b6ef1c0e48cbc0e09521a4667403b3dc4657e35",
    "scripts/merge_extraction.py": "ce07dc2f682d2b40f1418910a00e35be9ffc9f7ffa14a6b870302bd55230e66b",
    "spice/pfd_core.spice": "10132738be22e83cfc01fa28141012bc209514de6790ce662c976fb216405bdd",
    "spice/pin_sources.spice": "4c65bc3bae91b970974855ce104db9de5be3508708c80f0c075bd60217b560f1",
    "benches/pump.sp": "63cb121243c4ce96ea1131c2836509e9571298f91e8e4c3ede50d0de9fb1c491",
}

# Offsets kept out of the slope fits, where the reset pulse bends the curve
LINEAR_FROM_S = 0.3e-9


def row_limit_pct(config=ROOT / CONFIG, row=ROW):
    """The max of the pump_static_mismatch row in the synthesizer's configuration, in per cent."""
    with open(config, "rb") as stream:
        rows = [spec for spec in tomllib.load(stream).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise ValueError(f"{config} holds {len(rows)} rows named {row}, not one")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 < limit < 100:
        raise ValueError(f"row {row} has no usable max: {limit!r}")
    return float(limit)


def applied_pct(measured_pct=WORST_SAMPLE_PCT, limit_pct=None):
    """Mismatch the rows take: the row's limit, or the worst sample where that is larger.

    Once the row is met every sample lies inside its limit, so the limit bounds them all.
    """
    limit_pct = row_limit_pct() if limit_pct is None else limit_pct
    for value in (measured_pct, limit_pct):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 100:
            raise ValueError(f"mismatch {value!r} is not a percentage")
    return float(max(limit_pct, measured_pct))


def file_digest(path):
    """sha256 of a file's bytes, in hex."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def changed_files(root=ROOT, files=PUMP_FILES):
    """The pump files whose content no longer matches the digest typed in with the figure."""
    return [name for name, digest in files.items() if file_digest(Path(root) / name) != digest]


def current_ratio(mismatch):
    """Iup / Idn for currents m apart, m = (Iup - Idn) / ((Iup + Idn) / 2) as the pump bench defines it."""
    if not np.isfinite(mismatch) or abs(mismatch) >= 2:
        raise ValueError(f"mismatch {mismatch!r} is outside -2 to 2")
    return (2 + mismatch) / (2 - mismatch)


def side_slopes(offsets_s, charges_c, inner_s=LINEAR_FROM_S):
    """Least-squares slopes of the charge curve above +inner (UP side) and below -inner (DN side)."""
    offsets_s = np.asarray(offsets_s, dtype=float)
    charges_c = np.asarray(charges_c, dtype=float)
    if offsets_s.shape != charges_c.shape or not (np.all(np.isfinite(offsets_s)) and np.all(np.isfinite(charges_c))):
        raise ValueError("offsets and charges must be finite and match")
    slopes = []
    for side in (offsets_s >= inner_s, offsets_s <= -inner_s):
        if np.count_nonzero(side) < 2 or np.ptp(offsets_s[side]) <= 0:
            raise ValueError("need two distinct offsets on each side for the slopes")
        slopes.append(np.polyfit(offsets_s[side], charges_c[side], 1)[0])
    if not min(slopes) > 0:
        raise ValueError(f"charge curve must rise on both sides, slopes {slopes}")
    return slopes[0], slopes[1]


def curve_mismatch(offsets_s, charges_c, inner_s=LINEAR_FROM_S):
    """Static mismatch of a charge curve from its two side slopes, as the pump bench defines it."""
    up, down = side_slopes(offsets_s, charges_c, inner_s)
    return (up - down) / ((up + down) / 2)


def with_up_scaled(pump_charge, scale):
    """Q'(e) = k Q(e) where Q(e) > 0, that is where UP is on longer than DN, and Q(e) elsewhere.

    The trim zeroes the net charge where the loop locks, so what mismatch the static currents keep
    shows as a different slope on the UP side of that zero. Scaling about the zero keeps the lock point.
    """
    if not callable(pump_charge):
        raise ValueError("pump_charge must be a callable offset_s -> coulomb")
    if not np.isfinite(scale) or scale <= 0:
        raise ValueError(f"UP scale {scale!r} must be finite and positive")

    def scaled(offset_s):
        charge = float(pump_charge(offset_s))
        return scale * charge if charge > 0 else charge

    return scaled


def signed_curves(pump_charge, offsets_s, charges_c, magnitude_pct):
    """The measured curve with its UP side scaled to a total mismatch of +m and of -m.

    The curve's own mismatch, read from its side slopes, is taken out, so that each sign has
    exactly m; where the curve's own is larger than m, that is the magnitude. Returns the curves
    by sign, the magnitude and the curve's own mismatch, as fractions.
    """
    own = curve_mismatch(offsets_s, charges_c)
    magnitude = max(magnitude_pct / 100, abs(own))
    curves = {sign: with_up_scaled(pump_charge, current_ratio(factor * magnitude) / current_ratio(own))
              for sign, factor in (("plus", 1), ("minus", -1))}
    return curves, magnitude, own


def worse(figures):
    """Key of the largest figure, for dBc and ps alike; every figure must be finite."""
    if not figures:
        raise ValueError("no figures to choose from")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"figure {key} is not a finite number: {value!r}")
    return max(figures, key=lambda key: figures[key])
