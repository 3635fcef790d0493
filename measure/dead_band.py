import argparse
import os
import sys
from pathlib import Path

from measure.waves import read_waves, settling_time

# the class peak and the windows of benches/dead_band.sp
PEAK = 41.7e-9
LEADS = (0.25, 0.5, 1.0, 1.5, 2.0)
FIRST = 60e-6
PRE = 40e-6
HOLD = 100e-6
DECIDE = 50e-6


def windows():
    """One window a lead, class 0 and class 1 leading in turn."""
    starts = [round(FIRST + index * (HOLD + PRE), 12) for index in range(len(LEADS))]
    return [{"start": start, "end": round(start + HOLD, 12), "expected": index % 2, "lead": lead}
            for index, (start, lead) in enumerate(zip(starts, LEADS))]


def lead_times(time, lines, vdd, schedule):
    """Settling time of every window, by lead and leading class."""
    times = {}
    for window in schedule:
        if time[-1] < window["end"] - 1e-9:
            raise ValueError(f"the run ends at {time[-1] * 1e6:.1f} us, inside the window at {window['start'] * 1e6:.0f} us")
        times[window["lead"], window["expected"]] = settling_time(time, lines, vdd, window)
    return times


def dead_band(times, limit=DECIDE):
    """The smallest lead from which every window of every larger lead is one-hot on its leading line within limit.

    No lead settling means a band wider than the list, which no figure can bound, so that fails.
    """
    leads = sorted({lead for lead, _ in times})
    passed = [all(seconds <= limit for (each, _), seconds in times.items() if each == lead) for lead in leads]
    if not passed[-1]:
        raise ValueError(f"the largest lead, {leads[-1]:g} % of the peak, is not one-hot within {limit * 1e6:.0f} us")
    band = leads[-1]
    for lead, ok in zip(reversed(leads), reversed(passed)):
        if not ok:
            break
        band = lead
    return band


def main(argv=None):
    parser = argparse.ArgumentParser(description="the winner-take-all's dead band from the dead_band bench's class lines")
    parser.add_argument("--waves", type=Path, help="default: dead_band.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    waves = args.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "dead_band.txt"
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        parser.error("give --vdd where SIGNOFF_VDD is not set")
    try:
        time, lines = read_waves(waves)
        times = lead_times(time, lines, float(vdd), windows())
        for (lead, leader), seconds in sorted(times.items()):
            state = f"one-hot after {seconds * 1e6:.1f} us" if seconds < HOLD else "not one-hot"
            print(f"* lead {lead:g} %, class {leader} ahead: {state}")
        band = dead_band(times)
    except (OSError, ValueError) as error:
        print(f"dead_band: {error}", file=sys.stderr)
        return 1
    print(f"dead_band_pct = {band:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
