"""Capacitance between two nets of an extracted netlist: `python3 -m rebanto.extracted NETLIST`.

Prints the drawn gate-to-drain coupling of each output device (gp to drp, gn to drn), the figure that S2 asks of
the layout, as `name = value` in fF: the sum of every capacitor the extraction wrote between the two nets, in
either order. A missing file, a capacitor line that cannot be read, or a pair with no capacitor at all fails.
"""

import re
import sys

from . import MeasurementError

PAIRS = (("cgd_p_ff", "gp", "drp"), ("cgd_n_ff", "gn", "drn"))
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value_of(text, where):
    """A SPICE number (1.5e-15, 9.48f, 2p) in farads; refuses anything else."""
    m = NUMBER.match(text)
    if not m:
        raise MeasurementError(f"{where}: {text!r} is not a capacitance")
    scale = m.group(2).lower()
    if scale and scale[0] not in SUFFIX:
        raise MeasurementError(f"{where}: {text!r} has an unknown unit")
    return float(m.group(1)) * (SUFFIX[scale[0]] if scale else 1.0)


def capacitors(path):
    """[(net_a, net_b, farads)] of every C element of the netlist."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise MeasurementError(f"{path}: cannot read the extracted netlist ({err.strerror})") from None
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasurementError(f"{path}: no .subckt line: not an extracted netlist")
    caps = []
    for n, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasurementError(f"{path}, line {n}: a capacitor needs two nets and a value: {line!r}")
        caps.append((fields[1], fields[2], value_of(fields[3], f"{path}, line {n}")))
    return caps


def coupling_ff(path, net_a, net_b):
    """Sum of the capacitance between net_a and net_b (fF); fails if the extraction wrote none."""
    found = [c for a, b, c in capacitors(path) if {a, b} == {net_a, net_b}]
    if not found:
        raise MeasurementError(f"{path}: no capacitor between {net_a} and {net_b}")
    return 1e15 * sum(found)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise MeasurementError("usage: python3 -m rebanto.extracted NETLIST")
        lines = [f"{name} = {coupling_ff(argv[0], a, b)!r}" for name, a, b in PAIRS]
    except MeasurementError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
