"""Bench own_rules: the project's own measurement of two of the kit's layout rules on the
drawn core (specification, "The check", its last paragraph), by mbar.own_rules.

    python3 benches/own_rules.py [--gds build/layout/mbar_core.gds] [--top mbar_core]

Prints the figures that the locked rows latchup_tie and wide_metal_space read:

    lub_max_um = X          farthest point of N+ outside a well from a substrate tie, um
    wide_space_errors = N   places where the space beside a wide line is below the rule

and, as text lines with no '=', the count on each metal layer, the edge pairs of each
rule class, the worst places' coordinates (um, in the top cell) and the CPU time. No
process corner bears on a drawn shape, so signoff runs it once (no_corners).

Exits non-zero, with no figure, when the GDS is missing, empty or unreadable, when the
top cell is missing or empty, or when N+ lies outside a well with no substrate tie at all.
A core with no N+ outside a well prints lub_max_um = 0 with a note saying so.
"""

import argparse
import math
import os
import sys
import time

try:
    import klayout.db  # noqa: F401  (the measurement needs it)
except ImportError:
    # The kit's tools' Python has the module: run there rather than fail for want of it.
    exe = os.environ.get("PYTHON_EXE", "")
    if exe and os.path.realpath(exe) != os.path.realpath(sys.executable) and os.path.isfile(exe):
        os.execv(exe, [exe] + sys.argv)
    sys.exit("own_rules: no klayout Python module in this Python, and no other PYTHON_EXE")

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from mbar import own_rules  # noqa: E402

GDS = "build/layout/mbar_core.gds"
TOP = "mbar_core"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=GDS)
    ap.add_argument("--top", default=TOP)
    args = ap.parse_args(argv)
    start = time.process_time()
    try:
        lub, space = own_rules.measure(args.gds, args.top)
    except own_rules.RuleError as e:
        print(f"own_rules: FAILED: {e}", file=sys.stderr)
        print(f"own_rules: FAILED: {e}")
        return 1
    print(f"own_rules: cell {args.top} of {args.gds}, flattened (drawn layout)")

    # LU.b
    if not math.isfinite(lub.max_um):
        msg = f"own_rules: FAILED: LU.b: {lub.n_areas} N+ areas outside a well and no substrate tie at all"
        print(msg)
        print(f"wide space (not judged, the bench failed): {space.total} places")
        print(msg, file=sys.stderr)
        return 1
    print(f"lub_max_um = {lub.max_um:.3f}")
    if lub.note:
        print(f"LU.b note: {lub.note}")
    else:
        x, y = lub.worst_xy_um
        print(f"LU.b worst point ({x:.3f}, {y:.3f}) um, {lub.worst_exact_um:.3f} um from the "
              f"nearest substrate tie; {lub.n_areas} N+ areas outside a well, {lub.n_ties} ties; "
              f"limit {own_rules.LUB_LIMIT_UM:g} um")

    # Space beside wide lines
    print(f"wide_space_errors = {space.total}")
    for layer, n in space.per_layer.items():
        print(f"wide space {layer}: {n} places")
    for name, n in space.per_class.items():
        print(f"wide space class {name}: {n} edge pairs")
    for w in space.worst:
        x, y = w.xy_um
        print(f"wide space worst on {w.layer}: {w.space_um:.3f} um against {w.limit_um:g} um "
              f"({w.rule}) at ({x:.3f}, {y:.3f}) um")
    print(f"own_rules: {time.process_time() - start:.2f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
