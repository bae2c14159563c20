"""Tempco bench: on-chip search at 27 C, then the trimmed part swept over temperature in normal mode."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import box_tempco_ppm  # noqa: E402
from stavra_runs import TEMPERATURES, run_bench, search_code, signoff_includes, sweep_trimmed  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = signoff_includes(folder)
    code, done_v = search_code(folder, common)
    volts = sweep_trimmed(folder, common, code)

    print(f"tempco_ppm = {box_tempco_ppm(TEMPERATURES, volts):.4f}")
    print(f"tempco_code = {code}")
    print(f"done_v = {done_v:.4f}")
    print(f"vref_min_mv = {min(volts) * 1000:.4f}")
    print(f"vref_max_mv = {max(volts) * 1000:.4f}")


if __name__ == "__main__":
    run_bench(main)
