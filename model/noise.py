"""Phase noise and jitter of the loop at 800 MHz, source by source, from simulated sensitivities and
device noise. It reads like its equations (one-sided spectra throughout):

Ring, stage-local sources (the impulse sensitivity function, ISF; Hajimiri and Lee, "A General
Theory of Phase Noise in Electrical Oscillators", the sections on cyclostationary noise and on the
up-conversion of 1/f noise). h(theta) is the phase shift per unit charge on a node, rad/C; a device
side's noise current there is S(theta, f) = A(theta) + B(theta) / f^alpha. Then

    S_phi(f) = mean(h^2 A) / (2 pi f)^2  +  mean(h sqrt(B))^2 / f^alpha / (2 pi f)^2

(the white part through the rms of the effective ISF, the flicker part through its mean).

Sources that move all three stages at once, with the ring's frequency sensitivity K to them
(Hz per unit, from stepped runs) and their noise S from .noise at the operating point:

    S_phi(f) = (K / f)^2 S(f)

The loop (the sampled model's L(z) at the trimmed pump code): a source at the ring (its phase, the
bias lines, the filter resistor on VCTRL) reaches the output through 1 / (1 + L), a timing source
at the detector's input (reference, edgeshape, pfd_pre, fbdiv, the pump's charge over its gain)
through H = L / (1 + L), as time; outdiv and obuf add theirs outside the loop.

    S_t,out(f) = sum |T_x(f)|^2 S_t,x(f),  jitter^2 = integral of S_t,out from f1 to f2,
    L(f) = 10 log10((2 pi f_out)^2 S_t,out / 2)  (dBc/Hz)
"""
import math

import numpy as np

from model import pllmodel as pm

KB = 1.380649e-23
F_LO, F_HI = 10e3, 25e6      # the specification's integration band
F_OUT = 800e6                # N = 16, output divider 1


# ---------------------------------------------------------------- spectra and their integral
def band_grid(f_lo=F_LO, f_hi=F_HI, n=4001):
    """Log-spaced frequencies over the integration band, Hz."""
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def integrate(f, s):
    """Integral of a one-sided spectrum s over the frequencies f (trapezoids in log f, exact for a
    power law between points to second order)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("integrate: f must rise and match s")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise ValueError("integrate: a spectrum value is negative or not finite")
    x = np.log(f)
    y = s * f                                  # ds/dlnf
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def rms_jitter(f, s_t):
    """rms jitter (s) of a timing spectrum s_t (s^2/Hz) over f."""
    return math.sqrt(integrate(f, s_t))


def dbc(s_t, f_out=F_OUT):
    """Single-sideband phase noise (dBc/Hz) of a timing spectrum at the carrier f_out."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(s_t, float) / 2)


# ---------------------------------------------------------------- ISF from edge times
def edge_times(t, v, level, rising=True):
    """Crossing times of v through level (linear between samples)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if rising:
        k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def kick_shifts(edges, t_kicks, skip=1):
    """Edge-time shift of each kick (s, later positive) and the period, by least squares over
    edges = t0 + j T + sum_k d_k [edge j after kick k]; the first `skip` edges after each kick
    (the amplitude's recovery) are left out. Returns (d, T, rms residual)."""
    edges, t_kicks = np.asarray(edges, float), np.asarray(t_kicks, float)
    if len(t_kicks) == 0 or np.any(np.diff(t_kicks) <= 0):
        raise ValueError("kick_shifts: the kicks must be given in time order")
    first = np.searchsorted(edges, t_kicks)           # index of the first edge after each kick
    if first[0] < 3 or first[-1] + skip + 2 > len(edges):
        raise ValueError("kick_shifts: too few edges before the first or after the last kick")
    if np.any(np.diff(first) < skip + 2):
        raise ValueError("kick_shifts: kicks closer than skip + 2 edges")
    keep = np.ones(len(edges), bool)
    for i in first:
        keep[i:i + skip] = False
    j = np.arange(len(edges))
    cols = [np.ones(len(edges)), j.astype(float)]
    for i in first:
        cols.append((j >= i).astype(float))
    a = np.column_stack(cols)[keep]
    sol, *_ = np.linalg.lstsq(a, edges[keep], rcond=None)
    res = edges[keep] - a @ sol
    return sol[2:], float(sol[1]), float(np.sqrt(np.mean(res ** 2)))


def kick_phases(edges_ref, t_kicks, period):
    """Phase (0..1) of each kick within the reference node's cycle, from its last rising edge."""
    edges_ref = np.asarray(edges_ref, float)
    k = np.searchsorted(edges_ref, t_kicks) - 1
    if np.any(k < 0):
        raise ValueError("kick_phases: a kick before the first reference edge")
    return np.mod((np.asarray(t_kicks) - edges_ref[k]) / period, 1.0)


def isf(shifts, charges, period):
    """h = phase shift per unit charge, rad/C: an edge delayed by d is a phase lost, -2 pi d / T."""
    return -2 * np.pi * np.asarray(shifts, float) / period / np.asarray(charges, float)


def periodic_interp(theta, y, grid):
    """y sampled at phases theta (0..1, any order) interpolated linearly and periodically on grid."""
    theta, y = np.asarray(theta, float), np.asarray(y, float)
    k = np.argsort(theta)
    th = np.concatenate((theta[k][-1:] - 1, theta[k], theta[k][:1] + 1))
    yy = np.concatenate((y[k][-1:], y[k], y[k][:1]))
    return np.interp(np.mod(grid, 1.0), th, yy)


def fourier_fit(theta, y, harmonics):
    """Least-squares Fourier series of y(theta); returns a function of phase."""
    theta, y = np.asarray(theta, float), np.asarray(y, float)

    def basis(th):
        cols = [np.ones_like(th)]
        for m in range(1, harmonics + 1):
            cols += [np.cos(2 * np.pi * m * th), np.sin(2 * np.pi * m * th)]
        return np.column_stack(cols)

    c, *_ = np.linalg.lstsq(basis(theta), y, rcond=None)
    return lambda th: basis(np.asarray(th, float)) @ c


# ---------------------------------------------------------------- device noise at a bias point
def white_flicker(f, s):
    """Split a noise spectrum s(f) (one bias point, nothing but device noise) into A + B / f^alpha:
    A is the highest frequency's value less the flicker extrapolated there, alpha and B from the
    two lowest frequencies. Returns (A, B, alpha)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or np.any(s <= 0) or np.any(~np.isfinite(s)):
        raise ValueError("white_flicker: a spectrum value is missing or not positive")
    a = s[-1]
    for _ in range(20):       # alpha and B from the lowest two points, A from the highest
        e0, e1 = s[0] - a, s[1] - a
        if e0 <= 0 or e1 <= 0 or e0 <= e1:
            return float(s[-1]), 0.0, 1.0      # no flicker rise at low frequency
        alpha = math.log(e0 / e1) / math.log(f[1] / f[0])
        b = e0 * f[0] ** alpha
        a_new = max(s[-1] - b / f[-1] ** alpha, 0.0)
        if abs(a_new - a) <= 1e-6 * s[-1]:
            a = a_new
            break
        a = a_new
    return float(a), float(b), float(alpha)


# ---------------------------------------------------------------- source spectra (phase, rad^2/Hz)
def sphi_isf(f, h, a, b, alpha):
    """Phase spectrum of one cyclostationary source: h, a, b on a common uniform phase grid (h in
    rad/C, a in A^2/Hz, b in A^2 Hz^(alpha - 1)); alpha one exponent for the source."""
    f = np.asarray(f, float)
    c_w = float(np.mean(np.asarray(h) ** 2 * np.asarray(a)))
    c_f = float(np.mean(np.asarray(h) * np.sqrt(np.maximum(b, 0.0)))) ** 2
    return (c_w + c_f / f ** alpha) / (2 * np.pi * f) ** 2, c_w, c_f


def sphi_sensitivity(f, k, s):
    """Phase spectrum of a common-mode source: K (Hz per unit) times its noise S(f) (unit^2/Hz)."""
    f = np.asarray(f, float)
    return (k / f) ** 2 * np.asarray(s, float)


def sv_filter_r(f, r, c1, c2, temp_c):
    """VCTRL noise (V^2/Hz) of the filter resistor's thermal noise, the pump open: 4kTR through
    C1 / (C1 + C2 + j w R C1 C2)."""
    w = 2 * np.pi * np.asarray(f, float)
    g = c1 / np.abs(c1 + c2 + 1j * w * r * c1 * c2)
    return 4 * KB * (temp_c + 273.15) * r * g ** 2


# ---------------------------------------------------------------- the reference
# A stated input profile, typical of a 50 MHz crystal oscillator: -130 dBc/Hz at 1 kHz, -140 at
# 10 kHz, -150 from 100 kHz on (the plan's figures; such oscillators quote -125 to -135 at 1 kHz
# and -145 to -155 far out).
REF_PROFILE = ((1e3, -130.0), (10e3, -140.0), (100e3, -150.0), (1e9, -150.0))


def ref_sphi(f, profile=REF_PROFILE):
    """Phase spectrum of the 50 MHz reference (rad^2/Hz), log-linear between the profile's points."""
    pf = np.log10([p[0] for p in profile])
    pl = np.array([p[1] for p in profile])
    l_ = np.interp(np.log10(np.asarray(f, float)), pf, pl)
    return 2 * 10 ** (l_ / 10)


# ---------------------------------------------------------------- the loop's shaping
def shaping(p, f):
    """|H|^2 (input timing to output timing) and |1 - H|^2 (ring-referred) of the sampled loop."""
    l_ = pm.lz(p, f)
    return np.abs(l_ / (1 + l_)) ** 2, np.abs(1 / (1 + l_)) ** 2


def timing(sphi, f_carrier):
    """A phase spectrum at f_carrier as a timing spectrum, s^2/Hz."""
    return np.asarray(sphi, float) / (2 * np.pi * f_carrier) ** 2


def white_edges(sigma, rate, f):
    """One-sided timing spectrum of independent edge jitter sigma (s rms) at `rate` edges a second,
    flat to rate / 2."""
    return np.full(np.shape(f), 2 * sigma ** 2 / rate)


def budget(f, sources):
    """sources: {name: (output timing spectrum, s^2/Hz)}. Returns (total spectrum, {name: rms s},
    total rms s)."""
    tot = np.zeros_like(np.asarray(f, float))
    each = {}
    for name, s in sources.items():
        s = np.asarray(s, float)
        each[name] = rms_jitter(f, s)
        tot = tot + s
    return tot, each, rms_jitter(f, tot)


# ---------------------------------------------------------------- the error at the detector
SECONDS_A_DAY = 86400.0


def fold_white_fm(f, s, f_ref):
    """A ring-side timing spectrum s over f (its top f2 at most f_ref / 2) as the spectrum of its
    samples at FB's edges, f_ref apart: every image m f_ref -+ f (m >= 1) folds onto f. Above f2
    the source is taken as white FM, s(f2) (f2 / f)^2, whose images sum in closed form:

        S_fold(f) = s(f) + s(f2) f2^2 [pi^2 / (f_ref^2 sin^2(pi f / f_ref)) - 1 / f^2]

    from sum over m of 1 / (m f_ref - f)^2 + 1 / (m f_ref + f)^2 = pi^2 / (f_ref^2 sin^2) - 1 / f^2.
    White FM, s = A / f^2, becomes the random walk of the sampled edges, A pi^2 / (f_ref^2 sin^2)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.shape != s.shape or f[-1] > f_ref / 2 * (1 + 1e-9):
        raise ValueError("fold_white_fm: s must match f, and f end at f_ref / 2 or below")
    a = s[-1] * f[-1] ** 2
    return s + a * (np.pi ** 2 / (f_ref ** 2 * np.sin(np.pi * f / f_ref) ** 2) - 1 / f ** 2)


def detector_error(f, l, ring, seen, inside, f_ref):
    """One-sided spectrum (s^2/Hz) of the REF-to-FB error that the detector sees at its inputs
    (REFP less FBP, sampled at REF's edges), from open-loop timing spectra on f up to f_ref / 2:

        S_e(f) = |1 / (1 + L)|^2 (S_ring,fold(f) + S_seen(f)) + |L / (1 + L)|^2 S_inside(f)

    l: the sampled loop's L(e^{j 2 pi f / f_ref}); ring: the ring's own sources (its phase noise,
    its bias lines, the filter resistor on VCTRL), folded at FB's edges (fold_white_fm); seen:
    timing on the detector's inputs (the reference, edgeshape on REF and FB, fbdiv); inside: the
    detector's own sources behind its inputs (pfd_pre's edges, the pump's charge over its gain).
    With x the FB side's timing (ring, fbdiv, edgeshape_fb), r the REF side's and n the inner
    sources, the loop acts on u = r - x + n with x = x_free + L u, so u = (r - x_free + n) / (1 + L)
    and the detector's inputs differ by u - n = (r - x_free) / (1 + L) - n L / (1 + L)."""
    l = np.asarray(l, complex)
    e2 = np.abs(1 / (1 + l)) ** 2
    h2 = np.abs(l / (1 + l)) ** 2
    return e2 * (fold_white_fm(f, ring, f_ref) + np.asarray(seen, float)) + h2 * np.asarray(inside, float)


def lol_k(f_bw, f_ref=pm.FREF, per_day=1.0, verdicts=4):
    """Gaussian multiple k of the error's rms that the lock window must hold past |static| and the
    peak-to-peak for at most per_day false losses of lock a day of continuous lock.

    The error at the detector is the loop's response to broadband noise: it stays correlated over
    about 1 / (2 pi f_bw), n_c = f_ref / (2 pi f_bw) cycles (6.1 at 1.3 MHz), so a day of
    SECONDS_A_DAY f_ref cycles (4.3e12 at 50 MHz) holds trials = SECONDS_A_DAY f_ref / n_c
    independent looks. LOL needs `verdicts` SMALL verdicts in a row: with n_c >= verdicts one
    excursion past the window's edge lasting a correlation time gives them, with fewer cycles
    m = verdicts / n_c independent excursions in a row are needed. Each has the one-sided tail
    Q(k) of a Gaussian, so per_day = trials Q(k)^m, and

        k = Q^-1((per_day / trials)^(1 / m)),   m = max(1, verdicts / n_c)

    (Q^-1 is scipy.stats.norm.isf). At 1.3 MHz and one a day: trials 7.1e11, k = 6.99."""
    from scipy.stats import norm
    if not f_bw > 0 or not per_day > 0:
        raise ValueError("lol_k: the bandwidth and the rate must be positive")
    n_c = f_ref / (2 * math.pi * f_bw)
    trials = SECONDS_A_DAY * f_ref / n_c
    m = max(1.0, verdicts / n_c)
    if per_day >= trials:
        raise ValueError("lol_k: the rate asked for is no fewer than the day's trials")
    return float(norm.isf((per_day / trials) ** (1 / m)))
