#!/usr/bin/env python3
"""KRIAS loop bench: Kp and Ki of the controller."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from krias import loopfit  # noqa: E402

folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    kp, ki_per_us, (low, high) = loopfit.fit_file(folder / "controller.txt")
except loopfit.LoopFitError as error:
    raise SystemExit(f"loop bench: {error}")

print(f"loop bench: PI band {low:.3g} to {high:.3g} Hz", flush=True)
print(f"kp = {kp:.4g}")
print(f"ki_per_us = {ki_per_us:.4g}")
