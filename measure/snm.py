"""Read static noise margin of the bit cell, from the butterfly that benches/snm.sp writes.

The deck holds one bit cell with word line and both bitlines at vdd (a read) and writes two DC
transfer curves of that one cell into the run folder:

    snm_qb_of_q.dat   q driven 0..vdd in 2 mV steps, qb read:  curve A, qb = fA(q)
    snm_q_of_qb.dat   qb driven 0..vdd in 2 mV steps, q read:  curve B, q  = fB(qb)

Plotted in one plane, x = q and y = qb, curve A and curve B (mirrored: x = fB(y)) form the
butterfly. A bistable cell's curves cross three times: the two stable states and the metastable
point between them; the two bounded regions between the crossings are the lobes. The lobe with
q low lies below curve A and right of curve B; the lobe with q high lies above A and left of B.

Method (Seevinck, List and Lohstroh, "Static-noise-margin analysis of MOS SRAM cells", IEEE
Journal of Solid-State Circuits, 1987): rotate the plane by 45 degrees,

    u = (x - y) / sqrt(2),      v = (x + y) / sqrt(2).

An inverter's curve falls (dy/dx < 1 is all that is needed), so along each curve u grows
monotonically and v is a function of u: vA(u) and vB(u). A line u = const is a line of slope +1
in the (x, y) plane, the direction of a square's diagonal. Between two falling curves the largest
square with its diagonal on that line has its two diagonal corners on the two curves, so its
diagonal is |vA(u) - vB(u)| and its side that divided by sqrt(2). With

    D(u) = vA(u) - vB(u)

over the u range both curves cover. D changes sign where the curves cross. The lobe with q low
is a run of u where D > 0, the lobe with q high a run where D < 0, and the metastable point is
where D falls through zero from the one to the other (as u grows; at the stable points D
rises through zero). Each lobe's largest square has the side

    s_lobe = max over the lobe of |D(u)| / sqrt(2),

and the read SNM is the smaller lobe's:

    read_snm = min(s_q_low, s_q_high).

A stable point may lie at the end of the swept range or just past it (the read curve's high
level sits at vdd, a few microvolts above it in the simulator), so a lobe is bounded by the
metastable crossing on one side and by a stable crossing or the end of the range on the other.
Precisely, over the runs of one sign of D in order of u:

    s_q_low  = max |D| / sqrt(2) over the positive runs that some negative run follows,
    s_q_high = max |D| / sqrt(2) over the negative runs that some positive run precedes.

A run beyond a stable point (negative at the low end of u, positive at the high end) encloses
nothing and counts for neither. Where the curves cross five times instead of three, the small
eyes between the two main lobes are not lobes of their own: each side keeps its largest run.
Seen on this project's bit cell with 0.50 um pass gates (`signoff sim signoff/torsa.toml snm
--corner ss_cold`): near the metastable point both transfer curves have a stretch of slope
close to -1 (-0.98 at its shallowest), run almost together and cross at q = 0.702, 0.734 and
0.764 V, leaving two eyes of 0.28 mV between lobes of 460.7 mV; taking an eye for a lobe had
given 0.28 mV.

Both curves are piecewise linear between their samples; D is evaluated at the union of both
curves' sample points (linear interpolation), where its extremes lie, so the method adds no
error beyond the 2 mV sampling of the sweep.

A collapsed lobe. Valid curves (the checks below pass) on which no positive run of D comes
before a negative one describe a cell with one stable state in a read (the curves cross once,
or touch): a lobe has no area, and the read SNM is 0. That is a real answer and is printed
(`read_snm_mv = 0.00`); the signed "negative SNM" some authors quote for such a cell is not used.

Unreadable input is no answer: a missing file, a header that does not name the expected
vectors, a non-numeric or short row, a sweep that does not start at 0, does not reach the
corner's vdd (SIGNOFF_VDD), steps by more than 2.5 mV or is not strictly increasing, a node
voltage outside -0.1 .. vdd + 0.1 V, or a curve that does not fall (slope +1 or more somewhere,
so that u would not grow) fails the run: a line on stderr, exit 1, no figure.

Printed: `read_snm_mv = <side in mV>`, and a note (no '=') with both lobes.
"""

import math
import sys

import numpy as np

from measure import MeasureError, corner_vdd, fail, read_wrdata, run_dir

FILE_QB_OF_Q = "snm_qb_of_q.dat"   # sweep q, read v(xc.qb): curve A
FILE_Q_OF_QB = "snm_q_of_qb.dat"   # sweep qb, read v(xc.q): curve B
SWEEP = "v-sweep"
MAX_STEP = 2.5e-3       # V: the deck steps by 2 mV; a coarser sweep would blunt the square
END_SLACK = 2.5e-3      # V: the last point lies within one step below vdd
RAIL_SLACK = 0.1        # V: a node of the cell outside -0.1 .. vdd + 0.1 V is no cell's voltage
ZERO = 1e-9             # V: |D| at or below this is a crossing


def read_curve(path, output, vdd):
    """Read one transfer curve: returns (swept node voltage, read node voltage), checked."""
    data = read_wrdata(path, [SWEEP, output])
    swept, read = data[SWEEP], data[output]
    steps = np.diff(swept)
    if abs(swept[0]) > 1e-6:
        raise MeasureError(f"{path}: the sweep starts at {swept[0]:.6g} V, not 0")
    if not np.all(steps > 0):
        bad = int(np.argmin(steps > 0))
        raise MeasureError(f"{path}: the sweep is not strictly increasing (row {bad + 2} to {bad + 3})")
    if steps.max() > MAX_STEP:
        raise MeasureError(f"{path}: the sweep steps by up to {steps.max() * 1e3:.3g} mV, more than {MAX_STEP * 1e3:g} mV")
    if not (vdd - END_SLACK <= swept[-1] <= vdd + 1e-3):
        raise MeasureError(f"{path}: the sweep ends at {swept[-1]:.6g} V, not at vdd = {vdd:g} V (short file?)")
    if read.min() < -RAIL_SLACK or read.max() > vdd + RAIL_SLACK:
        raise MeasureError(f"{path}: {output} leaves -{RAIL_SLACK:g} .. vdd + {RAIL_SLACK:g} V "
                           f"({read.min():.4g} .. {read.max():.4g} V)")
    rising = np.diff(read) >= steps
    if rising.any():
        at = swept[int(np.argmax(rising))]
        raise MeasureError(f"{path}: {output} does not fall near {at:.4g} V (slope +1 or more): not an inverter's curve")
    return swept, read


def lobe_squares(q_a, qb_a, qb_b, q_b):
    """Sides in volts of the largest squares in the two lobes: (s_q_low, s_q_high).

    Curve A is (q_a, qb_a) with q swept; curve B is (q_b, qb_b) with qb swept. A collapsed
    lobe has side 0. See the module's docstring for the equations.
    """
    root2 = math.sqrt(2.0)
    u_a, v_a = (q_a - qb_a) / root2, (q_a + qb_a) / root2
    u_b, v_b = (q_b - qb_b) / root2, (q_b + qb_b) / root2
    # Along A, u grows with the swept q; along B (qb swept) it falls: put B in order of u.
    u_b, v_b = u_b[::-1], v_b[::-1]
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not low < high:
        return 0.0, 0.0
    grid = np.union1d(np.concatenate([u_a, u_b]), [low, high])
    grid = grid[(grid >= low) & (grid <= high)]
    d = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    sign = np.where(np.abs(d) <= ZERO, 0, np.sign(d)).astype(int)

    # Runs of one sign, in order of u: [sign, largest |D| in the run]. A point where D is zero
    # but keeps its sign (curves that touch) does not split a run.
    runs = []
    for i, here in enumerate(sign):
        if here == 0:
            continue
        if runs and runs[-1][0] == here:
            runs[-1][1] = max(runs[-1][1], abs(d[i]))
        else:
            runs.append([here, abs(d[i])])
    # The q-low lobe is a positive run with a negative run somewhere after it, the q-high lobe
    # a negative run with a positive run somewhere before it. Runs outside those (beyond a
    # stable point) enclose nothing. Where the curves cross more than three times the largest
    # qualifying run on each side is the lobe; the small eyes between count for neither.
    signs = [run[0] for run in runs]
    first_positive = signs.index(1) if 1 in signs else len(runs)
    last_negative = len(runs) - 1 - signs[::-1].index(-1) if -1 in signs else -1
    s_low = max((size for i, (sign_, size) in enumerate(runs) if sign_ > 0 and i < last_negative), default=0.0)
    s_high = max((size for i, (sign_, size) in enumerate(runs) if sign_ < 0 and i > first_positive), default=0.0)
    return s_low / root2, s_high / root2


def read_snm(q_a, qb_a, qb_b, q_b):
    """Read SNM in volts: the smaller lobe's largest square (0 for a collapsed lobe)."""
    return min(lobe_squares(q_a, qb_a, qb_b, q_b))


def main(argv=None):
    try:
        folder = run_dir()
        vdd = corner_vdd()
        q_a, qb_a = read_curve(folder / FILE_QB_OF_Q, "v(xc.qb)", vdd)
        qb_b, q_b = read_curve(folder / FILE_Q_OF_QB, "v(xc.q)", vdd)
        s_low, s_high = lobe_squares(q_a, qb_a, qb_b, q_b)
    except MeasureError as error:
        return fail("measure.snm", error)
    print(f"snm: largest squares, lobe with q low {s_low * 1e3:.2f} mV, lobe with q high {s_high * 1e3:.2f} mV")
    print(f"read_snm_mv = {min(s_low, s_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
