#!/usr/bin/env python3
"""Settling run"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slotune import model_loop, ngspice, waves  # noqa: E402
from slotune.ringfit import fit  # noqa: E402
from slotune.settling import run  # noqa: E402


def main():
    corner = ngspice.Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    fitted = fit(corner, corner.folder / "settle" / "fits")
    fit_cpu = ngspice.cpu_seconds()
    result = run(corner, corner.folder / "settle", fitted)
    print(f"settle_error_ps = {result['settle_error_ps']:.3f}")
    print(f"window_ps = {result['window_ps']:.3f}")
    print(f"window_before_ps = {result['window_before_ps']:.3f}")
    print(f"signed_mean_ps = {result['signed_mean_ps']:.3f}")
    print(f"cycles = {result['cycles']}")
    print(f"start_error_ps = {abs(result['start_ps']):.3f}")
    print(f"start_offset_ppm = {result['offset_ppm']:.1f}")
    print(f"band = {result['band']}")
    print(f"lock_code = {result['lock_code']:.3f}")
    print(f"preset_code = {result['preset']}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.MeasureError, model_loop.ModelError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
