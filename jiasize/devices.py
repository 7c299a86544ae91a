"""Device tables for the sizing"""
import bisect
import math
from pathlib import Path

from jiasize.characterise import CHARGE_C, RPPD_NOISE_SHOT_SHARE, CharError, read_csv, vt_v

DEVICES_PATH = Path(__file__).resolve().parent.parent / "data" / "devices"

# Bounds are compared with this relative slack, so that a table's own end point (1e-9 A read back
# from 0.001 uA) is inside.
EDGE_SLACK = 1e-9


class TableError(ValueError):
    """A device table that is missing or garbled, or a lookup outside its range."""


def _read(path):
    try:
        return read_csv(path)
    except CharError as err:
        raise TableError(str(err)) from None


def _number(path, row, key):
    value = row.get(key)
    if not isinstance(value, float) or not math.isfinite(value):
        raise TableError(f"{path}: column {key} holds {value!r}, not a number")
    return value


def _axis_index(axis, value, path, what, shown):
    """The segment of a sorted axis that holds value; raises outside the axis, never clamps."""
    lo, hi = axis[0], axis[-1]
    slack = EDGE_SLACK * max(abs(lo), abs(hi), 1.0)
    if not math.isfinite(value) or value < lo - slack or value > hi + slack:
        raise TableError(f"{path}: {what} = {shown(value)} is outside the table ({shown(lo)} to {shown(hi)})")
    k = bisect.bisect_right(axis, value) - 1
    return min(max(k, 0), len(axis) - 2)


def _cell(temps, ln_axis, temp_c, ln_x, path, what, shown):
    """(i, j, ft, fx): the grid cell of temperature and a log axis that holds the point, and the point's
    fractions across it."""
    i = _axis_index(temps, temp_c, path, "temperature", lambda v: f"{v:g} C")
    j = _axis_index(ln_axis, ln_x, path, what, shown)
    ft = (temp_c - temps[i]) / (temps[i + 1] - temps[i])
    fx = (ln_x - ln_axis[j]) / (ln_axis[j + 1] - ln_axis[j])
    return i, j, ft, fx


def _bilinear(corner_values, ft, fx):
    """The value inside a cell from ((v at t0 x0, v at t0 x1), (v at t1 x0, v at t1 x1))."""
    (v00, v01), (v10, v11) = corner_values
    low = v00 + fx * (v01 - v00)
    high = v10 + fx * (v11 - v10)
    return low + ft * (high - low)


def _along_ln_density(path, densities, values, id_per_w_ua_um):
    """values, given at rising current densities (uA/um), interpolated in ln(ID/W)."""
    if not id_per_w_ua_um > 0:
        raise TableError(f"{path}: current density {id_per_w_ua_um!r} uA/um is not positive")
    axis = [math.log(d) for d in densities]
    k = _axis_index(axis, math.log(id_per_w_ua_um), path, "current density", lambda v: f"{math.exp(v):.4g} uA/um")
    f = (math.log(id_per_w_ua_um) - axis[k]) / (axis[k + 1] - axis[k])
    return values[k] + f * (values[k + 1] - values[k])


class Grid:
    """Columns of one corner on a full grid of temperature and ln IC, read by bilinear interpolation."""

    def __init__(self, path, rows, columns):
        self.path = path
        self.temps = sorted({_number(path, r, "temp_c") for r in rows})
        self.currents_ua = sorted({_number(path, r, "ic_ua") for r in rows})
        if len(self.temps) < 2 or len(self.currents_ua) < 2:
            raise TableError(f"{path}: a corner needs two temperatures and two currents or more")
        if self.currents_ua[0] <= 0:
            raise TableError(f"{path}: collector current {self.currents_ua[0]!r} uA is not positive")
        self.ln_ic = [math.log(ic * 1e-6) for ic in self.currents_ua]
        self.values = {}
        for r in rows:
            at = (_number(path, r, "temp_c"), _number(path, r, "ic_ua"))
            if at in self.values:
                raise TableError(f"{path}: two rows at {at[0]:g} C and {at[1]:g} uA")
            self.values[at] = {c: _number(path, r, c) for c in columns}
        missing = [(t, i) for t in self.temps for i in self.currents_ua if (t, i) not in self.values]
        if missing:
            raise TableError(f"{path}: no row at {missing[0][0]:g} C and {missing[0][1]:g} uA, so the grid "
                             "is not full")

    def at(self, column, ic_a, temp_c):
        if not ic_a > 0:
            raise TableError(f"{self.path}: collector current {ic_a!r} A is not positive")
        i, j, ft, fi = _cell(self.temps, self.ln_ic, temp_c, math.log(ic_a), self.path, "collector current",
                             lambda v: f"{math.exp(v) * 1e6:.4g} uA")
        temps, currents = self.temps[i:i + 2], self.currents_ua[j:j + 2]
        return _bilinear([[self.values[(t, c)][column] for c in currents] for t in temps], ft, fi)


def _by_corner(path, rows):
    corners = {}
    for r in rows:
        corner = r.get("corner")
        if not isinstance(corner, str) or not corner:
            raise TableError(f"{path}: a row has no corner name")
        corners.setdefault(corner, []).append(r)
    return corners


class Npn:
    """npn13G2 unit (Nx = 1): VBE, beta and gm at VBC = 0, the injection at VBC = +0.2 V."""

    def __init__(self, folder=DEVICES_PATH):
        folder = Path(folder)
        self.vbe_path = folder / "npn13G2_vbe.csv"
        self.bc_path = folder / "npn13G2_bc.csv"
        vbe = _by_corner(self.vbe_path, _read(self.vbe_path))
        bc = _by_corner(self.bc_path, _read(self.bc_path))
        self.unit = {c: Grid(self.vbe_path, rows, ("vbe_v", "beta", "gm_vt_over_ic")) for c, rows in vbe.items()}
        self.bc = {c: Grid(self.bc_path, rows, ("injection_pct", "ibc_fwd_na", "vbc_v")) for c, rows in bc.items()}
        vbc = {round(row["vbc_v"], 6) for grid in self.bc.values() for row in grid.values.values()}
        if len(vbc) != 1:
            raise TableError(f"{self.bc_path}: the rows mix base-collector voltages {sorted(vbc)}")
        self.vbc_fwd_v = vbc.pop()

    def _grid(self, table, path, corner):
        if corner not in table:
            raise TableError(f"{path}: no corner {corner} (has {', '.join(sorted(table))})")
        return table[corner]

    def vbe_v(self, corner, ic_a, temp_c):
        return self._grid(self.unit, self.vbe_path, corner).at("vbe_v", ic_a, temp_c)

    def beta(self, corner, ic_a, temp_c):
        return self._grid(self.unit, self.vbe_path, corner).at("beta", ic_a, temp_c)

    def ideality(self, corner, ic_a, temp_c):
        """IC / (gm VT), the emission coefficient the table shows."""
        return 1 / self._grid(self.unit, self.vbe_path, corner).at("gm_vt_over_ic", ic_a, temp_c)

    def dvbe_dt_v_per_k(self, corner, ic_a, temp_c, step_k=2.5):
        """dVBE/dT at a fixed IC, a central difference over +-step_k."""
        return (self.vbe_v(corner, ic_a, temp_c + step_k) - self.vbe_v(corner, ic_a, temp_c - step_k)) / (2 * step_k)

    def injection(self, corner, ic_a, temp_c):
        """Share of IC lost at VBC = +0.2 V."""
        return self._grid(self.bc, self.bc_path, corner).at("injection_pct", ic_a, temp_c) / 100

    def gm_s(self, corner, ic_a, temp_c):
        """Transconductance of one unit at IC, from the table's gm VT / IC."""
        return ic_a * self._grid(self.unit, self.vbe_path, corner).at("gm_vt_over_ic", ic_a, temp_c) / vt_v(temp_c)

    def ibc_fwd_a(self, corner, ic_a, temp_c):
        """Forward base-collector current that flows in the base at VBC = +0.2 V."""
        return self._grid(self.bc, self.bc_path, corner).at("ibc_fwd_na", ic_a, temp_c) * 1e-9


def _fit_grid(path, rows, current_key, fit_keys, valid, what, currents_text):
    """Per corner, the fit (fit_keys) at each temperature, the same on every row of its group, over a
    full grid of temperature and current; returns (fits, temperatures, [ln least, ln greatest current])."""
    fits_by_corner, points, currents = {}, {}, set()
    for corner, group in _by_corner(path, rows).items():
        fits = {}
        for r in group:
            temp_c, current = _number(path, r, "temp_c"), _number(path, r, current_key)
            fit = tuple(_number(path, r, key) for key in fit_keys)
            if not valid(*fit):
                shown = ", ".join(f"{key} = {value!r}" for key, value in zip(fit_keys, fit))
                raise TableError(f"{path}: {corner} at {temp_c:g} C has {shown}, not a {what} fit")
            if fits.setdefault(temp_c, fit) != fit:
                raise TableError(f"{path}: {corner} at {temp_c:g} C carries more than one fit")
            currents.add(current)
            if (temp_c, current) in points.setdefault(corner, set()):
                raise TableError(f"{path}: two rows of {corner} at {temp_c:g} C and {current:g} uA")
            points[corner].add((temp_c, current))
        if len(fits) < 2:
            raise TableError(f"{path}: {corner} needs rows at two temperatures or more")
        fits_by_corner[corner] = fits
    if len(currents) < 2 or min(currents) <= 0:
        raise TableError(f"{path}: the rows need two positive {currents_text} or more")
    temps = {tuple(sorted(fits)) for fits in fits_by_corner.values()}
    if len(temps) != 1:
        raise TableError(f"{path}: the corners hold different temperatures")
    temps = list(temps.pop())
    for corner, found in points.items():
        missing = sorted({(t, i) for t in temps for i in currents} - found)
        if missing:
            raise TableError(f"{path}: no row of {corner} at {missing[0][0]:g} C and {missing[0][1]:g} uA, "
                             "so the grid is not full")
    return fits_by_corner, temps, [math.log(min(currents) * 1e-6), math.log(max(currents) * 1e-6)]


class NpnFlicker:
    """npn13G2 unit (Nx = 1): the base current's noise 2q IB + K1 IB^a / f, with K1 and a fitted per
    corner and temperature. Between two tabulated temperatures, ln K1 and a are interpolated linearly,
    which is linear interpolation of ln S at any IB."""

    def __init__(self, folder=DEVICES_PATH):
        self.path = Path(folder) / "npn13G2_flicker.csv"

        def valid(k1, a):
            return k1 > 0 and 0 < a < 4
        fits, self.temps, self.ln_ic = _fit_grid(self.path, _read(self.path), "ic_ua", ("k1", "a"), valid,
                                                 "base-current 1/f", "collector currents")
        self.fits = fits

    def k1_a(self, corner, temp_c):
        """(K1, a) of one corner at temp_c."""
        if corner not in self.fits:
            raise TableError(f"{self.path}: no corner {corner} (has {', '.join(sorted(self.fits))})")
        i = _axis_index(self.temps, temp_c, self.path, "temperature", lambda v: f"{v:g} C")
        t0, t1 = self.temps[i], self.temps[i + 1]
        (k0, a0), (k1, a1) = self.fits[corner][t0], self.fits[corner][t1]
        f = (temp_c - t0) / (t1 - t0)
        return math.exp(math.log(k0) + f * (math.log(k1) - math.log(k0))), a0 + f * (a1 - a0)

    def base_noise_a2_per_hz(self, corner, ic_a, ib_a, temp_c, f_hz):
        """The base current's noise density at f_hz, 2q IB + K1 IB^a / f, for a unit at ic_a."""
        if not ic_a > 0:
            raise TableError(f"{self.path}: collector current {ic_a!r} A is not positive")
        _axis_index(self.ln_ic, math.log(ic_a), self.path, "collector current",
                    lambda v: f"{math.exp(v) * 1e6:.4g} uA")
        if not (ib_a > 0 and math.isfinite(ib_a)):
            raise TableError(f"{self.path}: base current {ib_a!r} A is not positive")
        if not (f_hz > 0 and math.isfinite(f_hz)):
            raise TableError(f"{self.path}: frequency {f_hz!r} Hz is not positive")
        k1, a = self.k1_a(corner, temp_c)
        return 2 * CHARGE_C * ib_a + k1 * ib_a ** a / f_hz


class Rppd:
    """The rppd unit bar per res corner against temperature, and its mismatch."""

    def __init__(self, folder=DEVICES_PATH):
        folder = Path(folder)
        self.path = folder / "rppd_unit.csv"
        self.mismatch_path = folder / "rppd_mismatch.csv"
        rows = _read(self.path)
        sizes = {(_number(self.path, r, "w_um"), _number(self.path, r, "l_um")) for r in rows}
        if len(sizes) != 1:
            raise TableError(f"{self.path}: the rows hold {len(sizes)} bar sizes, not one")
        self.w_um, self.l_um = sizes.pop()
        self.points = {}
        for corner, group in _by_corner(self.path, rows).items():
            points = sorted((_number(self.path, r, "temp_c"), _number(self.path, r, "r_ohm")) for r in group)
            if len(points) != 3 or len({t for t, _ in points}) != 3:
                raise TableError(f"{self.path}: {corner} needs rows at three temperatures, has {len(points)}")
            if not all(r > 0 for _, r in points):
                raise TableError(f"{self.path}: {corner} holds a resistance that is not positive")
            self.points[corner] = points
        mm = _read(self.mismatch_path)
        if len(mm) != 1:
            raise TableError(f"{self.mismatch_path}: expected one row, found {len(mm)}")
        self.sigma = _number(self.mismatch_path, mm[0], "sigma_pct") / 100
        if not 0 < self.sigma < 0.1:
            raise TableError(f"{self.mismatch_path}: sigma {self.sigma * 100!r} % is not a plausible bar mismatch")

    def r_ohm(self, corner, temp_c):
        """The bar's resistance, on the parabola through the corner's three temperatures (the model's
        own tc1 and tc2 law)."""
        if corner not in self.points:
            raise TableError(f"{self.path}: no corner {corner} (has {', '.join(sorted(self.points))})")
        (t0, r0), (t1, r1), (t2, r2) = self.points[corner]
        _axis_index([t0, t2], temp_c, self.path, "temperature", lambda v: f"{v:g} C")
        return (r0 * (temp_c - t1) * (temp_c - t2) / ((t0 - t1) * (t0 - t2))
                + r1 * (temp_c - t0) * (temp_c - t2) / ((t1 - t0) * (t1 - t2))
                + r2 * (temp_c - t0) * (temp_c - t1) / ((t2 - t0) * (t2 - t1)))


class RppdNoise:
    """The rppd unit bar's 1/f Norton current noise k |I|^a / f^b between its ends, with k, a and b
    fitted per res corner and temperature. Between two tabulated temperatures, ln k, a and b are
    interpolated linearly."""

    def __init__(self, folder=DEVICES_PATH):
        self.path = Path(folder) / "rppd_noise.csv"
        rows = _read(self.path)
        sizes = {(_number(self.path, r, "w_um"), _number(self.path, r, "l_um")) for r in rows}
        if len(sizes) != 1:
            raise TableError(f"{self.path}: the rows hold {len(sizes)} bar sizes, not one")
        self.w_um, self.l_um = sizes.pop()

        # Refuse end shot noise that matters, because the lookup does not carry it
        for r in rows:
            shot, white = _number(self.path, r, "s_shot_end_a2_per_hz"), _number(self.path, r, "s_white_a2_per_hz")
            if not white > 0 or not 0 <= shot <= RPPD_NOISE_SHOT_SHARE * white:
                where = f"{r.get('corner')} at {_number(self.path, r, 'temp_c'):g} C and {_number(self.path, r, 'i_ua'):g} uA"
                raise TableError(f"{self.path}: {where} has an end shot "
                                 f"noise of {shot!r} A^2/Hz against a white part of {white!r}, which the lookup does "
                                 "not carry")

        def valid(k, a, b):
            return k > 0 and 0 < a < 4 and 0 < b < 2
        self.fits, self.temps, self.ln_i = _fit_grid(self.path, rows, "i_ua", ("k", "a", "b"), valid, "1/f",
                                                     "bar currents")

    def kab(self, corner, temp_c):
        """(k, a, b) of one corner at temp_c."""
        if corner not in self.fits:
            raise TableError(f"{self.path}: no corner {corner} (has {', '.join(sorted(self.fits))})")
        i = _axis_index(self.temps, temp_c, self.path, "temperature", lambda v: f"{v:g} C")
        t0, t1 = self.temps[i], self.temps[i + 1]
        (k0, a0, b0), (k1, a1, b1) = self.fits[corner][t0], self.fits[corner][t1]
        f = (temp_c - t0) / (t1 - t0)
        return math.exp(math.log(k0) + f * (math.log(k1) - math.log(k0))), a0 + f * (a1 - a0), b0 + f * (b1 - b0)

    def excess_a2_per_hz(self, corner, i_a, temp_c, f_hz):
        """The 1/f Norton current density k |I|^a / f^b of one bar carrying i_a (either sense), to be
        added to its 4kT/R."""
        if not math.isfinite(i_a) or i_a == 0:
            raise TableError(f"{self.path}: bar current {i_a!r} A is not a finite, non-zero current")
        _axis_index(self.ln_i, math.log(abs(i_a)), self.path, "bar current", lambda v: f"{math.exp(v) * 1e6:.4g} uA")
        if not (f_hz > 0 and math.isfinite(f_hz)):
            raise TableError(f"{self.path}: frequency {f_hz!r} Hz is not positive")
        k, a, b = self.kab(corner, temp_c)
        return k * abs(i_a) ** a / f_hz ** b


class MosFlicker:
    """sg13_lv MOS 1/f noise at the gate, kf_vg / (W L) / f^exponent, and the drain current's white
    noise, per device, mos corner, temperature, L and current density. ln kf_vg, the exponent and
    ln S_id,white are interpolated linearly in ln density and in temperature."""

    COLUMNS = ("kf_vg_v2_um2", "exponent", "s_id_white_a2_per_hz")

    def __init__(self, folder=DEVICES_PATH):
        self.path = Path(folder) / "mos_flicker.csv"
        rows = _read(self.path)
        widths = {_number(self.path, r, "w_um") for r in rows}
        if len(widths) != 1 or not min(widths) > 0:
            raise TableError(f"{self.path}: the rows hold widths {sorted(widths)}, not one positive width")
        self.w_um = widths.pop()
        self.points = {}
        for r in rows:
            device, corner = r.get("device"), r.get("corner")
            if not isinstance(device, str) or not isinstance(corner, str):
                raise TableError(f"{self.path}: a row has no device or corner name")
            key = (device, corner, _number(self.path, r, "l_um"))
            at = (_number(self.path, r, "temp_c"), _number(self.path, r, "density_ua_um"))
            values = tuple(_number(self.path, r, c) for c in self.COLUMNS)
            if not (values[0] > 0 and 0 < values[1] < 2 and values[2] > 0):
                raise TableError(f"{self.path}: {device} {corner} L = {key[2]:g} um at {at[0]:g} C and "
                                 f"{at[1]:g} uA/um has kf_vg, exponent, white = {values}, not a noise fit")
            if at in self.points.setdefault(key, {}):
                raise TableError(f"{self.path}: two rows of {device} {corner} L = {key[2]:g} um at {at[0]:g} C "
                                 f"and {at[1]:g} uA/um")
            self.points[key][at] = values
        self.temps = sorted({t for grid in self.points.values() for t, _ in grid})
        self.densities = sorted({d for grid in self.points.values() for _, d in grid})
        if len(self.temps) < 2 or len(self.densities) < 2 or self.densities[0] <= 0:
            raise TableError(f"{self.path}: the rows need two temperatures and two positive densities or more")
        for (device, corner, l_um), grid in self.points.items():
            missing = sorted({(t, d) for t in self.temps for d in self.densities} - set(grid))
            if missing:
                raise TableError(f"{self.path}: no row of {device} {corner} L = {l_um:g} um at {missing[0][0]:g} C "
                                 f"and {missing[0][1]:g} uA/um, so the grid is not full")
        self.ln_densities = [math.log(d) for d in self.densities]

    def _at(self, device, corner, temp_c, l_um, w_um, id_a):
        """(kf_vg, exponent, S_id,white at the table's width) at one point."""
        key = (device, corner, float(l_um))
        if key not in self.points:
            lengths = sorted({k[2] for k in self.points if k[:2] == (device, corner)})
            if not lengths:
                raise TableError(f"{self.path}: no {device} at corner {corner}")
            raise TableError(f"{self.path}: L = {l_um!r} um is not in the table ({', '.join(f'{v:g}' for v in lengths)} um)")
        if not (w_um > 0 and math.isfinite(w_um)):
            raise TableError(f"{self.path}: width {w_um!r} um is not positive")
        if not (id_a > 0 and math.isfinite(id_a)):
            raise TableError(f"{self.path}: drain current {id_a!r} A is not positive")
        density = id_a * 1e6 / w_um
        i, j, ft, fd = _cell(self.temps, self.ln_densities, temp_c, math.log(density), self.path, "current density",
                             lambda v: f"{math.exp(v):.4g} uA/um")
        temps, densities = self.temps[i:i + 2], self.densities[j:j + 2]
        grid = self.points[key]

        def blend(n, log):
            value = [[grid[(t, d)][n] for d in densities] for t in temps]
            if log:
                return math.exp(_bilinear([[math.log(v) for v in pair] for pair in value], ft, fd))
            return _bilinear(value, ft, fd)
        return blend(0, True), blend(1, False), blend(2, True)

    def svg_v2_per_hz(self, device, corner, temp_c, l_um, w_um, id_a, f_hz):
        """The gate-referred 1/f density (V^2/Hz) of one device of w_um x l_um carrying id_a."""
        if not (f_hz > 0 and math.isfinite(f_hz)):
            raise TableError(f"{self.path}: frequency {f_hz!r} Hz is not positive")
        kf, exponent, _ = self._at(device, corner, temp_c, l_um, w_um, id_a)
        return kf / (w_um * l_um) / f_hz ** exponent

    def sid_white_a2_per_hz(self, device, corner, temp_c, l_um, w_um, id_a):
        """The drain current's white density (A^2/Hz), scaled from the table's width at the same density."""
        _, _, white = self._at(device, corner, temp_c, l_um, w_um, id_a)
        return white * w_um / self.w_um


class Cmim:
    """cap_cmim capacitance per area, per cap corner."""

    def __init__(self, folder=DEVICES_PATH):
        self.path = Path(folder) / "cap_cmim.csv"
        self.density = {}
        for r in _read(self.path):
            area = _number(self.path, r, "w_um") * _number(self.path, r, "l_um")
            c_ff = _number(self.path, r, "c_ff")
            if not (area > 0 and c_ff > 0):
                raise TableError(f"{self.path}: {r.get('corner')} has a plate or capacitance that is not positive")
            self.density[r["corner"]] = c_ff / area
        self.unit_um = (_number(self.path, r, "w_um"), _number(self.path, r, "l_um"))

    def ff_per_um2(self, corner):
        if corner not in self.density:
            raise TableError(f"{self.path}: no corner {corner}")
        return self.density[corner]


class Devices:
    """Every table the sizing reads, from one folder."""

    def __init__(self, folder=DEVICES_PATH):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TableError(f"{self.folder}: device table folder not found")
        self.npn = Npn(folder)
        self.flicker = NpnFlicker(folder)
        self.rppd = Rppd(folder)
        self.rppd_noise = RppdNoise(folder)
        self.mos_flicker = MosFlicker(folder)
        self.cmim = Cmim(folder)


class Mos:
    """sg13_lv MOS gm/ID against the current density, per device, corner, temperature and length."""

    def __init__(self, folder=DEVICES_PATH):
        self.path = Path(folder) / "mos_gmid.csv"
        self.curves, self.vgs = {}, {}
        for r in _read(self.path):
            key = (r.get("device"), r.get("corner"), _number(self.path, r, "temp_c"), _number(self.path, r, "l_um"))
            self.curves.setdefault(key, []).append((_number(self.path, r, "id_per_w_ua_um"),
                                                    _number(self.path, r, "gm_over_id")))
            self.vgs.setdefault(key, []).append((_number(self.path, r, "vgs_v"), _number(self.path, r, "id_per_w_ua_um")))

    def _curve(self, device, corner, temp_c, l_um):
        key = (device, corner, float(temp_c), float(l_um))
        if key not in self.curves:
            raise TableError(f"{self.path}: no curve for {device} {corner} {temp_c:g} C L = {l_um:g} um")
        return key

    def density_range(self, device, corner, temp_c, l_um):
        """The least and greatest current density (uA/um) of a curve."""
        key = self._curve(device, corner, temp_c, l_um)
        densities = [d for _, d in self.vgs[key] if d > 0]
        return min(densities), max(densities)

    def vgs_v(self, device, corner, temp_c, l_um, id_per_w_ua_um):
        """|VGS| at a current density, interpolated in ln(ID/W) over the part of the sweep where ID/W rises."""
        key = self._curve(device, corner, temp_c, l_um)
        points = sorted((v, d) for v, d in self.vgs[key] if d > 0)
        rising = [points[0]]
        for v, d in points[1:]:
            if d > rising[-1][1]:
                rising.append((v, d))
        return _along_ln_density(self.path, [d for _, d in rising], [v for v, _ in rising], id_per_w_ua_um)

    def density_at(self, device, corner, temp_c, l_um, gm_over_id):
        """The current density (uA/um) at which gm/ID falls to gm_over_id, by halving in ln(ID/W)."""
        key = self._curve(device, corner, temp_c, l_um)
        densities = sorted(d for d, _ in self.curves[key] if d > 0)
        lo, hi = densities[0], densities[-1]
        if not self.gm_over_id(device, corner, temp_c, l_um, hi) <= gm_over_id <= self.gm_over_id(
                device, corner, temp_c, l_um, lo):
            raise TableError(f"{self.path}: gm/ID = {gm_over_id:g} /V is outside the curve of {device} {corner} "
                             f"{temp_c:g} C L = {l_um:g} um")
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if self.gm_over_id(device, corner, temp_c, l_um, mid) > gm_over_id:
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)

    def gm_over_id(self, device, corner, temp_c, l_um, id_per_w_ua_um):
        """gm/ID (1/V) at a current density, interpolated in ln(ID/W) on the rising part of the sweep."""
        key = self._curve(device, corner, temp_c, l_um)
        points = sorted((d, g) for d, g in self.curves[key] if d > 0)
        if len(points) < 2:
            raise TableError(f"{self.path}: the curve for {device} {corner} {temp_c:g} C L = {l_um:g} um has "
                             "fewer than two points")
        return _along_ln_density(self.path, [d for d, _ in points], [g for _, g in points], id_per_w_ua_um)
