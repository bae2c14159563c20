"""ngspice runs that the command benches share: the whole circuit's search at 27 C and its trimmed sweep."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from stavra_measure import MeasureError, code_bits, read_figures, search_done

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85]


def ngspice(deck, folder, log_name):
    log = folder / log_name
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|Unable to open",
                                         done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    return done.stdout


def write_deck(folder, name, title, lines):
    deck = folder / name
    deck.write_text("\n".join([title, *lines, ".end", ""]))
    return deck


def signoff_includes(folder):
    """Model and cell includes from signoff, the top wiring without its own includes, and the corner supply."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # The leaf cells come from signoff's netlist, so the top loses its own includes.
    top = (ROOT / "cells/stavra_analog.spice").read_text()
    (folder / "analog_top.spice").write_text(re.sub(r"(?mi)^\.include .*$", "", top))
    return [f'.include "{header}"', f'.include "{netlist}"', '.include "analog_top.spice"',
            f'.include "{os.environ["PDK_ROOT"]}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
            f".param vdd={os.environ['SIGNOFF_VDD']}"]


def search_code(folder, common):
    """Whole circuit with the co-simulated logic: the code that the on-chip search finds at 27 C."""
    # ngspice lower-cases the path in sim_args, so the compiled RTL is copied in and named relative.
    shutil.copy(ROOT / "build/rtl/stavra_trim_cosim.vvp", folder / "stavra_trim_cosim.vvp")
    logic = (ROOT / "benches/circuit/trim_logic.spice").read_text().replace("$ROOT/build/rtl/", "./")
    if "./stavra_trim_cosim.vvp" not in logic:
        raise MeasureError("benches/circuit/trim_logic.spice no longer names $ROOT/build/rtl/stavra_trim_cosim.vvp")
    (folder / "trim_logic.spice").write_text(logic)

    deck = write_deck(folder, "search.sp", "Stavra: on-chip search at 27 C",
                      [*common, '.include "trim_logic.spice"', ".temp 27",
                       (ROOT / "benches/circuit/tempco_search.spice").read_text()])
    figures = read_figures(ngspice(deck, folder, "search.log"), ["found_code", "done_v"])
    search_done(figures["done_v"][-1], float(os.environ["SIGNOFF_VDD"]))
    return int(figures["found_code"][-1]), figures["done_v"][-1]


def sweep_trimmed(folder, common, code, temperatures=TEMPERATURES):
    """Whole circuit in normal mode with TRIM at the code: VREF at each temperature."""
    levels = [f".param trim{4 - index}={bit}" for index, bit in enumerate(code_bits(code))]
    deck = write_deck(folder, "sweep.sp", "Stavra: trimmed part over temperature",
                      [*common, *levels, (ROOT / "benches/circuit/tempco_sweep.spice").read_text()
                       .replace("@TEMPERATURES@", " ".join(map(str, temperatures)))])
    volts = read_figures(ngspice(deck, folder, "sweep.log"), ["vref_at_temp"])["vref_at_temp"]
    if len(volts) != len(temperatures):
        raise MeasureError(f"the sweep printed {len(volts)} voltages for {len(temperatures)} temperatures")
    return volts


def icarus(folder, name, sources, overrides=()):
    """Compiles the sources with Icarus, runs them in the folder, and returns what they printed."""
    folder = Path(folder).resolve()
    compiled = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), *overrides,
                            *[str(ROOT / source) for source in sources]], capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on {name}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise MeasureError(f"{name} did not finish, see {folder / (name + '.log')}")
    return run.stdout


def run_bench(main, *arguments):
    """Runs a bench's main, and turns a failed measurement into an error line and exit status 1."""
    try:
        main(*arguments)
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
