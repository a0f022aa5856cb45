"""I-V and C-V tables of sg13_lv_nmos / sg13_lv_pmos, swept in one ngspice session per corner.

Why it exists: the solver replaces each transistor of a cell by tables of what the
kit's PSP model computes, so the tables must come from the model itself, at the
corner's model section and temperature, for every transistor geometry the cells use
(W, L, ng and the junction areas/perimeters ad, as, pd, ps; the planted-fault
variants are just more geometries).  Every geometry is swept in the same deck
(``templates/device_sweep.sp.j2``), one ngspice process, with the bulk tied to its
rail as it is in every one of the nine cells (nmos bulk at VSS = 0, pmos bulk at VDD).

What is measured, and why it is right
-------------------------------------

*Drain current* ``I(vg, vd, vs)``: a DC sweep (``dc VD .. VG ..`` for each VS) of the
current through a 0 V source in series with the drain: exactly the DC terminal
current ngspice's transient solves with.  The source current is taken as ``-I``: the
two differ only by gate tunnelling and junction leakage, below 1e-12 A here, far
under any current the measurements read.

*Terminal charges* ``Qg, Qd, Qs`` (``Qb = -(Qg + Qd + Qs)``): the model is quasi-static
(psp103, not its NQS variant), so the terminal currents are ``I_dc(V) + dQ(V)/dt``
and the small-signal admittance is ``Y = G + j*omega*C`` with ``C[x][y] = dQx/dVy``
-- intrinsic, overlap, fringe and junction (ad/as/pd/ps) charges together, exactly
as the transient sees them.  Three copies of each geometry have their gate, drain or
source driven by a 1 V AC source in series with the bias; ``Im(I_x) / omega`` of the
currents into the copy's terminals is one column of the 3x3 matrix.  The PSP
operating-point capacitances (cgg, cgdol, cjd, ...) are not used: summed per
component they miss the admittance the simulator really uses by a few percent in
the drain/source split.  The charges are then the least-squares potential of the
measured matrix (``_integrate_charges``).  The gate row is an exact gradient and is
reproduced to the interpolation error; the drain and source rows carry a small
part that is no gradient (a few percent of the largest capacitance, as measured by
``max_c_mismatch`` in the metadata, per row), which no charge can hold.  It is what
a phase lag ``G*R*C`` of the drain current behind internal series resistances
(the model's RSW1) looks like at low frequency; the gate row, which carries no DC
current, has none.

*Checks*: at seeded random off-grid bias points the same deck runs ``op`` and ``ac``;
the builder stores those values in the metadata and ``devices.table_check``
compares them with the interpolated tables (reported in reports/solver.md).

Tables live under ``build/solver/tables/`` keyed by the corner (all its fields), the
content hash of the model files (and of an overriding model library) and the sweep
settings; one ``.npz`` per geometry.  Nothing here is committed.
"""
from __future__ import annotations

import hashlib
import json
import math
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline

from ..errors import SimulationError
from ..kit.corners import Corner
from ..kit.netlist import Mosfet
from ..kit.paths import Kit
from ..spice.run import run_ngspice
from .rawfile import read_raw

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                          keep_trailing_newline=True)



@dataclass(frozen=True)
class Geometry:
    """One transistor geometry as the kit's subcircuit sees it (SI units)."""

    model: str  # sg13_lv_nmos / sg13_lv_pmos
    w: float
    l: float
    ng: int
    ad: float
    as_: float
    pd: float
    ps: float

    @classmethod
    def of(cls, m: Mosfet) -> "Geometry":
        if m.m != 1:
            # multiplicity is a current and charge scale; the nine cells use m=1 only
            raise SimulationError(f"transistor {m.name} has m={m.m}; the solver tables expect m=1")
        return cls(m.model, m.w, m.l, m.ng, m.ad, m.as_, m.pd, m.ps)

    @property
    def polarity(self) -> str:
        return "pmos" if "pmos" in self.model else "nmos"

    @property
    def params(self) -> str:
        return (f"w={self.w:.6g} l={self.l:.6g} ng={self.ng} ad={self.ad:.6g} as={self.as_:.6g} "
                f"pd={self.pd:.6g} ps={self.ps:.6g}")

    @property
    def key(self) -> str:
        return (f"{self.polarity}_w{self.w * 1e9:.0f}n_l{self.l * 1e9:.0f}n_ng{self.ng}_"
                f"ad{self.ad * 1e15:.2f}_as{self.as_ * 1e15:.2f}_pd{self.pd * 1e9:.0f}_ps{self.ps * 1e9:.0f}")


@dataclass(frozen=True)
class TableSpec:
    """Sweep settings (part of the cache key).

    ``margin``: the tables cover -margin .. Vdd + margin on every terminal, so that
    overshoot and undershoot stay inside: the fast (20 ps) set-up edges of the
    three-state decks kick ebufn_2's internal stack nodes to 1.50 V and -0.34 V in
    ngspice itself (tt, 1.2 V).  ``dc_step``/``ac_step``: grid steps of
    the current and the capacitance sweeps (ac_step a multiple of dc_step); the
    capacitance matrix varies more slowly than the sub-threshold current.  The check
    points measure what these steps cost in accuracy.
    """

    margin: float = 0.5
    dc_step: float = 0.05
    ac_step: float = 0.1
    freq: float = 1.0e6 / (2 * math.pi)  # Hz: omega = 1e6 rad/s, far below any non-quasi-static effect
    options: str = "reltol=1e-6 abstol=1e-12 vntol=1e-9"
    checks: int = 40
    seed: int = 2026

    def grid(self, vdd: float, step: float) -> np.ndarray:
        n = int(math.ceil(round((vdd + 2 * self.margin) / step, 9))) + 1
        return np.round(-self.margin + step * np.arange(n), 9)

    def hash(self) -> str:
        return hashlib.sha256(json.dumps(asdict(self), sort_keys=True).encode()).hexdigest()[:10]


@dataclass
class DeviceTable:
    """One geometry: drain current on the DC grid, charges on the AC grid, indexed [vg, vd, vs]."""

    geometry: Geometry
    v_i: np.ndarray  # DC grid voltages (same on the three axes)
    i_d: np.ndarray  # (N, N, N) current into the drain
    v_q: np.ndarray  # AC grid voltages
    q: np.ndarray  # (M, M, M, 3) charges at gate, drain, source
    meta: dict


def corner_key(kit: Kit, corner: Corner, spec: TableSpec) -> str:
    """Cache folder name: corner fields + model content hash + sweep settings."""
    h = hashlib.sha256()
    h.update(json.dumps(corner.to_dict(), sort_keys=True).encode())
    h.update(kit.model_hash(corner.mos_lib).encode())
    h.update(spec.hash().encode())
    return f"{corner.name}_{h.hexdigest()[:12]}"


def cache_dir(build: Path, kit: Kit, corner: Corner, spec: TableSpec) -> Path:
    return Path(build) / "solver" / "tables" / corner_key(kit, corner, spec)


def _check_points(spec: TableSpec, vdd: float) -> list[tuple[float, float, float]]:
    rng = np.random.default_rng(spec.seed)
    pts = rng.uniform(-0.05, vdd + 0.05, size=(spec.checks, 3))
    return [tuple(float(f"{x:.5f}") for x in p) for p in pts]


def render_sweep(kit: Kit, corner: Corner, geometries: list[Geometry], spec: TableSpec) -> str:
    dc = spec.grid(corner.vdd, spec.dc_step)
    ac = spec.grid(corner.vdd, spec.ac_step)
    return _ENV.get_template("device_sweep.sp.j2").render(
        corner=corner, mos_lib=corner.mos_lib or kit.mos_lib, options=spec.options, geometries=geometries,
        v0=f"{dc[0]:.6g}", v1=f"{dc[-1]:.6g}", dc_step=f"{spec.dc_step:.6g}", ac_step=f"{spec.ac_step:.6g}",
        dc_values=[f"{v:.6g}" for v in dc], ac_values=[f"{v:.6g}" for v in ac], freq=f"{spec.freq:.12g}",
        omega=f"{2 * math.pi * spec.freq:.6g}", checks=_check_points(spec, corner.vdd))


def _cap_matrix(plot_data: dict[str, np.ndarray], k: int, omega: float) -> np.ndarray:
    """C[..., x, y] = dQx/dVy for x, y in (g, d, s) of geometry ``k``.

    Copy ``y`` has its terminal y driven through a series source ``V{y}{k}{y} node
    term`` carrying AC 1: the terminal voltage moves by -1, and the branch current of
    each series source is the current *into* the device terminal.
    """
    cols = []
    for y in "gds":
        col = [-np.imag(plot_data[f"i(v{x}{k}{y})"]) / omega for x in "gds"]
        cols.append(np.stack(col, axis=-1))
    return np.stack(cols, axis=-1)


def _integrate_charges(v: np.ndarray, c: np.ndarray) -> np.ndarray:
    """Charges Q[ig, id, is, x] whose gradient best fits the capacitances C[ig, id, is, x, y].

    Along every grid edge the measured capacitance of that direction is integrated
    exactly (antiderivative of the not-a-knot cubic spline through the samples of the
    line); Q is the least-squares potential of those edge increments (sparse normal
    equations, Q = 0 at the grid corner).  Where C is a true Jacobian (the gate row,
    always) every path gives the same Q and the fit is exact; the drain and source
    rows carry a small non-gradient part (the phase lag of the model's internal
    series resistances), which no charge can represent: the fit keeps the best
    gradient and ``_gradient_mismatch`` reports what is left.
    """
    n = len(v)
    idx = np.arange(n ** 3).reshape(n, n, n)
    rows, cols, vals, rhs = [], [], [], []
    e0 = 0
    for axis in range(3):
        anti = CubicSpline(v, c[..., axis], axis=axis).antiderivative()(v)  # (n, n, n, 3)
        inc = np.diff(anti, axis=axis)  # increments along the edges
        lo = np.take(idx, np.arange(n - 1), axis=axis).ravel()
        hi = np.take(idx, np.arange(1, n), axis=axis).ravel()
        m = lo.size
        e = e0 + np.arange(m)
        rows += [e, e]
        cols += [hi, lo]
        vals += [np.ones(m), -np.ones(m)]
        rhs.append(inc.reshape(m, 3))
        e0 += m
    from scipy.sparse import csr_matrix
    from scipy.sparse.linalg import spsolve

    d = csr_matrix((np.concatenate(vals), (np.concatenate(rows), np.concatenate(cols))), shape=(e0, n ** 3))
    b = np.concatenate(rhs)
    d = d[:, 1:]  # Q = 0 at the corner node
    a = (d.T @ d).tocsc()
    q = np.zeros((n ** 3, 3))
    for x in range(3):
        q[1:, x] = spsolve(a, d.T @ b[:, x])
    return q.reshape(n, n, n, 3)


def _gradient_mismatch(v: np.ndarray, q: np.ndarray, c: np.ndarray) -> list[float]:
    """Per charge (g, d, s): worst |dQ/dV - C| over the grid interior (0 .. Vdd), relative
    to the largest capacitance of the device."""
    inner = (v >= -1e-9) & (v <= v[-1] + v[0] + 1e-9)  # 0 .. Vdd
    sl = np.ix_(inner, inner, inner)
    scale = np.abs(c).max()
    worst = np.zeros(3)
    for axis in range(3):
        dq = CubicSpline(v, q, axis=axis).derivative()(v)
        err = np.abs(dq - c[..., axis])[sl]  # (.., 3)
        worst = np.maximum(worst, err.reshape(-1, 3).max(axis=0) / scale)
    return [float(x) for x in worst]


def _parse(workdir: Path, geometries: list[Geometry], spec: TableSpec, corner: Corner):
    dc_v = spec.grid(corner.vdd, spec.dc_step)
    ac_v = spec.grid(corner.vdd, spec.ac_step)
    n, m = len(dc_v), len(ac_v)
    omega = 2 * math.pi * spec.freq
    dc_plots = read_raw(workdir / "dc.raw")
    if len(dc_plots) != n or any(p.data.shape[0] != n * n for p in dc_plots):
        raise SimulationError(f"device sweep {workdir}: expected {n} DC plots of {n * n} points, got "
                              f"{len(dc_plots)} of {dc_plots[0].data.shape[0] if dc_plots else 0}")
    ac_plots = read_raw(workdir / "ac.raw")
    if len(ac_plots) != m ** 3:
        raise SimulationError(f"device sweep {workdir}: expected {m ** 3} AC plots, got {len(ac_plots)}")
    names = ac_plots[0].names
    ac = np.stack([p.data[0] for p in ac_plots])  # (m^3, vars); order: vs outer, vd, vg inner
    ac = ac.reshape(m, m, m, -1).transpose(2, 1, 0, 3)  # -> [ig, id, is, var]
    ac_data = {nm: ac[..., j] for j, nm in enumerate(names)}
    chk_op = read_raw(workdir / "check_op.raw")
    chk_ac = read_raw(workdir / "check_ac.raw")
    out = []
    for k, geo in enumerate(geometries):
        i_d = np.stack([p[f"i(vd{k}g)"].real.reshape(n, n) for p in dc_plots], axis=-1)  # [ig, id, is]
        c = _cap_matrix(ac_data, k, omega)  # [ig, id, is, x, y]
        q = _integrate_charges(ac_v, c)
        mismatch = _gradient_mismatch(ac_v, q, c)
        checks_i = np.array([p[f"i(vd{k}g)"].real[0] for p in chk_op])
        checks_c = np.stack([_cap_matrix({nm: p[nm] for nm in p.names}, k, omega)[0] for p in chk_ac])
        out.append(DeviceTable(geo, dc_v, i_d, ac_v, q, {
            "geometry": asdict(geo), "max_c_mismatch": mismatch, "checks_i": checks_i.tolist(),
            "checks_c": checks_c.tolist(), "c_grid_max": float(np.abs(c).max())}))
    return out


def build_tables(kit: Kit, corner: Corner, geometries: list[Geometry], build: Path,
                 spec: TableSpec | None = None, progress: bool = False) -> dict[str, DeviceTable]:
    """Tables of every geometry, from the cache or from one new ngspice session for the missing ones."""
    spec = spec or TableSpec()
    folder = cache_dir(build, kit, corner, spec)
    folder.mkdir(parents=True, exist_ok=True)
    uniq = list(dict.fromkeys(geometries))
    out: dict[str, DeviceTable] = {}
    missing = []
    for geo in uniq:
        f = folder / f"{geo.key}.npz"
        if f.exists():
            out[geo.key] = load_table(f)
        else:
            missing.append(geo)
    if missing:
        t = time.time()
        workdir = folder / "sweep"
        for old in ("dc.raw", "ac.raw", "check_op.raw", "check_ac.raw"):
            (workdir / old).unlink(missing_ok=True)
        deck = render_sweep(kit, corner, missing, spec)
        log = run_ngspice(kit, deck, workdir, "device_sweep", timeout=7200)
        if "@@ done" not in log:
            raise SimulationError(f"device sweep for corner {corner.name} stopped early; see {workdir / 'device_sweep.log'}")
        checks = _check_points(spec, corner.vdd)
        for tab in _parse(workdir, missing, spec, corner):
            tab.meta.update({"corner": corner.to_dict(), "spec": asdict(spec),
                             "model_hash": kit.model_hash(corner.mos_lib), "checks": checks, "sweep_seconds": time.time() - t, "sweep_geometries": len(missing)})
            save_table(folder / f"{tab.geometry.key}.npz", tab)
            out[tab.geometry.key] = tab
        for old in ("dc.raw", "ac.raw"):
            (workdir / old).unlink(missing_ok=True)
        if progress:
            print(f"device sweep, corner {corner.name}: {len(missing)} geometries in {time.time() - t:.0f} s")
    return out


def save_table(path: Path, tab: DeviceTable) -> None:
    tmp = path.with_suffix(".tmp.npz")
    np.savez_compressed(tmp, v_i=tab.v_i, i_d=tab.i_d, v_q=tab.v_q, q=tab.q, meta=json.dumps(tab.meta))
    tmp.replace(path)


def load_table(path: Path) -> DeviceTable:
    with np.load(path) as z:
        meta = json.loads(str(z["meta"]))
        g = meta["geometry"]
        return DeviceTable(Geometry(**g), z["v_i"], z["i_d"], z["v_q"], z["q"], meta)


def w_scaling(tables: list[DeviceTable]) -> list[dict]:
    """Whether a geometry's tables are the widest one's of the same model, L and finger
    count scaled by the width ratio (what sweeping fewer geometries would assume).

    For every such pair: the largest |I(W) - (W / W_ref) I(W_ref)| over the grid
    relative to the device's largest current, and the same for the charges.
    """
    groups: dict[tuple, list[DeviceTable]] = {}
    for t in tables:
        groups.setdefault((t.geometry.model, t.geometry.l, t.geometry.ng), []).append(t)
    out = []
    for (model, l, ng), ts in groups.items():
        ref = max(ts, key=lambda t: t.geometry.w)
        for t in ts:
            if t is ref:
                continue
            s = t.geometry.w / ref.geometry.w
            out.append({"model": model, "l": l, "ng": ng, "w": t.geometry.w, "w_ref": ref.geometry.w,
                        "i": float(np.abs(t.i_d - s * ref.i_d).max() / np.abs(t.i_d).max()),
                        "q": float(np.abs(t.q - s * ref.q).max() / np.abs(t.q).max())})
    return out
