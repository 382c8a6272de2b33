#!/usr/bin/env python3
"""Ion-tail doublet fit"""

import argparse
import sys

import numpy as np
from scipy import optimize, signal

T0 = 1e-9            # avalanche time constant
CUT = 1e-6           # tail cut-off
TAU_F = 102e-9       # Rf (Cf + Cin / (A + 1)), preamp feedback time constant
TAU_OUT = 1.5e-9     # 500 ohm on-chip load with 3 pF of pad and receiver
PEAKING = 13e-9      # nominal peaking time
SCALES = (0.8, 0.9, 1.0, 1.1, 1.2)   # every on-chip RC product moves together
STEP = 0.05e-9
TIME = np.arange(0.0, 1.6e-6, STEP)


def avalanche_current(time):
    """I0 / (1 + t / t0), cut at 1 us, scaled to unit charge."""
    current = np.where(time < CUT, 1.0 / (1.0 + time / T0), 0.0)
    return current / (current.sum() * STEP)


def delta_current(time):
    """Unit charge in 1 ns."""
    current = np.where(time < 1e-9, 1.0, 0.0)
    return current / (current.sum() * STEP)


def chain(tau_1, tau_z, tau_p, tau, scale=1.0):
    """Preamp, first doublet, four real poles, tail doublet and output pole."""
    zeros = [-1 / (TAU_F * scale), -1 / (tau_z * scale)]
    poles = ([-1 / (TAU_F * scale), -1 / (tau_1 * scale), -1 / (tau_p * scale)]
             + [-1 / (tau * scale)] * 4 + [-1 / (TAU_OUT * np.sqrt(scale))])
    return signal.ZerosPolesGain(zeros, poles, 1.0)


def response(system, current):
    _, output, _ = signal.lsim(system, current, TIME)
    return output


def peak_and_residue(output):
    """Peak time, and the largest excursion 40 to 300 ns after the peak as a share of the peak."""
    output = np.asarray(output, dtype=float)
    if output.shape != TIME.shape or not np.all(np.isfinite(output)):
        raise ValueError("the response must be finite and sampled on TIME")
    index = int(np.argmax(output))
    if output[index] <= 0:
        raise ValueError("the response has no positive peak")
    peak_time = TIME[index]
    window = (TIME >= peak_time + 40e-9) & (TIME <= peak_time + 300e-9)
    return peak_time, float(np.max(np.abs(output[window])) / output[index])


def worst_residue(values):
    tau_1, tau_z, tau_p, tau = values
    current = avalanche_current(TIME)
    return max(peak_and_residue(response(chain(tau_1, tau_z, tau_p, tau, scale), current))[1]
               for scale in SCALES)


def peaking(values, scale=1.0):
    tau_1, tau_z, tau_p, tau = values
    return peak_and_residue(response(chain(tau_1, tau_z, tau_p, tau, scale), delta_current(TIME)))[0]


def fit(tau_1_max):
    """Least worst-case residue over the RC spread, with the nominal peaking held at 13 ns."""
    def cost(logs):
        values = np.exp(logs) * 1e-9
        values[0] = min(values[0], tau_1_max)
        return worst_residue(values) + 0.05 * abs(peaking(values) - PEAKING) / 1e-9

    start = np.log([20.0, 45.0, 2.7, 3.0])
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"maxiter": 400, "xatol": 1e-3, "fatol": 1e-6})
    values = np.exp(result.x) * 1e-9
    values[0] = min(values[0], tau_1_max)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau1-max", type=float, default=20e-9,
                        help="longest first-doublet pole, set by the preamp load it allows")
    arguments = parser.parse_args()

    print("fitting the doublets over RC scaled 0.8 to 1.2", file=sys.stderr)
    values = fit(arguments.tau1_max)
    tau_1, tau_z, tau_p, tau = values
    print(f"first doublet: zero {TAU_F * 1e9:.1f} ns, pole {tau_1 * 1e9:.1f} ns")
    print(f"tail doublet:  zero {tau_z * 1e9:.1f} ns, pole {tau_p * 1e9:.2f} ns")
    print(f"real poles:    4 x {tau * 1e9:.2f} ns")
    for scale in SCALES:
        current = avalanche_current(TIME)
        _, residue = peak_and_residue(response(chain(*values, scale), current))
        print(f"RC x {scale:.1f}: peaking {peaking(values, scale) * 1e9:5.1f} ns, residue {100 * residue:4.2f} %")


if __name__ == "__main__":
    main()
