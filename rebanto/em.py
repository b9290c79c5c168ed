"""The drawn core's DC paths: their current against the kit's limits, and their resistance.

The layout script (layout/core.py) writes build/layout/dc_paths.txt, one segment of a DC path a line:

    path segment layer width_um cuts length_um share

layer is m1..m5 (metal: width_um across the current, length_um along it, cuts 0) or mcon, v1..v4 (a cut array:
cuts > 0, width_um and length_um 0); share is the segment's part of its half's current (a segment that is one of n
equal parallel branches carries 1/n). Segments of one path with one name are the parallel branches of one stage. The comp post step reads the table and, from the supply current it simulated
at 3 dBm output, prints em_ratio: the largest segment current over its limit.

Limits: average current at Tj 90 C, DCCURRENTDENSITY AVERAGE of the technology LEF of the kit's sky130_fd_sc_hd
library (nominal), layers met1 to met5, mcon and via to via4. Resistance: sheet and contact resistance of the
kit's Magic technology file (sky130A, typical). Pure Python: the layout script imports it too.
"""

import math
import os

from . import MeasurementError

LIMIT_MA_PER_UM = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17}
LIMIT_MA_PER_CUT = {"mcon": 0.36, "v1": 0.29, "v2": 0.48, "v3": 0.48, "v4": 2.49}
SHEET_OHM = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT_OHM = {"mcon": 9.3, "v1": 4.5, "v2": 3.41, "v3": 3.41, "v4": 0.38}
COLUMNS = ["path", "segment", "layer", "width_um", "cuts", "length_um", "share"]
TABLE = os.path.join("build", "layout", "dc_paths.txt")


class Segment:
    """One segment of a DC path: a metal run or a cut array, and its share of the half's current."""

    def __init__(self, path, name, layer, width_um=0.0, cuts=0, length_um=0.0, share=1.0, where="segment"):
        self.path, self.name, self.layer = path, name, layer
        self.width_um, self.cuts, self.length_um, self.share = float(width_um), int(cuts), float(length_um), \
            float(share)
        if layer in LIMIT_MA_PER_UM:
            if not (self.width_um > 0 and self.length_um >= 0 and self.cuts == 0):
                raise MeasurementError(f"{where}: metal {name} on {layer} needs a width > 0, a length >= 0 and no "
                                       f"cuts (width {width_um}, length {length_um}, cuts {cuts})")
        elif layer in LIMIT_MA_PER_CUT:
            if not (self.cuts > 0 and self.width_um == 0 and self.length_um == 0):
                raise MeasurementError(f"{where}: cut array {name} on {layer} needs cuts > 0 and no width or "
                                       f"length (cuts {cuts})")
        else:
            raise MeasurementError(f"{where}: layer {layer!r} of {name} is none of "
                                   f"{', '.join(list(LIMIT_MA_PER_UM) + list(LIMIT_MA_PER_CUT))}")
        if not 0 < self.share <= 1:
            raise MeasurementError(f"{where}: share {share} of {name} is not in (0, 1]")

    @property
    def limit_ma(self):
        """The segment's current limit (mA): per um of width for metal, per cut for a cut array."""
        if self.layer in LIMIT_MA_PER_UM:
            return LIMIT_MA_PER_UM[self.layer] * self.width_um
        return LIMIT_MA_PER_CUT[self.layer] * self.cuts

    @property
    def ohm(self):
        """Resistance of the segment alone: sheet resistance times squares, or one cut's over the count."""
        if self.layer in SHEET_OHM:
            return SHEET_OHM[self.layer] * self.length_um / self.width_um
        return CUT_OHM[self.layer] / self.cuts

    def line(self):
        return (f"{self.path} {self.name} {self.layer} {self.width_um:.3f} {self.cuts:d} {self.length_um:.3f} "
                f"{self.share:.6g}")


def read_table(path=TABLE):
    """The segments of the table at path; a missing file, a wrong column count or a bad value raises."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing DC path table (make layout writes it)")
    segments = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for n, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            where = f"{os.path.basename(path)} line {n}"
            if len(text) != len(COLUMNS):
                raise MeasurementError(f"{where}: {len(text)} columns, expected {len(COLUMNS)} ({' '.join(COLUMNS)})")
            try:
                width, cuts, length, share = float(text[3]), int(text[4]), float(text[5]), float(text[6])
            except ValueError:
                raise MeasurementError(f"{where}: width, cuts, length or share is not a number: {line.strip()!r}") \
                    from None
            if not all(math.isfinite(v) for v in (width, length, share)):
                raise MeasurementError(f"{where}: a value is not finite: {line.strip()!r}")
            segments.append(Segment(text[0], text[1], text[2], width, cuts, length, share, where))
    if not segments:
        raise MeasurementError(f"{path}: no segment in the DC path table")
    return segments


def worst(segments, i_half_a):
    """(ratio, segment): the largest of share * i_half / limit over the segments; i_half_a in A."""
    if not (i_half_a > 0 and math.isfinite(i_half_a)):
        raise MeasurementError(f"em: the half's current {i_half_a!r} A is not a positive number")
    if not segments:
        raise MeasurementError("em: no segment to judge")
    ratios = [(s.share * i_half_a * 1e3 / s.limit_ma, s) for s in segments]
    return max(ratios, key=lambda r: r[0])


def path_ohm(segments):
    """{path: resistance}, the drop along each path per ampere of the half's current.

    The segments of a path that share a name are the parallel branches of one stage, each carrying its share, so
    the stage drops share * R of any branch (equal branches by construction; their mean is taken); the stages of
    a path are in series.
    """
    stages = {}
    for s in segments:
        stages.setdefault((s.path, s.name), []).append(s.ohm * s.share)
    out = {}
    for (path, _), drops in stages.items():
        out[path] = out.get(path, 0.0) + sum(drops) / len(drops)
    return out
