"""Compiled modulator and cycle loop."""

import ctypes
import hashlib
import os
import subprocess
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).resolve().with_name("native.c")

# Keep the compiler from fusing multiplies and adds, so that the loop rounds as Python does
FLAGS = ["-O2", "-shared", "-fPIC", "-ffp-contract=off", "-fno-fast-math"]

_library = None


class NativeError(RuntimeError):
    pass


def library():
    """Compile native.c once per source version into the project's build folder and load it."""
    global _library
    if _library is not None:
        return _library
    text = SOURCE.read_bytes()
    digest = hashlib.sha256(text + " ".join(FLAGS).encode()).hexdigest()[:16]
    folder = SOURCE.parents[1] / "build" / "native"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"native-{digest}.so"
    if not path.is_file():
        # Build under a private name, then rename, so that a parallel process never loads half a file
        partial = folder / f"native-{digest}.{os.getpid()}.so"
        result = subprocess.run(["cc", *FLAGS, "-o", str(partial), str(SOURCE), "-lm"], capture_output=True, text=True)
        if result.returncode != 0:
            raise NativeError(f"cc failed on {SOURCE}: {result.stderr.strip()}")
        os.replace(partial, path)
    loaded = ctypes.CDLL(str(path))
    pointer = np.ctypeslib.ndpointer
    loaded.mash_run.restype = None
    loaded.mash_run.argtypes = [ctypes.c_int64, ctypes.c_int64, ctypes.c_int,
                                pointer(np.int8, flags="C"), pointer(np.int64, flags="C")]
    loaded.cycle_loop.restype = None
    loaded.cycle_loop.argtypes = [ctypes.c_int64, pointer(np.float64, flags="C"), ctypes.c_double, ctypes.c_double,
                                  ctypes.c_double, ctypes.c_double, ctypes.c_int64, pointer(np.float64, flags="C"),
                                  pointer(np.float64, flags="C"), pointer(np.int8, flags="C"),
                                  pointer(np.float64, flags="C"), pointer(np.float64, flags="C"), ctypes.c_double,
                                  ctypes.c_int64, pointer(np.float64, flags="C"), pointer(np.float64, flags="C"),
                                  pointer(np.float64, flags="C"), pointer(np.float64, flags="C"),
                                  pointer(np.float64, flags="C")]
    _library = loaded
    return loaded


def mash_run(frac, count, signs, plain=False):
    """Modulator outputs from reset for one fraction, given each cycle's three stage signs."""
    signs = np.ascontiguousarray(signs, dtype=np.int8)
    if signs.shape != (count, 3):
        raise ValueError(f"need {count} rows of three stage signs, got {signs.shape}")
    y = np.empty(count, dtype=np.int64)
    library().mash_run(int(frac), int(count), int(bool(plain)), signs, y)
    return y


def cycle_loop(excess, f0, kv, delay, period, residues, poles, integrating, decay, area, direct, points, charges):
    """Offsets and oscillator phases of the cycle loop; the arrays are those spurs.cycle_loop prepares."""
    def floats(values):
        return np.ascontiguousarray(values, dtype=np.float64)

    excess, points, charges = floats(excess), floats(points), floats(charges)
    residues, poles, decay, area = floats(residues), floats(poles), floats(decay), floats(area)
    integrating = np.ascontiguousarray(integrating, dtype=np.int8)
    if not residues.size == poles.size == decay.size == area.size == integrating.size:
        raise ValueError("filter mode arrays differ in length")
    if points.size < 2 or points.size != charges.size:
        raise ValueError("charge table needs matching offsets and charges")
    cycles = excess.size
    offsets, phases = np.empty(cycles), np.empty(cycles)
    modes = np.zeros(poles.size)
    library().cycle_loop(cycles, excess, f0, kv, delay, period, poles.size, residues, poles, integrating, decay, area,
                         direct, points.size, points, charges, offsets, phases, modes)
    return offsets, phases
