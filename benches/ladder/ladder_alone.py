import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import read_figures, step_error_lsb  # noqa: E402

log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
volts = read_figures(log, ["tap_v"])["tap_v"]
lsb_mv = (volts[-1] - volts[0]) / (len(volts) - 1) * 1000
print(f"step_error_lsb = {step_error_lsb(volts):.4g}")
print(f"lsb_mv = {lsb_mv:.4g}")
