"""Static noise margin of a 6T cell from its butterfly curves.

The margin of each eye is the side of the largest square that fits in it,
and the SNM is the smaller of the two (Seevinck's construction, applied to
the read margin in SRAM Read/Write Margin Enhancements Using FinFETs,
Section II). In axes turned by 45 degrees, u = (q - qb) / sqrt(2) and
v = (q + qb) / sqrt(2), that square has its diagonal along v, so its side is
the largest distance in v between the two curves inside the eye, divided by
sqrt(2).
"""

import math
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

# plain Python, no NumPy: the cell benches' post script runs once for each of
# thousands of short runs, and importing NumPy took most of its time
MIN_POINTS = 8
ROOT2 = math.sqrt(2.0)


@dataclass(frozen=True)
class Butterfly:
    snm: float
    lobe_upper: float
    lobe_lower: float


def _values(values, name):
    try:
        return [float(x) for x in values]
    except TypeError:
        raise ValueError(f"{name}: expected one value at each point") from None


def _curve(swept, output, name):
    swept = _values(swept, name)
    output = _values(output, name)
    if len(swept) != len(output):
        raise ValueError(f"{name}: swept and output arrays differ in shape")
    if len(swept) < MIN_POINTS:
        raise ValueError(f"{name}: {len(swept)} points, at least {MIN_POINTS} needed")
    if not all(math.isfinite(x) for x in swept + output):
        raise ValueError(f"{name}: values that are not finite")
    if any(b <= a for a, b in zip(swept, swept[1:])):
        raise ValueError(f"{name}: swept input is not strictly increasing")
    return swept, output


def _rotated(q, qb, name):
    u = [(a - b) / ROOT2 for a, b in zip(q, qb)]
    v = [(a + b) / ROOT2 for a, b in zip(q, qb)]
    if any(b <= a for a, b in zip(u, u[1:])):
        raise ValueError(f"{name}: transfer curve is not monotonic")
    return u, v


def _interp(x, xs, ys):
    """ys at x on the piecewise-linear curve through (xs, ys), xs rising and x inside them."""
    i = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    slope = (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])
    return ys[i] + slope * (x - xs[i])


def _sign(x):
    return (x > 0) - (x < 0)


def _runs(values):
    """Runs of one sign (positive, zero or negative) in order."""
    runs = []
    for value in values:
        if runs and _sign(value) == _sign(runs[-1][-1]):
            runs[-1].append(value)
        else:
            runs.append([value])
    return runs


def _ptp(values):
    return max(values) - min(values)


def butterfly(q_forced, qb_out, qb_forced, q_out):
    """Eyes and SNM, in the unit of the input voltages.

    Curve A is qb_out against q_forced and curve B is q_out against
    qb_forced. lobe_upper is the eye at low Q and high QB. An eye that does
    not close (a monostable cell) counts as zero.
    """
    q_a, qb_a = _curve(q_forced, qb_out, "curve A")
    qb_b, q_b = _curve(qb_forced, q_out, "curve B")

    # flat runs past both ends of each sweep close every eye at a crossing,
    # even where one curve stops short of the other
    reach = 4.0 * max(_ptp(q_a), _ptp(qb_a), _ptp(qb_b), _ptp(q_b))
    q_a = [q_a[0] - reach] + q_a + [q_a[-1] + reach]
    qb_a = [qb_a[0]] + qb_a + [qb_a[-1]]
    q_b = [q_b[-1]] + q_b[::-1] + [q_b[0]]
    qb_b = [qb_b[-1] + reach] + qb_b[::-1] + [qb_b[0] - reach]

    u_a, v_a = _rotated(q_a, qb_a, "curve A")
    u_b, v_b = _rotated(q_b, qb_b, "curve B")

    # both curves are piecewise linear in u, so the widest point of an eye is at a vertex
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    grid = [u for u in sorted(set(u_a) | set(u_b)) if low <= u <= high]
    gap = [_interp(u, u_a, v_a) - _interp(u, u_b, v_b) for u in grid]

    # runs of one sign between crossings, less the open tails at both ends
    runs = _runs(gap)[1:-1]
    upper = max((max(run) for run in runs if run[0] > 0), default=0.0) / ROOT2
    lower = max((-min(run) for run in runs if run[0] < 0), default=0.0) / ROOT2
    return Butterfly(snm=min(upper, lower), lobe_upper=upper, lobe_lower=lower)


class Table:
    """Rows of a wrdata file: table[:, k] is column k as a list, table[i, k] one value."""

    def __init__(self, rows):
        self.rows = rows

    @property
    def shape(self):
        return (len(self.rows), len(self.rows[0]))

    def __getitem__(self, key):
        row, column = key
        if isinstance(row, slice):
            return [values[column] for values in self.rows[row]]
        return self.rows[row][column]


def read_wrdata(path, columns):
    """Table of a wrdata file in its default layout, each vector after its own scale."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")

    if not all(math.isfinite(x) for row in rows for x in row):
        raise ValueError(f"{path}: values that are not finite")
    if columns % 2 or any(x != row[0] for row in rows for x in row[0::2]):
        raise ValueError(f"{path}: not pairs of one scale and one vector")
    return Table(rows)
