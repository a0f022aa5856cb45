"""The transistors of one circuit as table devices: terminal currents and charges with gradients.

Why it exists: the Newton iteration needs, for every transistor of a cell and every
(slew, load) point being solved, the current into each terminal, the charge at each
terminal and their derivatives with respect to the gate, drain and source voltages.
This module evaluates them all in one vectorised call from the tricubic splines of
``tables.py``/``spline.py``.

Per transistor, with (vg, vd, vs) the absolute node voltages (the bulk sits at its
rail, as the tables were swept):

    currents  into (g, d, s, b) = (0, I, -I, 0)
    charges   at   (g, d, s, b) = (Qg, Qd, Qs, -(Qg + Qd + Qs))

so charge is conserved by construction and the bulk takes no DC current (junction
and gate leakage are below 1e-12 A; see ``tables.py``).
"""
from __future__ import annotations

import numpy as np

from ..errors import SolverError
from .spline import SplineBank, coefficients
from .tables import DeviceTable


_COEFF_CACHE: dict[tuple, np.ndarray] = {}


def _coeffs(tab: DeviceTable, what: str) -> np.ndarray:
    key = (tab.geometry.key, what, len(tab.v_i), len(tab.v_q), tab.v_i[0], tab.v_i[-1], float(tab.i_d.sum()))
    if key not in _COEFF_CACHE:
        _COEFF_CACHE[key] = coefficients(tab.i_d[..., None] if what == "i" else tab.q)
    return _COEFF_CACHE[key]


class DeviceSet:
    """Transistors ``0 .. D-1`` of a circuit, each bound to the tables of its geometry.

    Two spline banks: the drain current on the DC grid and the three charges on the
    (coarser) AC grid (and, built when first needed, the gate and drain charges alone).
    """

    def __init__(self, tables: list[DeviceTable]):
        if not tables:
            raise SolverError("a circuit without transistors cannot be solved")
        ref = tables[0]
        keys = list(dict.fromkeys(t.geometry.key for t in tables))
        by_key = {t.geometry.key: t for t in tables}
        for t in tables:
            if not (np.array_equal(t.v_i, ref.v_i) and np.array_equal(t.v_q, ref.v_q)):
                raise SolverError(f"table {t.geometry.key} is on another voltage grid than {ref.geometry.key}")
        self.bank_i = SplineBank(np.stack([_coeffs(by_key[k], "i") for k in keys]), ref.v_i[0], ref.v_i[1] - ref.v_i[0])
        self._q_coeffs = np.stack([_coeffs(by_key[k], "q") for k in keys])
        self.bank_q = SplineBank(self._q_coeffs, ref.v_q[0], ref.v_q[1] - ref.v_q[0])
        self.bank_q2: SplineBank | None = None
        self.bank_of = np.array([keys.index(t.geometry.key) for t in tables], dtype=np.intp)
        self.D = len(tables)
        self._group_cache: dict[bytes, list] = {}
        self.v_lo = float(max(ref.v_i[0], ref.v_q[0]))
        self.v_hi = float(min(ref.v_i[-1], ref.v_q[-1]))

    def evaluate(self, vctrl: np.ndarray, free: np.ndarray | None = None,
                 source_on_bulk: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray]:
        """Table values (P, D, 4) = (I, Qg, Qd, Qs) and gradients (P, D, 4, 3) w.r.t. (vg, vd, vs).

        ``free`` (D, 3): which terminals sit on unknown nodes.  Derivatives with respect
        to a source-driven terminal enter no Jacobian and are left at zero and never
        computed.  ``source_on_bulk`` (D,): transistors whose source is tied to their
        bulk rail; their source charge lands on the same node as the bulk charge
        -(Qg + Qd + Qs), so it cancels there and is returned as zero, not evaluated.
        """
        p = vctrl.shape[0]
        if free is None:
            free = np.ones((self.D, 3), dtype=bool)
        if source_on_bulk is None:
            source_on_bulk = np.zeros(self.D, dtype=bool)
        groups, perm, inv = self._groups(free, source_on_bulk)
        # devices in group order: each group a contiguous slice
        vp = vctrl if perm is None else vctrl[:, perm]
        val = np.empty((p, self.D, 4))
        grad = np.empty((p, self.D, 4, 3))
        for need, a, b, two, bank_of in groups:
            k = b - a
            banks = np.broadcast_to(bank_of, (p, k)).reshape(-1)
            v = vp[:, a:b].reshape(-1, 3)
            vi, gi = self.bank_i.evaluate(banks, v, need)
            bank_q = self._bank_q2() if two else self.bank_q
            vq, gq = bank_q.evaluate(banks, v, need)
            nq = bank_q.T
            val[:, a:b, 0] = vi.reshape(p, k)
            val[:, a:b, 1:1 + nq] = vq.reshape(p, k, nq)
            grad[:, a:b, 0] = gi.reshape(p, k, 3)
            grad[:, a:b, 1:1 + nq] = gq.reshape(p, k, nq, 3)
            if two:
                val[:, a:b, 3] = 0.0
                grad[:, a:b, 3] = 0.0
        if perm is not None:
            val, grad = val[:, inv], grad[:, inv]
        return val, grad

    def _bank_q2(self) -> SplineBank:
        """The gate and drain charges alone (for transistors whose source sits on their bulk)."""
        if self.bank_q2 is None:
            self.bank_q2 = SplineBank(self._q_coeffs[..., :2], self.bank_q.v0, self.bank_q.step)
        return self.bank_q2

    def _groups(self, free: np.ndarray, source_on_bulk: np.ndarray):
        key = free.tobytes() + source_on_bulk.tobytes()
        if key not in self._group_cache:
            # two groups at most (each group costs a few array operations of its own):
            # the transistors whose gate and source both sit on sources, their source on
            # their bulk, and the rest with every derivative any of them needs
            simple = ~free[:, 0] & ~free[:, 2] & source_on_bulk
            groups, order = [], []
            for sel, two in ((simple, True), (~simple, False)):
                devs = np.flatnonzero(sel)
                if len(devs):
                    need = tuple(bool(x) for x in free[devs].any(axis=0))
                    groups.append((need, len(order), len(order) + len(devs), two, self.bank_of[devs]))
                    order += devs.tolist()
            perm = np.array(order, dtype=np.intp)
            if np.array_equal(perm, np.arange(self.D)):
                self._group_cache[key] = (groups, None, None)
            else:
                self._group_cache[key] = (groups, perm, np.argsort(perm))
        return self._group_cache[key]


def table_check(tables: list[DeviceTable]) -> dict:
    """Interpolated tables vs the sweep's own off-grid check points (op and ac at random biases).

    Returns the worst drain-current error relative to each device's largest current,
    the worst capacitance error relative to its largest capacitance, and the charge
    fit's residuals stored by the builder.
    """
    worst_i = worst_c = mis = mis_g = 0.0
    n = 0
    for tab in tables:
        pts = np.array(tab.meta.get("checks", []), dtype=float)
        if not len(pts):
            continue
        ds = DeviceSet([tab])
        val, grad = ds.evaluate(pts[:, None, :])
        i_ref = np.array(tab.meta["checks_i"])
        c_ref = np.array(tab.meta["checks_c"])  # (P, 3, 3)
        worst_i = max(worst_i, float(np.abs(val[:, 0, 0] - i_ref).max() / np.abs(tab.i_d).max()))
        c = grad[:, 0, 1:, :]
        worst_c = max(worst_c, float(np.abs(c - c_ref).max() / tab.meta["c_grid_max"]))
        m = tab.meta["max_c_mismatch"]
        mis = max(mis, max(m[1:]))
        mis_g = max(mis_g, m[0])
        n = len(pts)
    return {"check_i": worst_i, "check_c": worst_c, "c_mismatch": mis, "c_mismatch_gate": mis_g, "checks": n}
