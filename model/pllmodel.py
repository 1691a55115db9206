"""Sampled model of the dangearclock loop, one reference cycle a step, fitted to the blocks at a corner.

Between events the pump current Ip is constant, and the filter (R from VCTRL to the C1 plate,
C2 on VCTRL) has an exact solution. With Ct = C1 + C2, the mean vm and the plate difference d:

    vm(t) = vm0 + Ip t / Ct,    d(t) = d_inf + (d0 - d_inf) exp(-t / tau_p)
    d_inf = Ip R C1 / Ct,       tau_p = R C1 C2 / Ct
    v2 = vm + d C1 / Ct (VCTRL),    v1 = vm - d C2 / Ct (C1 plate)

The ring's phase is the integral of f_band(VCTRL) from the fitted tuning curve; fbdiv's rising
edge comes fb_delay after the phase crosses a multiple of N, its falling edge fb_high ring cycles
later. The pump follows the phase-frequency detector's state (UP from a REF edge to the next FB
edge, DN the other way round); the 1x leg's charge for a pulse of length e is the fitted
pfd_pre + pump curve at the present VCTRL, Q = I (w(e, v)), applied as I e during the pulse and
I (w(e, v) - e) at its end; w is fitted at the three taps and interpolated linearly between them.
The detector's verdict: LOCK for |e| < tau_w, SMALL for tau_w <= |e| < W, LARGE for |e| >= W or a
cycle slip (a second REF edge while UP is on, or a second FB edge while DN is on).

Its linearisation is L(z) of the plan's loop design point, with I the leg current times the
detector's slope and Kvco the tuning curve's local slope at the lock voltage.
"""
import math
import tomllib
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

FREF = 50e6
M_COUNT = 64           # reference cycles of each trim count (rtl/bw_trim.sv's WINDOW)
TRIM_TAPS = (0, 1, 2)  # the trim counts the ring at the LO (0.5 V), MID (0.9 V) and HI (1.3 V) taps
SUBSTEP = 0.25e-9      # phase integration step, s
PFD_NEAR = 50e-12      # the charge curve's cubic span around zero error, s


# ---------------------------------------------------------------- the fit
@dataclass
class Fit:
    corner: str
    vdd: float
    vctrl: np.ndarray          # tuning-curve grid, V
    f_ring: np.ndarray         # [band][vctrl], Hz (ring alone)
    codes: np.ndarray          # DAC codes measured
    i1x_up: np.ndarray         # 1x up current at each code, VCTRL = vmid, A
    i1x_dn: np.ndarray
    leg_ratio: np.ndarray      # [1x, 2x, 3x] leg current over 1x at the reference code
    shape_v: np.ndarray        # VCTRL grid of the current shape, V
    up_shape: np.ndarray       # 1x up current over its value at vmid
    dn_shape: np.ndarray
    leak: float                # net current into VCTRL with every leg off, A
    pfd_e: np.ndarray          # errors of the charge curve, s
    pfd_q: np.ndarray          # net charge per cycle of pfd_pre + 1x pump, C
    pfd_code: int
    pfd_i: float               # DC 1x current at pfd_code in the same deck, A
    r: np.ndarray              # filter R in gear 1, 2, 3, ohm
    c1: float
    c2: float
    taps: np.ndarray           # VP_LO, VP_MID, VP_HI, V
    cal_tau: float             # plates' settling time constant under CAL, s
    tau_w: float               # detector lock window, s
    w: float                   # one-shot width W, s
    fb_delay: float            # ring phase crossing to FB edge, s
    fb_high: int = 6           # FB high for this many ring cycles
    source: str = ""
    pfd_v: np.ndarray = None   # VCTRL of further charge curves (the taps), V; None: pfd_q alone
    pfd_qv: np.ndarray = None  # [VCTRL][error] net charge, C, on the errors pfd_e
    pfd_iv: np.ndarray = None  # DC 1x current at pfd_code at each VCTRL, A
    _splines: list = field(default_factory=list, repr=False)

    def __post_init__(self):
        self._splines = [CubicSpline(self.vctrl, fb) for fb in self.f_ring]
        k = np.argsort(self.pfd_e)
        self.pfd_e, self.pfd_q = self.pfd_e[k], self.pfd_q[k]
        # the charge curve as an effective width w = Q / I at each VCTRL (one curve: every VCTRL)
        if self.pfd_v is None:
            self._pv, self._pw = np.array([0.0]), (self.pfd_q / self.pfd_i)[None, :]
        else:
            self._pv = np.asarray(self.pfd_v, float)
            self._pw = np.asarray(self.pfd_qv, float)[:, k] / np.asarray(self.pfd_iv, float)[:, None]
        # near zero the charge curve is a least-squares cubic over |e| <= 50 ps: the single points
        # repeat only within about 0.07 fC (1.6 ps), too coarse for a slope from +-10 ps alone
        near = np.abs(self.pfd_e) <= PFD_NEAR + 1e-15
        self._pfd_cubic = None
        if np.count_nonzero(near) >= 5:
            self._pfd_cubic = np.array([np.polyfit(self.pfd_e[near] / PFD_NEAR, w[near], 3)
                                        for w in self._pw])

    @property
    def nbands(self):
        return len(self.f_ring)

    # ring
    def f(self, band, v):
        """Ring frequency of a band at VCTRL v (Hz); linear beyond the measured range."""
        s = self._splines[band]
        lo, hi = self.vctrl[0], self.vctrl[-1]
        v = np.asarray(v, float)
        vc = np.clip(v, lo, hi)
        out = s(vc) + s(vc, 1) * (v - vc)
        return np.maximum(out, 1e6)

    def kvco(self, band, v):
        """Local slope df/dV of a band at v (Hz/V), never the secant."""
        vc = np.clip(v, self.vctrl[0], self.vctrl[-1])
        return float(self._splines[band](vc, 1))

    def vlock(self, band, f_target):
        """VCTRL at which the band runs at f_target, or None outside 0.4..1.4 V."""
        fb = self.f(band, self.vctrl)
        if not (fb.min() <= f_target <= fb.max()):
            return None
        g = np.linspace(self.vctrl[0], self.vctrl[-1], 2001)
        fg = self.f(band, g) - f_target
        k = np.nonzero((fg[:-1] <= 0) & (fg[1:] > 0))[0]     # rising crossings only
        if len(k) == 0:
            return None
        k = k[np.argmin(np.abs(g[k] - 0.5 * (g[0] + g[-1])))]  # nearest the middle of the range
        v = float(g[k] - fg[k] * (g[k + 1] - g[k]) / (fg[k + 1] - fg[k]))
        for _ in range(3):   # Newton on the spline
            v -= (float(self.f(band, v)) - f_target) / self.kvco(band, v)
        return v

    # pump
    def i_leg(self, code, gear, v, up=True):
        """Current of the leg of this gear (1, 2, 3) at this trim code and VCTRL, A."""
        i = np.interp(code, self.codes, self.i1x_up if up else self.i1x_dn)
        shape = np.interp(v, self.shape_v, self.up_shape if up else self.dn_shape)
        return float(i * self.leg_ratio[gear - 1] * shape)

    def _at(self, rows, v):
        """Rows given at the curves' VCTRLs, interpolated linearly at v (held beyond the ends)."""
        if len(self._pv) == 1 or v is None:
            return rows[len(rows) // 2]
        v = min(max(v, self._pv[0]), self._pv[-1])
        k = min(int(np.searchsorted(self._pv, v, side="right")) - 1, len(self._pv) - 2)
        a = (v - self._pv[k]) / (self._pv[k + 1] - self._pv[k])
        return (1 - a) * rows[k] + a * rows[k + 1]

    def w_pre(self, e, v=None):
        """Effective width of the 1x charge for a pulse of length e (Q / I) at VCTRL v, s."""
        if self._pfd_cubic is not None and abs(e) <= PFD_NEAR:
            return float(np.polyval(self._at(self._pfd_cubic, v), e / PFD_NEAR))
        e0, e1 = self.pfd_e[0], self.pfd_e[-1]
        w = self._at(self._pw, v)
        if e <= e0:
            return e + (w[0] - e0)
        if e >= e1:
            return e + (w[-1] - e1)
        return float(np.interp(e, self.pfd_e, w))

    def pfd_offset(self, v=None):
        """The error at which the 1x charge is zero (the lock point of the pump and detector) at
        VCTRL v, s."""
        if self._pfd_cubic is None:
            return float(np.interp(0.0, self._at(self._pw, v), self.pfd_e))
        r = np.roots(self._at(self._pfd_cubic, v))
        r = r[np.abs(r.imag) < 1e-9].real
        return float(r[np.argmin(np.abs(r))] * PFD_NEAR)

    def pfd_slope(self, v=None):
        """Small-signal slope of the 1x charge against the error at its lock point at VCTRL v, in
        units of I."""
        if self._pfd_cubic is None:
            return (self.w_pre(10e-12, v) - self.w_pre(-10e-12, v)) / 20e-12
        x = self.pfd_offset(v) / PFD_NEAR
        return float(np.polyval(np.polyder(self._at(self._pfd_cubic, v)), x)) / PFD_NEAR

    def tap(self, psel):
        return float(self.taps[(0, 1, 2, 1)[psel & 3]])


def _arr(x):
    return np.asarray(x, float)


def load_fit(path):
    """A Fit from a fits TOML file (written by model/fit.py)."""
    with open(path, "rb") as fh:
        d = tomllib.load(fh)
    r, p, q, lp, dt = d["ring"], d["pump"], d["pfd"], d["lpf"], d["detector"]
    return Fit(corner=d["corner"], vdd=float(d["vdd"]), vctrl=_arr(r["vctrl_v"]),
               f_ring=_arr(r["f_hz"]), codes=_arr(p["codes"]), i1x_up=_arr(p["i1x_up_a"]),
               i1x_dn=_arr(p["i1x_dn_a"]), leg_ratio=_arr(p["leg_ratio"]),
               shape_v=_arr(p["shape_vctrl_v"]), up_shape=_arr(p["up_shape"]),
               dn_shape=_arr(p["dn_shape"]), leak=float(p["leak_a"]), pfd_e=_arr(q["e_s"]),
               pfd_q=_arr(q["q_c"]), pfd_code=int(q["code"]), pfd_i=float(q["i_a"]),
               r=_arr(lp["r_ohm"]), c1=float(lp["c1_f"]),
               c2=float(lp["c2_f"]) + float(lp["c_vctrl_f"]),   # the filter's C2 and VCTRL's other load
               taps=_arr(lp["taps_v"]), cal_tau=float(lp["cal_tau_s"]),
               tau_w=float(dt["tau_w_s"]), w=float(dt["w_s"]),
               fb_delay=float(d["fbdiv"]["delay_s"]), fb_high=int(d["fbdiv"]["high_cycles"]),
               source=d.get("source", ""),
               pfd_v=_arr(q["vctrl_v"]) if "vctrl_v" in q else None,
               pfd_qv=_arr(q["q_v_c"]) if "q_v_c" in q else None,
               pfd_iv=_arr(q["i_v_a"]) if "i_v_a" in q else None)


# ---------------------------------------------------------------- the sampled loop
@dataclass
class Cycle:
    verdict: str               # "LARGE" | "SMALL" | "LOCK"
    e_s: float                 # REF-to-FB edge offset (FB late positive); nan after a slip
    fb_edges: list             # [(t_s, level)] from this cycle's REF rising edge
    vctrl: float               # VCTRL at the cycle's end
    v1: float                  # C1 plate at the cycle's end
    slip: bool
    t_ref: float               # absolute time of this cycle's REF rising edge, s
    ring_cycles: float = 0.0   # the ring's cycles from this REF rising edge to the next


class Loop:
    """The loop's state: both filter plates, the ring's phase, the detector's state and REF's phase."""

    def __init__(self, fit, n=16, fref=FREF, v_start=None):
        self.fit = fit
        self.n = n                 # N asked for; fbdiv loads it at its next rising crossing
        self.n_fb = n              # N of the divider's present period
        self.fref = fref
        self.tuning_scale = 1.0
        v = fit.tap(1) if v_start is None else v_start
        self.v1 = self.v2 = float(v)
        self.t = 0.0               # absolute time of the next REF rising edge
        self.tnow = 0.0            # time up to which the state is integrated
        self.ph = 0.0              # ring cycles since the last rising crossing
        self.ring_base = 0.0       # ring cycles up to the last rising crossing (rcount's view)
        self.high = True           # FB high: the next crossing is the falling one at fb_high
        self.queue = []            # FB edges due: (absolute time, level)
        self.pfd = 0               # +1 UP on, -1 DN on, 0 idle
        self.pulse_t0 = 0.0
        self.ref_offset = 0.0      # a reference phase step, added to the next REF period
        self.last_fb_rise = -math.inf
        self.ctl = dict(band=0, trim=35, gear=1, cal=0, psel=1)
        self._e_up = None
        self._slip_fb = False
        self.ignore_ref = False    # this REF edge met the detector in reset (divider_reset)

    # set-up functions
    def start_locked(self, band, trim=35, gear=1, e0=0.0):
        """Both plates at the band's lock voltage, the next FB edge e0 after the next REF edge."""
        v = self.fit.vlock(band, self.n * self.fref / self.tuning_scale)
        if v is None:
            raise ValueError(f"N = {self.n} is outside band {band}")
        self.v1 = self.v2 = v
        self.n_fb = self.n
        self.ctl.update(band=band, trim=trim, gear=gear, cal=0)
        f = float(self._ring_f(v))
        lead = self.t - self.tnow + e0 - self.fit.fb_delay     # from now to the rising crossing
        self.queue, self.pfd = [], 0
        if lead < 0:             # crossed already: its FB edge is still on its way
            self.ph, self.high = -lead * f, True
            self.queue.append((self.t + e0, 1))
        else:
            self.ph, self.high = self.n - lead * f, False
        return v

    def phase_step(self, dt):
        """Delays every later REF edge by dt (a reference phase step: FB then reads early)."""
        self.ref_offset += dt

    # the filter and the ring between events
    def _ring_f(self, v):
        return self.fit.f(self.ctl["band"], v) * self.tuning_scale

    def _plates(self, tau_t, ip, cal):
        """v2 (VCTRL) and v1 (C1 plate) at the times tau_t from now, under a constant current ip."""
        fit = self.fit
        if cal:
            tap = fit.tap(self.ctl["psel"])
            k = np.exp(-tau_t / fit.cal_tau)
            return tap + (self.v2 - tap) * k, tap + (self.v1 - tap) * k
        r = fit.r[max(self.ctl["gear"], 1) - 1]    # no gear bit: the filter's 1x resistor
        ct = fit.c1 + fit.c2
        tau_p = r * fit.c1 * fit.c2 / ct
        vm = (fit.c1 * self.v1 + fit.c2 * self.v2) / ct + ip * tau_t / ct
        d_inf = ip * r * fit.c1 / ct
        d = d_inf + (self.v2 - self.v1 - d_inf) * np.exp(-tau_t / tau_p)
        v2 = np.clip(vm + d * fit.c1 / ct, 0.0, fit.vdd)
        v1 = np.clip(vm - d * fit.c2 / ct, 0.0, fit.vdd)
        return v2, v1

    def _pump_current(self):
        fit, c = self.fit, self.ctl
        ip = fit.leak
        if self.pfd and not c["cal"] and c["gear"]:
            ip += self.pfd * fit.i_leg(c["trim"], c["gear"], self.v2, up=self.pfd > 0)
        return ip

    def _advance(self, t_end):
        """Integrates towards t_end under the present pump current; at the first phase crossing on
        the way it stops, queues that FB edge (fb_delay later) and returns."""
        span = t_end - self.tnow
        if span <= 0:
            return
        ip, cal = self._pump_current(), self.ctl["cal"]
        m = max(2, int(math.ceil(span / SUBSTEP)) + 1)
        tt = np.linspace(0.0, span, m)
        v2, _ = self._plates(tt, ip, cal)
        f = self._ring_f(v2)
        ph = self.ph + np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(tt))))
        target = self.fit.fb_high if self.high else self.n_fb
        k = int(np.searchsorted(ph, target))
        if k >= m:
            self._move(span, ip, cal, ph[-1])
            return
        k = max(k, 1)
        tc = tt[k - 1] + (target - ph[k - 1]) / (ph[k] - ph[k - 1]) * (tt[k] - tt[k - 1])
        self._move(tc, ip, cal, target)
        if self.high:
            self.queue.append((self.tnow + self.fit.fb_delay, 0))
            self.high = False
        else:
            self.queue.append((self.tnow + self.fit.fb_delay, 1))
            self.ring_base += self.n_fb
            self.ph -= self.n_fb
            self.n_fb = self.n
            self.high = True
        self.queue.sort()

    def _move(self, dt, ip, cal, ph_new):
        v2, v1 = self._plates(np.array([dt]), ip, cal)
        self.v2, self.v1 = float(v2[0]), float(v1[0])
        self.ph = float(ph_new)
        self.tnow += dt

    def _end_pulse(self, e):
        """A pulse of length e (signed) ends: the 1x charge beyond I e, as an impulse on C2."""
        c = self.ctl
        if c["gear"] == 1 and not c["cal"]:
            i = self.fit.i_leg(c["trim"], 1, self.v2, up=e > 0)
            q = i * (self.fit.w_pre(e, self.v2) - e)
            self.v2 = float(np.clip(self.v2 + q / self.fit.c2, 0.0, self.fit.vdd))

    def _run_until(self, t_stop, edges, t_ref):
        """Advances to t_stop, acting on every FB edge due on the way (the detector's state)."""
        while True:
            due = self.queue[0][0] if self.queue else math.inf
            if due <= t_stop and self.tnow >= due:
                t_e, level = self.queue.pop(0)
                if t_e >= t_ref:
                    edges.append((t_e - t_ref, level))
                if level == 1:
                    self.last_fb_rise = t_e
                    if self.pfd == +1:          # UP ends: REF came first, FB late by e > 0
                        e = t_e - self.pulse_t0
                        self.pfd = 0
                        self._end_pulse(e)
                        self._e_up = e
                    elif self.pfd == -1:        # a second FB edge while DN is on
                        self._slip_fb = True
                    else:
                        self.pfd, self.pulse_t0 = -1, t_e
            elif self.tnow < min(due, t_stop):
                self._advance(min(due, t_stop))
            else:
                return

    def divider_reset(self):
        """fbdiv, pfd_tri and seqdet leave reset just after this REF edge (the logic releases RST
        on it): FB is low and its first rising crossing comes N ring cycles on; no FB edge is due,
        the detector is idle, and this REF edge, which met the reset, starts no UP pulse."""
        self.ring_base += self.ph            # the ring's own count runs on
        self.ph, self.high = 0.0, False
        self.n_fb = self.n
        self.queue, self.pfd = [], 0
        self.ignore_ref = True

    def coast(self, t_end, gear):
        """No REF edge until t_end (absolute, s): the ring runs on and FB's edges go on; a DN pulse
        that an FB edge starts stays on, as no REF edge ends it, pumping through `gear`'s leg (0:
        none). Returns FB's edges [(t_s, level)] on the way. The next REF edge is then set by
        ref_returns."""
        if gear not in (0, 1, 2, 3):
            raise ValueError(f"gear {gear}: 0, 1, 2 or 3")
        self.ctl.update(gear=int(gear), cal=0)
        edges = []
        self._run_until(t_end, edges, 0.0)     # edge times from 0: absolute
        return edges

    def ref_returns(self, t_ref):
        """REF's next rising edge at t_ref (absolute, s), at least the time reached."""
        self.t = max(float(t_ref), self.tnow)

    def step(self, band, trim, gear, cal=0, psel=1, n=None):
        """One reference cycle, from this REF rising edge to the next; returns a Cycle."""
        if gear not in (0, 1, 2, 3):
            raise ValueError(f"gear {gear}: 0 (no leg, the loop open), 1, 2 or 3")
        if n is not None:
            self.n = int(n)
        self.ctl.update(band=int(band), trim=int(trim), gear=int(gear), cal=int(cal), psel=int(psel))
        t_ref = self.t
        t_next = t_ref + 1.0 / self.fref + self.ref_offset
        ring0 = self.ring_base + self.ph
        self.ref_offset = 0.0
        edges, slip, e = [], False, math.nan
        self._e_up, self._slip_fb = None, False
        self._run_until(t_ref, edges, t_ref)
        if self.pfd == +1:                      # UP still on: a second REF edge
            slip = True
        elif self.pfd == -1:                    # DN ends: FB came first, e < 0
            e = self.last_fb_rise - t_ref
            self.pfd = 0
            self._end_pulse(e)
        elif not self.ignore_ref:
            self.pfd, self.pulse_t0 = +1, t_ref
        self.ignore_ref = False
        self._run_until(t_next, edges, t_ref)
        if math.isnan(e) and not slip and self._e_up is not None:
            e = self._e_up
        self.t = t_next
        if slip or self._slip_fb or math.isnan(e) or abs(e) >= self.fit.w:
            verdict = "LARGE"
        elif abs(e) < self.fit.tau_w:
            verdict = "LOCK"
        else:
            verdict = "SMALL"
        return Cycle(verdict=verdict, e_s=e, fb_edges=edges, vctrl=self.v2, v1=self.v1,
                     ring_cycles=self.ring_base + self.ph - ring0,
                     slip=slip or self._slip_fb, t_ref=t_ref)


# ---------------------------------------------------------------- linearisation L(z)
def loop_params(fit, band, code, n, gear=1, fref=FREF, tuning_scale=1.0):
    """Design-point parameters of the sampled loop at the band's lock voltage for N."""
    v = fit.vlock(band, n * fref / tuning_scale)
    if v is None:
        raise ValueError(f"N = {n} is outside band {band}")
    i = 0.5 * (fit.i_leg(code, gear, v, True) + fit.i_leg(code, gear, v, False))
    if gear == 1:
        i *= fit.pfd_slope(v)
    return dict(i=i, kvco_n=fit.kvco(band, v) * tuning_scale / n, r=float(fit.r[gear - 1]),
                c1=fit.c1, c2=fit.c2, t=1.0 / fref, vlock=v)


def design_point(i, kvco_n, r, c1, c2, t=1.0 / FREF):
    return dict(i=i, kvco_n=kvco_n, r=r, c1=c1, c2=c2, t=t)


def lz_coeffs(p):
    """L(z) = num(z) / den(z), coefficients in descending powers of z.

    L(z) = I T (Kvco/N) / Ct [T z^-1/(1 - z^-1)^2 + (tz - tp) z^-1/(1 - z^-1) - (tz - tp) a z^-1/(1 - a z^-1)]
         = G z [(T + D(1 - a)) z - (T a + D(1 - a))] / ((z - 1)^2 (z - a)),   D = tz - tp
    """
    ct = p["c1"] + p["c2"]
    tz = p["r"] * p["c1"]
    tp = p["r"] * p["c1"] * p["c2"] / ct
    t = p["t"]
    a = math.exp(-t / tp)
    dd = tz - tp
    g = p["i"] * t * p["kvco_n"] / ct
    num = g * np.array([t + dd * (1 - a), -(t * a + dd * (1 - a)), 0.0])
    den = np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), [1.0, -a])
    return num, den


def lz(p, f):
    """L(e^{j 2 pi f T}) at the frequencies f (Hz)."""
    num, den = lz_coeffs(p)
    z = np.exp(2j * np.pi * np.asarray(f, float) * p["t"])
    return np.polyval(num, z) / np.polyval(den, z)


def lz_tf(p):
    """L(z) as a python-control discrete transfer function."""
    import control
    num, den = lz_coeffs(p)
    return control.tf(num, den, p["t"])


def _grid(p):
    return np.logspace(3, math.log10(0.4999 / p["t"]), 6000)


def closed_loop_bw(p):
    """Closed-loop -3 dB bandwidth (Hz) of H = L / (1 + L) on the unit circle."""
    f = _grid(p)
    l_ = lz(p, f)
    h = np.abs(l_ / (1 + l_))
    below = np.nonzero(h < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point below the Nyquist frequency")
    k = below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = h[k - 1], h[k]
    return math.exp(x0 + (1 / math.sqrt(2) - y0) / (y1 - y0) * (x1 - x0))


def phase_margin(p):
    """Phase margin (deg) of the sampled loop at its unity-gain frequency; (pm, f_unity)."""
    f = _grid(p)
    l_ = lz(p, f)
    mag = np.abs(l_)
    k = np.nonzero(mag < 1)[0]
    if len(k) == 0 or k[0] == 0:
        raise ValueError("no unity-gain crossing below the Nyquist frequency")
    k = k[0]
    ph = np.unwrap(np.angle(l_))
    x0, x1 = math.log(mag[k - 1]), math.log(mag[k])
    fr = (0 - x0) / (x1 - x0)
    phase = ph[k - 1] + fr * (ph[k] - ph[k - 1])
    fu = math.exp(math.log(f[k - 1]) + fr * (math.log(f[k]) - math.log(f[k - 1])))
    return 180.0 + math.degrees(phase), fu


# ---------------------------------------------------------------- the trim
def ring_counts(fit, band, fref=FREF, tuning_scale=1.0, phase=(0.0, 0.0, 0.0)):
    """rcount's counts C0, C1, C2: the ring's rising edges over M_COUNT REF cycles at the LO, MID
    and HI taps, each window starting `phase` of a ring cycle after an edge (0 to 1)."""
    out = []
    for k, ph in zip(TRIM_TAPS, phase):
        cyc = float(fit.f(band, fit.tap(k))) * tuning_scale * M_COUNT / fref
        out.append(int(math.floor(cyc + ph)) - int(math.floor(ph)))
    return tuple(out)


def trim_quad(c_lo, c_mid, c_hi, n, k):
    """rtl/bw_trim.sv's arithmetic, bit for bit. The quadratic through the three counts (x = -1, 0,
    +1 tap steps) C(x) = C1 + (B/2) x + (A/2) x^2, B = C2 - C0, A = C2 + C0 - 2 C1, meets the
    target T = N M_COUNT at x_L = 4 E / (B + S2), E = T - C1, where its slope is S2 / 2 ring cycles a
    tap step, S2 = isqrt(B^2 + 8 A E). code = floor((K N + S2) / (2 S2)), held to 1..63. ok is False
    when B lies outside 1..2047 or |A| or |E| over 1023 (the RTL's bounds), when D <= 0, or when
    the lock point lies beyond -1.2 .. +1.25 tap steps of the middle (10 |E| > 3 (B + S2) below,
    16 E > 5 (B + S2) above)."""
    for c in (c_lo, c_mid, c_hi):
        if not 0 <= c <= 4095:
            raise ValueError(f"count {c} is not a 12-bit count")
    b = c_hi - c_lo
    a = c_hi + c_lo - 2 * c_mid
    e = n * M_COUNT - c_mid
    d = b * b + 8 * a * e
    s2 = math.isqrt(d) if d > 0 else 0
    if not (0 < b < 2048 and abs(a) < 1024 and abs(e) < 1024):   # the RTL's bounds: D < 2^24
        return dict(ok=False, s2=0, code=None, lock_hi=e > 0, b=b, a=a, e=e, d=d, x_lock=math.nan)
    inside = (10 * -e <= 3 * (b + s2)) if e < 0 else (16 * e <= 5 * (b + s2))
    ok = d > 0 and s2 > 0 and inside
    code = None
    if ok:
        code = max(1, min(63, (k * n + s2) // (2 * s2)))
    return dict(ok=ok, s2=s2, code=code, lock_hi=e > 0, b=b, a=a, e=e, d=d,
                x_lock=(4 * e / (b + s2)) if b + s2 > 0 else math.nan)


def slope_error(fit, band, n, fref=FREF):
    """Local slope at the lock voltage against the trim's quadratic slope at its lock point (counts
    at window phase 0), minus one."""
    v = fit.vlock(band, n * fref)
    c = ring_counts(fit, band, fref)
    q = trim_quad(*c, n=n, k=0)
    h = fit.tap(2) - fit.tap(1)
    est = q["s2"] / 2 * fref / M_COUNT / h
    return fit.kvco(band, v) / est - 1


def best_band(fit, n, fref=FREF, tuning_scale=1.0):
    """Band whose lock voltage for N lies nearest the middle tap (the search's aim)."""
    best, dist = None, math.inf
    for b in range(fit.nbands):
        v = fit.vlock(b, n * fref / tuning_scale)
        if v is not None and abs(v - fit.tap(1)) < dist:
            best, dist = b, abs(v - fit.tap(1))
    return best
