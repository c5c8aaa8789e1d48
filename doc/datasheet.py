#!/usr/bin/env python3
"""Writes the datasheet's result tables and curves from one sign-off run and the loop model fitted in it."""

import argparse
import csv
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

from model import fit, measure  # noqa: E402
from model import loop as loopmodel  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.md"
FIGURES = ROOT / "doc" / "figures"
BEGIN = "<!-- results: written by doc/datasheet.py (make datasheet) from the run named below; edit that script -->"
END = "<!-- results: end -->"
FIGURE_NOTE = "Written by doc/datasheet.py (make datasheet) from a sign-off run and the loop model fitted in it"
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)

# every row of the specification, in the datasheet's words
LABELS = {
    "density_typical": "bitstream density at +2 g, last 128 of 256 cycles, at tt",
    "density": "bitstream density at +2 g, last 128 of 256 cycles",
    "agreement": "density against the fitted model, same cycles, noise off",
    "power": "mean power of every supply over the loop transient (mW)",
    "settling": "charge amplifier settling to 0.1 % (ns)",
    "pm_ca_dm": "phase margin, charge amplifier differential (deg)",
    "pm_ca_cm": "phase margin, charge amplifier common mode (deg)",
    "pm_p": "phase margin, P stage (deg)",
    "pm_i": "phase margin, integrator (deg)",
    "pm_vcmi": "phase margin, vcmi buffer (deg)",
    "startup": "bias start-up (us)",
    "vcmi_error": "vcmi error at the end of phi_rst (mV)",
    "noise": "charge amplifier input noise at 100 kHz, .noise estimate (nV/rtHz)",
    "nonlinearity": "nonlinearity over -4 to +4 g, 200 ms a level (ppm of 4 g)",
    "nonlinearity_stretch": "the same against the stretch limit (ppm of 4 g)",
    "nonlinearity_p_only": "nonlinearity in P-only mode (ppm of 4 g)",
    "displacement_ratio": "mean displacement at +4 g over that in P-only mode, worst of four seeds",
    "dynamic_range": "dynamic range in 100 Hz (dB)",
    "offset_mean": "charge amplifier input offset after CDS, mean of 10 mismatch samples (uV)",
    "offset_sigma": "charge amplifier input offset after CDS, sigma of 10 mismatch samples (uV)",
    "area": "charge amplifier core, bounding box (um2)",
    "bit_error": "bit-dependent error at the P sample (mV)",
    "ca_output_offset": "charge amplifier output offset after CDS, no mismatch (mV)",
    "integral_corner_highest": "integral corner at Kp = 0.5, top ki code (Hz)",
    "integral_corner_default": "integral corner at Kp = 1, top ki code (Hz)",
    "integral_product_low": "comparator weight times C3/C4 over its design value, lowest of the ki codes",
    "integral_product_high": "the same, highest of the ki codes",
    "integrator_dc_gain": "integrator DC gain",
    "comparator_plus_1mv": "comparator decision for +1 mV from either held bit",
    "comparator_minus_1mv": "comparator decision for -1 mV from either held bit",
    "comparator_resolve": "comparator resolve time (ns)",
    "electrode_edge": "slowest electrode edge (ns)",
    "recovery_rate": "integrator error decay over 32 cycles against the model's",
    "loop_cpu": "loop transient CPU time, one thread (min)",
    "loop_reruns": "loop transient chunks rerun",
    "decimator_mismatches": "decimator words that differ from the reference",
    "decimator_reset_unknowns": "decimator unknown output bits after reset",
    "flow_violations": "decimator routing violations",
    "setup_slack_slow": "decimator setup slack, slow library, 5 % derate (ns)",
    "hold_slack_slow": "decimator hold slack, slow library, 5 % derate (ns)",
    "setup_slack_fast": "decimator setup slack, fast library, 5 % derate (ns)",
    "hold_slack_fast": "decimator hold slack, fast library, 5 % derate (ns)",
    "core_dc_gain": "charge amplifier core open-loop DC gain in hold (dB)",
}

# printed beside the rows: (label, bench, figure, format)
PRINTED = [
    ("first cycle at which transistor and model bitstreams part", "loop", "parting_cycle", "{:.0f}"),
    ("first P sample, transistors (mV)", "loop", "p_first_mv", "{:.3f}"),
    ("first P sample, fitted model (mV)", "loop", "model_p_first_mv", "{:.3f}"),
    ("first I sample, transistors (mV)", "loop", "integrator_first_mv", "{:.3f}"),
    ("first I sample, fitted model (mV)", "loop", "model_integrator_first_mv", "{:.3f}"),
    ("vcmi at the end of phi_rst, last loop cycle (V)", "loop", "vcmi_reset_end_last_cycle", "{:.4f}"),
    ("nonlinearity over the last 50 ms of a level (ppm)", "model", "nonlinearity_50ms_ppm", "{:.1f}"),
    ("nonlinearity in P-only mode, last 50 ms (ppm)", "model", "nonlinearity_p_only_50ms_ppm", "{:.0f}"),
    ("displacement ratio with +2.0 mV of CA offset", "model", "displacement_ratio_mismatch_plus", "{:.3f}"),
    ("displacement ratio with -2.0 mV of CA offset", "model", "displacement_ratio_mismatch_minus", "{:.3f}"),
    ("limit-cycle period at +2 g (cycles)", "model", "tone_period_cycles", "{:.2f}"),
    ("worst 128-cycle window error at +2 g", "model", "window_error", "{:.4f}"),
    ("recovery after 5 ms at +8 g (ms)", "model", "overload_recovery_ms", "{:.2f}"),
    ("full scale from the measured feedback pulse (g)", "model", "full_scale_g", "{:.3f}"),
    ("settle step (V)", "settle", "step_v", "{:.4f}"),
    ("sensor imbalance of the settle step (fF)", "settle", "imbalance_ff", "{:.1f}"),
    ("model bench CPU time, fit included (min)", "model", "cpu_min", "{:.2f}"),
]

# fitted values: (label, figure without fit_, scale, format)
FITTED = [
    ("charge amplifier gain against vrail / Cint", "ca_gain", 1, "{:.3f}"),
    ("charge amplifier output offset (uV)", "ca_offset_v", 1e6, "{:.1f}"),
    ("bit-dependent error (uV)", "ca_bit_error_v", 1e6, "{:.1f}"),
    ("Kp at the default code", "kp_1", 1, "{:.3f}"),
    ("lead a at the default code", "lead_1", 1, "{:.3f}"),
    ("C3/C4 at the top ki code (1e-3)", "i_gain_3", 1e3, "{:.3f}"),
    ("integrator leak a cycle (1e-6)", "i_leak", 1e6, "{:.1f}"),
    ("integrator clamp (V)", "i_clamp_v", 1, "{:.3f}"),
    ("comparator I weight", "cmp_weight", 1, "{:.3f}"),
    ("comparator hysteresis (uV)", "cmp_hysteresis_v", 1e6, "{:.2f}"),
    ("OTA input noise at 100 kHz (nV/rtHz)", "ca_vn_100k", 1e9, "{:.1f}"),
    ("fit CPU time (min)", "cpu_s", 1 / 60, "{:.2f}"),
]


def load_configuration():
    macro = tomllib.loads((ROOT / "signoff" / "donforcebalance.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "donforcebalance.limits.toml").read_text())
    core = tomllib.loads((ROOT / "signoff" / "ca_core.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    specs = [("donforcebalance", spec) for spec in limits["spec"] + macro.get("spec", [])]
    specs += [("ca_core", spec) for spec in core.get("spec", [])]
    return corners, specs


def view(run, configuration, spec, corners):
    """What the row's figure was simulated on, read from the cells that the run gave its bench."""
    if configuration == "ca_core":
        return "extracted layout"
    bench = spec["figure"].split(".")[0]
    fixed = {"model": "fitted model", "decimator": "RTL", "flow": "routed layout", "ca_core": "drawn layout"}
    if bench in fixed:
        return fixed[bench]
    folders = [run / configuration / "spec" / bench / corner for corner in spec.get("corners", corners)]
    folders += sorted((run / configuration / "spec" / bench).glob("*_sample_*"))
    cells = [folder / "cells.spice" for folder in folders if (folder / "cells.spice").is_file()]
    if not cells:
        raise SystemExit(f"datasheet: the run keeps no cells of the {bench} bench")
    extracted = [re.search(r"^\* \S+, extracted by (Magic|the project)$", path.read_text(errors="replace"), re.M)
                 is not None for path in cells]
    if all(extracted):
        return "schematic, extracted core"
    if not any(extracted):
        return "schematic"
    raise SystemExit(f"datasheet: the {bench} bench ran on different cells at different corners")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    if value != value:
        return "nan"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def read_values(run):
    """The sign-off's values of every row, by configuration, row and corner."""
    values = {}
    for configuration in ("donforcebalance", "ca_core"):
        path = run / configuration / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"datasheet: {path} is missing; run the sign-off first")
        with path.open() as table:
            for record in csv.DictReader(table):
                values.setdefault((configuration, record["row"]), []).append((record["where"], float(record["value"])))
    return values


def read_figures(run, bench, corner):
    folder = run / "donforcebalance" / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            text = (folder / name).read_text(errors="replace")
            return {key: float(value) for key, value in ASSIGNMENT.findall(text)}
    raise SystemExit(f"datasheet: no log of the {bench} bench at {corner} in {folder}")


def results_table(run, values, corners, specs):
    lines = ["| row | limit | view | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for configuration, spec in specs:
        name = spec["name"]
        if name not in LABELS:
            raise SystemExit(f"datasheet: the row {name} has no label")
        found = values.get((configuration, name))
        if not found:
            raise SystemExit(f"datasheet: the run has no value of {name}")
        cells = {corner: "" for corner in corners}
        for where, value in found:
            corner = next((corner for corner in corners if where.startswith(corner)), None)
            low, high = spec.get("min"), spec.get("max")
            unmet = (low is not None and value < low) or (high is not None and value > high)
            text = number(value) + (", unmet" if unmet else "")
            # a figure of no corner (the core's area) goes in the first column with what it is
            cells[corner or corners[0]] = text if corner else f"{text} ({where})"
        lines.append(f"| {LABELS[name]} | {limit_text(spec)} | {view(run, configuration, spec, corners)} | "
                     + " | ".join(cells[corner] for corner in corners) + " |")
    return lines


def printed_table(run, corners):
    figures = {(bench, corner): read_figures(run, bench, corner) for bench in {row[1] for row in PRINTED}
               for corner in corners}
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, bench, key, form in PRINTED:
        cells = [form.format(figures[bench, corner][key]) if key in figures[bench, corner] else "not printed"
                 for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def fitted_values(run, corner):
    return {key[4:]: value for key, value in read_figures(run, "model", corner).items() if key.startswith("fit_")}


def fitted_table(run, corners):
    fits = {corner: fitted_values(run, corner) for corner in corners}
    lines = ["| fitted value | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, key, scale, form in FITTED:
        cells = [form.format(fits[corner][key] * scale) if key in fits[corner] else "not printed" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def corner_table(run, corner):
    figures = read_figures(run, "model", corner)
    kp = ("0.5", "1", "2", "4")
    c3 = ("6", "12", "18", "24")
    lines = ["| Kp code (Kp) | " + " | ".join(f"ki {code:02b} (C3 {c3[code]} fF)" for code in range(4)) + " |",
             "|---|" + "---|" * 4]
    for kp_code in range(4):
        cells = []
        for ki_code in range(4):
            key = f"corner_kp{kp_code}_ki{ki_code}_hz"
            if key not in figures:
                raise SystemExit(f"datasheet: the model bench at {corner} printed no {key}")
            cells.append(f"{figures[key]:.1f}")
        lines.append(f"| {kp_code:02b} ({kp[kp_code]}) | " + " | ".join(cells) + " |")
    return lines


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def save(figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURES / name, dpi=100, metadata={"Description": FIGURE_NOTE})


def curves(run, corners, values):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    typical = corners[0]
    setting = next(corner for corner in tomllib.loads((ROOT / "signoff" / "donforcebalance.limits.toml").read_text())
                   ["corner"] if corner["name"] == typical)
    bench = model_bench()
    fitted = fit.fitted_loop(fitted_values(run, typical), setting["params"]["vrail"], float(setting["temp"]))
    bits = bench.level_runs(fitted)
    levels = bench.LEVELS
    count = levels.size
    record = bench.RECORDS[-1]
    density_pi = [measure.windowed_density(bits[-record:, column]) for column in range(count)]
    density_p = [measure.windowed_density(bits[-record:, column]) for column in range(count, 2 * count)]

    # residual with and without the integral path
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(levels, measure.linearity_residual_ppm(levels, density_p, bench.FULL_SCALE_G), "s-", label="P only")
    axis.plot(levels, measure.linearity_residual_ppm(levels, density_pi, bench.FULL_SCALE_G), "o-", label="PI")
    axis.set_xlabel("acceleration (g)")
    axis.set_ylabel("residual (ppm of 4 g)")
    axis.set_title(f"Linearity residual, fitted model at {typical}, 200 ms a level")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    save(figure, "nonlinearity_residual.png")
    plt.close(figure)

    # density against acceleration, with the transistor loop's +2 g points
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(levels, density_pi, "o-", label="fitted model, PI")
    transistor = [value for where, value in values[("donforcebalance", "density")]]
    axis.plot([2.0] * len(transistor), transistor, "x", markersize=9, label="transistor loop, four corners")
    axis.set_xlabel("acceleration (g)")
    axis.set_ylabel("bitstream density")
    axis.set_title("Density against acceleration")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    save(figure, "density.png")
    plt.close(figure)

    # bitstream spectrum at +2 g with the fitted noise
    cycles = 1 << 16
    state = loopmodel.settle(fitted, 2.0)
    _, trace = loopmodel.Simulator(fitted).run(2.0, cycles, state, seeds=[7])
    stream = 2.0 * trace["bit"][:, 0] - 1.0
    window = np.hanning(cycles)
    spectrum = np.fft.rfft((stream - stream.mean()) * window)
    rate = 1 / bench.PERIOD
    frequency = np.fft.rfftfreq(cycles, bench.PERIOD)
    # density in dB full scale per hertz, full scale a sine of amplitude 1
    psd = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(frequency[1:], 10 * np.log10(psd[1:] / 0.5))
    axis.axvline(bench.BAND_HZ, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS/Hz")
    axis.set_title(f"Bitstream spectrum at +2 g, fitted model at {typical}\n{cycles} cycles, Hann window",
                   fontsize="medium")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, "spectrum.png")
    plt.close(figure)

    # settling of the charge amplifier
    wave_path = run / "donforcebalance" / "spec" / "settle" / typical / "settle_wave.txt"
    if not wave_path.is_file():
        raise SystemExit(f"datasheet: {wave_path} is missing")
    wave = np.loadtxt(wave_path)
    step_start = 11.72e-6
    time, differential = wave[:, 0], wave[:, 1]
    final = float(np.interp(13.699e-6, time, differential))
    shown = (time > step_start - 0.1e-6) & (time < step_start + 1.0e-6)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot((time[shown] - step_start) * 1e9, differential[shown])
    upper.set_ylabel("outp - outn (V)")
    upper.set_title(f"Charge amplifier step at {typical}, extracted core")
    upper.grid(True, alpha=0.3)
    after = shown & (time > step_start)
    error = np.abs(differential[after] - final) / abs(final) * 100
    lower.semilogy((time[after] - step_start) * 1e9, np.maximum(error, 1e-3))
    lower.axhline(0.1, color="grey", linestyle="--", linewidth=1)
    lower.set_xlabel("time after the step (ns)")
    lower.set_ylabel("error (%)")
    lower.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, "settling.png")
    plt.close(figure)


def write_results(lines):
    text = DATASHEET.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"datasheet: {DATASHEET} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    DATASHEET.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the sign-off's output folder (build/signoff)")
    parser.add_argument("--tables-only", action="store_true", help="leave the curves as they are")
    arguments = parser.parse_args()
    run = arguments.run
    name = run / "run.txt"
    if not name.is_file():
        raise SystemExit(f"datasheet: {name} is missing; .ci/run writes it after the sign-off")

    corners, specs = load_configuration()
    values = read_values(run)
    lines = [f"Run: {name.read_text().strip()}.", "", *results_table(run, values, corners, specs), "",
             "Figures printed beside the rows in the same run:", "", *printed_table(run, corners), "",
             "The loop model's values, fitted at each corner by the model bench of the same run:", "",
             *fitted_table(run, corners), "",
             f"Integral corner (Hz) of every code, fitted model at {corners[0]}:", "", *corner_table(run, corners[0])]
    write_results(lines)
    if not arguments.tables_only:
        curves(run, corners, values)


if __name__ == "__main__":
    main()
