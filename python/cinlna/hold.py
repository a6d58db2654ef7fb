#!/usr/bin/env python3
"""The hold part of the test-mode bench: the held zero over the tester's whole timeline.

benches/hold.sp runs lna_bias and the two lna_det cells with no tone over the tester's eight 1 ms
readings (2.4 GHz then 4 GHz; din at P1 and P2, then dout at P1 and P2) and draws from each
detector's x the rectified current that the tone would give at each level (architecture, Test
mode; design review T2). This script does the arithmetic around it:

steps  From the test-mode transient's readings (tester_readings.csv, written by tester.py) and the
       reading's change per ampere drawn from x (the CAL run's k_in_v_per_a, k_out_v_per_a), the
       currents of each window, as the PWL lines of the timeline run. A square-law reading moves by
       k A^2, so with the levels r = 10^((P2 - P1)/10) apart in power the step from no tone is
       d/(r - 1) at P1 and d r/(r - 1) at P2, d the difference of the two readings.
pins   From the FREE timeline run's log: the held nodes' values at 19 us, as the .param line of
       the PINNED run.
drift  From the two timeline runs' logs: each reading's drift, its window mean with the held
       nodes free less its mean with them pinned; written as a CSV (freq_hz, level_dbm,
       din_drift_v, dout_drift_v) that tester.py testmode --drift adds to the transient's readings.
"""

import argparse
import math
import os
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import OneLineParser  # noqa: E402
from cinlna.tester import ReadingError, read_readings, tester_levels  # noqa: E402

T0 = 20e-6        # the first window starts here (s), after the zero and the tone's first level
WINDOW = 1e-3     # one reading (s)
EDGE = 1e-9       # the currents' steps (s)


def read_log(path, names):
    """The last 'name = value' of each name in an ngspice log; a missing one is an error."""
    if not os.path.isfile(path):
        raise ReadingError(f"{path}: no such log")
    found = {}
    pat = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path, encoding="utf-8", errors="replace") as f:
        for line in f:
            m = pat.match(line)
            if m and m.group(1) in names:
                found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise ReadingError(f"{path}: no finite value for {', '.join(missing)}")
    return found


def level_steps(readings, levels):
    """{freq: {level: (din step, dout step)}} from no tone, by the square law, in V."""
    lo, hi = sorted(levels)
    r = 10.0 ** ((hi - lo) / 10.0)
    steps = {}
    for freq, (din, dout) in sorted(readings.items()):
        if set(din) != {lo, hi}:
            raise ReadingError(f"{freq:g} Hz: readings at {sorted(din)} dBm, need {lo:g} and {hi:g}")
        d_in, d_out = din[hi] - din[lo], dout[hi] - dout[lo]
        steps[freq] = {lo: (d_in / (r - 1), d_out / (r - 1)), hi: (d_in * r / (r - 1), d_out * r / (r - 1))}
    return steps


def windows(freqs, levels):
    """The eight windows in the tester's order: (freq, level, which detector is read)."""
    p1, p2 = levels
    out = []
    for f in freqs:
        out += [(f, p1, "din"), (f, p2, "din"), (f, p1, "dout"), (f, p2, "dout")]
    return out


def pwl(currents):
    """A PWL source: 0 until T0, then each window's current, 0 after the last."""
    pts = ["0 0", f"{T0 - EDGE:.9e} 0"]
    t = T0
    for i in currents:
        pts.append(f"{t:.9e} {i:.6e}")
        pts.append(f"{t + WINDOW - EDGE:.9e} {i:.6e}")
        t += WINDOW
    pts.append(f"{t:.9e} 0")
    return "pwl(" + " ".join(pts) + ")"


def main(argv=None):
    p = OneLineParser(prog="hold.py", description="The hold part of the test-mode bench.")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=OneLineParser)
    ps = sub.add_parser("steps", help="the timeline run's currents, from the readings and the CAL log")
    ps.add_argument("readings", help="tester_readings.csv of the test-mode transient")
    ps.add_argument("cal_log", help="the CAL run's ngspice log")
    pp = sub.add_parser("pins", help="the PINNED run's .param line, from the FREE run's log")
    pp.add_argument("free_log", help="the FREE timeline run's ngspice log")
    pd = sub.add_parser("drift", help="each reading's drift, from the two timeline runs' logs")
    pd.add_argument("readings", help="tester_readings.csv of the test-mode transient")
    pd.add_argument("free_log", help="the FREE timeline run's ngspice log")
    pd.add_argument("pinned_log", help="the PINNED timeline run's ngspice log")
    pd.add_argument("out", help="CSV to write (freq_hz, level_dbm, din_drift_v, dout_drift_v)")
    a = p.parse_args(argv)
    try:
        if a.cmd == "pins":
            pins = ["pin_hin", "pin_hrin", "pin_hout", "pin_hrout"]
            v = read_log(a.free_log, pins)
            print(" ".join(f"p_{n[4:]}={v[n]:.10g}" for n in pins))
            return 0
        levels = tester_levels()
        readings = read_readings(a.readings)
        freqs = sorted(readings)
        if len(freqs) != 2:
            raise ReadingError(f"{a.readings}: {len(freqs)} tones, the timeline has two")
        wins = windows(freqs, levels)
        if a.cmd == "steps":
            steps = level_steps(readings, levels)
            k = read_log(a.cal_log, ["k_in_v_per_a", "k_out_v_per_a"])
            for name, val in k.items():
                if not val < 0:
                    raise ReadingError(f"{a.cal_log}: {name} = {val:g}; drawing current from x must lower the reading")
            i_in = [steps[f][lv][0] / k["k_in_v_per_a"] for f, lv, _ in wins]
            i_out = [steps[f][lv][1] / k["k_out_v_per_a"] for f, lv, _ in wins]
            print(f"HOLD_IIN {pwl(i_in)}")
            print(f"HOLD_IOUT {pwl(i_out)}")
            return 0
        names = [f"{det}_w{n + 1}" for n, (_, _, det) in enumerate(wins)]
        free = read_log(a.free_log, names)
        pinned = read_log(a.pinned_log, names)
        rows = {}
        for n, (f, lv, det) in enumerate(wins):
            col = 0 if det == "din" else 1
            name = f"{det}_w{n + 1}"
            rows.setdefault((f, lv), [None, None])[col] = free[name] - pinned[name]
        with open(a.out, "w", encoding="utf-8") as fh:
            fh.write("# each reading's drift over the tester's timeline (benches/hold.sp); python/cinlna/hold.py\n")
            fh.write("freq_hz,level_dbm,din_drift_v,dout_drift_v\n")
            for (f, lv), (d_in, d_out) in sorted(rows.items()):
                fh.write(f"{f:.6g},{lv:g},{d_in:.9e},{d_out:.9e}\n")
                print(f"hold_drift_{f / 1e9:g}g_{lv:g}dbm: din {d_in * 1e6:.3f} uV, dout {d_out * 1e6:.3f} uV")
    except ReadingError as exc:
        sys.stderr.write(f"hold.py {a.cmd}: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
