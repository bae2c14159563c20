"""Plots the datasheet curves from the runs of doc/curves/run.sh into small PNGs in doc/, each marked as generated."""

import io
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from stavra_measure import (  # noqa: E402
    MeasureError, box_tempco_ppm, integrated_rms, loop_margin, lowest, read_columns, read_figures, value_at,
    worst_over_band)

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CONFIG = "doc/curves/stavra_curves.toml"
SIZE = (6.4, 4.0)
DPI = 100
PNG_LIMIT = 60_000
STARTUP_WINDOW_US = 40.0
LOADS = [(cload, iload) for cload in ["1p", "20p", "100p"] for iload in ["0.0", "10u", "100u"]]
EDGE_LOADS = ["1p", "20p"]
BLOCKS = ["stavra_bias", "stavra_core", "stavra_ladder", "stavra_buffer", "stavra_comparator"]
DIPS = ["0", "0.8", "1.2", "1.4", "1.45", "1.5", "1.6"]
WAKE_WINDOW_US = (-5.0, 45.0)


# RUN FOLDERS

def run_folder(runs, bench, name):
    folder = runs / bench / "spec" / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder")
    return folder


def text_of(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def figures_of(path, names):
    try:
        return read_figures(text_of(path), names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def named(path, measure, *values):
    try:
        return measure(*values)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def columns_of(path, count):
    columns = read_columns(path, count)
    # wrdata repeats the scale before each vector
    for column in columns[2::2]:
        if column != columns[0]:
            raise MeasureError(f"{path}: the scale columns differ")
    return columns


def netlist_of(folder):
    """How the run held the five analog blocks, read from its cells.spice."""
    text = text_of(folder / "cells.spice")
    drawn = [cell for cell in BLOCKS if f"* {cell}, extracted by Magic" in text]
    if len(drawn) == len(BLOCKS):
        return "all five blocks extracted"
    if drawn:
        raise MeasureError(f"{folder / 'cells.spice'}: only {', '.join(drawn)} extracted")
    return "schematics"


def temperature_of(folder):
    for deck in ["header.spice", "run.sp"]:
        if (folder / deck).is_file():
            match = re.search(r"(?m)^\.temp (-?[\d.]+)\s*$", text_of(folder / deck))
            if not match:
                raise MeasureError(f"{folder / deck}: no .temp line")
            return float(match[1])
    raise MeasureError(f"{folder}: neither header.spice nor run.sp")


def run_note(runs, bench, extra, netlist):
    commit = text_of(runs / "commit").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise MeasureError(f"{runs / 'commit'}: no commit id")
    return f"signoff sim {CONFIG} {bench}{extra}, {commit}, {netlist}"


# READING THE RUNS

def tempco_series(runs):
    """Transistors and model from the model bench, which searches at 27 C and sweeps the trimmed part."""
    series, netlists = {}, set()
    for corner in CORNERS:
        folder = run_folder(runs, "model", corner)
        path = folder / "model_points.dat"
        temperatures, transistors, model = read_columns(path, 3)
        figures = figures_of(folder / "command.log", ["model_code", "model_error_mv"])
        tempco = named(path, box_tempco_ppm, temperatures, transistors)
        label = f"{corner}, code {figures['model_code'][-1]:.0f}, {tempco:.1f} ppm/C"
        series[label] = [(temperature, volt * 1000) for temperature, volt in zip(temperatures, transistors)]
        series[f"{corner} model, within {figures['model_error_mv'][-1]:.2f} mV"] = [
            (temperature, volt * 1000) for temperature, volt in zip(temperatures, model)]
        netlists.add(netlist_of(folder))
    return series, netlists


def supply_curves(runs):
    curves, netlists = {}, set()
    for corner in CORNERS:
        folder = run_folder(runs, "supply", corner)
        code = figures_of(folder / "command.log", ["trimmed_code"])["trimmed_code"][-1]
        supply, vref = columns_of(folder / "vref_supply.dat", 2)
        if abs(supply[0] - 1.6) > 1e-6 or abs(supply[-1] - 2.0) > 1e-6:
            raise MeasureError(f"{folder / 'vref_supply.dat'}: the sweep does not run from 1.6 V to 2.0 V")
        label = f"{corner}, {temperature_of(folder):g} C, code {code:.0f}"
        curves[label] = (supply, [volt * 1000 for volt in vref])
        netlists.add(netlist_of(folder))
    return curves, netlists


def transfer_levels(runs):
    folder = run_folder(runs, "trim_transfer", "tt")
    names = [f"vref_mv_code{code}" for code in range(32)]
    figures = figures_of(folder / "run.log", names)
    return [figures[name][-1] for name in names], temperature_of(folder), netlist_of(folder)


def startup_waves(runs):
    waves, netlists = {}, set()
    for corner in CORNERS:
        folder = run_folder(runs, "startup", corner)
        time, vref, _, vdd = columns_of(folder / "startup.dat", 4)
        if time[-1] * 1e6 < STARTUP_WINDOW_US:
            raise MeasureError(f"{folder / 'startup.dat'}: ends at {time[-1] * 1e6:g} us")
        model_time, _, model_vref = read_columns(run_folder(runs, "model", corner) / "model_startup.dat", 3)
        waves[corner] = ([value * 1e6 for value in time], vref, vdd, model_time, model_vref)
        netlists.add(netlist_of(folder))
    return waves, netlists


def worst_loops(runs):
    loops, netlists = {}, set()
    for corner in CORNERS:
        margins = {}
        for cload, iload in LOADS:
            folder = run_folder(runs, "stability", f"{corner}_cload_{cload}_iload_{iload}")
            margins[(cload, iload)] = figures_of(folder / "post.log", ["pm_deg"])["pm_deg"][-1]
        cload, iload = lowest(margins)
        folder = run_folder(runs, "stability", f"{corner}_cload_{cload}_iload_{iload}")
        frequency, gain_db, _, phase_deg = columns_of(folder / "loop_gain.dat", 4)
        margin, ugf = named(folder / "loop_gain.dat", loop_margin, frequency, gain_db, phase_deg)
        if abs(margin - margins[(cload, iload)]) > 0.5:
            raise MeasureError(f"{folder}: the curve gives {margin:.2f} deg, the bench {margins[(cload, iload)]:.2f} deg")
        load = "0 A" if iload == "0.0" else iload.replace("u", " uA")
        label = f"{corner}, {cload.replace('p', ' pF')}, {load}: PM {margin:.1f} deg at {ugf / 1e3:.0f} kHz"
        loops[label] = (frequency, gain_db, phase_deg)
        netlists.add(netlist_of(folder))
    return loops, netlists


def psrr_curves(runs):
    curves, netlists = {}, set()
    for corner in CORNERS:
        for cload in EDGE_LOADS:
            folder = run_folder(runs, "psrr_ac", f"{corner}_cload_{cload}")
            frequency, psrr_db = columns_of(folder / "psrr_ac.dat", 2)
            worst, where = named(folder / "psrr_ac.dat", worst_over_band, frequency, psrr_db, 10.0, frequency[-1])
            label = f"{corner}, {cload.replace('p', ' pF')}: worst {worst:.1f} dB at {where / 1e3:.0f} kHz"
            curves[label] = (frequency, psrr_db)
            netlists.add(netlist_of(folder))
    return curves, netlists


def edge_waves(runs, bench, columns):
    """VREF against time in us for each corner and load, and the supply where the bench writes it."""
    waves, netlists = {}, set()
    for corner in CORNERS:
        for cload in EDGE_LOADS:
            folder = run_folder(runs, bench, f"{corner}_cload_{cload}")
            data = columns_of(folder / f"{bench}.dat", 2 * columns)
            waves[(corner, cload)] = ([value * 1e6 for value in data[0]], *data[1::2])
            netlists.add(netlist_of(folder))
    return waves, netlists


def wake_waves(runs):
    """VREF of the whole circuit after EN rises, at each corner."""
    waves, netlists = {}, set()
    for corner in CORNERS:
        folder = run_folder(runs, "wake", corner)
        rise = figures_of(folder / "run.log", ["en_rise_s"])["en_rise_s"][-1]
        settle = figures_of(folder / "post.log", ["settle_us"])["settle_us"][-1]
        time, vref, _, _, _, _ = columns_of(folder / "wake.dat", 6)
        waves[corner] = ([(value - rise) * 1e6 for value in time], vref, settle)
        netlists.add(netlist_of(folder))
    return waves, netlists


def dip_waves(runs):
    """VREF and VDD at tt through a 10 us dip of each depth."""
    waves, netlists = {}, set()
    for dip in DIPS:
        folder = run_folder(runs, "brownout", f"tt_vdip_{float(dip)}")
        figures = figures_of(folder / "post.log", ["vref_lowest_mv", "recover_us"])
        start = figures_of(folder / "run.log", ["dip_s"])["dip_s"][-1]
        time, vref, _, vdd = columns_of(folder / "brownout.dat", 4)
        waves[dip] = ([(value - start) * 1e6 for value in time], vref, vdd,
                      figures["vref_lowest_mv"][-1], figures["recover_us"][-1])
        netlists.add(netlist_of(folder))
    return waves, netlists


def noise_curve(runs):
    folder = run_folder(runs, "noise", "tt")
    frequency, density = columns_of(folder / "noise_density.dat", 2)
    total = named(folder / "noise_density.dat", integrated_rms, frequency, density)
    printed = figures_of(folder / "command.log", ["noise_total_uv"])["noise_total_uv"][-1] * 1e-6
    if abs(total - printed) > 0.02 * printed:
        raise MeasureError(f"{folder}: the density integrates to {total * 1e6:.1f} uV, ngspice gave {printed * 1e6:.1f} uV")
    return frequency, density, total, netlist_of(folder)


# PLOTS

def one_netlist(netlists):
    if len(netlists) != 1:
        raise MeasureError(f"the corners ran on different netlists: {', '.join(sorted(netlists))}")
    return netlists.pop()


def save(figure, name, title, note):
    from matplotlib import pyplot
    from PIL import Image, PngImagePlugin

    figure.suptitle(title, fontsize=10, y=0.98)
    figure.text(0.5, 0.935, textwrap.fill(note, 125), ha="center", va="top", fontsize=6.5, color="0.35")
    drawn = io.BytesIO()
    figure.savefig(drawn, dpi=DPI, format="png")
    pyplot.close(figure)

    # A 64-colour palette keeps each curve well under the size limit.
    image = Image.open(drawn).convert("RGB").quantize(colors=64)
    marks = PngImagePlugin.PngInfo()
    marks.add_text("Comment", f"Generated by doc/plot_curves.py ({note}).")
    png = ROOT / "doc" / name
    image.save(png, pnginfo=marks, optimize=True)
    if png.stat().st_size > PNG_LIMIT:
        raise MeasureError(f"{png}: {png.stat().st_size} bytes, over {PNG_LIMIT}")
    print(f"wrote doc/{name}")


def axes(rows=1):
    # matplotlib is loaded only to draw, so a missing run fails the same way without it.
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(rows, 1, figsize=SIZE, sharex=rows > 1)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.86, bottom=0.13, hspace=0.08)
    return figure, panels


def plot_tempco(series, note, name="stavra_vref_temp.png"):
    """series: label to list of (temperature in C, VREF in mV)."""
    figure, panel = axes()
    for label, points in series.items():
        corner = label.split(",")[0].split(" ")[0]
        if " model" in label.split(",")[0]:
            panel.plot(*zip(*points), linestyle="--", linewidth=1, label=label, color=COLOURS.get(corner))
        else:
            panel.plot(*zip(*points), marker="o", markersize=3, linewidth=0, label=label, color=COLOURS.get(corner))
    panel.set_xlabel("temperature (C)")
    panel.set_ylabel("VREF (mV)")
    panel.grid(alpha=0.3)
    panel.legend(fontsize=8)
    save(figure, name, "Trimmed VREF against temperature", note)


def plot_supply(curves, note):
    figure, panel = axes()
    for label, (supply, vref) in curves.items():
        panel.plot(supply, vref, label=label, color=COLOURS[label.split(",")[0]])
    panel.set_xlabel("VDD (V)")
    panel.set_ylabel("VREF (mV)")
    panel.grid(alpha=0.3)
    panel.legend(fontsize=8)
    save(figure, "stavra_vref_supply.png", "Trimmed VREF against supply", note)


def plot_transfer(levels, temperature, note):
    figure, panel = axes()
    panel.plot(range(32), levels, marker="o", markersize=3, color=COLOURS["tt"], label=f"tt, {temperature:g} C")
    panel.axhline(600, color="0.5", linewidth=0.8, linestyle="--")
    panel.set_xlabel("TRIM code")
    panel.set_ylabel("VREF (mV)")
    panel.set_xticks(range(0, 32, 4))
    panel.grid(alpha=0.3)
    panel.legend(fontsize=8)
    save(figure, "stavra_trim_transfer.png", "VREF against trim code, normal mode", note)


def plot_startup(waves, note):
    figure, panel = axes()
    for corner, (time, vref, vdd, model_time, model_vref) in waves.items():
        shown = [index for index, value in enumerate(time) if value <= STARTUP_WINDOW_US]
        panel.plot([time[i] for i in shown], [vdd[i] for i in shown], color=COLOURS[corner], linestyle="--",
                   linewidth=1, label=f"VDD, {corner}")
        panel.plot([time[i] for i in shown], [vref[i] for i in shown], color=COLOURS[corner], label=f"VREF, {corner}")
        shown = [index for index, value in enumerate(model_time) if value <= STARTUP_WINDOW_US]
        panel.plot([model_time[i] for i in shown], [model_vref[i] for i in shown], color=COLOURS[corner],
                   linestyle=":", linewidth=1.5, label=f"model, {corner}")
    panel.set_xlabel("time (us)")
    panel.set_ylabel("voltage (V)")
    panel.set_xlim(0, STARTUP_WINDOW_US)
    panel.grid(alpha=0.3)
    panel.legend(fontsize=7, ncol=3, loc="center right")
    save(figure, "stavra_startup.png", "Start-up with a 10 us supply ramp", note)


def plot_loop(loops, note):
    figure, (gain_panel, phase_panel) = axes(rows=2)
    for label, (frequency, gain_db, phase_deg) in loops.items():
        colour = COLOURS[label.split(",")[0]]
        gain_panel.semilogx(frequency, gain_db, color=colour, label=label)
        phase_panel.semilogx(frequency, phase_deg, color=colour)
    gain_panel.axhline(0, color="0.5", linewidth=0.8)
    phase_panel.axhline(-180, color="0.5", linewidth=0.8)
    gain_panel.set_ylabel("loop gain (dB)")
    phase_panel.set_ylabel("phase (deg)")
    phase_panel.set_xlabel("frequency (Hz)")
    for panel in (gain_panel, phase_panel):
        panel.grid(alpha=0.3, which="both")
    gain_panel.legend(fontsize=7)
    save(figure, "stavra_buffer_loop.png", "Buffer loop gain at the load of lowest phase margin", note)


def plot_psrr(curves, note):
    figure, panel = axes()
    for label, (frequency, psrr_db) in curves.items():
        panel.semilogx(frequency, psrr_db, label=label, color=COLOURS[label.split(",")[0]],
                       linestyle=":" if " 1 pF" in label else "-")
    panel.set_xlabel("frequency (Hz)")
    panel.set_ylabel("supply rejection (dB)")
    panel.grid(alpha=0.3, which="both")
    panel.legend(fontsize=8)
    save(figure, "stavra_psrr.png", "Supply rejection at VREF, normal mode, mid code", note)


def plot_supply_step(waves, note):
    figure, (supply_panel, vref_panel) = axes(rows=2)
    for (corner, cload), (time, vref, vdd) in waves.items():
        style = "-" if cload == "20p" else ":"
        start = next(index for index, value in enumerate(time) if value >= 140)
        before = vref[start]
        if cload == EDGE_LOADS[0]:
            supply_panel.plot(time[start:], vdd[start:], color=COLOURS[corner], label=corner)
        vref_panel.plot(time[start:], [(value - before) * 1000 for value in vref[start:]], color=COLOURS[corner],
                        linestyle=style, label=f"{corner}, {cload.replace('p', ' pF')}")
    supply_panel.set_ylabel("VDD (V)")
    vref_panel.set_ylabel("VREF change (mV)")
    vref_panel.set_xlabel("time (us)")
    for panel in (supply_panel, vref_panel):
        panel.grid(alpha=0.3)
    vref_panel.legend(fontsize=7, ncol=3)
    save(figure, "stavra_supply_step.png", "VREF through a 0.2 V supply step with 1 us edges, mid code", note)


def plot_load_step(waves, note):
    figure, panel = axes()
    for (corner, cload), (time, vref) in waves.items():
        shown = [index for index, value in enumerate(time) if 95 <= value <= 160]
        panel.plot([time[i] for i in shown], [vref[i] * 1000 for i in shown], color=COLOURS[corner],
                   linestyle="-" if cload == "20p" else ":", label=f"{corner}, {cload.replace('p', ' pF')}")
    panel.set_xlabel("time (us)")
    panel.set_ylabel("VREF (mV)")
    panel.grid(alpha=0.3)
    panel.legend(fontsize=7, ncol=3)
    save(figure, "stavra_load_step.png", "VREF through a 0 to 100 uA load step with 100 ns edges at 100 us and 140 us",
         note)


def plot_wake(waves, note):
    figure, panel = axes()
    for corner, (time, vref, settle) in waves.items():
        shown = [i for i, value in enumerate(time) if WAKE_WINDOW_US[0] <= value <= WAKE_WINDOW_US[1]]
        panel.plot([time[i] for i in shown], [vref[i] * 1000 for i in shown], color=COLOURS[corner],
                   label=f"{corner}, within 1 % after {settle:.1f} us")
    panel.set_xlabel("time after EN rises (us)")
    panel.set_ylabel("VREF (mV)")
    panel.set_xlim(*WAKE_WINDOW_US)
    panel.grid(alpha=0.3)
    panel.legend(fontsize=7, loc="lower right")
    save(figure, "stavra_wake.png", "Wake-up: VREF after EN rises, 140 us after power-down, mid code, 10 pF", note)


def plot_dips(waves, note):
    from matplotlib import colormaps

    figure, (supply_panel, vref_panel) = axes(rows=2)
    shades = colormaps["viridis"]
    for index, (dip, (time, vref, vdd, lowest_mv, recover_us)) in enumerate(waves.items()):
        colour = shades(index / max(1, len(waves) - 1))
        shown = [i for i, value in enumerate(time) if -5 <= value <= 60]
        supply_panel.plot([time[i] for i in shown], [vdd[i] for i in shown], color=colour)
        vref_panel.plot([time[i] for i in shown], [vref[i] * 1000 for i in shown], color=colour,
                        label=f"to {dip} V: lowest {lowest_mv:.0f} mV, in 1 % {recover_us:.1f} us after")
    supply_panel.set_ylabel("VDD (V)")
    vref_panel.set_ylabel("VREF (mV)")
    vref_panel.set_xlabel("time after VDD starts to fall (us)")
    for panel in (supply_panel, vref_panel):
        panel.grid(alpha=0.3)
    vref_panel.legend(fontsize=6, ncol=2, loc="lower right")
    save(figure, "stavra_dips.png", "VREF through 10 us supply dips of each depth, 1 us edges, tt, mid code", note)


def plot_noise(frequency, density, total, note):
    figure, panel = axes()
    panel.loglog(frequency, [value * 1e9 for value in density], color=COLOURS["tt"],
                 label=f"tt, {total * 1e6:.0f} uV rms from 10 Hz to 10 MHz")
    panel.set_xlabel("frequency (Hz)")
    panel.set_ylabel("noise at VREF (nV/rtHz)")
    panel.grid(alpha=0.3, which="both")
    panel.legend(fontsize=8)
    save(figure, "stavra_noise.png", "Output noise density at VREF, normal mode, 10 pF", note)


def main():
    arguments = sys.argv[1:]
    # --only wake,dips plots the mode curves alone from a run of those benches
    only = None
    if "--only" in arguments:
        at = arguments.index("--only")
        if at + 1 >= len(arguments):
            raise MeasureError("--only needs a list of plots")
        only = set(arguments[at + 1].split(","))
        if not only <= {"wake", "dips"}:
            raise MeasureError(f"--only takes wake and dips, not {', '.join(sorted(only - {'wake', 'dips'}))}")
        del arguments[at:at + 2]
    runs = Path(arguments[0]) if arguments else ROOT / "build/curves"
    corners = " --corner tt,ss_cold,ff_hot"
    if only is not None:
        if "wake" in only:
            wake, wake_netlists = wake_waves(runs)
        if "dips" in only:
            dips, dip_netlists = dip_waves(runs)
        if "wake" in only:
            plot_wake(wake, run_note(runs, "wake", corners, one_netlist(wake_netlists)))
        if "dips" in only:
            plot_dips(dips, run_note(runs, "brownout", " --corner tt --at vdip=" + ",".join(DIPS),
                                     one_netlist(dip_netlists)))
        return
    corners = " --corner tt,ss_cold,ff_hot"
    # Every run is read and checked before the first PNG is written.
    tempco, tempco_netlists = tempco_series(runs)
    supply, supply_netlists = supply_curves(runs)
    levels, transfer_temperature, transfer_netlist = transfer_levels(runs)
    waves, startup_netlists = startup_waves(runs)
    loops, loop_netlists = worst_loops(runs)
    psrr, psrr_netlists = psrr_curves(runs)
    supply_steps, supply_step_netlists = edge_waves(runs, "supply_step", 2)
    load_steps, load_step_netlists = edge_waves(runs, "load_step", 1)
    frequency, density, total, noise_netlist = noise_curve(runs)
    wake, wake_netlists = wake_waves(runs)
    dips, dip_netlists = dip_waves(runs)
    notes = {
        "tempco": run_note(runs, "model", corners, one_netlist(tempco_netlists)),
        "supply": run_note(runs, "supply", corners, one_netlist(supply_netlists)),
        "transfer": run_note(runs, "trim_transfer", " --corner tt", transfer_netlist),
        "startup": run_note(runs, "startup model", corners, one_netlist(startup_netlists)),
        "loop": run_note(runs, "stability", corners + " --at iload=0,10u,100u --at cload=1p,20p,100p",
                         one_netlist(loop_netlists)),
        "psrr": run_note(runs, "psrr_ac", corners + " --at cload=1p,20p", one_netlist(psrr_netlists)),
        "supply_step": run_note(runs, "supply_step", corners + " --at cload=1p,20p", one_netlist(supply_step_netlists)),
        "load_step": run_note(runs, "load_step", corners + " --at cload=1p,20p", one_netlist(load_step_netlists)),
        "noise": run_note(runs, "noise", " --corner tt", noise_netlist),
        "wake": run_note(runs, "wake", corners, one_netlist(wake_netlists)),
        "dips": run_note(runs, "brownout", " --corner tt --at vdip=" + ",".join(DIPS), one_netlist(dip_netlists)),
    }

    plot_tempco(tempco, notes["tempco"])
    plot_supply(supply, notes["supply"])
    plot_transfer(levels, transfer_temperature, notes["transfer"])
    plot_startup(waves, notes["startup"])
    plot_loop(loops, notes["loop"])
    plot_psrr(psrr, notes["psrr"])
    plot_supply_step(supply_steps, notes["supply_step"])
    plot_load_step(load_steps, notes["load_step"])
    plot_noise(frequency, density, total, notes["noise"])
    plot_wake(wake, notes["wake"])
    plot_dips(dips, notes["dips"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plot_curves: {error}")
