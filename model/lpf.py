"""The loop filter: passive third order (the plan (architecture), Blocks; the design review, finding D1).

    cpo --+-- C1 -- gnd                 v1: voltage of C1 (node cpo)
          +-- R2 -- nz -- C2 -- gnd     v2: voltage of C2 (node nz)
          +-- R3 -- vctrl -- C3 -- gnd  v3: voltage of C3 (node vctrl, vtoi's gate included)

Input: the pump current i into cpo (A, positive charges cpo). Output: vctrl = v3.

Transfer function of the whole filter (C3 loads C1):

    Y1(s) = s C1 + s C2 / (1 + s R2 C2) + s C3 / (1 + s R3 C3)      admittance seen at cpo
    V3 / V1 = 1 / (1 + s R3 C3)
    Z(s) = Vctrl(s) / Icp(s) = (1 + s R2 C2) / (s (a0 + a1 s + a2 s^2))
        a0 = C1 + C2 + C3
        a1 = R2 C2 (C1 + C3) + R3 C3 (C1 + C2)
        a2 = R2 R3 C1 C2 C3

State space on the three capacitor voltages x = [v1, v2, v3] (node equations, Kirchhoff's current law):

    C1 dv1/dt = i - (v1 - v2) / R2 - (v1 - v3) / R3
    C2 dv2/dt = (v1 - v2) / R2
    C3 dv3/dt = (v1 - v3) / R3
    dx/dt = A x + B i,   vctrl = C x

Exact step over an interval T with constant input i (zero-order hold, no integration error):

    x(t + T) = exp(A T) x(t) + [integral_0^T exp(A s) ds] B i

computed from the matrix exponential of the augmented matrix [[A, B], [0, 0]] T (Van Loan), which stays
exact although A is singular (the filter integrates: one eigenvalue is 0). FilterStepper does the same from
the eigen-decomposition of A (an RC network: real eigenvalues <= 0, diagonalisable), which is faster when
the time-domain model steps between PFD events of many different lengths.
"""
import numpy as np
from scipy.linalg import expm


def z_coefficients(r2, r3, c1, c2, c3):
    """Z(s) = num(s) / den(s) as polynomial coefficients, highest power first (numpy.polyval order)."""
    a0 = c1 + c2 + c3
    a1 = r2 * c2 * (c1 + c3) + r3 * c3 * (c1 + c2)
    a2 = r2 * r3 * c1 * c2 * c3
    num = np.array([r2 * c2, 1.0])
    den = np.array([a2, a1, a0, 0.0])
    return num, den


def z_of_s(s, r2, r3, c1, c2, c3):
    """Z(s) = Vctrl / Icp (Ohm) at complex frequency s (rad/s), from the admittances (not the polynomial)."""
    s = np.asarray(s, dtype=complex)
    y1 = s * c1 + s * c2 / (1 + s * r2 * c2) + s * c3 / (1 + s * r3 * c3)
    return 1.0 / y1 / (1 + s * r3 * c3)


def z_of_f(f, r2, r3, c1, c2, c3):
    """Z at frequency f (Hz): Z(j 2 pi f)."""
    return z_of_s(2j * np.pi * np.asarray(f, dtype=float), r2, r3, c1, c2, c3)


def zero_and_poles(r2, r3, c1, c2, c3):
    """The zero and the two non-zero poles of Z (Hz, magnitudes): fz = 1 / (2 pi R2 C2), fp2, fp3."""
    num, den = z_coefficients(r2, r3, c1, c2, c3)
    poles = np.sort(np.abs(np.roots(den[:3]))) / (2 * np.pi)
    return 1 / (2 * np.pi * r2 * c2), float(poles[0]), float(poles[1])


def state_space(r2, r3, c1, c2, c3):
    """(A, B, C) on x = [v1 (cpo), v2 (nz), v3 (vctrl)], input the pump current, output vctrl."""
    g2, g3 = 1.0 / r2, 1.0 / r3
    a = np.array([[-(g2 + g3) / c1, g2 / c1, g3 / c1],
                  [g2 / c2, -g2 / c2, 0.0],
                  [g3 / c3, 0.0, -g3 / c3]])
    b = np.array([1.0 / c1, 0.0, 0.0])
    c = np.array([0.0, 0.0, 1.0])
    return a, b, c


def discretize(a, b, t):
    """(Ad, Bd) with x(t0 + t) = Ad x(t0) + Bd u for u constant over t: expm of [[A, B], [0, 0]] t."""
    n = a.shape[0]
    m = np.zeros((n + 1, n + 1))
    m[:n, :n] = a
    m[:n, n] = b
    e = expm(m * t)
    return e[:n, :n], e[:n, n]


def step(x, i, t, r2, r3, c1, c2, c3):
    """The capacitor voltages [v1, v2, v3] after t seconds of constant pump current i (A), exactly."""
    a, b, _ = state_space(r2, r3, c1, c2, c3)
    ad, bd = discretize(a, b, t)
    return ad @ np.asarray(x, dtype=float) + bd * i


class FilterStepper:
    """Exact steps of the filter for many interval lengths, from A = V diag(lam) V^-1 (computed once).

        x(t + T) = V [ exp(lam T) * (V^-1 x) + phi(lam, T) * (V^-1 B) i ] ,
        phi(lam, T) = (exp(lam T) - 1) / lam,  and T for lam = 0 (the integrating pole).
    """

    def __init__(self, r2, r3, c1, c2, c3):
        self.values = (r2, r3, c1, c2, c3)
        self.a, self.b, self.c = state_space(r2, r3, c1, c2, c3)
        lam, v = np.linalg.eig(self.a)
        self.lam = lam.real                       # an RC network: real eigenvalues
        self.v = v.real
        self.vinv = np.linalg.inv(self.v)
        self.bm = self.vinv @ self.b
        self.cap = np.array([c1, c2, c3])

    def step(self, x, i, t):
        """[v1, v2, v3] after t seconds at constant current i (A)."""
        e = np.exp(self.lam * t)
        small = np.abs(self.lam * t) < 1e-9
        phi = np.where(small, t * (1 + self.lam * t / 2), (e - 1) / np.where(small, 1.0, self.lam))
        return self.v @ (e * (self.vinv @ np.asarray(x, dtype=float)) + phi * self.bm * i)

    def vctrl(self, x):
        return float(self.c @ x)

    def charge(self, x):
        """Total stored charge C1 v1 + C2 v2 + C3 v3 (C); it grows by exactly i t in a step."""
        return float(self.cap @ x)
