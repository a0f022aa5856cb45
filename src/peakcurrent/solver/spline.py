"""Uniform-grid tricubic B-splines: device tables with continuous first and second derivatives.

Why it exists: Newton's method needs every device current and charge *and* their
partial derivatives with respect to the three terminal voltages, and it converges
reliably only if those derivatives are continuous.  A cubic B-spline through the
table samples is C2: value, gradient and curvature are continuous everywhere.

How: along each axis the N samples of a uniform grid define N + 2 cardinal cubic
B-spline coefficients through the N interpolation conditions plus the two
not-a-knot conditions (no jump of the third derivative at the first and last
interior knots): the same spline as ``scipy.interpolate.make_interp_spline(k=3)``,
so a tensor-product table is interpolated exactly at every node with no artificial
boundary slope.  The (N + 2) x N matrix that maps samples to coefficients is
applied along each axis in turn.  Evaluation is done by hand so that one vectorised
gather serves many devices and many points at once and returns the gradient
alongside the value:

    f(u) = sum_{a,b,c=0..3} C[i+a, j+b, k+c] * B_a(fx) * B_b(fy) * B_c(fz)

with the four cubic B-spline weights ``B_a`` of the fractional position in cell
(i, j, k).  A point outside the table is an error for the caller, never an
extrapolation.
"""
from __future__ import annotations

from functools import lru_cache

import numpy as np

# offsets (a, b, c) of the 4x4x4 neighbourhood, in C order
_A, _B, _C = np.meshgrid(np.arange(4), np.arange(4), np.arange(4), indexing="ij")
_A, _B, _C = _A.ravel(), _B.ravel(), _C.ravel()


@lru_cache(maxsize=16)
def _collocation_inverse(n: int) -> np.ndarray:
    """(n + 2) x n matrix: samples -> not-a-knot cubic B-spline coefficients on a uniform grid."""
    a = np.zeros((n + 2, n + 2))
    for i in range(n):  # f(x_i) = (c[i] + 4 c[i+1] + c[i+2]) / 6, coefficient c[j] centred at x_{j-1}
        a[i, i:i + 3] = (1.0 / 6, 4.0 / 6, 1.0 / 6)
    # not-a-knot: third derivative continuous at x_1 and at x_{n-2}
    a[n, 0:5] = (1.0, -4.0, 6.0, -4.0, 1.0)
    a[n + 1, n - 3:n + 2] = (1.0, -4.0, 6.0, -4.0, 1.0)
    rhs = np.zeros((n + 2, n))
    rhs[:n, :n] = np.eye(n)
    return np.linalg.solve(a, rhs)


def coefficients(samples: np.ndarray) -> np.ndarray:
    """B-spline coefficients (N+2, N+2, N+2, T) of ``samples`` (N, N, N, T) on a uniform grid."""
    c = np.asarray(samples, dtype=float)
    for axis in range(3):
        m = _collocation_inverse(c.shape[axis])
        c = np.moveaxis(np.tensordot(m, c, axes=([1], [axis])), 0, axis)
    return np.ascontiguousarray(c)


def weights(f: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Cubic B-spline weights and their derivatives, each (4, M), for fractional positions ``f`` (M,)."""
    f2 = f * f
    f3 = f2 * f
    g = 1.0 - f
    w = np.empty((4, len(f)))
    d = np.empty((4, len(f)))
    w[0] = g * g * g / 6
    w[1] = (3 * f3 - 6 * f2 + 4) / 6
    w[2] = (-3 * f3 + 3 * f2 + 3 * f + 1) / 6
    w[3] = f3 / 6
    d[0] = -g * g / 2
    d[1] = (3 * f2 - 4 * f) / 2
    d[2] = (-3 * f2 + 2 * f + 1) / 2
    d[3] = f2 / 2
    return w, d


def _taps(g: np.ndarray, w: np.ndarray) -> np.ndarray:
    """sum over the leading axis of 4 taps: g[k] * w[k] (w broadcast over the trailing axes)."""
    return g[0] * w[0] + g[1] * w[1] + g[2] * w[2] + g[3] * w[3]


class SplineBank:
    """Several tables of the same grid, stacked: bank ``g`` holds T quantities over (x, y, z).

    ``evaluate(bank, v)`` returns values and gradients for M points, each from its own
    bank.  The value and the three partial derivatives are contracted one axis at a
    time (z, then y, then x: 4 taps each), which costs a fraction of forming the 64
    tensor-product weights.
    """

    def __init__(self, coeffs: np.ndarray, v0: float, step: float):
        # coeffs: (G, N+2, N+2, N+2, T) -> stored quantity-major so each quantity's cube is contiguous
        self.G, p0, p1, p2, self.T = coeffs.shape
        self.cubes = np.ascontiguousarray(np.moveaxis(coeffs, 4, 1)).reshape(-1)  # (G, T, p0, p1, p2)
        self.n = (p0 - 2, p1 - 2, p2 - 2)
        self.v0 = float(v0)
        self.step = float(step)
        self.cube = p0 * p1 * p2
        self.bank_stride = self.T * self.cube
        self.strides = (p1 * p2, p2, 1)
        # (a, b, c) neighbourhood offsets, ordered c (z) fastest
        self.offsets = (_A * self.strides[0] + _B * self.strides[1] + _C).astype(np.intp)
        self.q_offsets = (np.arange(self.T) * self.cube).astype(np.intp)

    @property
    def v_max(self) -> float:
        return self.v0 + (min(self.n) - 1) * self.step

    def evaluate(self, bank: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Values (M, T) and gradients (M, T, 3) per volt at voltages ``v`` (M, 3).

        The caller checks the range; coordinates are clamped into the table here only
        so that indexing stays valid.
        """
        m, t = len(v), self.T
        u = (v - self.v0) / self.step
        i = np.clip(np.floor(u).astype(np.intp), 0, np.array(self.n) - 2)
        f = u - i
        base = bank * self.bank_stride + i[:, 0] * self.strides[0] + i[:, 1] * self.strides[1] + i[:, 2]
        base_q = self.q_offsets[:, None] + base[None, :]  # (T, M): long inner loops below
        g = self.cubes[self.offsets[:, None, None] + base_q[None]].reshape(4, 4, 4, t, m)  # (a, b, c, T, M)
        wx, dx = weights(f[:, 0])
        wy, dy = weights(f[:, 1])
        wz, dz = weights(f[:, 2])
        gc = g.transpose(2, 0, 1, 3, 4)  # (c, a, b, T, M)
        gz = _taps(gc, wz)  # (a, b, T, M)
        gdz = _taps(gc, dz)
        gyz = _taps(gz.transpose(1, 0, 2, 3), wy)  # (a, T, M)
        gdy = _taps(gz.transpose(1, 0, 2, 3), dy)
        gdz = _taps(gdz.transpose(1, 0, 2, 3), wy)
        val = _taps(gyz, wx).T
        grad = np.empty((3, t, m))
        grad[0] = _taps(gyz, dx)
        grad[1] = _taps(gdy, wx)
        grad[2] = _taps(gdz, wx)
        return val, grad.transpose(2, 1, 0) / self.step

    def in_range(self, v: np.ndarray) -> np.ndarray:
        """True where every coordinate lies inside the table (never extrapolate)."""
        return np.all((v >= self.v0) & (v <= self.v_max), axis=-1)
