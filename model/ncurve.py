"""Write current I_W from the N-curve of a 6T cell.

The N-curve follows SRAM Read/Write Margin Enhancements Using FinFETs,
Section II. With the word line high and the bit line of the written side at
VSS, the node that holds the high level is swept from VSS to VDD and the
current driven into it is recorded. The curve rises to a peak while the
opposite node is high, falls to a valley once the pull-up turns on against
the pass gate, and rises again towards VDD. I_W is the valley current. It is
positive when the pass gate beats the pull-up over the whole upper part of
the sweep and the cell can be written. A negative I_W means that the curve
crosses zero again and the cell keeps its high level.

The peak and the valley are separated where the swept node passes the
opposite node, which is the metastable point of the cell, and I_W is the
lowest current at or past it. With a deeply collapsed cell supply the curve
can rise there without a dip, and I_W is then the current at that point, so
the figure stays continuous as the dip forms.
"""

import math
from dataclasses import dataclass

# plain Python, no NumPy, for the same reason as model.snm
MIN_POINTS = 8


@dataclass(frozen=True)
class NCurve:
    split_v: float
    peak_v: float
    peak_i: float
    valley_v: float
    valley_i: float


def _array(values, name):
    try:
        values = [float(x) for x in values]
    except TypeError:
        raise ValueError(f"{name}: expected a 1-D array") from None
    if len(values) < MIN_POINTS:
        raise ValueError(f"{name}: {len(values)} points, at least {MIN_POINTS} needed")
    if not all(math.isfinite(x) for x in values):
        raise ValueError(f"{name}: values that are not finite")
    return values


def valley(voltage, current, opposite):
    """Peak and valley of an N-curve, in the units of the inputs.

    voltage is the swept node, rising strictly, current is the current into
    it and opposite is the other storage node at the same points.
    """
    voltage = _array(voltage, "voltage")
    current = _array(current, "current")
    opposite = _array(opposite, "opposite")
    if not len(voltage) == len(current) == len(opposite):
        raise ValueError("voltage, current and opposite arrays differ in length")
    if any(b <= a for a, b in zip(voltage, voltage[1:])):
        raise ValueError("swept voltage is not strictly increasing")

    above = [v >= o for v, o in zip(voltage, opposite)]
    if above[0] or not above[-1]:
        raise ValueError("the swept node does not cross the opposite node inside the sweep")
    split = above.index(True)
    if not all(above[split:]):
        raise ValueError("the swept node crosses the opposite node more than once")

    # the first of equal extremes, as the index of the peak and of the valley
    peak = max(range(split), key=current.__getitem__)
    low = min(range(split, len(current)), key=current.__getitem__)
    return NCurve(
        split_v=voltage[split],
        peak_v=voltage[peak],
        peak_i=current[peak],
        valley_v=voltage[low],
        valley_i=current[low],
    )
