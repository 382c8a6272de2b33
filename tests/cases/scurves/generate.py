#!/usr/bin/env python3
# Noisy S-curve record for the trim tests

import sys
from math import erf, sqrt
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "trim"))
import olotail_trim as routine  # noqa: E402

CENTER_FC = 4.87
SIGMA_FC = 0.25
PULSES = 400
SEED = 20

# Draw binomial hits on an erf S-curve
generator = np.random.default_rng(SEED)
points = []
for step in range(19):
    charge = round(4.0 + 0.1 * step, 4)
    probability = 0.5 * (1 + erf((charge - CENTER_FC) / (SIGMA_FC * sqrt(2))))
    points.append(routine.Point(charge, PULSES, int(generator.binomial(PULSES, probability))))

folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
path = folder / "erf_code14.scurve"
routine.write_record(path, routine.SCurve(14, 27, points),
                     f"written by generate.py: erf centred on {CENTER_FC} fC, sigma {SIGMA_FC} fC, seed {SEED}")
print(f"wrote {path}")
