import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import MeasureError, box_tempco_ppm, read_figures  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    figures = read_figures(log.read_text(), ["sweep_temp", "vx_at_temp"])
    temperatures = figures["sweep_temp"]
    volts = figures["vx_at_temp"]
    if len(temperatures) != len(volts):
        raise MeasureError(f"{len(temperatures)} temperatures but {len(volts)} voltages in {log}")

    print(f"tempco_ppm = {box_tempco_ppm(temperatures, volts):.4f}")
    print(f"vx_mv = {volts[temperatures.index(27.0)] * 1000:.4f}")
    print(f"vx_min_mv = {min(volts) * 1000:.4f}")
    print(f"vx_max_mv = {max(volts) * 1000:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
