#!/usr/bin/env python3
"""Forward gain, loop gain and phase margins of an OTA loop bench, worst of both phases."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import stability

PHASES = (1, 2)


def loop_figures(run_dir):
    """Figures from the files that the deck wrote in run_dir, each the worst of both phases, and a report.

    dc_gain_db is the OTA's forward gain |vo/vx| with its load at the lowest frequency, loop_gain_db the
    differential return ratio there, pm_deg and cm_pm_deg the differential and common-mode margins.
    """
    forward_gains, loop_gains, differential, common = [], [], [], []
    report = []
    for phase in PHASES:
        frequency, gain, forward = stability.read_loop(Path(run_dir) / f"loop_dm_p{phase}")
        if forward is None:
            raise ValueError(f"loop_dm_p{phase}_v.txt has no OTA output vo")
        try:
            margin = stability.margins(frequency, gain)
        except ValueError as error:
            raise ValueError(f"phase {phase} differential loop: {error}") from None
        forward_db = 20 * math.log10(abs(forward[0]))
        forward_gains.append(forward_db)
        loop_gains.append(margin.low_gain_db)
        differential.append(margin.margin_deg)
        report.append(f"phase {phase} differential: forward {forward_db:.1f} dB, loop {margin.low_gain_db:.1f} dB "
                      f"at {margin.low_phase_deg:.1f} deg, "
                      f"{margin.crossings} unity crossings, worst {margin.margin_deg:.2f} deg "
                      f"at {margin.crossover_hz / 1e6:.3f} MHz")

        frequency, gain, _ = stability.read_loop(Path(run_dir) / f"loop_cm_p{phase}")
        try:
            margin = stability.margins(frequency, gain)
        except ValueError as error:
            raise ValueError(f"phase {phase} common-mode loop: {error}") from None
        common.append(margin.margin_deg)
        report.append(f"phase {phase} common mode: loop {margin.low_gain_db:.1f} dB at "
                      f"{margin.low_phase_deg:.1f} deg, "
                      f"{margin.crossings} unity crossings, worst {margin.margin_deg:.2f} deg "
                      f"at {margin.crossover_hz / 1e6:.3f} MHz")
    figures = {"dc_gain_db": min(forward_gains), "loop_gain_db": min(loop_gains),
               "pm_deg": min(differential), "cm_pm_deg": min(common)}
    return figures, report


def main():
    try:
        figures, report = loop_figures(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    print(f"dc_gain_db = {figures['dc_gain_db']:.3f}")
    print(f"loop_gain_db = {figures['loop_gain_db']:.3f}")
    print(f"pm_deg = {figures['pm_deg']:.2f}")
    print(f"cm_pm_deg = {figures['cm_pm_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
