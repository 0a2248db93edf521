"""Time- and transfer-constant algebra on a port resistance matrix.

Theory: A. Hajimiri, "Generalized Time- and Transfer-Constant Circuit
Analysis", Sections IV-VI.  The network seen from N capacitor ports, the input
and the output (capacitors removed) is described by low-frequency quantities:

  R    port resistance matrix, R_ij = v_i / I_j (unit current into port j,
       input nulled; v_i = v(n1_i) - v(n2_i)); not symmetric in general,
  h    port voltages for a unit input, all port currents zero,
  r_o  output for a unit current into each port, input nulled,
  H0   output for a unit input (the zero-value transfer constant a0).

With the capacitors C = diag(C_i) on the ports (the current into port i is
-s C_i v_i):

  v = (I + s R C)^-1 h,   H(s) = H0 - s r_o^T C (I + s R C)^-1 h,

whose denominator is det(I + s R C): b_k is the sum of the k x k principal
minors of R C, i.e. the sums over tau_i^0 tau_j^i ... of eq. (30).  The
numerator's a_k is the sum over k-subsets S of C_S det([[R_SS, h_S],
[r_S^T, H0]]), which is eq. (31) (tau products times H^{ij...}).
"""

from __future__ import annotations

import numpy as np

TWO_PI = 2.0 * np.pi
SQRT_HALF = 1.0 / np.sqrt(2.0)


def zero_value(R: np.ndarray, C: np.ndarray) -> np.ndarray:
    """tau_i^0 = R_ii C_i (eq. (14))."""
    return np.diag(R) * C


def transfer_constants_1(R, h, ro, H0) -> np.ndarray:
    """H^i: transfer with port i shorted, all other ports open (eq. (18)).
    Ports with R_ii = 0 are shorted already: H^i = H0 there."""
    d = np.diag(R)
    out = np.full(len(d), float(H0))
    nz = d != 0
    out[nz] = H0 - ro[nz] * h[nz] / d[nz]
    return out


def coefficients(R, C, h, ro, H0) -> dict:
    """b1, b2, a1, a2 (eqs. (16), (19), (24), (29)), without division, so that
    ports with zero resistance and capacitive loops need no special case."""
    R = np.asarray(R, float)
    C = np.asarray(C, float)
    M = R * C[None, :]  # R C
    b1 = float(np.trace(M))
    b2 = float(0.5 * (b1 * b1 - np.trace(M @ M)))
    # a1 = sum_i C_i (R_ii H0 - r_i h_i)  = sum_i tau_i^0 H^i
    d = np.diag(R)
    a1 = float(np.sum(C * (d * H0 - ro * h)))
    # a2 = sum_{i<j} C_i C_j det([[R_ii, R_ij, h_i], [R_ji, R_jj, h_j], [r_i, r_j, H0]])
    Rii = d[:, None]
    Rjj = d[None, :]
    Rij = R
    Rji = R.T
    hi = h[:, None]
    hj = h[None, :]
    ri = ro[:, None]
    rj = ro[None, :]
    det3 = (H0 * (Rii * Rjj - Rij * Rji)
            + ri * (Rij * hj - hi * Rjj)
            - rj * (Rii * hj - hi * Rji))
    W = C[:, None] * C[None, :] * det3
    a2 = float(0.5 * (np.sum(W) - np.sum(np.diag(W))))
    return {"b1": b1, "b2": b2, "a1": a1, "a2": a2}


def short_ports(R, h, ro, H0, short: list[int]):
    """The network with the ports in 'short' at their infinite value (capacitors
    shorted): Schur complements of R, and the input and output transfers with
    those ports shorted.  Returns (R', h', r_o', H0') on the kept ports."""
    n = R.shape[0]
    keep = [i for i in range(n) if i not in short]
    if not short:
        return R, h, ro, H0
    S = np.array(short)
    K = np.array(keep, dtype=int)
    Rff = R[np.ix_(S, S)]
    if np.linalg.cond(Rff) > 1e12:
        raise np.linalg.LinAlgError("singular R block of the shorted ports")
    Rkf = R[np.ix_(K, S)]
    Rfk = R[np.ix_(S, K)]
    X = np.linalg.solve(Rff, np.column_stack([Rfk, h[S]]))  # R_ff^-1 [R_fk, h_f]
    XR = X[:, :-1]
    Xh = X[:, -1]
    R2 = R[np.ix_(K, K)] - Rkf @ XR
    h2 = h[K] - Rkf @ Xh
    ro2 = ro[K] - ro[S] @ XR
    H02 = float(H0 - ro[S] @ Xh)
    return R2, h2, ro2, H02


def response_direct(R, C, h, ro, H0, f) -> np.ndarray:
    """H(j 2 pi f) by one linear solve per frequency."""
    f = np.atleast_1d(np.asarray(f, float))
    n = len(C)
    if n == 0:
        return np.full(f.shape, complex(H0))
    M = R * C[None, :]
    eye = np.eye(n)
    out = np.empty(f.shape, complex)
    for k, fk in enumerate(f):
        s = 1j * TWO_PI * fk
        x = np.linalg.solve(eye + s * M, h)
        out[k] = H0 - s * (ro * C) @ x
    return out


class Response:
    """H(s) = H0 - s r_o^T C (I + s R C)^-1 h, all orders (Section V).

    Evaluated in the modes of R C (H0 - s sum_k u_k w_k / (1 + s lambda_k)),
    which costs O(N) per frequency; the modal form is checked against direct
    solves at a few frequencies and dropped for direct solves where the
    eigenvectors are too ill-conditioned to hold it."""

    def __init__(self, R, C, h, ro, H0):
        self.R, self.C, self.h, self.ro, self.H0 = R, C, h, ro, H0
        self.modal = False
        n = len(C)
        if n == 0:
            return
        M = R * C[None, :]
        try:
            lam, V = np.linalg.eig(M)
            if np.linalg.cond(V) < 1e10:
                self.lam = lam
                self.u = (ro * C) @ V
                self.w = np.linalg.solve(V, h.astype(complex))
                self.modal = True
        except np.linalg.LinAlgError:
            self.modal = False
        if self.modal:
            mags = np.abs(lam)
            big = mags.max() if mags.max() > 0 else 1.0
            nz = mags[mags > big * 1e-12]
            probe = np.array([0.1, 1.0, 10.0]) / (TWO_PI * np.sqrt(nz.max() * nz.min()))
            probe = np.concatenate([probe, 1.0 / (TWO_PI * np.array([nz.min(), nz.max()]))])
            exact = response_direct(R, C, h, ro, H0, probe)
            approx = self._modal(probe)
            scale = max(np.max(np.abs(exact)), abs(H0), 1e-300)
            if np.max(np.abs(exact - approx)) > 1e-7 * scale:
                self.modal = False

    def _modal(self, f):
        s = 1j * TWO_PI * np.atleast_1d(np.asarray(f, float))
        terms = (self.u * self.w)[None, :] / (1.0 + s[:, None] * self.lam[None, :])
        return self.H0 - s * terms.sum(axis=1)

    def __call__(self, f) -> np.ndarray:
        if len(self.C) == 0:
            return np.full(np.atleast_1d(f).shape, complex(self.H0))
        if self.modal:
            f = np.atleast_1d(np.asarray(f, float))
            out = np.empty(f.shape, complex)
            for k in range(0, f.size, 512):
                out[k:k + 512] = self._modal(f[k:k + 512])
            return out
        return response_direct(self.R, self.C, self.h, self.ro, self.H0, f)


def response(R, C, h, ro, H0, f: np.ndarray) -> np.ndarray:
    """H(j 2 pi f) of the network carried to all orders (Section V)."""
    return Response(R, C, h, ro, H0)(f)


def frequency_grid(R, C, per_decade: int = 40, max_points: int = 4000) -> np.ndarray:
    """A logarithmic grid from 1/1000 of the slowest to 1000 times the fastest
    natural frequency of R C."""
    M = R * C[None, :]
    lam = np.abs(np.linalg.eigvals(M)) if len(C) else np.array([1e-9])
    big = lam.max() if lam.size and lam.max() > 0 else 1e-9
    lam = lam[lam > big * 1e-14]
    f_lo = 1.0 / (TWO_PI * lam.max()) / 1e3
    f_hi = 1.0 / (TWO_PI * lam.min()) * 1e3
    decades = np.log10(f_hi / f_lo)
    npts = int(min(max_points, max(50, per_decade * decades)))
    return np.logspace(np.log10(f_lo), np.log10(f_hi), npts)


def classify(h0_mag: float, peak: float) -> str:
    """'band-pass' where the low-frequency gain is about zero (below 1% of the
    peak), else 'low-pass'."""
    return "band-pass" if h0_mag < 1e-2 * peak else "low-pass"


def minus3db_from_samples(f, mag, h0_mag):
    """-3 dB of sampled |H| (an .ac sweep): interpolated linearly in dB over
    log f between the two bracketing points.  Returns (f3db or None, kind,
    reference magnitude)."""
    f = np.asarray(f)
    mag = np.asarray(mag)
    kind = classify(h0_mag, mag.max())
    if kind == "low-pass":
        ref = h0_mag
        start = 0
    else:
        start = int(np.argmax(mag))
        ref = mag[start]
    thr = ref * SQRT_HALF
    below = np.nonzero(mag[start:] < thr)[0]
    if below.size == 0:
        return None, kind, ref
    k = start + below[0]
    if k == 0:
        return None, kind, ref
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = 20 * np.log10(mag[k - 1]), 20 * np.log10(mag[k])
    yt = 20 * np.log10(thr)
    x = x0 + (yt - y0) * (x1 - x0) / (y1 - y0) if y1 != y0 else x1
    return 10 ** x, kind, ref


def minus3db_model(R, C, h, ro, H0, grid=None, iterations: int = 60):
    """-3 dB of the all-orders transfer function: scanned on a grid, refined by
    bisection in log f (a bounded count of steps).  Returns (f3db or None, kind,
    reference magnitude, grid, |H| on the grid)."""
    if grid is None:
        grid = frequency_grid(R, C)
    resp = Response(R, C, h, ro, H0)
    try:
        return _minus3db(resp, R, C, h, ro, H0, grid, iterations)
    except _ModalMismatch:
        resp.modal = False
        return _minus3db(resp, R, C, h, ro, H0, grid, iterations)


class _ModalMismatch(Exception):
    pass


def _minus3db(resp, R, C, h, ro, H0, grid, iterations):
    mag = np.abs(resp(grid))
    h0_mag = abs(H0)
    kind = classify(h0_mag, max(mag.max(), h0_mag))

    def m(fx):
        return float(np.abs(resp(np.array([fx])))[0])

    if kind == "low-pass":
        ref = h0_mag
        start = 0
    else:
        start = int(np.argmax(mag))
        # refine the peak by golden-section search in log f
        lo = np.log10(grid[max(start - 1, 0)])
        hi = np.log10(grid[min(start + 1, len(grid) - 1)])
        g = (np.sqrt(5) - 1) / 2
        a, b = lo, hi
        for _ in range(iterations):
            c1 = b - g * (b - a)
            c2 = a + g * (b - a)
            if m(10 ** c1) > m(10 ** c2):
                b = c2
            else:
                a = c1
        ref = max(m(10 ** (0.5 * (a + b))), mag[start])
    thr = ref * SQRT_HALF
    below = np.nonzero(mag[start:] < thr)[0]
    if below.size == 0:
        return None, kind, ref, grid, mag
    k = start + below[0]
    if k == 0:
        return None, kind, ref, grid, mag
    a, b = np.log10(grid[k - 1]), np.log10(grid[k])
    for _ in range(iterations):
        c = 0.5 * (a + b)
        if m(10 ** c) >= thr:
            a = c
        else:
            b = c
    f3 = 10 ** (0.5 * (a + b))
    if resp.modal:
        # the crossing, checked by a direct solve
        direct = float(np.abs(response_direct(R, C, h, ro, H0, [f3]))[0])
        if abs(direct - thr) > 1e-6 * ref:
            raise _ModalMismatch()
    return f3, kind, ref, grid, mag


def complex_poles(lam, floor: float = 1e-9, tol: float = 1e-6) -> bool:
    """True if an eigenvalue of R C (a time constant, pole -1/lambda) has an
    imaginary part.  Eigenvalues below floor times the largest are numerical
    zeros from loops of capacitors (about 1e-25 s against ns), whose rounding
    can come out as complex pairs: they are not poles and are left out."""
    lam = np.asarray(lam, complex)
    mags = np.abs(lam)
    if mags.size == 0 or mags.max() == 0:
        return False
    poles = lam[mags > floor * mags.max()]
    return bool(np.any(np.abs(poles.imag) > tol * np.abs(poles)))


def near_floating(tau0: np.ndarray, ratio: float = 100.0) -> list[int]:
    """Ports whose tau^0 is over 'ratio' times that of the next port in the
    sorted list, counted from the top: the ports above the first such gap.
    A gap that would flag more than half of the ports (a few tiny ports at the
    bottom of the list) is not taken."""
    idx = [int(i) for i in np.argsort(-tau0) if tau0[i] > 0]
    n = len(idx)
    for k in range(n - 1):
        if tau0[idx[k]] > ratio * tau0[idx[k + 1]]:
            if k + 1 <= n / 2:
                return idx[: k + 1]
            return []
    return []


def estimates(coef: dict, H0: float, tau0, Hi, band_pass: bool = False) -> dict:
    """Bandwidth estimates from the coefficients (all in Hz; None where not
    defined, with the reason in out['why']).  Hi are the first-order transfer
    constants H^i."""
    b1, b2, a1, a2 = coef["b1"], coef["b2"], coef["a1"], coef["a2"]
    out = {"why": {}}
    why = out["why"]
    if b2 > 0 and b1 > 0:
        out["q"] = float(np.sqrt(b2) / b1)          # eq. (53)
        out["fn_hz"] = float(1.0 / (TWO_PI * np.sqrt(b2)))  # eq. (55)
    else:
        out["q"] = out["fn_hz"] = None
        why["q"] = why["fn_hz"] = "b2 is not positive"
    if b1 > 0:
        out["f_zvt_hz"] = float(1.0 / (TWO_PI * b1))  # eq. (39)
    else:
        out["f_zvt_hz"] = None
        why["f_zvt_hz"] = "b1 is not positive"
    out["f_zc_hz"] = out["f_2nd_hz"] = out["x_2nd"] = None
    if band_pass or H0 == 0:
        why["f_zc_hz"] = why["f_2nd_hz"] = "band-pass: the low-frequency gain is about zero"
        return out
    mod = float(np.sum(tau0 * (1.0 - np.abs(Hi / H0))))  # eqs. (43), (44)
    if mod > 0:
        out["f_zc_hz"] = float(1.0 / (TWO_PI * mod))
    else:
        why["f_zc_hz"] = "the sum of modified ZVTs is not positive"
    X = (b1 * b1 - 2.0 * b2) - (a1 * a1 - 2.0 * H0 * a2) / (H0 * H0)
    out["x_2nd"] = float(X)
    if X > 0:
        out["f_2nd_hz"] = float(1.0 / (TWO_PI * np.sqrt(X)))
    else:
        why["f_2nd_hz"] = "the s^2 term of |H|^2 raises the gain (peaking): no second-order estimate"
    return out


def second_order_truncation_3db(coef: dict, H0: float) -> float | None:
    """-3 dB of H0 (1 + a1/a0 s + a2/a0 s^2) / (1 + b1 s + b2 s^2): the plain
    second-order truncation of the whole network (for comparison only)."""
    if H0 == 0:
        return None
    b1, b2, a1, a2 = coef["b1"], coef["b2"], coef["a1"], coef["a2"]

    def mag(f):
        s = 1j * TWO_PI * f
        return abs((H0 + a1 * s + a2 * s * s) / (1 + b1 * s + b2 * s * s))

    scale = max(b1, np.sqrt(abs(b2)), 1e-30)
    grid = np.logspace(np.log10(1e-4 / (TWO_PI * scale)), np.log10(1e4 / (TWO_PI * scale)), 800)
    thr = abs(H0) * SQRT_HALF
    vals = np.array([mag(f) for f in grid])
    below = np.nonzero(vals < thr)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    a, b = np.log10(grid[k - 1]), np.log10(grid[k])
    for _ in range(60):
        c = 0.5 * (a + b)
        if mag(10 ** c) >= thr:
            a = c
        else:
            b = c
    return 10 ** (0.5 * (a + b))
