"""Passive third-order loop filter: Z(s), state space, exact steps."""
import numpy as np
from scipy.linalg import expm


def z_coefficients(r2, r3, c1, c2, c3):
    """(num, den) of Z(s), highest power first."""
    a0 = c1 + c2 + c3
    a1 = r2 * c2 * (c1 + c3) + r3 * c3 * (c1 + c2)
    a2 = r2 * r3 * c1 * c2 * c3
    num = np.array([r2 * c2, 1.0])
    den = np.array([a2, a1, a0, 0.0])
    return num, den


def z_of_s(s, r2, r3, c1, c2, c3):
    """Z(s) = Vctrl / Icp (Ohm) at s (rad/s), from the admittances."""
    s = np.asarray(s, dtype=complex)
    y1 = s * c1 + s * c2 / (1 + s * r2 * c2) + s * c3 / (1 + s * r3 * c3)
    return 1.0 / y1 / (1 + s * r3 * c3)


def z_of_f(f, r2, r3, c1, c2, c3):
    """Z(j 2 pi f) (Ohm) at f (Hz)."""
    return z_of_s(2j * np.pi * np.asarray(f, dtype=float), r2, r3, c1, c2, c3)


def zero_and_poles(r2, r3, c1, c2, c3):
    """(fz, fp2, fp3) of Z (Hz)."""
    num, den = z_coefficients(r2, r3, c1, c2, c3)
    poles = np.sort(np.abs(np.roots(den[:3]))) / (2 * np.pi)
    return 1 / (2 * np.pi * r2 * c2), float(poles[0]), float(poles[1])


def state_space(r2, r3, c1, c2, c3):
    """(A, B, C) on x = [v1 (cpo), v2 (nz), v3 (vctrl)]."""
    # node equations at cpo, nz, vctrl
    g2, g3 = 1.0 / r2, 1.0 / r3
    a = np.array([[-(g2 + g3) / c1, g2 / c1, g3 / c1],
                  [g2 / c2, -g2 / c2, 0.0],
                  [g3 / c3, 0.0, -g3 / c3]])
    b = np.array([1.0 / c1, 0.0, 0.0])
    c = np.array([0.0, 0.0, 1.0])
    return a, b, c


def discretize(a, b, t):
    """(Ad, Bd) for a step t at constant input (Van Loan)."""
    # expm of [[A, B], [0, 0]] t
    n = a.shape[0]
    m = np.zeros((n + 1, n + 1))
    m[:n, :n] = a
    m[:n, n] = b
    e = expm(m * t)
    return e[:n, :n], e[:n, n]


def step(x, i, t, r2, r3, c1, c2, c3):
    """[v1, v2, v3] after t seconds at constant current i (A)."""
    a, b, _ = state_space(r2, r3, c1, c2, c3)
    ad, bd = discretize(a, b, t)
    return ad @ np.asarray(x, dtype=float) + bd * i


class FilterStepper:
    """Exact filter steps from A = V diag(lam) V^-1."""

    def __init__(self, r2, r3, c1, c2, c3):
        self.values = (r2, r3, c1, c2, c3)
        self.a, self.b, self.c = state_space(r2, r3, c1, c2, c3)
        # modal form
        lam, v = np.linalg.eig(self.a)
        self.lam = lam.real                       # RC network: real eigenvalues
        self.v = v.real
        self.vinv = np.linalg.inv(self.v)
        self.bm = self.vinv @ self.b
        self.cap = np.array([c1, c2, c3])

    def step(self, x, i, t):
        """[v1, v2, v3] after t seconds at constant current i (A)."""
        # phi = (exp(lam t) - 1) / lam; t at lam = 0
        e = np.exp(self.lam * t)
        small = np.abs(self.lam * t) < 1e-9
        phi = np.where(small, t * (1 + self.lam * t / 2), (e - 1) / np.where(small, 1.0, self.lam))
        return self.v @ (e * (self.vinv @ np.asarray(x, dtype=float)) + phi * self.bm * i)

    def vctrl(self, x):
        return float(self.c @ x)

    def charge(self, x):
        """Stored charge C1 v1 + C2 v2 + C3 v3 (C)."""
        return float(self.cap @ x)
