"""lnameas -- the measurements that the LNA's benches make from what ngspice wrote.

Each function is one measurement of the specification or of the plan, written as its
definition reads; benches/post.py calls them on the files a deck wrote, and tests/test_meas.py
runs them on signals with known answers. Anything missing, garbled or out of range raises
MeasureError: a measurement that cannot be made is never a zero or a pass.

Pure Python (no numpy), so that it runs on any python3.
"""

import cmath
import math

K_BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0          # the source noise temperature of the noise figure's definition
F_CENTER = 2.44e9          # the channel centre, Hz


class MeasureError(Exception):
    """A measurement could not be made (missing, garbled or out-of-range data)."""


# ---------------------------------------------------------------- reading ngspice's files

def read_wrdata(path):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    Returns (names, rows): names from the header line, rows as lists of floats of equal length.
    A complex vector takes two columns under one name (real, imaginary).
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(names)}")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {ln.strip()[:60]}")
        if any(math.isnan(v) or math.isinf(v) for v in row):
            raise MeasureError(f"{path}:{n}: nan or inf")
        rows.append(row)
    return names, rows


def columns(path, want):
    """Columns of a wrdata file by vector name: scale first, then each wanted vector.

    A name that stands twice in the header is complex and comes back as complex numbers.
    Returns (scale, {name: list}).
    """
    names, rows = read_wrdata(path)
    out = {}
    for w in want:
        idx = [i for i, n in enumerate(names) if n == w]
        if not idx:
            raise MeasureError(f"{path}: no vector {w} (has {' '.join(names)})")
        if len(idx) == 1:
            out[w] = [r[idx[0]] for r in rows]
        elif len(idx) == 2:
            out[w] = [complex(r[idx[0]], r[idx[1]]) for r in rows]
        else:
            raise MeasureError(f"{path}: vector {w} stands {len(idx)} times")
    scale = [r[0] for r in rows]
    for a, b in zip(scale, scale[1:]):
        if not b > a:
            raise MeasureError(f"{path}: the scale does not rise ({a} then {b})")
    return scale, out


def db20(x):
    if x <= 0:
        raise MeasureError(f"20 log10 of {x}")
    return 20.0 * math.log10(x)


def value_at(scale, values, x, rel=1e-9):
    """The value at a point of the scale, which must be a grid point."""
    for s, v in zip(scale, values):
        if abs(s - x) <= rel * abs(x):
            return v
    raise MeasureError(f"{x:g} is not a point of the sweep {scale[0]:g}..{scale[-1]:g}")


# ---------------------------------------------------------------- gain peaks and tuning

def peak(freqs, gains_db):
    """The gain peak: the highest point refined by a parabola through it and its neighbours.

    Returns (f_peak, g_peak). Fails where the highest point is an end of the sweep (the peak
    lies outside it) or the sweep is too short to hold one.
    """
    n = len(freqs)
    if n < 3 or len(gains_db) != n:
        raise MeasureError("a peak needs at least three points")
    i = max(range(n), key=lambda k: gains_db[k])
    if i == 0 or i == n - 1:
        raise MeasureError(f"no gain peak inside {freqs[0] / 1e9:.3f}-{freqs[-1] / 1e9:.3f} GHz "
                           f"(highest at {freqs[i] / 1e9:.3f} GHz, an end of the sweep)")
    x0, x1, x2 = freqs[i - 1], freqs[i], freqs[i + 1]
    y0, y1, y2 = gains_db[i - 1], gains_db[i], gains_db[i + 1]
    # vertex of the parabola through three points (unequal spacing allowed)
    d = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / d
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / d
    if a >= 0:
        return x1, y1            # flat top: the grid point itself
    xv = -b / (2 * a)
    c = y1 - a * x1 * x1 - b * x1
    return xv, a * xv * xv + b * xv + c


def tuning(peaks_hz, f_center=F_CENTER):
    """Tuning figures from the gain peaks of codes 0..N-1, in code order.

    step_max_mhz is the largest step between neighbouring codes in code order, whichever way
    the peaks run: a bank whose bits are out of order (tune2 and tune0 swapped: peaks in the
    order 0, 4, 2, 6, 1, 5, 3, 7) gives a large step, a measured miss (plan review P1), not a
    void run. Two codes with the same peak mean the codes were not simulated apart (design
    review R7) and fail. Returns dict: f_low_ghz, f_high_ghz, step_max_mhz, center_err_mhz.
    """
    if len(peaks_hz) < 2:
        raise MeasureError("tuning needs at least two codes")
    if len(set(peaks_hz)) != len(peaks_hz):
        raise MeasureError("two codes give the same gain peak")
    steps = [b - a for a, b in zip(peaks_hz, peaks_hz[1:])]
    return {
        "f_low_ghz": min(peaks_hz) / 1e9,
        "f_high_ghz": max(peaks_hz) / 1e9,
        "step_max_mhz": max(abs(s) for s in steps) / 1e6,
        "center_err_mhz": min(abs(p - f_center) for p in peaks_hz) / 1e6,
    }


def s11_db(v_ant, v_emf):
    """S11 at the antenna port from the port voltage and the source EMF (50 ohm reference).

    The incident wave is half the EMF, so S11 = v_ant / (v_emf / 2) - 1. A perfect match
    reads -200 dB rather than minus infinity.
    """
    return db20(max(abs(2.0 * v_ant / v_emf - 1.0), 1e-10))


def band_s11_db(freqs, v_ant, v_emf, f_lo=2.40e9, f_hi=2.48e9, min_points=40):
    """The worst (highest) S11 over a band, from the port voltage of each sweep point.

    The band's ends count as in it (to 1e-9 of their value); fewer than min_points inside it
    means the sweep does not cover the band finely enough (2 MHz steps give 41) and fails.
    """
    band = [va for fi, va in zip(freqs, v_ant) if f_lo * (1 - 1e-9) <= fi <= f_hi * (1 + 1e-9)]
    if len(band) < min_points:
        raise MeasureError(f"the sweep does not cover {f_lo / 1e9:.2f}-{f_hi / 1e9:.2f} GHz "
                           "in 2 MHz steps")
    return max(s11_db(va, v_emf) for va in band)


def peak_shift_mhz(freqs_a, gains_a_db, freqs_b, gains_b_db):
    """How far apart two curves' gain peaks lie, |f_peak(a) - f_peak(b)| in MHz, each peak
    found by peak() (as the ac bench finds fpk)."""
    try:
        fa, _ = peak(freqs_a, gains_a_db)
    except MeasureError as e:
        raise MeasureError(f"first curve: {e}")
    try:
        fb, _ = peak(freqs_b, gains_b_db)
    except MeasureError as e:
        raise MeasureError(f"second curve: {e}")
    return abs(fa - fb) / 1e6


def gain_step_db(v_high, v_low):
    """A gain step in dB: 20 log10(|v_high| / |v_low|), positive when the first is the larger
    (the low-gain mode's step: high-gain output over low-gain output for the same input)."""
    if not abs(v_low) > 0:
        raise MeasureError("no output in the second mode")
    return db20(abs(v_high) / abs(v_low))


def tank_resonance(freqs, z_tank):
    """The tank's own resonance: where Im(Z) seen at the tank node falls through zero.

    z_tank is the complex tank voltage for 1 A injected. Linear interpolation between the two
    points around the crossing from inductive (+) to capacitive (-).
    """
    for k in range(len(freqs) - 1):
        a, b = z_tank[k].imag, z_tank[k + 1].imag
        if a > 0 >= b:
            return freqs[k] + (freqs[k + 1] - freqs[k]) * a / (a - b)
    raise MeasureError(f"no tank resonance inside {freqs[0] / 1e9:.3f}-{freqs[-1] / 1e9:.3f} GHz")


def bank_c_q(y, f=F_CENTER):
    """Capacitance (F) and Q of the bank from its admittance Y seen from the tank."""
    if y.imag <= 0:
        raise MeasureError(f"the bank is not capacitive (Y = {y})")
    if y.real <= 0:
        raise MeasureError(f"the bank shows no loss or negative loss (Y = {y})")
    return y.imag / (2 * math.pi * f), y.imag / y.real


# ---------------------------------------------------------------- noise

def nf_db(inoise_v_rthz, r_source=50.0):
    """Noise figure from .noise's input-referred density (V/rtHz at the source's EMF).

    The source resistor is noiseless in the deck (noisy=0); its noise is taken at 290 K, as
    the definition asks, whatever the simulation temperature (design review R6).
    """
    if not inoise_v_rthz > 0:
        raise MeasureError(f"input noise {inoise_v_rthz} is not positive")
    n_source = 4.0 * K_BOLTZMANN * T0_KELVIN * r_source
    return 10.0 * math.log10(1.0 + inoise_v_rthz ** 2 / n_source)


def noise_totals(named):
    """Each noise generator's total from ngspice's per-generator vectors.

    named maps vector names (onoise.m.x1.xm1.msky..., onoise.m.x1.xm1.msky....id,
    onoise_r.x1.xr1.rbody, onoise_r.x1.xr1.rbody_thermal, ...) to V/rtHz. A name that
    extends another by '.' or '_' is a part of that one; the totals are the names with no
    parent among them.
    """
    names = sorted(named)
    totals = {}
    for n in names:
        parent = any(n != p and (n.startswith(p + ".") or n.startswith(p + "_")) for p in names)
        if not parent:
            totals[n] = named[n]
    return totals


def device_path(noise_name):
    """The element of a generator: onoise.m.xlna.xcore.xm1.msky130... -> xlna.xcore.xm1.msky130...,
    onoise_r.xlna.xlg.r1 -> xlna.xlg.r1, onoise_rbond (a top-level element) -> rbond."""
    for head in ("onoise.", "onoise_"):
        if noise_name.startswith(head):
            rest = noise_name[len(head):]
            kind, dot, path = rest.partition(".")
            if dot and len(kind) == 1 and path:
                return path
            if rest:
                return rest
    raise MeasureError(f"not a noise generator's name: {noise_name}")


def noise_shares(named, onoise_total, inoise_total, groups, r_source=50.0):
    """Each group's share of F-1.

    groups: list of (group name, list of instance-path prefixes); a generator goes to the
    first group whose prefix its path starts with, else to 'other'. The totals' squares must
    add up to the output noise (within 1%), or a generator was missed.
    Returns (dict group -> share of F-1, F-1).
    """
    totals = noise_totals(named)
    s = sum(v * v for v in totals.values())
    if not abs(s - onoise_total ** 2) <= 0.01 * onoise_total ** 2:
        raise MeasureError(f"generators add up to {math.sqrt(s):.4g} V/rtHz, "
                           f"the output noise is {onoise_total:.4g}")
    f_minus_1 = inoise_total ** 2 / (4.0 * K_BOLTZMANN * T0_KELVIN * r_source)
    shares = {g: 0.0 for g, _ in groups}
    shares["other"] = 0.0
    for n, v in totals.items():
        path = device_path(n)
        for g, prefixes in groups:
            if any(path.startswith(p) for p in prefixes):
                shares[g] += v * v / s * f_minus_1
                break
        else:
            shares["other"] += v * v / s * f_minus_1
    return shares, f_minus_1


# ---------------------------------------------------------------- stability

def rollett_mu(z11, z12, z21, z22, y_term1=0.0, y_term2=0.0, z01=50.0, z02=60.0):
    """Edwards-Sinsky mu of the two-port, without its terminations.

    The bench measures Z with the fixture's terminations in place; they are taken off in Y
    (y_term1 at port 1, y_term2 at port 2) before S is formed, so that a negative conductance
    the 50 ohm source or the 60 ohm load would hide still shows (design review of issue 3,
    case 1). S is referred to z01 at port 1 and z02 at port 2.
    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21.
    """
    dz = z11 * z22 - z12 * z21
    if abs(dz) == 0:
        raise MeasureError("the Z matrix is singular")
    y11, y12, y21, y22 = z22 / dz, -z12 / dz, -z21 / dz, z11 / dz
    y11 -= y_term1
    y22 -= y_term2
    # normalised admittances, then S = (I - y)(I + y)^-1 with y_ij = Y_ij sqrt(z0i z0j)
    a11, a12 = y11 * z01, y12 * math.sqrt(z01 * z02)
    a21, a22 = y21 * math.sqrt(z01 * z02), y22 * z02
    det = (1 + a11) * (1 + a22) - a12 * a21
    if abs(det) == 0:
        raise MeasureError("S is undefined (I + y singular)")
    # (I + a)^-1
    i11, i12, i21, i22 = (1 + a22) / det, -a12 / det, -a21 / det, (1 + a11) / det
    # (I - a)(I + a)^-1
    s11 = (1 - a11) * i11 + (-a12) * i21
    s12 = (1 - a11) * i12 + (-a12) * i22
    s21 = (-a21) * i11 + (1 - a22) * i21
    s22 = (-a21) * i12 + (1 - a22) * i22
    d = s11 * s22 - s12 * s21
    den = abs(s22 - d * s11.conjugate()) + abs(s12 * s21)
    if den == 0:
        raise MeasureError("mu is undefined (zero denominator)")
    return (1 - abs(s11) ** 2) / den


# ---------------------------------------------------------------- transient

def tone_amplitude(times, values, f, t_start, t_stop):
    """Amplitude of the tone at f over [t_start, t_stop] by correlation with sin and cos.

    times must be uniform (the deck linearizes before it writes); the window is cut to a
    whole number of periods.
    """
    period = 1.0 / f
    n_per = math.floor((t_stop - t_start) / period + 1e-9)
    if n_per < 1:
        raise MeasureError("the window is shorter than one period")
    t_end = t_start + n_per * period
    sel = [(t, v) for t, v in zip(times, values) if t_start <= t < t_end]
    if len(sel) < 8 * n_per:
        raise MeasureError(f"{len(sel)} samples for {n_per} periods: too few")
    ssum = csum = 0.0
    for t, v in sel:
        w = 2 * math.pi * f * t
        ssum += v * math.sin(w)
        csum += v * math.cos(w)
    return 2.0 * math.hypot(ssum, csum) / len(sel)


def settle_time(times, values, f, window, t_from, tol_db=0.05):
    """The first window edge after which the tone's amplitude stays within tol_db of its last
    window's. Returns (t_settle, the mean amplitude of the windows from t_settle on)."""
    edges = []
    t = t_from
    while t + window <= times[-1] + 1e-15:
        edges.append(t)
        t += window
    if len(edges) < 3:
        raise MeasureError("too few windows to find a settle time")
    amps = [tone_amplitude(times, values, f, e, e + window) for e in edges]
    final = amps[-1]
    if not final > 0:
        raise MeasureError("no tone at the output")
    settled = len(edges) - 1
    for k in range(len(edges) - 1, -1, -1):
        if abs(db20(amps[k] / final)) <= tol_db:
            settled = k
        else:
            break
    if settled >= len(edges) - 2:
        raise MeasureError("the output had not settled by the end of the run")
    after = amps[settled:]
    return edges[settled], sum(after) / len(after)


def recovery_time(times, values, f, window, t_release, tol_db=0.05):
    """Time from a release (tx falling) until the tone's amplitude stays within tol_db of its
    last window's, by settle_time from the release on. Returns (recovery, settled amplitude)."""
    if not times or t_release < times[0] or t_release > times[-1]:
        raise MeasureError(f"the release at {t_release:g} s is outside the run")
    ts, amp = settle_time(times, values, f, window, t_release, tol_db)
    return ts - t_release, amp


def tone_envelope(times, values, f, t_start, t_stop, n_periods, step_periods=1):
    """The tone's amplitude in sliding windows of n_periods whole periods, stepped by
    step_periods, from t_start until a window would pass t_stop.

    Each window is tone_amplitude's correlation over [t0, t0 + n_periods / f) (the same
    samples, by prefix sums, so that a long run is read in one pass). times must be uniform.
    Returns a list of (t0, amplitude), t0 the window's start.
    """
    import bisect
    period = 1.0 / f
    width = n_periods * period
    if not times or t_start < times[0] - 1e-15 or t_start + width > times[-1] + 1e-15:
        raise MeasureError(f"the window {t_start:g}..{t_start + width:g} s is outside the run")
    ps, pc = [0.0], [0.0]
    for t, v in zip(times, values):
        w = 2 * math.pi * f * t
        ps.append(ps[-1] + v * math.sin(w))
        pc.append(pc[-1] + v * math.cos(w))
    out = []
    k = 0
    while True:
        t0 = t_start + k * step_periods * period
        t1 = t0 + width
        if t1 > t_stop + 1e-15 or t1 > times[-1] + 1e-15:
            break
        i0 = bisect.bisect_left(times, t0)
        i1 = bisect.bisect_left(times, t1)
        n = i1 - i0
        if n < 8 * n_periods:
            raise MeasureError(f"{n} samples for {n_periods} periods at {t0:g} s: too few")
        out.append((t0, 2.0 * math.hypot(ps[i1] - ps[i0], pc[i1] - pc[i0]) / n))
        k += 1
    if not out:
        raise MeasureError(f"no whole window between {t_start:g} and {t_stop:g} s")
    return out


def toggle_settle(times, values, f, t_toggle, t_next, tol_db=1.0, window_periods=10,
                  final_s=50e-9, flat_db=0.05, before_s=10e-9, before_amp=None):
    """Settling after a mode toggle: the time from t_toggle until the tone's amplitude stays
    within tol_db of its final level, which is taken where the mode has settled.

    final level: the tone's amplitude over the last final_s before t_next (the next toggle, or
    the run's end); it must be flat there: the final_s before it within flat_db of it, or the
    mode had not settled where its level is read, which fails. The level before the toggle
    (before_amp, or the amplitude over the before_s ahead of t_toggle) must differ from the
    final one by more than tol_db: a toggle that did not move the tone has no settling time.
    The envelope is read in sliding windows of window_periods periods stepped by one period;
    each window stands for its centre, and the settling time is the centre of the first window
    after the last one outside tol_db, less t_toggle.
    Returns dict: settle_s, final_amp, before_amp.
    """
    if not t_toggle < t_next:
        raise MeasureError("the toggle is not before the segment's end")
    if t_next - t_toggle < 2 * final_s + window_periods / f:
        raise MeasureError("the segment is too short to hold its final level")
    final = tone_amplitude(times, values, f, t_next - final_s, t_next)
    prior = tone_amplitude(times, values, f, t_next - 2 * final_s, t_next - final_s)
    if not final > 0 or not prior > 0:
        raise MeasureError("no tone at the segment's end")
    drift = abs(db20(prior / final))
    if drift > flat_db:
        raise MeasureError(f"the tone still moves {drift:.3f} dB over the last {final_s * 2e9:.0f} "
                           f"ns before {t_next * 1e9:.1f} ns (more than {flat_db} dB): the mode had "
                           "not settled where its final level is read")
    if before_amp is None:
        before_amp = tone_amplitude(times, values, f, t_toggle - before_s, t_toggle)
    if not before_amp > 0 or not abs(db20(before_amp / final)) > tol_db:
        raise MeasureError(f"the toggle at {t_toggle * 1e9:.1f} ns moved the tone by no more than "
                           f"{tol_db} dB: no settling to measure")
    env = tone_envelope(times, values, f, t_toggle, t_next, window_periods)
    half = window_periods / f / 2
    last_out = None
    for k, (_, a) in enumerate(env):
        if not a > 0 or abs(db20(a / final)) > tol_db:
            last_out = k
    if last_out is None:
        k = 0
    elif last_out == len(env) - 1:
        raise MeasureError("the tone is outside the band at the segment's end")
    else:
        k = last_out + 1
    return {"settle_s": env[k][0] + half - t_toggle, "final_amp": final,
            "before_amp": before_amp}


def p1db(pin_dbm, gain_db, n_small=3):
    """Input 1 dB compression point from a stepped-power run.

    The small-signal gain is the mean of the first n_small steps; the point is interpolated
    between the last step within 1 dB and the first beyond it. Returns (ip1db_dbm, gain_ss_db).
    """
    if len(pin_dbm) != len(gain_db) or len(pin_dbm) < n_small + 1:
        raise MeasureError("too few power steps")
    if any(b <= a for a, b in zip(pin_dbm, pin_dbm[1:])):
        raise MeasureError("the power steps do not rise")
    g_ss = sum(gain_db[:n_small]) / n_small
    for k in range(1, len(pin_dbm)):
        if gain_db[k] <= g_ss - 1.0:
            c0, c1 = g_ss - gain_db[k - 1], g_ss - gain_db[k]
            x = pin_dbm[k - 1] + (pin_dbm[k] - pin_dbm[k - 1]) * (1.0 - c0) / (c1 - c0)
            return x, g_ss
    raise MeasureError(f"the gain did not compress by 1 dB up to {pin_dbm[-1]:g} dBm")


def dbm_to_emf_peak(p_dbm, r_source=50.0):
    """Peak EMF of the antenna source for an available power (P = Vemf_rms^2 / (4 R))."""
    p = 1e-3 * 10 ** (p_dbm / 10.0)
    return math.sqrt(p * 4.0 * r_source) * math.sqrt(2.0)


def read_print(path):
    """Read 'name = value' lines that ngspice's print wrote to a file (one point each)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}")
    out = {}
    for n, ln in enumerate(text.splitlines(), start=1):
        if not ln.strip():
            continue
        name, eq, val = ln.partition("=")
        if not eq:
            raise MeasureError(f"{path}:{n}: not 'name = value': {ln.strip()[:60]}")
        try:
            v = float(val.split(",")[0])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number: {ln.strip()[:60]}")
        if math.isnan(v) or math.isinf(v):
            raise MeasureError(f"{path}:{n}: nan or inf")
        out[name.strip()] = v
    if not out:
        raise MeasureError(f"{path}: empty")
    return out


# ---------------------------------------------------------------- the model's parameters
#
# The fits that turn the transistor runs into the real-number model's parameters, and the
# comparison of the model with the transistors. The model (model/lna_model.sv) works on the
# complex envelope of the incident wave at the antenna (V peak, 50 ohm) and of the differential
# output (V peak); these functions use the same units.

HALF_POWER_DB = 10.0 * math.log10(2.0)    # the one pole's band edge: half the peak's power
COMP_1DB = 1.0 - 10.0 ** (-1.0 / 20.0)    # the cubic's share of a1 A lost at its 1 dB point


def _finite(name, values):
    for v in values:
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise MeasureError(f"{name}: {v!r} is not a finite number")


def incident_peak(p_dbm, r_source=50.0):
    """Peak of the incident wave (half the EMF) for an available power: 10 log10(10 A^2) dBm."""
    return dbm_to_emf_peak(p_dbm, r_source) / 2.0


def bandwidth_3db(freqs, gains_db):
    """A code's 3 dB bandwidth: between the half-power points either side of its gain peak.

    The peak is lnameas.peak's (parabola through the top three points); the level is the peak
    gain less 10 log10(2) = 3.01 dB, the band edge of the model's one pole; each side's crossing
    is the first grid interval out from the highest point that falls through that level,
    interpolated linearly in dB. A side with no crossing inside the sweep fails.
    Returns (f_low, f_high).
    """
    _finite("frequencies", freqs)
    _finite("gains", gains_db)
    f_pk, g_pk = peak(freqs, gains_db)
    i = max(range(len(freqs)), key=lambda k: gains_db[k])
    level = g_pk - HALF_POWER_DB

    def cross(j_out, j_in):
        ga, gb = gains_db[j_out], gains_db[j_in]
        return freqs[j_out] + (freqs[j_in] - freqs[j_out]) * (level - ga) / (gb - ga)

    f_low = f_high = None
    for j in range(i - 1, -1, -1):
        if gains_db[j] <= level:
            f_low = cross(j, j + 1)
            break
    for j in range(i + 1, len(freqs)):
        if gains_db[j] <= level:
            f_high = cross(j, j - 1)
            break
    if f_low is None or f_high is None:
        side = "below" if f_low is None else "above"
        raise MeasureError(f"no 3 dB point {side} the peak at {f_pk / 1e9:.4f} GHz inside "
                           f"{freqs[0] / 1e9:.3f}-{freqs[-1] / 1e9:.3f} GHz")
    return f_low, f_high


def soft_limit(a, a1, a3, vsat):
    """The model's AM-AM magnitude m(A) for an input envelope amplitude A (V peak).

    The cubic a1 A - a3 A^3 up to its 1 dB point ak = sqrt((1 - 10^(-1/20)) a1 / a3); above it
    mk + (vsat - mk) tanh(sk (A - ak) / (vsat - mk)) with mk = a1 ak - a3 ak^3 and
    sk = a1 - 3 a3 ak^2, so that value and slope run on through the knee.
    """
    if not (a1 > 0 and a3 > 0):
        raise MeasureError(f"the cubic needs a1 > 0 and a3 > 0 (a1 = {a1}, a3 = {a3})")
    if a < 0:
        raise MeasureError(f"an envelope amplitude is not negative ({a})")
    ak = math.sqrt(COMP_1DB * a1 / a3)
    if a <= ak:
        return a1 * a - a3 * a ** 3
    mk = a1 * ak - a3 * ak ** 3
    if not vsat > mk:
        raise MeasureError(f"vsat {vsat:.6g} V is not above the knee's output {mk:.6g} V")
    sk = a1 - 3.0 * a3 * ak * ak
    return mk + (vsat - mk) * math.tanh(sk * (a - ak) / (vsat - mk))


def compression_fit(pin_dbm, gain_db, p1db_dbm, n_small=3):
    """The model's compression parameters from a stepped-power run.

    pin_dbm, gain_db: each step's available power and its gain |out| / incident in dB (as
    benches/post.py's post_p1db measures them); p1db_dbm: the run's input P1dB.
    a1 = the mean of the first n_small steps' gains, linear (V/V); a3 such that the cubic
    a1 A - a3 A^3 is 1 dB below a1 A at the P1dB's incident amplitude; vsat by least squares in
    dB over the steps above the P1dB, with the soft limit of soft_limit(), searched between the
    knee's output mk and 100 mk. A fit that runs to either bound fails.
    Returns dict: a1, a3, vsat_v, ak_v, mk_v, rms_db (the fit's rms error over its steps),
    n_fit (how many steps it used).
    """
    _finite("power steps", pin_dbm)
    _finite("gains", gain_db)
    _finite("P1dB", [p1db_dbm])
    if len(pin_dbm) != len(gain_db) or len(pin_dbm) < n_small + 2:
        raise MeasureError("too few power steps")
    if any(b <= a for a, b in zip(pin_dbm, pin_dbm[1:])):
        raise MeasureError("the power steps do not rise")
    if not pin_dbm[n_small - 1] < p1db_dbm < pin_dbm[-1]:
        raise MeasureError(f"P1dB {p1db_dbm:g} dBm is not inside the run's steps above its "
                           f"small-signal ones ({pin_dbm[n_small - 1]:g}..{pin_dbm[-1]:g} dBm)")
    a1 = sum(10.0 ** (g / 20.0) for g in gain_db[:n_small]) / n_small
    ak = incident_peak(p1db_dbm)
    a3 = COMP_1DB * a1 / (ak * ak)
    mk = a1 * ak - a3 * ak ** 3
    fit = [(incident_peak(p), g) for p, g in zip(pin_dbm, gain_db) if p > p1db_dbm]
    if len(fit) < 2:
        raise MeasureError(f"{len(fit)} step above P1dB: too few to fit vsat")

    def cost(vsat):
        return sum((db20(soft_limit(a, a1, a3, vsat) / a) - g) ** 2 for a, g in fit)

    # vsat = mk (1 + x), x searched on a log grid from 1e-4 to 99, then refined by golden section
    # between the grid neighbours of the best point
    xs = [1e-4 * (99.0 / 1e-4) ** (k / 400.0) for k in range(401)]
    costs = [cost(mk * (1 + x)) for x in xs]
    k = min(range(len(xs)), key=lambda j: costs[j])
    if k == 0 or k == len(xs) - 1:
        where = "the knee's output mk" if k == 0 else "100 mk"
        raise MeasureError(f"vsat's fit ran to its bound ({where}): the steps above P1dB do "
                           "not set a saturation")
    lo, hi = math.log(xs[k - 1]), math.log(xs[k + 1])
    g = (math.sqrt(5.0) - 1.0) / 2.0
    c, d = hi - g * (hi - lo), lo + g * (hi - lo)
    fc, fd = cost(mk * (1 + math.exp(c))), cost(mk * (1 + math.exp(d)))
    for _ in range(80):
        if fc <= fd:
            hi, d, fd = d, c, fc
            c = hi - g * (hi - lo)
            fc = cost(mk * (1 + math.exp(c)))
        else:
            lo, c, fc = c, d, fd
            d = lo + g * (hi - lo)
            fd = cost(mk * (1 + math.exp(d)))
    vsat = mk * (1 + math.exp((lo + hi) / 2))
    if not vsat > mk:
        raise MeasureError(f"vsat {vsat:.6g} V is not above the knee's output {mk:.6g} V")
    return {"a1": a1, "a3": a3, "vsat_v": vsat, "ak_v": ak, "mk_v": mk,
            "rms_db": math.sqrt(cost(vsat) / len(fit)), "n_fit": len(fit)}


def iip3_dbm(a1, a3):
    """IIP3 of the envelope cubic a1 x - a3 x |x|^2: two tones of amplitude A each give a
    third-order product a3 A^3 beside a fundamental a1 A, equal at A^2 = a1 / a3;
    dBm = 10 log10(10 A^2) (incident wave, 50 ohm)."""
    _finite("a1, a3", [a1, a3])
    if not (a1 > 0 and a3 > 0):
        raise MeasureError(f"IIP3 needs a1 > 0 and a3 > 0 (a1 = {a1}, a3 = {a3})")
    return 10.0 * math.log10(10.0 * a1 / a3)


def onepole_gain_db(f, f0, g0_db, bw):
    """The model's one-pole bandpass equivalent at a tone frequency f:
    g0 - 10 log10(1 + (2 (f - f0) / bw)^2)."""
    if not bw > 0:
        raise MeasureError(f"bandwidth {bw} is not positive")
    return g0_db - 10.0 * math.log10(1.0 + (2.0 * (f - f0) / bw) ** 2)


def gain_err(model_db, transistor_db):
    """The model's agreement with the transistors (plan review P4): the largest over the codes
    of |model gain - transistor gain|, both at 2.44 GHz, in dB. Returns (err_db, code)."""
    if len(model_db) != len(transistor_db) or not model_db:
        raise MeasureError(f"{len(model_db)} model gains against {len(transistor_db)} "
                           "transistor gains")
    _finite("model gains", model_db)
    _finite("transistor gains", transistor_db)
    errs = [abs(mo - tr) for mo, tr in zip(model_db, transistor_db)]
    code = max(range(len(errs)), key=lambda k: errs[k])
    return errs[code], code


# ---------------------------------------------------------------- the compression budget
#
# Which stage of the LNA compresses first (design review D1, plan step 6), from one stepped-power
# run that writes each stage's input and output: the incident wave, the tank, the s2d pair's
# drains' difference and outp - outn.

COMPRESS_STAGES = ("in", "pair", "out")   # stage 1, 2, 3, as cmp_first_stage numbers them


def _interp(xs, ys, x):
    """ys at x, linear between the two grid points around x (x inside xs)."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g}..{xs[-1]:g}")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def _first_crossing(xs, cmp_db, level=1.0):
    """The first x at which cmp_db reaches level, by p1db()'s rule (the first step at or beyond
    it, interpolated from the step before); None where it never does within the steps."""
    for k in range(1, len(xs)):
        if cmp_db[k] >= level:
            c0, c1 = cmp_db[k - 1], cmp_db[k]
            return xs[k - 1] + (xs[k] - xs[k - 1]) * (level - c0) / (c1 - c0)
    return None


def stage_compression(pin_dbm, amps, n_small=3):
    """Each stage's own compression in a stepped-power run, and which stage compresses first.

    pin_dbm: each step's available power (rising); amps: four lists of each step's amplitude at
    the tone (V peak): the incident wave, the tank, the pair's drains' difference, the output.
    Stage 1 (in) is incident to tank, stage 2 (pair) tank to drains, stage 3 (out) drains to
    output; each stage's gain is its own output over its own input in dB, its small-signal gain
    the mean of the first n_small steps, its compression that less its gain at a step. The
    stages' gains in dB add up to the whole LNA's (output over incident), and so do their
    compressions. The LNA's input P1dB is p1db()'s on the whole gain; each stage's compression
    at it is interpolated linearly between the steps around it; each stage's own 1 dB point is
    the input at which its own compression reaches 1 dB (p1db()'s rule), or None where it does
    not within the steps. The stage that compresses first is the one whose own 1 dB point lies
    lowest (the earlier stage on a tie); where no stage reaches 1 dB it cannot be named, and
    that fails.

    Returns dict: gain_db, cmp_db (per stage, per step), gain_ss_db (per stage), lna_gain_db,
    lna_gain_ss_db, ip1db_dbm, cmp_at_p1db_db (per stage), p1db_stage_dbm (per stage, or None),
    first (1, 2 or 3), top_dbm, cmp_top_db (per stage).
    """
    n = len(pin_dbm)
    if len(amps) != 4:
        raise MeasureError(f"{len(amps)} signals where the stages need four (incident, tank, "
                           "drains, output)")
    for a in amps:
        if len(a) != n:
            raise MeasureError(f"{len(a)} amplitudes for {n} power steps")
    if n < n_small + 2:
        raise MeasureError(f"too few power steps ({n}; the stages need at least {n_small + 2})")
    _finite("power steps", pin_dbm)
    for a in amps:
        _finite("amplitudes", a)
    if any(b <= a for a, b in zip(pin_dbm, pin_dbm[1:])):
        raise MeasureError("the power steps do not rise")
    names = ("incident", "tank", "drains", "output")
    for a, name in zip(amps, names):
        for k, v in enumerate(a):
            if not v > 0:
                raise MeasureError(f"no tone on the {name} at the step of {pin_dbm[k]:g} dBm")
    gain = [[db20(amps[s + 1][k] / amps[s][k]) for k in range(n)] for s in range(3)]
    lna = [db20(amps[3][k] / amps[0][k]) for k in range(n)]
    ss = [sum(g[:n_small]) / n_small for g in gain]
    cmp_db = [[ss[s] - g for g in gain[s]] for s in range(3)]
    ip1, lna_ss = p1db(pin_dbm, lna, n_small)
    if not ip1 > pin_dbm[n_small - 1]:
        raise MeasureError(f"P1dB {ip1:g} dBm lies within the small-signal steps (up to "
                           f"{pin_dbm[n_small - 1]:g} dBm): the run starts too high")
    at_p1 = [_interp(pin_dbm, c, ip1) for c in cmp_db]
    own = [_first_crossing(pin_dbm, c) for c in cmp_db]
    reached = [(p, s) for s, p in enumerate(own) if p is not None]
    if not reached:
        raise MeasureError(f"no stage's own compression reached 1 dB up to {pin_dbm[-1]:g} dBm "
                           f"(at most {max(c[-1] for c in cmp_db):.3f} dB at the top step): "
                           "the stage that compresses first cannot be named")
    first = min(reached)[1] + 1
    return {"gain_db": gain, "cmp_db": cmp_db, "gain_ss_db": ss, "lna_gain_db": lna,
            "lna_gain_ss_db": lna_ss, "ip1db_dbm": ip1, "cmp_at_p1db_db": at_p1,
            "p1db_stage_dbm": own, "first": first, "top_dbm": pin_dbm[-1],
            "cmp_top_db": [c[-1] for c in cmp_db]}


def out_stage_margins(r):
    """The output stage's margins from stage_compression()'s result r.

    margin: its own 1 dB point less the LNA's input P1dB (dB of input beyond it); beyond_first:
    its own 1 dB point less the lowest 1 dB point of the stages ahead of it (the plan's line:
    at least 2 dB; negative where the output stage compresses first). Where the output stage
    does not reach 1 dB within the steps, the top step stands in for its 1 dB point and the
    figure is a lower bound; where neither stage ahead reaches 1 dB, the top step stands in for
    theirs and beyond_first is an upper bound. Returns dict: margin_db, margin_bound ("exact" or
    "lower"), beyond_first_db, beyond_bound ("exact", "lower" or "upper"; None with no figure:
    neither end reached)."""
    p_out = r["p1db_stage_dbm"][2]
    ahead = [p for p in r["p1db_stage_dbm"][:2] if p is not None]
    top = r["top_dbm"]
    out = {}
    if p_out is not None:
        out["margin_db"], out["margin_bound"] = p_out - r["ip1db_dbm"], "exact"
    else:
        out["margin_db"], out["margin_bound"] = top - r["ip1db_dbm"], "lower"
    if p_out is not None and ahead:
        out["beyond_first_db"], out["beyond_bound"] = p_out - min(ahead), "exact"
    elif p_out is None and ahead:
        out["beyond_first_db"], out["beyond_bound"] = top - min(ahead), "lower"
    elif p_out is not None:
        out["beyond_first_db"], out["beyond_bound"] = p_out - top, "upper"
    else:
        out["beyond_first_db"], out["beyond_bound"] = None, None
    return out
