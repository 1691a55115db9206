"""Measurements on loop waveforms: edges, frequency, REF-to-FB phase error, lock and relock.

Used by the loop benches (behavioural and transistor) and tested in tests/test_loopmeas.py (the
relock's readers in tests/test_loop_relock.py) on synthetic inputs with known answers. Nothing here
runs a simulation.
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


def static_phase(e, cycles=32):
    """Mean REF-to-FB offset over the last `cycles` cycles; nan when any of them is missing."""
    w = np.asarray(e, dtype=float)[-cycles:]
    if len(w) < cycles or not np.all(np.isfinite(w)):
        return float("nan")
    return float(np.mean(w))


def settle_index(e, tol):
    """First cycle from which |e(n) - e(end)| stays within tol to the end (the final value being
    the mean of the last 32); len(e) when the last cycle is outside."""
    e = np.asarray(e, dtype=float)
    ok = np.abs(e - static_phase(e, min(32, len(e)))) <= tol
    if not ok[-1]:
        return len(e)
    bad = np.nonzero(~ok)[0]
    return 0 if len(bad) == 0 else int(bad[-1] + 1)


def fb_counts(ckr_edges, fb_edges):
    """CKR rising edges in each FB period (from one FB rising edge up to the next)."""
    ckr = np.asarray(ckr_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(fb) < 2:
        raise ValueError("need two FB edges for a period")
    return np.diff(np.searchsorted(ckr, fb))


def count_ok(counts, n):
    """1 when every FB period holds exactly n ring periods."""
    c = np.asarray(counts)
    return int(len(c) > 0 and np.all(c == n))


def lead_lag(e_lead, e_lag):
    """Half the difference of the two runs' offsets, d(n) = (e_lead(n) - e_lag(n)) / 2: the
    response to the start offset with the static offset and any common drift removed (F9)."""
    a = np.asarray(e_lead, dtype=float)
    b = np.asarray(e_lag, dtype=float)
    if a.shape != b.shape:
        raise ValueError("the lead and lag runs differ in length")
    return (a - b) / 2


def correction_ok(d, cycles=10):
    """1 when the response is under half its start after `cycles` cycles (F9)."""
    d = np.asarray(d, dtype=float)
    if len(d) <= cycles or not np.all(np.isfinite(d[:cycles + 1])) or d[0] == 0:
        raise ValueError("response too short or not measured")
    return int(abs(d[cycles]) < 0.5 * abs(d[0]))


def model_deviation_pct(d, d_model, first=1, last=10):
    """Largest |d(n) - d_model(n)| over cycles first..last, as % of the start |d(0)| (F10)."""
    d = np.asarray(d, dtype=float)
    m = np.asarray(d_model, dtype=float)
    if len(d) <= last or len(m) <= last:
        raise ValueError("response too short")
    dev = np.abs(d[first:last + 1] - m[first:last + 1])
    if not np.all(np.isfinite(dev)):
        raise ValueError("response not measured")
    return float(np.max(dev) / abs(d[0]) * 100)


def step_response(e, n_step, before=64):
    """e(n) minus its mean over the `before` cycles before the step (R8), from the step on."""
    e = np.asarray(e, dtype=float)
    if n_step < before or len(e) <= n_step:
        raise ValueError("not enough cycles around the step")
    pre = e[n_step - before:n_step]
    if not np.all(np.isfinite(pre)):
        raise ValueError("cycles before the step not measured")
    return e[n_step:] - np.mean(pre)


def _before_step(e, n_step, before):
    """The `before` cycles of e(n) before the step, all measured."""
    e = np.asarray(e, dtype=float)
    if n_step < before or len(e) < n_step:
        raise ValueError("not enough cycles before the step")
    pre = e[n_step - before:n_step]
    if not np.all(np.isfinite(pre)):
        raise ValueError("cycles before the step not measured")
    return pre


def drift_per_cycle(e, n_step, before=64):
    """Slope of e(n) over the `before` cycles before the step (least squares), s a cycle: how far
    the loop still walks while the step's reference mean is taken (review H3)."""
    pre = _before_step(e, n_step, before)
    return float(np.polyfit(np.arange(before, dtype=float), pre, 1)[0])


def line_residual(e, n_step, before=64):
    """rms of e(n) about its least-squares line a + b n over the `before` cycles before the step,
    s (review J3):

        resid = sqrt( (1/M) sum_n (e(n) - a - b n)^2 ),   n = 0 .. M - 1,   M = before

    A loop that still rings or beats about a flat mean has no slope and shows here; a settled loop
    leaves its cycle-to-cycle scatter and what is left of its slowest decay."""
    pre = _before_step(e, n_step, before)
    n = np.arange(before, dtype=float)
    a_b = np.polyfit(n, pre, 1)
    return float(np.sqrt(np.mean((pre - np.polyval(a_b, n)) ** 2)))


def undershoot(r):
    """Peak of a step response past zero (F10): the largest value of the sign opposite to its
    start, after it first crosses zero; 0 when it never crosses."""
    r = np.asarray(r, dtype=float)
    s = np.sign(r[0])
    if s == 0 or not np.all(np.isfinite(r)):
        raise ValueError("step response starts at zero or is not measured")
    past = np.nonzero(r * s < 0)[0]
    if len(past) == 0:
        return 0.0
    return float(-s * np.max(-s * r[past[0]:]))


def match_pct(model, loop):
    """|model - loop| / |loop| in %."""
    if loop == 0 or not np.isfinite(loop) or not np.isfinite(model):
        raise ValueError("no loop figure to compare with")
    return float(abs(model - loop) / abs(loop) * 100)


def spur_dbc(edges, n, detrend=1):
    """Largest reference spur (dBc) from the rising-edge times of an output at n times the
    reference, over whole reference periods: the edges' deviation from a trend (polynomial of
    degree `detrend` in the edge index) is the output's phase, and a phase tone of amplitude A
    radians puts each sideband at A/2 of the carrier. The spurs are the tones at the reference's
    harmonics 1 .. n/2 (the edge sequence sees up to half the output rate)."""
    t = np.asarray(edges, dtype=float)
    m = len(t)
    if m < 2 * n or m % n or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("edges must cover whole reference periods, in order")
    k = np.arange(m)
    x = t - np.polyval(np.polyfit(k, t, detrend), k)
    per = (t[-1] - t[0]) / (m - 1)
    phi = 2 * np.pi * x / per
    spec = np.fft.rfft(phi)
    p = m // n
    worst = -np.inf
    for h in range(1, n // 2 + 1):
        a = np.abs(spec[h * p]) / m * (1 if 2 * h == n else 2)
        worst = max(worst, 20 * np.log10(max(a / 2, 1e-30)))
    return float(worst)


def whole_periods(edges, t_from, periods, n, period):
    """The n * periods rising edges of an output at n times the reference that start within
    [t_from - period / (2 n), ...); raises when the run holds too few."""
    e = np.asarray(edges, dtype=float)
    e = e[e >= t_from - period / (2 * n)]
    if len(e) < n * periods:
        raise ValueError(f"only {len(e)} output edges for {periods} reference periods")
    return e[:n * periods]


def mean_power(t, i_supply, vdd, t_from, t_to):
    """Mean power drawn from a supply source over [t_from, t_to] (ngspice's source current is
    negative when the source delivers)."""
    t = np.asarray(t, dtype=float)
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise ValueError("no samples in the power window")
    return float(-np.trapezoid(np.asarray(i_supply)[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd)


def relock_time(ref_edges, e, i_step, e_lock=100e-12, hold=1):
    """Relock time after a reference step, as the model defines it (model/sweep.py, relock): from
    REF edge i_step (the last at the old period) to the REF edge after the last cycle, i_step's own
    included, whose |e(n)| is e_lock or more (a cycle not measured counts as one). 0 when no cycle
    from i_step on is; nan when fewer than `hold` cycles of the run follow that last one (the error
    is not seen to settle and stay under e_lock)."""
    ref = np.asarray(ref_edges, dtype=float)
    e = np.asarray(e, dtype=float)
    if len(ref) != len(e) or not 0 <= i_step < len(e) or hold < 1:
        raise ValueError("need an error for every REF edge, the step's edge among them, hold >= 1")
    after = e[i_step:]
    over = np.nonzero(~(np.abs(after) < e_lock))[0]     # nan compares false: counted as over
    if len(over) == 0:
        return 0.0
    last = i_step + int(over[-1])
    if len(e) - 1 - last < hold:
        return float("nan")
    return float(ref[last + 1] - ref[i_step])


def gear_runs(g1x, g2x, g3x):
    """The gear sequence from the one-hot gear bits sampled once a cycle (booleans): [(gear, first
    cycle, cycles)] with gear 1, 2 or 3, or 0 where no bit or more than one is set."""
    bits = np.column_stack([np.asarray(g, dtype=bool) for g in (g1x, g2x, g3x)])
    gear = np.where(bits.sum(axis=1) == 1, np.argmax(bits, axis=1) + 1, 0)
    runs = []
    for k, g in enumerate(gear):
        if runs and runs[-1][0] == g:
            runs[-1][2] += 1
        else:
            runs.append([int(g), k, 1])
    return [tuple(r) for r in runs]


def flag_return(t, v, level, t_from):
    """Time of a flag's return: the last rising crossing of level after t_from, when the flag was
    low at some sample after t_from and is high at the end; nan when it never dropped after
    t_from or is low at the end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = t >= t_from
    if not np.any(sel) or not np.any(v[sel] <= level) or not v[-1] > level:
        return float("nan")
    up = crossings(t[sel], v[sel], level)
    return float(up[-1]) if len(up) else float("nan")
