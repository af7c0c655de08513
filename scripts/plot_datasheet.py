#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py   Datasheet plots from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT      = pathlib.Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "signoff/oliwid.toml"
CORNERS   = ("tt", "ss_cold", "ff_hot")
COLOURS   = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SINKS     = 8
T_REF     = 298.15
TARGET_UA = 2.0
READ_CODE = 16
WIDTH_IN  = 8.0
DPI       = 100


class SourceError(RuntimeError):
    """A file that a plot needs is missing or unreadable."""


# ---------------------------------------------------------------------------
# Run and source
# ---------------------------------------------------------------------------

def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise SourceError(f"missing or empty: {path}")
    return path


def netlist_source(run):
    """Which blocks the run simulated as extracted layout and which as schematic."""
    names = sorted(path.name for path in (run / "netlists").glob("*.spice"))
    if not names:
        raise SourceError(f"no netlists in {run / 'netlists'}")
    extracted = [name[:-6] for name in names if not name.endswith(".schematic.spice")]
    schematic = [name[:-16] for name in names if name.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def row_values(run):
    """Every judged value of the run, as row -> list of (where, value)."""
    values = {}
    with need(run / "spec/values.csv").open() as handle:
        for row in csv.DictReader(handle):
            try:
                values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
            except (KeyError, ValueError) as error:
                raise SourceError(f"{run / 'spec/values.csv'} is unreadable: {error}") from None
    return values


def value_at(values, row, where):
    found = [value for place, value in values.get(row, []) if place == where]
    if len(found) != 1:
        raise SourceError(f"spec/values.csv has {len(found)} values of {row} at {where}")
    return found[0]


def worst(values, row, largest=True):
    found = values.get(row)
    if not found:
        raise SourceError(f"spec/values.csv has no values of {row}")
    return (max if largest else min)(found, key=lambda item: item[1])


def caption(figure, run, commit, bench, source):
    figure.text(0.01, 0.01, f"Transistors: {source}.\nRun: signoff run signoff/oliwid.toml at {commit}, "
                f"bench {bench} ({run.name}/spec/{bench}).", fontsize=7, va="bottom")


def new_figure(height_in=4.2):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, height_in), dpi=DPI)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.9, bottom=0.22)
    return figure, axes


def save(figure, out):
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def model_listed():
    benches = tomllib.loads(CONFIG.read_text()).get("bench", [])
    return any(bench.get("name") == "model" for bench in benches)


CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def model_sweep(run, corner):
    """The model over every code, supply end and temperature, from the model bench's parameters at the corner."""
    params = sorted((run / "spec/model").glob(f"{corner}*/model_params.json"))
    if len(params) != 1:
        raise SourceError(f"{run / 'spec/model'} holds {len(params)} parameter files of {corner}, not one")
    out = run / "spec/model" / f"{corner}_sweep.csv"
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py"), "sweep", "--params", str(params[0]),
                           "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise SourceError(f"benches/model.py sweep of {params[0]} failed: {done.stderr.strip()[:200]}")
    try:
        with out.open() as handle:
            return {(float(row["temp_c"]), float(row["vdd"]), int(row["code"])): float(row["iout_a"])
                    for row in csv.DictReader(handle)}
    except (KeyError, ValueError) as error:
        raise SourceError(f"unreadable sweep {out}: {error}") from None


def model_curve(run, corner):
    """Model sink current against code at 25 C and the corner's supply."""
    if not model_listed():
        raise SourceError("signoff/oliwid.toml lists no model bench")
    points = model_sweep(run, corner)
    try:
        return [points[(25.0, CORNER_VDD[corner], code)] * 1e6 for code in range(32)]
    except KeyError as error:
        raise SourceError(f"the model sweep of {corner} has no point {error}") from None


# ---------------------------------------------------------------------------
# Current against temperature
# ---------------------------------------------------------------------------

def ptat_sweep(folder):
    """Mean sink current at each temperature of the ptat bench's log, and the trim code."""
    log = need(folder / "ptat.log").read_text()
    sweep = {}
    for line in log.splitlines():
        match = re.match(r"at(-?\d+)\s+(.*)$", line.strip())
        if match:
            values = [float(word) for word in match.group(2).split()]
            if len(values) != SINKS:
                raise SourceError(f"{folder / 'ptat.log'}: expected {SINKS} sinks in '{line.strip()}'")
            sweep[int(match.group(1)) - 100] = sum(values) / SINKS * 1e6
    if 25 not in sweep or len(sweep) < 3:
        raise SourceError(f"{folder / 'ptat.log'} holds no temperature sweep through 25 C")
    code = re.search(r"(?m)^code = (\d+)", need(folder / "command.log").read_text())
    if not code:
        raise SourceError(f"{folder / 'command.log'} gives no trim code")
    return dict(sorted(sweep.items())), int(code.group(1))


def plot_ptat(run, commit, source, values):
    figure, (axes, error_axes) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), dpi=DPI, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2]})
    figure.subplots_adjust(left=0.09, right=0.98, top=0.94, bottom=0.16, hspace=0.08)
    for corner in CORNERS:
        sweep, code = ptat_sweep(run / "spec/ptat" / corner)
        temps = list(sweep)
        line = [sweep[25] * (temp + 273.15) / T_REF for temp in temps]
        error = value_at(values, "ptat_error", corner)
        axes.plot(temps, list(sweep.values()), "o-", color=COLOURS[corner],
                  label=f"{corner}, code {code}, worst sink {error:.2f} % off its line")
        axes.plot(temps, line, "--", color=COLOURS[corner], linewidth=0.8)
        error_axes.plot(temps, [(current / point - 1) * 100 for current, point in zip(sweep.values(), line)],
                        "o-", color=COLOURS[corner])
    axes.plot([], [], "k--", linewidth=0.8, label="PTAT line through the 25 °C value")
    for limit, style in ((4, "--"), (2, ":")):
        for sign in (-1, 1):
            error_axes.axhline(sign * limit, color="grey", linewidth=0.8, linestyle=style)
    error_axes.set_ylim(-5, 5)
    error_axes.set_xlabel("Temperature (°C)")
    error_axes.set_ylabel("Off the line (%)")
    axes.set_ylabel("Sink current, mean of eight (µA)")
    axes.set_title("Trimmed sink current against temperature (limit ±4 %, stretch goal ±2 %)", fontsize=10)
    for panel in (axes, error_axes):
        panel.grid(alpha=0.3)
    axes.legend(fontsize=8)
    caption(figure, run, commit, "ptat", source)
    return figure


# ---------------------------------------------------------------------------
# Current against trim code
# ---------------------------------------------------------------------------

def range_codes(folder):
    """Sink currents of one range run as 32 lists of eight, from range_codes.txt."""
    values = {}
    for line in need(folder / "range_codes.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            values[int(words[0])] = float(words[1])
    if sorted(values) != list(range(32 * SINKS)):
        raise SourceError(f"{folder / 'range_codes.txt'} does not hold every sink at every code")
    return [[values[SINKS * code + sink] * 1e6 for sink in range(SINKS)] for code in range(32)]


def plot_range(run, commit, source, values):
    figure, axes = new_figure()
    codes = list(range(32))
    for corner in CORNERS:
        folders = sorted((run / "spec/range").glob(f"{corner}_temp_25_sample_*"))
        if not folders:
            raise SourceError(f"no range runs of {corner} in {run / 'spec/range'}")
        for index, folder in enumerate(folders):
            currents = range_codes(folder)
            axes.plot(codes, [sum(sinks) / SINKS for sinks in currents], color=COLOURS[corner], linewidth=0.6,
                      alpha=0.4, label=f"{corner}, {len(folders)} samples" if index == 0 else None)

        axes.plot(codes, model_curve(run, corner), color="black", linestyle=":", linewidth=1.2,
                  label=f"model, {corner}" if corner == CORNERS[0] else None)
    axes.axhline(TARGET_UA, color="grey", linewidth=0.8)
    axes.axvline(READ_CODE, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Sink current at 25 °C, mean of eight (µA)")
    status = ", transistors and model (dotted)"
    step_where, step = worst(values, "trim_lsb")
    cover_where, cover = worst(values, "trim_cover", largest=False)
    axes.set_title(f"Sink current against trim code, 25 °C{status}\nlargest step {step:.2f} % ({step_where}), "
                   f"least cover {cover:.2f} % ({cover_where})", fontsize=10)
    axes.set_xlim(0, 31)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    caption(figure, run, commit, "range", source)
    return figure


# ---------------------------------------------------------------------------
# Compliance
# ---------------------------------------------------------------------------

def compliance_curve(folder):
    with need(folder / "compliance.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    try:
        volts = [float(row["vout_v"]) for row in rows]
        sinks = [[float(row[f"iout{sink}_a"]) for row in rows] for sink in range(SINKS)]
    except (KeyError, ValueError) as error:
        raise SourceError(f"{folder / 'compliance.csv'} is unreadable: {error}") from None
    if 0.9 not in volts:
        raise SourceError(f"{folder / 'compliance.csv'} has no 0.9 V point")
    return volts, sinks


def plot_compliance(run, commit, source, values):
    figure, axes = new_figure()
    folders = sorted((run / "spec/compliance").glob("*"))
    if not folders:
        raise SourceError(f"no compliance runs in {run / 'spec/compliance'}")
    for folder in folders:
        volts, sinks = compliance_curve(folder)
        middle = volts.index(0.9)
        for sink, currents in enumerate(sinks):
            change = [(current / currents[middle] - 1) * 100 for current in currents]
            axes.plot(volts, change, "o-", markersize=3, linewidth=0.8,
                      label=f"{folder.name}, {currents[middle] * 1e6:.3f} µA at 0.9 V" if sink == 0 else None)
    for limit in (-2, 2):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel("Output voltage (V)")
    axes.set_ylabel("Change from 0.9 V (%)")
    where, change = worst(values, "compliance")
    axes.set_title(f"Sink current against output voltage, eight sinks, trimmed: {change:.3f} % at worst ({where})",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    caption(figure, run, commit, "compliance", source)
    return figure


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def ramp(path):
    """Time in µs, vdd, and the mean sink current in µA of one wrdata file."""
    lines = need(path).read_text().split("\n")
    names = lines[0].split()
    try:
        vdd_column = names.index("v(vdd)")
        sink_columns = [names.index(f"i(vm{sink})") for sink in range(SINKS)]
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise SourceError(f"{path} is unreadable: {error}") from None
    time = [row[0] * 1e6 for row in rows]
    vdd = [row[vdd_column] for row in rows]
    sinks = [sum(row[column] for column in sink_columns) / SINKS * 1e6 for row in rows]
    return time, vdd, sinks


def plot_startup(run, commit, source, values):
    figure, (supply, axes) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.0), dpi=DPI, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 3]})
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.19, hspace=0.08)
    for corner in CORNERS:
        folders = sorted((run / "spec/startup").glob(f"{corner}_temp_*"))
        if not folders:
            raise SourceError(f"no start-up runs of {corner} in {run / 'spec/startup'}")
        for folder in folders:
            time, vdd, sinks = ramp(folder / f"ramp_code{READ_CODE}.txt")
            cold = "_temp_-" in folder.name
            temp = folder.name.split("_temp_")[1]
            style = "--" if cold else "-"
            supply.plot(time, vdd, style, color=COLOURS[corner], linewidth=0.8)
            axes.plot(time, sinks, style, color=COLOURS[corner], linewidth=1.0, label=f"{corner}, {temp} °C")
    supply.set_ylabel("vdd (V)")
    where, settle = worst(values, "startup_settle")
    supply.set_title(f"Start-up after a 10 µs supply ramp, code {READ_CODE}, every node from zero\n"
                     f"settled within {settle:.1f} µs over codes 0, 16, 31 and the en edge ({where})", fontsize=10)
    axes.set_xlabel("Time from the start of the ramp (µs)")
    axes.set_ylabel("Sink current, mean of eight (µA)")
    axes.set_xlim(0, 60)
    for panel in (supply, axes):
        panel.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    caption(figure, run, commit, "startup", source)
    return figure


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Model over every code and temperature
# ---------------------------------------------------------------------------

def plot_model(run, commit, source, values):
    points = model_sweep(run, "tt")
    temps = sorted({temp for temp, vdd, code in points if vdd == CORNER_VDD["tt"]})
    figure, axes = new_figure()
    colours = plt.get_cmap("viridis")
    for code in range(32):
        axes.plot(temps, [points[(temp, CORNER_VDD["tt"], code)] * 1e6 for temp in temps], color=colours(code / 31),
                  linewidth=0.8, label=f"code {code}" if code in (0, 16, 31) else None)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Sink current (µA)")
    axes.set_title("Sink current against temperature at every trim code, tt, 1.8 V, real-number model", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Model: model/oliwid.sv, parameters fitted at tt by the model bench to the transistors."
                f"\nTransistors: {source}.\nRun: signoff run signoff/oliwid.toml at {commit}, bench model "
                f"({run.name}/spec/model), then benches/model.py sweep.", fontsize=7, va="bottom")
    return figure


# ---------------------------------------------------------------------------
# Low range
# ---------------------------------------------------------------------------

def low_ptat_sweep(folder):
    """Mean low-range sink current at each temperature of the ptat bench's log."""
    log = need(folder / "ptat.log").read_text()
    sweep = {}
    for line in log.splitlines():
        match = re.match(r"low_at(-?\d+)\s+(.*)$", line.strip())
        if match:
            values = [float(word) for word in match.group(2).split()]
            if len(values) != SINKS:
                raise SourceError(f"{folder / 'ptat.log'}: expected {SINKS} sinks in '{line.strip()}'")
            sweep[int(match.group(1)) - 100] = sum(values) / SINKS * 1e9
    if 25 not in sweep or len(sweep) < 3:
        raise SourceError(f"{folder / 'ptat.log'} holds no low-range sweep through 25 C")
    return dict(sorted(sweep.items()))


def low_checks(folder):
    """Transistor and model currents of the low-range check points at 1.8 V, by temperature."""
    curves = {}
    try:
        with need(folder / "model_check_low.csv").open() as handle:
            for row in csv.DictReader(handle):
                if float(row["vdd"]) == 1.8:
                    curves.setdefault(float(row["temp_c"]), []).append(
                        (int(row["code"]), float(row["transistor_a"]) * 1e9, float(row["model_a"]) * 1e9))
    except (KeyError, ValueError) as error:
        raise SourceError(f"{folder / 'model_check_low.csv'} is unreadable: {error}") from None
    if -40.0 not in curves or 85.0 not in curves:
        raise SourceError(f"{folder / 'model_check_low.csv'} lacks the temperature ends")
    return {temp: sorted(points) for temp, points in curves.items()}


def plot_low(run, commit, source, values):
    figure, (axes, code_axes) = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.2), dpi=DPI)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.86, bottom=0.27, wspace=0.25)
    for corner in CORNERS:
        sweep = low_ptat_sweep(run / "spec/ptat" / corner)
        temps = list(sweep)
        error = value_at(values, "low_ptat_error", corner)
        axes.plot(temps, list(sweep.values()), "o-", color=COLOURS[corner],
                  label=f"{corner}, {error:.2f} % off its line")
        axes.plot(temps, [sweep[25] * (temp + 273.15) / T_REF for temp in temps], "--", color=COLOURS[corner],
                  linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Sink current, mean of eight (nA)")
    axes.set_title("Trimmed at 2.0 µA, then low range", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)

    folders = sorted(path for path in (run / "spec/model").glob("tt*") if path.is_dir())
    if len(folders) != 1:
        raise SourceError(f"{run / 'spec/model'} holds {len(folders)} tt runs, not one")
    for temp, points in sorted(low_checks(folders[0]).items()):
        if temp not in (-40.0, 85.0):
            continue
        style = {"-40": "tab:blue", "85": "tab:red"}[f"{temp:g}"]
        codes = [code for code, _, _ in points]
        code_axes.plot(codes, [current for _, current, _ in points], "o", color=style, markersize=4,
                       label=f"transistors, {temp:g} °C")
        code_axes.plot(codes, [model for _, _, model in points], "-", color=style, linewidth=0.8,
                       label=f"model, {temp:g} °C")
    code_axes.set_xlabel("Trim code")
    code_axes.set_ylabel("Sink current, mean of eight (nA)")
    code_axes.set_title("Low range against code, tt, 1.8 V", fontsize=9)
    code_axes.set_xlim(0, 31)
    code_axes.grid(alpha=0.3)
    code_axes.legend(fontsize=7)
    figure.suptitle("Low range (low_range high), nominal parts", fontsize=10)
    figure.text(0.01, 0.01, f"Source: {source}.\nRun: signoff run signoff/oliwid.toml at {commit}, benches ptat "
                f"(left) and model (right, points the model's fit did not use), {run.name}/spec.",
                fontsize=7, va="bottom")
    return figure


# ---------------------------------------------------------------------------
# Supply rejection over the band
# ---------------------------------------------------------------------------

def rejection_curve(path):
    """Frequency in Hz and the rejection of one sink in %/V of one wrdata file."""
    lines = need(path).read_text().split("\n")
    names = lines[0].split()
    try:
        hz_column, value_column = names.index("hz"), names.index("rejection")
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
        hz = [row[hz_column] for row in rows]
        rejection = [row[value_column] for row in rows]
    except (ValueError, IndexError) as error:
        raise SourceError(f"{path} is unreadable: {error}") from None
    if not rows:
        raise SourceError(f"{path} holds no points")
    return hz, rejection


def plot_rejection(run, commit, source, values):
    figure, axes = new_figure()
    for corner in CORNERS:
        folder = run / "spec/psrr" / corner
        for low, style, label in ((0, "-", "2.0 µA"), (1, "--", "200 nA")):
            hz, rejection = rejection_curve(folder / f"psrr_range{low}.txt")
            axes.loglog(hz, rejection, style, color=COLOURS[corner], linewidth=1.0, label=f"{corner}, {label}")
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle=":")
    axes.axvspan(100, 1e7, color="grey", alpha=0.08)
    high = worst(values, "supply_rejection")
    low = worst(values, "low_supply_rejection")
    axes.set_title("Supply rejection of one sink, code 16, sink at 0.9 V\n"
                   f"largest from 100 Hz to 10 MHz: {high[1]:.2f} %/V at 2.0 µA ({high[0]}), "
                   f"{low[1]:.2f} %/V at 200 nA ({low[0]}); limit 1 %/V", fontsize=10)
    axes.set_xlabel("Ripple frequency (Hz)")
    axes.set_ylabel("(ΔI/I)/ΔV (%/V)")
    axes.set_xlim(1, 1e7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, ncol=3)
    caption(figure, run, commit, "psrr", source)
    return figure


PLOTS = {"ptat": plot_ptat, "range": plot_range, "compliance": plot_compliance, "startup": plot_startup,
         "model": plot_model, "low": plot_low, "rejection": plot_rejection}


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet plots from a run of signoff run signoff/oliwid.toml")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build/signoff/oliwid")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)

    try:
        report = json.loads(need(options.run / "report.json").read_text())
        if report.get("not_run"):
            raise SourceError(f"the run left checks out: {report['not_run']}")
        values = row_values(options.run)
        source = netlist_source(options.run)
        options.out.mkdir(parents=True, exist_ok=True)
        # every plot is drawn before any is written, so a missing source leaves doc/ as it was
        figures = {name: plot(options.run, options.commit, source, values) for name, plot in PLOTS.items()}
        for name, figure in figures.items():
            save(figure, options.out / f"oliwid_{name}.png")
    except (SourceError, json.JSONDecodeError, OSError) as error:
        print(f"plot_datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
