"""Logic bench: the self-checking testbench of stavra_trim around the model, and the reset test, in Icarus."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import MeasureError, read_figures  # noqa: E402
from stavra_runs import ROOT, icarus, run_bench  # noqa: E402


def run(folder, name, sources, figures):
    printed = icarus(folder, name, sources)
    for line in printed.splitlines():
        if line.startswith("FAIL") or line.startswith("TEST"):
            print(line)
    return {key: values[-1] for key, values in read_figures(printed, figures).items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = run(folder, "logic_tb", ["rtl/stavra_trim.sv", "model/stavra_model.sv", "benches/logic/logic_tb.sv"],
                   ["bench_cases", "bench_failures", "brownout_search_code"])
    reset = run(folder, "logic_reset_tb", ["rtl/stavra_trim.sv", "benches/logic/logic_reset_tb.sv"],
                   ["reset_unknown_outputs"])
    if bench["bench_cases"] < 1:
        raise MeasureError("the logic testbench ran no case")
    print(f"bench_cases = {bench['bench_cases']:.0f}")
    print(f"bench_failures = {bench['bench_failures']:.0f}")
    print(f"brownout_search_code = {bench['brownout_search_code']:.0f}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']:.0f}")


if __name__ == "__main__":
    run_bench(main)
