"""Measurements on loop waveforms: edges, frequency, REF-to-FB phase error, lock.

Used by the loop benches (behavioural and transistor) and tested in tests/test_loopmeas.py
on synthetic inputs with known answers. Nothing here runs a simulation.
"""

import numpy as np


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real transient data).

    Returns a dict {vector name (lower case): numpy array}; 'time' is the abscissa.
    """
    with open(path, "rb") as f:
        data = f.read()
    names, nvars, npoints, binary, body_at = [], None, None, None, None
    pos = 0
    while pos < len(data):
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1").strip()
        pos = end + 1
        key = line.split(":", 1)[0].lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise ValueError("complex raw data is not a transient")
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body_at = pos
            break
    if nvars is None or npoints is None or binary is None or len(names) != nvars:
        raise ValueError(f"{path}: not a complete ngspice raw header")
    if binary:
        need = nvars * npoints * 8
        body = data[body_at:body_at + need]
        if len(body) < need:
            npoints = len(body) // (8 * nvars)
            body = body[:npoints * nvars * 8]
        arr = np.frombuffer(body, dtype="<f8").reshape(npoints, nvars)
    else:
        tokens = data[body_at:].decode("latin-1").split()
        vals, i = [], 0
        while i < len(tokens):
            i += 1  # point index
            vals.append([float(t) for t in tokens[i:i + nvars]])
            i += nvars
        arr = np.array(vals)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a train of rising-edge times: cycles over elapsed time."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise ValueError("need two edges for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_error(ref_edges, fb_edges):
    """REF-to-FB edge offset e(n) = t_FB - t_REF for each REF edge (positive: FB late).

    Each REF edge is paired with the nearest FB edge; a REF edge with no FB edge within
    half the mean REF period gives nan.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < 2 or len(fb) == 0:
        raise ValueError("need REF and FB edges")
    half = 0.5 * np.mean(np.diff(ref))
    j = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1) if len(fb) > 1 else np.zeros(len(ref), int)
    cand = np.stack([fb[j - 1], fb[j]]) if len(fb) > 1 else np.stack([fb[j], fb[j]])
    best = cand[np.argmin(np.abs(cand - ref), axis=0), np.arange(len(ref))]
    e = best - ref
    e[np.abs(e) > half] = np.nan
    return e


def sample_at(t, v, times):
    """Values of v at the given times (linear interpolation)."""
    return np.interp(times, t, v)


def lock_held(flag_samples, level, cycles=32):
    """1 when the last `cycles` samples of a lock flag are all above level, else 0."""
    s = np.asarray(flag_samples, dtype=float)
    if len(s) < cycles:
        return 0
    return int(np.all(s[-cycles:] > level))


def freq_ok(out_edges, fref, n, t_from, t_to, ppm=100.0):
    """Output frequency over [t_from, t_to] against n*fref: (ok, error in ppm)."""
    e = np.asarray(out_edges, dtype=float)
    e = e[(e >= t_from) & (e <= t_to)]
    f = frequency(e)
    err = (f / (n * fref) - 1.0) * 1e6
    return abs(err) <= ppm, err


def lock_time(ref_edges, flag_samples, level, cycles=32):
    """First REF edge time from which the lock flag stays high for `cycles` cycles
    and stays high to the end; nan when it never does."""
    s = np.asarray(flag_samples, dtype=float) > level
    ref = np.asarray(ref_edges, dtype=float)
    if not s[-1]:
        return float("nan")
    # start of the final run of high samples
    lows = np.nonzero(~s)[0]
    start = 0 if len(lows) == 0 else lows[-1] + 1
    if len(s) - start < cycles:
        return float("nan")
    return float(ref[start])
