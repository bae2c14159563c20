"""Tempco bench: on-chip search at 27 C, then the trimmed part swept over temperature in normal mode."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from stavra_measure import MeasureError, box_tempco_ppm, code_bits, read_figures, search_done  # noqa: E402

TEMPERATURES = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85]


def ngspice(deck, folder, log_name):
    log = folder / log_name
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|Unable to open", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    return done.stdout


def prepare(root, folder):
    """Writes the top and the logic into the run folder and returns the include lines of every deck."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # The leaf cells come from signoff's netlist, so the top loses its own includes.
    top = (root / "cells/stavra_analog.spice").read_text()
    (folder / "analog_top.spice").write_text(re.sub(r"(?mi)^\.include .*$", "", top))
    # ngspice lower-cases the path in sim_args, so the compiled RTL is copied in and named relative.
    shutil.copy(root / "build/rtl/stavra_trim_cosim.vvp", folder / "stavra_trim_cosim.vvp")
    logic = (root / "benches/trim_logic.spice").read_text().replace("$ROOT/build/rtl/", "./")
    if "./stavra_trim_cosim.vvp" not in logic:
        raise MeasureError("benches/trim_logic.spice no longer names $ROOT/build/rtl/stavra_trim_cosim.vvp")
    (folder / "trim_logic.spice").write_text(logic)
    return [f'.include "{header}"', f'.include "{netlist}"', '.include "analog_top.spice"',
            f'.include "{os.environ["PDK_ROOT"]}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
            f".param vdd={os.environ['SIGNOFF_VDD']}"]


def search_code(root, folder, common):
    """On-chip search at 27 C. Returns the code shifted out and the DONE level."""
    search = folder / "tempco_search.sp"
    search.write_text("\n".join(["Stavra tempco: search at 27 C", *common, '.include "trim_logic.spice"', ".temp 27",
                                 (root / "benches/tempco_search.spice").read_text(), ".end", ""]))
    figures = read_figures(ngspice(search, folder, "search.log"), ["found_code", "done_v"])
    search_done(figures["done_v"][-1], float(os.environ["SIGNOFF_VDD"]))
    return int(figures["found_code"][-1]), figures["done_v"][-1]


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])
    common = prepare(root, folder)
    code, done_v = search_code(root, folder, common)

    bits = code_bits(code)
    sweep = folder / "tempco_sweep.sp"
    levels = [f".param trim{4 - index}={bit}" for index, bit in enumerate(bits)]
    sweep.write_text("\n".join(["Stavra tempco: trimmed part over temperature", *common, *levels,
                                (root / "benches/tempco_sweep.spice").read_text()
                                .replace("@TEMPERATURES@", " ".join(map(str, TEMPERATURES))), ".end", ""]))
    volts = read_figures(ngspice(sweep, folder, "sweep.log"), ["vref_at_temp"])["vref_at_temp"]
    if len(volts) != len(TEMPERATURES):
        raise MeasureError(f"the sweep printed {len(volts)} voltages for {len(TEMPERATURES)} temperatures")

    print(f"tempco_ppm = {box_tempco_ppm(TEMPERATURES, volts):.4f}")
    print(f"tempco_code = {code}")
    print(f"done_v = {done_v:.4f}")
    print(f"vref_min_mv = {min(volts) * 1000:.4f}")
    print(f"vref_max_mv = {max(volts) * 1000:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
