#!/usr/bin/env python3
"""Gain settling after the LP edges of the mode deck's LP variant, drift printed and not judged.

gracewake.mode refuses the LP window, because PRE runs for about 65 ns after each LP edge and
the gain drifts while it does, so this prints the same figures with the drift beside them.
"""
import sys
from pathlib import Path

from gracewake import envelope, mode, rawdata
from gracewake.common import crossings

FREQ = 5.5e9


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: lp_settle.py RUN_FOLDER VDD", file=sys.stderr)
        return 1
    folder, vdd = Path(sys.argv[1]), float(sys.argv[2])
    tran = rawdata.read(folder / mode.FILE, require=("src", "out", "lg"))
    time, src, out = tran.scale, tran.real("src"), tran.real("out")
    rise, fall = (float(edge[0]) for edge in crossings(time, tran.real("lg"), 0.5 * vdd))
    spans = {"full power": (float(time[0]), rise), "LP": (rise, fall),
             "full power again": (fall, float(time[-1]))}
    for n, (what, (start, end)) in enumerate(spans.items()):
        if n < 2:
            end -= mode.GUARD
        env = envelope.gain(time, src, out, FREQ, start, end)
        final, drift = envelope.settled(env, end, what, mode.FINAL_SPAN, mode.DRIFT_SPAN)
        settle = envelope.settle_time(env, start, final, mode.SETTLE_DB) if n else 0.0
        print(f"{what}: gain {final:.3f} dB, drift {drift:.3f} dB, settle {settle * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
