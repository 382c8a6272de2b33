#!/usr/bin/env python3
# Model gain bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchFailure, progress  # noqa: E402
import olotail_model as model  # noqa: E402
from bench import environment  # noqa: E402


def main():
    header, netlist, folder, corner, _ = environment()
    progress(f"corner {corner}, linear gain from the blocks alone")
    _, linear = blocks.linear_blocks(folder, header, netlist)
    gain = model.linear_gain_mv_fc(linear["detector"], linear["preamp"], linear["shaper"], linear["driver"])
    print(f"gain_mv_fc = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, KeyError) as failure:
        print(f"model gain bench: failed, {failure}", file=sys.stderr)
        sys.exit(1)
