#!/usr/bin/env python3
"""Writes the datasheet's results tables (doc/results*.rst) from the figures of whole sign-off
runs of signoff/pulda.toml and signoff/crossed.toml, and of the noise and supply benches' runs."""

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("pulda", "crossed")
SOURCES = {
    "model": "model, fitted to its own transistor runs",
    "seq": "logic, Icarus",
    "flow": "routed sequencer, OpenSTA",
}
EXTRACTED = "extracted core"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODEL_FIGURES = ("gain_db", "fn_ghz", "zeta", "out_limit_v", "wake_settle_ns", "s21_1g_db", "s21_model_db",
                 "s21_error_db", "eye_prbs15_v", "burst_failures")
NOISE_FIGURES = ("nf_1g_db", "nf_10g_db", "nf_32g_db", "nf_max_db", "out_noise_1g_nv", "out_noise_rms_mv")
SPOTS = ("1m", "10m", "100m", "1g", "10g", "40g")
SPOT_HEADER = ("1 MHz", "10 MHz", "100 MHz", "1 GHz", "10 GHz", "40 GHz")
SUPPLY_TABLES = (
    ("From vcc to out less vcc (dB).", ("Corner",) + SPOT_HEADER + ("worst to 1 GHz", "worst"),
     tuple(f"vcc_out_{spot}_db" for spot in SPOTS) + ("vcc_out_max_1g_db", "vcc_out_max_db")),
    ("From gnd to out less vcc, the driver returned to the chiplet's ground (dB).",
     ("Corner",) + SPOT_HEADER + ("worst",),
     tuple(f"gnd_out_{spot}_db" for spot in SPOTS) + ("gnd_out_max_db",)),
    ("The bias rails against vcc at 100 MHz, and gnd to out less vcc with the driver returned to the "
     "macro's gnd (dB).",
     ("Corner", "vb", "vterm", "vcas", "gnd, 100 MHz", "gnd, 1 GHz", "gnd, worst"),
     ("vb_100m_db", "vterm_100m_db", "vcas_100m_db", "gnd_local_out_100m_db", "gnd_local_out_1g_db",
      "gnd_local_out_max_db")),
)
# the eye's noise-free opening less 2 Q sigma of the output noise, Q for a bit error ratio of 1e-12
Q_1E12 = 7.03
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")
# ngspice's meas pads the name and may add where it found the value
MEASURED = re.compile(r"^(\w+)\s*=\s*(-?[0-9.eE+-]+)(\s+at=\s*\S+)?$")


TABLES = ("results", "model", "noise", "supply")


class ResultsError(Exception):
    pass


def rows(config):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    found = []
    path = os.path.join(ROOT, "signoff", f"{config}.toml")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        with open(os.path.join(ROOT, data["include"]), "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found + data.get("spec", [])


def figures(runs, config):
    path = os.path.join(runs, config, "spec", "values.csv")
    if not os.path.exists(path):
        raise ResultsError(f"{path} is missing; run signoff run signoff/{config}.toml first")
    table = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return table


def number(value):
    return f"{value:.4g}"


def worst_of(row, found):
    """(where, value) of the worst figure against the row's bar."""
    return (max if "max" in row else min)(found, key=lambda item: item[1])


def table_rows(config, runs):
    values = figures(runs, config)
    out = []
    for row in rows(config):
        name = row["name"]
        if name not in values:
            raise ResultsError(f"{config}: no figure of {name} in the run")
        high = "max" in row
        where, worst = worst_of(row, values[name])
        limit = f"at most {number(row['max'])}" if high else f"at least {number(row['min'])}"
        limit += f" {row.get('unit', '')}".rstrip()
        met = worst <= row["max"] if high else worst >= row["min"]
        if row.get("stretch"):
            status = "stretch, met" if met else "stretch, not met"
        else:
            status = "met" if met else "**not met**"
        source = SOURCES.get(row["figure"].split(".")[0], EXTRACTED)
        out.append((f"``{name}``", limit, f"{number(worst)} {row.get('unit', '')}".rstrip(), where, source,
                    f"signoff run signoff/{config}.toml", status))
    return out


def logged(path, names, pattern=FIGURE):
    """The named 'name = number' figures of a run's log, every one of them."""
    if not os.path.exists(path):
        raise ResultsError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ResultsError(f"{path}: no {', '.join(missing)}")
    return found


def model_rows(runs):
    body = []
    for corner in CORNERS:
        found = logged(os.path.join(runs, "pulda", "spec", "model", corner, "command.log"), MODEL_FIGURES)
        body.append((corner, *(number(found[name]) for name in MODEL_FIGURES)))
    return body


def noise_rows(runs, noise_runs):
    eyes = dict(figures(runs, "pulda")["eye"])
    body = []
    for corner in CORNERS:
        found = logged(os.path.join(noise_runs, "noise", corner, "run.log"), NOISE_FIGURES)
        closed = 2 * Q_1E12 * found["out_noise_rms_mv"] * 1e-3
        body.append((corner, *(number(found[name]) for name in NOISE_FIGURES), number(eyes[corner]),
                     number(eyes[corner] - closed)))
    return body


def supply_tables(supply_runs):
    names = [name for _, _, figures_of in SUPPLY_TABLES for name in figures_of]
    found = {corner: logged(os.path.join(supply_runs, "supply", corner, "run.log"), names, MEASURED)
             for corner in CORNERS}
    return [[(corner, *(f"{found[corner][name]:.1f}" for name in figures_of)) for corner in CORNERS]
            for _, _, figures_of in SUPPLY_TABLES]


# The README's table: a label, then the rows whose figures share one line (several rows give
# "a / b"), the unit, and the limit as the README words it. A row under "samples" gives the
# range over its mismatch samples.
README_ROWS = (
    ("S21 at 1 GHz", ("s21_1g",), "dB", "at least 9 dB", "sparam"),
    ("least S21, 0.1 to 35 GHz", ("s21_in_band",), "dB", "at least 9 dB (project row)", "sparam"),
    ("S21 ripple, 0.1 to 35 GHz", ("s21_ripple",), "dB", "at most 1 dB (project row, out of reach)", "sparam"),
    ("group-delay spread, 1 to 35 GHz", ("group_delay_spread",), "ps", "at most 5 ps (project row)", "sparam"),
    ("S21 flatness, 10 MHz to 5 GHz", ("s21_flatness",), "dB", "at most 0.3 dB (project row)", "sparam"),
    ("-3 dB bandwidth", ("bandwidth",), "GHz", "at least 35 GHz", "sparam"),
    ("least mu, 0.1 to 100 GHz", ("mu",), "", "above 1", "sparam"),
    ("S11 / S22, highest to 30 GHz", ("s11_stretch", "s22_stretch"), "dB", "-10 dB (stretch)", "sparam"),
    ("active power", ("power",), "mW", "at most 110 mW", "sparam"),
    ("S21 over 20 mismatch samples", ("s21_mismatch",), "dB", "at least 9 dB", "sparam"),
    ("ripple over 20 mismatch samples", ("s21_ripple_mismatch",), "dB", "at most 1 dB (project row)", "sparam"),
    ("eye opening, 40 Gbit/s PRBS7", ("eye",), "V", "at least 0.35 V", "eye"),
    ("en to tone within 1 dB", ("wake",), "ns", "at most 40 ns", "wake"),
    ("the same, en back 12 ns after falling", ("rewake",), "ns", "at most 40 ns (project row)", "wake"),
    ("the same, longest of four bursts", ("reenable_wake",), "ns", "at most 40 ns (project row)", "wake"),
    ("en to ready, longest of four bursts", ("ready_bound",), "ns", "at most 40 ns (project row)", "wake"),
    ("tone gain after ready", ("function",), "dB", "at least 9 dB", "wake"),
    ("ready after the 1 dB point, least of four bursts", ("reenable_ready_after_gain",), "ns",
     "at least 0 (project row)", "wake"),
    ("power-down current at 100 C", ("powerdown_current",), "uA", "at most 10 uA", "pd"),
    ("current 2 us after en falls, 100 C", ("sleep_current",), "uA", "at most 10 uA (project row)", "sleep"),
    ("highest HBT VCE (eye, power-down, wake)", ("vce_active", "vce_powerdown", "vce_wake"), "V",
     "at most 1.5 V", "eye, pd, wake"),
    ("highest HBT VCE, both supply orders, vcc ramped over 2 us", ("vce_startup",), "V",
     "at most 1.5 V (project row)", "startup"),
    ("cell current after a supply ramp", ("startup",), "mA", "at least 10 mA", "startup"),
    ("bias loop undershoot after a load step", ("bias_loop_damping",), "%", "at most 20 %", "loop"),
)
README_BEGIN = "<!-- results table: generated by doc/results.py from the sign-off run; do not edit -->"
README_END = "<!-- end of the results table -->"


def readme_number(value):
    return f"{value:.2f}" if abs(value) >= 10 else f"{value:.3f}"


def readme_table(runs):
    values = figures(runs, "pulda")
    specs = {row["name"]: row for row in rows("pulda")}
    lines = ["| Figure | tt | Worst (corner) | Limit | Bench |", "|---|---|---|---|---|"]
    for label, names, unit, limit, bench in README_ROWS:
        typical, worst, corners = [], [], []
        for name in names:
            if name not in values or name not in specs:
                raise ResultsError(f"pulda: no figure of {name} in the run")
            found = values[name]
            if specs[name].get("samples"):
                numbers = [value for _, value in found]
                typical.append(f"{readme_number(min(numbers))} to {readme_number(max(numbers))}")
                continue
            where, value = worst_of(specs[name], found)
            at_tt = [value for place, value in found if place.split()[0] == "tt"]
            if not at_tt:
                raise ResultsError(f"pulda: no figure of {name} at tt")
            typical.append(readme_number(at_tt[0]))
            if len(found) > 1:
                worst.append(readme_number(value))
                corners.append(where)
        suffix = f" {unit}" if unit else ""
        worst_text = f"{' / '.join(worst)}{suffix} ({', '.join(corners)})" if worst else ""
        lines.append(f"| {label} | {' / '.join(typical)}{suffix} | {worst_text} | {limit} | {bench} |")
    return lines


def write_readme(path, runs):
    with open(path) as handle:
        text = handle.read()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ResultsError(f"{path}: the results table's markers are missing")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    table = "\n".join(readme_table(runs))
    with open(path, "w") as handle:
        handle.write(f"{head}{README_BEGIN}\n{table}\n{README_END}{tail}")


def rst_table(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder that holds the sign-off runs, one folder a configuration")
    parser.add_argument("--noise-runs", help="spec folder of the noise bench's runs (default: the pulda run's)")
    parser.add_argument("--supply-runs", help="spec folder of the supply bench's runs (default: the pulda run's)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the tables")
    parser.add_argument("--table", action="append", choices=TABLES, help="write only this table (repeatable)")
    parser.add_argument("--readme", help="README whose results table is rewritten from the same run")
    args = parser.parse_args(argv)
    chosen = args.table or TABLES
    noise_runs = args.noise_runs or os.path.join(args.runs, "pulda", "spec")
    supply_runs = args.supply_runs or os.path.join(args.runs, "pulda", "spec")
    header = ("Row", "Limit", "Worst", "Where", "Source", "Run", "Status")
    stamp = [".. Generated by doc/results.py from the sign-off runs' figures; do not edit.", ""]
    tables = {}
    try:
        if "results" in chosen:
            text = list(stamp)
            for config in CONFIGS:
                text += [f"``signoff/{config}.toml``", "", rst_table(header, table_rows(config, args.runs)), ""]
            tables["results.rst"] = text
        if "model" in chosen:
            tables["results_model.rst"] = stamp + [rst_table(("Corner",) + MODEL_FIGURES, model_rows(args.runs)), ""]
        if "noise" in chosen:
            noise = noise_rows(args.runs, noise_runs)
            tables["results_noise.rst"] = stamp + [
                rst_table(("Corner",) + NOISE_FIGURES + ("eye_v", "eye_noise_v"), noise), ""]
        if "supply" in chosen:
            text = list(stamp)
            for (caption, columns, _), body in zip(SUPPLY_TABLES, supply_tables(supply_runs)):
                text += [caption, "", rst_table(columns, body), ""]
            tables["results_supply.rst"] = text
        if args.readme:
            write_readme(args.readme, args.runs)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    for name, lines in tables.items():
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
