"""Logic bench: the self-checking testbench of stavra_trim around the model, and the reset test, in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stavra_measure import MeasureError, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def icarus(folder, name, sources, figures):
    compiled = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled),
                            *[str(ROOT / source) for source in sources]], capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on {name}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise MeasureError(f"{name} did not finish, see {folder / (name + '.log')}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("TEST"):
            print(line)
    return {key: values[-1] for key, values in read_figures(run.stdout, figures).items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = icarus(folder, "logic_tb", ["rtl/stavra_trim.sv", "model/stavra_model.sv", "benches/logic_tb.sv"],
                   ["bench_cases", "bench_failures"])
    reset = icarus(folder, "logic_reset_tb", ["rtl/stavra_trim.sv", "benches/logic_reset_tb.sv"],
                   ["reset_unknown_outputs"])
    if bench["bench_cases"] < 1:
        raise MeasureError("the logic testbench ran no case")
    print(f"bench_cases = {bench['bench_cases']:.0f}")
    print(f"bench_failures = {bench['bench_failures']:.0f}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
