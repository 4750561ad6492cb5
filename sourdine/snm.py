import argparse
import os
import sys

import numpy as np

from sourdine.waveform import WaveformError, read_table

FORCE_Q_FILE = "snm_force_q.txt"
FORCE_QB_FILE = "snm_force_qb.txt"
MINIMUM_POINTS = 11


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return (forced, response) from a two-column wrdata file without a header."""
    try:
        table = read_table(path, names=["forced", "response"])
    except WaveformError as error:
        raise CurveError(str(error)) from None
    forced, response = table["forced"], table["response"]
    if len(forced) < MINIMUM_POINTS:
        raise CurveError(f"{path}: {len(forced)} points, need at least {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise CurveError(f"{path}: values that are not finite")
    if not np.all(np.diff(forced) > 0):
        raise CurveError(f"{path}: forced voltage is not strictly increasing")
    return forced, response


def lobe_margins(q_forced, qb_response, qb_forced, q_response, steps=2001):
    """Largest square side in each lobe, (upper-left, lower-right), in volts.

    Curve A is qb = f(q) and curve B is q = g(qb). An axis-aligned square has
    its diagonal on a line qb = q + c, which meets A at q = xa and B at q = xb,
    so the side of the square between the curves is xa - xb. In the upper-left
    lobe (q low, qb high) A lies right of B, in the lower-right lobe left of it.
    """
    # c = qb - q along each curve; strictly monotonic for inverting curves
    offset_a = qb_response - q_forced
    offset_b = qb_forced - q_response
    if not (np.all(np.diff(offset_a) < 0) and np.all(np.diff(offset_b) > 0)):
        raise CurveError("transfer curves do not invert: qb - q must fall along each sweep")

    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    if not high > low:
        raise CurveError("transfer curves share no range of qb - q")

    upper_left = 0.0
    lower_right = 0.0
    a_order = np.argsort(offset_a)
    for c in np.linspace(low, high, steps):
        xa = np.interp(c, offset_a[a_order], q_forced[a_order])
        xb = _q_on_curve_b(c, qb_forced, q_response, offset_b)
        side = xa - xb
        upper_left = max(upper_left, side)
        lower_right = max(lower_right, -side)
    return upper_left, lower_right


def _q_on_curve_b(c, qb_forced, q_response, offset_b):
    qb = np.interp(c, offset_b, qb_forced)
    return qb - c


def read_snm(folder):
    """Smaller lobe of the butterfly read from folder, in volts."""
    q_forced, qb_response = read_curve(os.path.join(folder, FORCE_Q_FILE))
    qb_forced, q_response = read_curve(os.path.join(folder, FORCE_QB_FILE))
    upper_left, lower_right = lobe_margins(q_forced, qb_response, qb_forced, q_response)
    return min(upper_left, lower_right), upper_left, lower_right


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sourdine.snm",
        description=f"Print read_snm_mv from {FORCE_Q_FILE} and {FORCE_QB_FILE}.",
    )
    parser.add_argument(
        "folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
        help="folder holding the curves (default: $SIGNOFF_DIR)",
    )
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    try:
        snm, upper_left, lower_right = read_snm(args.folder)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"snm_upper_left_mv = {upper_left * 1e3:.2f}")
    print(f"snm_lower_right_mv = {lower_right * 1e3:.2f}")
    print(f"read_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
