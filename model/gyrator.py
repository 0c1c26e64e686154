"""The filter's equations: a parallel resonator whose inductor is a two-VCCS generalized immittance converter.

Ideal section (cells/gic.spice, cells/kalma_gyrator.spice):

    H(s) = (s / (Rq Ct)) / (s^2 + s / (Rq Ct) + 1 / (L Ct))
    L    = C5 R2 R4 (R6 + Rcm) / R3,  R2 = X / a,  R3 = R4 = R6 = a X,  X = Ru (one resistor unit)
    w0   = 1 / sqrt(L Ct),    Q = Rq sqrt(Ct / L)

R6 returns its current to vcm, so whatever drives vcm adds its resistance Rcm to R6 (the fixture's 100 Ohm:
L up by Rcm / R6, 1.5 % in the 2 MHz range, f0 down by half that).

Loss terms of the inductor, to first order (1/Q_L = Re Z_L / Im Z_L at w0, with C5 = Ct):

    1/Q_L = a Re(dA) - Im(dA) + (a + 1/a) Re(dB) - a C3 / C5 + ...

    dA, dB   the followers' errors, k = 1 - d (VCCS A: n6 follows p; VCCS B: n3 follows n5): B's gain error
             enters as (a + 1/a) times it, A's lag (Im) directly
    C3       across R3: -a C3 / C5, a capacitance ratio that holds over tuning and range
    C at n5  its shunt capacitance Cp adds about 4 Cp / C5 (n6: 2 Cp / C5)

The prediction does not stop at first order: it solves the gic's nodal equations at every frequency
(gic_port and section below), with the resistors' conductances G (from the unit's measured conductance and the
netlist's unit counts; R6 with Rcm in series), the capacitance matrix over the nodes p, n3, n4, n5, n6 read
from the netlist, and each VCCS as a linear two-input block of its input voltage y and the current Ix its x
sources (a follower with its z, A only):

    x  = k(s) y - Zo(s) Ix            the follower: gain and output impedance
    Iy = Yin(s) y + m(s) Ix           the input draws a share of the x current (the pair's drive)
    Iz = kz(s) Ix + Yzy(s) y          z copies Ix, plus what x's own inner nodes take from y

    KCL n4:  sum_j Y4j (V4 - Vj) + Y4 V4 + kz IxA + Yzy Vp = i4   IxA = current that A's x sources into n6
    KCL n5:  sum_j Y5j (V5 - Vj) + Y5 V5 + mB IxB = i5             (B's Yin in Y5); IxB: B's x into n3
    A:       V6 = kA (Vp + eA) - ZoA IxA
    B:       V3 = kB (V5 + eB) - ZoB IxB
    port:    Ip = sum_j Ypj (Vp - Vj) + Yp Vp + mA IxA             (A's Yin in Yp; Ct in Ypp)

and the section adds the source and Rq (Yq = 1 / (Rs + Rq)) at p:  Yq (Vin - Vp) = Ip - ip.

Output noise: the sum over the sources of density x |transfer to vout|^2 (each resistor 4kT G across it, Rq
and the source 4kT Re Yq at p, VCCS A's follower noise eA and its z current noise izA, B's follower noise
eB). Band noise is the output noise over the -3 dB band over the centre gain, referred to the input, as the
transistor bench reports it.
"""

from dataclasses import dataclass, field, replace

import numpy as np

K_BOLTZMANN = 1.380649e-23
NODES = ("p", "n3", "n4", "n5", "n6")
P, N3, N4, N5, N6 = range(5)


def ideal_inductance(c5, r2, r3, r4, r6, rcm=0.0):
    """L = C5 R2 R4 (R6 + Rcm) / R3."""
    return c5 * r2 * r4 * (r6 + rcm) / r3


def ideal_response(s, rq, ct, inductance):
    """The ideal parallel resonator: H(s) = (s/(Rq Ct)) / (s^2 + s/(Rq Ct) + 1/(L Ct))."""
    return (s / (rq * ct)) / (s ** 2 + s / (rq * ct) + 1 / (inductance * ct))


def ideal_f0_q(rq, ct, inductance):
    """f0 = 1 / (2 pi sqrt(L Ct)), Q = Rq sqrt(Ct / L)."""
    return 1 / (2 * np.pi * np.sqrt(inductance * ct)), rq * np.sqrt(ct / inductance)


def first_order_inv_ql(a, d_a, d_b, c3, c5):
    """1/Q_L = a Re(dA) - Im(dA) + (a + 1/a) Re(dB) - a C3 / C5 (the comments of cells/gic.spice)."""
    return a * d_a.real - d_a.imag + (a + 1 / a) * d_b.real - a * c3 / c5


@dataclass
class Follower:
    """x = k(s) y - Zo(s) Ix: gain k0 with one lag tau, output impedance Ro + s Lo; input current
    Iy = (Gin + s Cin) y + m(s) Ix with m(s) = m0 + s tm; for VCCS A, z draws
    Iz = kz(s) Ix + (Gzy + s Czy) y, kz(s) = kz0 / (1 + s tauz), and loads its node with its own output
    admittance Gz + s Cz."""
    k0: float
    tau: float
    ro: float
    lo: float
    gin: float
    cin: float
    kz0: float = 0.0
    tauz: float = 0.0
    gz: float = 0.0
    cz: float = 0.0
    m0: float = 0.0
    tm: float = 0.0
    gzy: float = 0.0
    czy: float = 0.0

    def k(self, s):
        return self.k0 / (1 + s * self.tau)

    def zo(self, s):
        return self.ro + s * self.lo

    def yin(self, s):
        return self.gin + s * self.cin

    def kz(self, s):
        return self.kz0 / (1 + s * self.tauz)

    def yz(self, s):
        return self.gz + s * self.cz

    def m(self, s):
        return self.m0 + s * self.tm

    def yzy(self, s):
        return self.gzy + s * self.czy


@dataclass
class Section:
    """One range of the filter. g: conductances (S) of r2, r3, r4, r6, rq; rs: the source resistance;
    rcm: the resistance of vcm's source, in series with R6; cmat: Maxwell capacitance matrix (F) over
    NODES, Ct and loads included; A, B: the VCCS; noise densities e_a, e_b (V^2/Hz at the follower input)
    and iz_a (A^2/Hz at z); temp in C."""
    g: dict
    rs: float
    cmat: np.ndarray
    vccs_a: Follower
    vccs_b: Follower
    e_a: float = 0.0
    e_b: float = 0.0
    iz_a: float = 0.0
    temp: float = 27.0
    extra: dict = field(default_factory=dict)
    rcm: float = 0.0

    @property
    def yq(self):
        return 1 / (self.rs + 1 / self.g["rq"])

    @property
    def g6(self):
        """R6 and Rcm in series: the conductance from n6 to AC ground."""
        return 1 / (1 / self.g["r6"] + self.rcm)

    def conductance_matrix(self):
        """Nodal conductance matrix of R2 (p-n3), R3 (n3-n4), R4 (n4-n5) and R6 + Rcm (n6 to AC ground)."""
        gm = np.zeros((5, 5))
        for (i, j), name in (((P, N3), "r2"), ((N3, N4), "r3"), ((N4, N5), "r4")):
            gm[i, i] += self.g[name]
            gm[j, j] += self.g[name]
            gm[i, j] -= self.g[name]
            gm[j, i] -= self.g[name]
        gm[N6, N6] += self.g6
        return gm

    def with_imbalance(self, a):
        """The same section with R2 = X / a and R3 = R4 = R6 = a X, X = sqrt(R2 R3) held (so L is held)."""
        a0 = np.sqrt(self.g["r2"] / self.g["r3"])
        g = dict(self.g)
        g["r2"] *= a / a0
        for name in ("r3", "r4", "r6"):
            g[name] *= a0 / a
        return replace(self, g=g)

    def imbalance(self):
        return float(np.sqrt(self.g["r2"] / self.g["r3"]))


def solve(section, f, port_driven, sources):
    """Node voltages [Vp, V3, V4, V5, V6] at frequencies f for each right-hand side.

    port_driven: Vp = 1 forced (for the port impedance), else the section with vin = 1 when 'vin' is
    in sources. sources: list of names: 'vin', 'i:NAME' (a resistor's noise current, from its first node to
    its second), 'i:rq' (into p), 'iz_a' (into n4), 'e_a', 'e_b' (follower input voltages).
    Returns an array (len(f), 5, len(sources))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    n, m = len(s), len(sources)
    y = section.conductance_matrix()[None, :, :] + s[:, None, None] * section.cmat[None, :, :]
    y = y.astype(complex)
    a, b = section.vccs_a, section.vccs_b
    y[:, P, P] += a.yin(s)
    y[:, N5, N5] += b.yin(s)
    y[:, N4, N4] += a.yz(s)
    if not port_driven:
        y[:, P, P] += section.yq
    mat = np.zeros((n, 5, 5), dtype=complex)
    rhs = np.zeros((n, 5, m), dtype=complex)
    # row 0: port (KCL at p with A's input share mA IxA, IxA = (Y V)[n6]; or Vp = 1)
    if port_driven:
        mat[:, 0, P] = 1
    else:
        mat[:, 0, :] = y[:, P, :] + a.m(s)[:, None] * y[:, N6, :]
    # row 1: KCL at n4 with z's draw kz IxA + Yzy Vp
    mat[:, 1, :] = y[:, N4, :] + a.kz(s)[:, None] * y[:, N6, :]
    mat[:, 1, P] += a.yzy(s)
    # row 2: KCL at n5 with B's input share mB IxB, IxB = (Y V)[n3]
    mat[:, 2, :] = y[:, N5, :] + b.m(s)[:, None] * y[:, N3, :]
    # row 3: A: V6 + ZoA (Y V)[n6] - kA Vp = kA eA
    mat[:, 3, :] = a.zo(s)[:, None] * y[:, N6, :]
    mat[:, 3, N6] += 1
    mat[:, 3, P] -= a.k(s)
    # row 4: B: V3 + ZoB (Y V)[n3] - kB V5 = kB eB
    mat[:, 4, :] = b.zo(s)[:, None] * y[:, N3, :]
    mat[:, 4, N3] += 1
    mat[:, 4, N5] -= b.k(s)
    pairs = {"r2": (P, N3), "r3": (N3, N4), "r4": (N4, N5), "r6": (N6, None)}
    rows = {P: 0, N4: 1, N5: 2}      # KCL rows: current injected into the node
    for col, name in enumerate(sources):
        if name == "vin":
            if port_driven:
                rhs[:, 0, col] = 1
            else:
                rhs[:, 0, col] = section.yq
        elif name == "i:rq":
            rhs[:, 0, col] = 1
        elif name == "iz_a":
            rhs[:, 1, col] = 1
        elif name == "e_a":
            rhs[:, 3, col] = a.k(s)
        elif name == "e_b":
            rhs[:, 4, col] = b.k(s)
        elif name.startswith("i:"):
            i, j = pairs[name[2:]]
            # a current from i to j through the noise source: out of node i, into node j. Nodes n3 and n6
            # are held by the followers: there the current enters the follower's Ix.
            for node, sign in ((i, -1), (j, 1)):
                if node is None:
                    continue
                if node in rows and not (node == P and port_driven):
                    rhs[:, rows[node], col] += sign
                elif node == N6:
                    # IxA = (Y V)[n6] - injected: rows 0 (mA), 1 (kz) and 3 (ZoA) hold (Y V)[n6]
                    if not port_driven:
                        rhs[:, 0, col] += sign * a.m(s)
                    rhs[:, 1, col] += sign * a.kz(s)
                    rhs[:, 3, col] += sign * a.zo(s)
                elif node == N3:
                    # IxB likewise: rows 2 (mB) and 4 (ZoB)
                    rhs[:, 2, col] += sign * b.m(s)
                    rhs[:, 4, col] += sign * b.zo(s)
        else:
            raise ValueError(f"unknown source {name}")
    return np.linalg.solve(mat, rhs)


def port_impedance(section, f):
    """Z_L(f) of the gic seen at p, Ct and every capacitance at p included."""
    v = solve(section, f, True, ["vin"])[:, :, 0]
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = section.conductance_matrix().astype(complex)[None] + s[:, None, None] * section.cmat[None]
    y[:, P, P] += section.vccs_a.yin(s)
    ip = np.einsum("fj,fj->f", y[:, P, :] + section.vccs_a.m(s)[:, None] * y[:, N6, :], v)
    return 1 / ip


def response(section, f):
    """H(f) = Vout / Vin of the section."""
    return solve(section, f, False, ["vin"])[:, P, 0]


def noise_sources(section):
    """{name: density} of the section's noise sources (A^2/Hz or V^2/Hz)."""
    four_kt = 4 * K_BOLTZMANN * (section.temp + 273.15)
    out = {f"i:{name}": four_kt * section.g[name] for name in ("r2", "r3", "r4")}
    out["i:r6"] = four_kt * section.g6          # R6 and Rcm in series
    out["i:rq"] = four_kt * section.yq.real
    out.update({"e_a": section.e_a, "e_b": section.e_b, "iz_a": section.iz_a})
    return out


def output_noise(section, f):
    """({source: output density V^2/Hz at vout}, total): each source's density times |transfer|^2."""
    sources = noise_sources(section)
    names = list(sources)
    v = solve(section, f, False, names)[:, P, :]
    shares = {name: sources[name] * np.abs(v[:, k]) ** 2 for k, name in enumerate(names)}
    return shares, sum(shares.values())


class MeasureError(Exception):
    pass


def peak_and_band(f, mag):
    """(f0, Q, centre gain, flo, fhi) of a band-pass response sampled at ascending f: the peak by a
    parabola through the top three points (dB against log f), the -3 dB points linear in magnitude against
    log f, as benches/tune.inc measures them. MeasureError for a peak at the ends or a band not closed."""
    f, mag = np.asarray(f, float), np.asarray(mag, float)
    if len(f) < 5 or not np.all(np.isfinite(mag)) or not np.all(np.diff(f) > 0):
        raise MeasureError("response: too few points, not finite, or not ascending in frequency")
    m = int(np.argmax(mag))
    if m == 0 or m == len(f) - 1:
        raise MeasureError(f"response: peak at the sweep's end ({f[m]:.4g} Hz)")
    ya, y0, yb = 20 * np.log10(mag[m - 1:m + 2])
    d = 0.5 * (ya - yb) / (ya - 2 * y0 + yb)
    f0 = f[m] * (f[m + 1] / f[m]) ** d
    gdb = y0 - 0.25 * (ya - yb) * d
    level = 10 ** (gdb / 20) / np.sqrt(2)
    lo = next((i for i in range(m, 0, -1) if mag[i - 1] < level), None)
    hi = next((i for i in range(m, len(f) - 1) if mag[i + 1] < level), None)
    if lo is None or hi is None:
        raise MeasureError("response: the -3 dB band is not closed inside the sweep")
    u = (level - mag[lo - 1]) / (mag[lo] - mag[lo - 1])
    flo = f[lo - 1] * (f[lo] / f[lo - 1]) ** u
    u = (mag[hi] - level) / (mag[hi] - mag[hi + 1])
    fhi = f[hi] * (f[hi + 1] / f[hi]) ** u
    return f0, f0 / (fhi - flo), gdb, flo, fhi


def band_noise(f, density, flo, fhi, gain_db):
    """Input-referred rms noise (V): output density (V^2/Hz at ascending f) integrated over flo..fhi
    (trapezoids, density linear between points), over the centre gain."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if flo < f[0] or fhi > f[-1]:
        raise MeasureError(f"noise: band {flo:.4g} to {fhi:.4g} Hz outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    inside = (f > flo) & (f < fhi)
    grid = np.concatenate(([flo], f[inside], [fhi]))
    values = np.interp(grid, f, density)
    return np.sqrt(np.trapezoid(values, grid) if hasattr(np, "trapezoid") else np.trapz(values, grid)) / 10 ** (gain_db / 20)


def predict(section, target, points=4001):
    """(f0, Q, gain_db, band noise V rms at the input, f, |H|, noise density) of the section on a grid of
    target/3 .. 3 target."""
    f = np.geomspace(target / 3, 3 * target, points)
    h = np.abs(response(section, f))
    f0, q, gdb, flo, fhi = peak_and_band(f, h)
    _, total = output_noise(section, f)
    return f0, q, gdb, band_noise(f, total, flo, fhi, gdb), f, h, total


def inductor_inv_q(section, f0):
    """The gic's own 1/Q_L = Re Z_L / Im Z_L at f0, Ct and p's own capacitance taken out."""
    sec = replace(section, cmat=section.cmat.copy())
    sec.cmat[P, P] = sec.cmat[P, P] - section.extra.get("ct_total", 0.0)
    z = port_impedance(sec, np.array([f0]))[0]
    return z.real / z.imag


def swings(section, f0):
    """|V3|, |V4|, |V5|, |V6| over |Vp| at f0, and A's x current |Ix| X / |Vp|, with X = 1/(w0 Ct)."""
    v = solve(section, np.array([f0]), True, ["vin"])[0, :, 0]
    s = 2j * np.pi * f0
    y = section.conductance_matrix() + s * section.cmat
    ix = (y[N6, :] @ v)
    x = 1 / (2 * np.pi * f0 * section.extra.get("ct_total", section.cmat[P, P]))
    return np.abs(v[1:]), abs(ix) * x
