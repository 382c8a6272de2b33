#!/usr/bin/env python3
# Threshold over the supply

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from ngspice_batch import BenchFailure  # noqa: E402

routine = trim.routine

CODE = trim.DESIGN_CODE
TEMPERATURE = 27
SUPPLIES = (1.08, 1.2, 1.32)
GUESS_FC = 5.0
COARSE_FC = 0.15


def progress(text):
    print(f"threshold: {text}", file=sys.stderr, flush=True)


def run(channel, folder, log=progress):
    """Code 14's threshold on the wire at 27 C at each supply, and how far it moves."""
    folder = Path(folder)
    thresholds = {}
    start = GUESS_FC
    for vdd in SUPPLIES:
        records = folder / f"{vdd:g}V"
        records.mkdir(parents=True, exist_ok=True)
        start = thresholds[vdd] = routine.scan(trim.WirePulser(channel, vdd), CODE, TEMPERATURE, records, start,
                                               pulses=trim.PULSES, coarse=COARSE_FC, fine=trim.FINE_FC,
                                               comment=f"olotail channel, code {CODE} at {vdd:g} V", log=log)
    channel.check_supplies(TEMPERATURE, SUPPLIES)
    log(", ".join(f"{thresholds[vdd]:.3f} fC at {vdd:g} V" for vdd in SUPPLIES) + f"; {channel.runs} ngspice runs")
    return {
        "low_fc": thresholds[SUPPLIES[0]],
        "nominal_fc": thresholds[SUPPLIES[1]],
        "high_fc": thresholds[SUPPLIES[2]],
        "supply_move_fc": max(thresholds.values()) - min(thresholds.values()),
    }


def main():
    channel = trim.SpiceChannel()
    figures = run(channel, channel.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, routine.RecordError, routine.ScanError) as failure:
        print(f"threshold: failed, {failure}", file=sys.stderr)
        sys.exit(1)
