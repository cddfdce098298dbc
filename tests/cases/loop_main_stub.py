"""Loop bench's main with stand-ins for its runs"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402
import slotune.settling  # noqa: E402
from slotune import waves  # noqa: E402

FITTED = {"band": 48, "lock": 40.2, "gain": 0.2}
RECORD = {"band": 48, "lock_code": 40.1, "start_s": 70.1e-12}


# Stand in for the ring fit, which fails when STUB_FAIL names it
def ring_fit(corner, folder):
    if os.environ.get("STUB_FAIL") == "fit":
        raise waves.MeasureError("stand-in failure of the ring fit")
    return dict(FITTED)


# Stand in for the settling run, which fails when STUB_FAIL names it
def settling_run(corner, folder, fitted):
    if fitted != FITTED:
        raise waves.MeasureError("the settling run did not get the fit")
    if os.environ.get("STUB_FAIL") == "settle":
        raise waves.MeasureError("stand-in failure of the settling run")
    return {"settle_error_ps": 8.25, "window_ps": 8.25, "window_before_ps": 8.5, "signed_mean_ps": -8.25,
            "cycles": 50, "offset_ppm": -1700.0, "start_ps": 70.5, "band": 48, "lock_code": 40.2,
            "preset": 36, "cpu_s": 2.0}


# Stand in for the ten-cycle run, which fails when STUB_FAIL names it
def ten_cycle_run(corner, fitted):
    if fitted != FITTED:
        raise waves.MeasureError("the ten-cycle run did not get the fit")
    if os.environ.get("STUB_FAIL") == "ten":
        raise waves.MeasureError("stand-in failure of the ten-cycle run")
    return RECORD, {"count_errors": 0, "correction_sign": 1, "integrator_sign": 1, "ten_start_ps": "70.100"}


# Stand in for the model loop on the phase step, which fails when STUB_FAIL names it
def model_step_run(corner, record):
    if record != RECORD:
        raise waves.MeasureError("the model step did not get the ten-cycle run's record")
    if os.environ.get("STUB_FAIL") == "step":
        raise waves.MeasureError("stand-in failure of the model step")
    return {"agreement_pct": "9.500"}


# Stand in for the whole loop, which fails when STUB_FAIL names it
def whole_loop(corner):
    if os.environ.get("STUB_FAIL") == "whole":
        raise waves.MeasureError("stand-in failure of the whole loop")
    return {"lock_error_ps": "6.000", "power_mw": "3.5000"}


loop.fit = ring_fit
slotune.settling.run = settling_run
loop.ten_cycle_run = ten_cycle_run
loop.model_step_run = model_step_run
loop.whole_loop = whole_loop
loop.main()
