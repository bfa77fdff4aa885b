"""Write the datasheet's generated tables from the sign-off runs.

doc/performance.rst, the table of rows, reads the values and verdicts that `signoff run` leaves in
build/signoff/<config>/spec/values.csv and report.json for signoff/lna.toml (run A), signoff/lna_bias.toml (run B)
and signoff/lna_core.toml (run E), the limits of each configuration and signoff/pending. A row
missing from its run fails the script.

doc/s11_package.rst, S11 at the package pin against the ground bond, reads the post-processing
logs of run E's package benches over the equal-bond grid, worst over the band and the corners.

doc/model_compare.rst, the model against the extracted LNA at 1.6 GHz, reads the log of run A's
model bench at each corner.

doc/s22.rst, the output reflection that no row limits, reads the post-processing logs of run A's
S-parameter benches and of run E's nominal package.

    python3 doc/performance.py build/signoff doc
"""

import csv
import json
import re
import math
import sys
import tomllib
from pathlib import Path

# run letter, configuration, view of its netlist
RUNS = {
    "A": ("lna", "extracted, merged"),
    "B": ("lna_bias", "schematic"),
    "E": ("lna_core", "extracted, per finger"),
}

# row label as the datasheet reads it
LABELS = {
    "gain_high": "S21, high gain",
    "gain_low": "S21, low power",
    "nf_high": "noise figure, high gain, 290 K source",
    "s11_high": "S11, high gain",
    "s11_low": "S11, low power",
    "gain_mismatch": "S21 at 1.6 GHz, high gain, each of 40 samples at ss_0v9_0c",
    "body_current": "p-well junctions and clamp, larger mode, at ff_1v1_70c",
    "power_high": "supply power, high gain, at tt",
    "power_low": "supply power, low power, at tt",
    "k_high": "Rollett K, high gain",
    "delta_high": "abs(delta), high gain",
    "k_low": "Rollett K, low power",
    "delta_low": "abs(delta), low power",
    "function_typ": "gain of a 1.6 GHz tone after power-up, high gain, at tt",
    "startup_high": "the same at every corner",
    "startup_low": "the same run after mode falls",
    "model_gain": "model against extracted gain at 1.6 GHz, high gain",
    "iip3": "two tones at 1.6 GHz 20 MHz apart, high gain, at tt",
    "nf_high_stretch": "noise figure, high gain, at tt",
    "body_bias": "vpw against vss, both modes",
    "model_gain_high": "the model's S21 at 1.6 GHz, high gain",
    "model_gain_low": "the model's S21 at 1.6 GHz, low power",
    "gmid_in_table": "M1, M2 and M3 in both modes whose gm/ID lies outside the table's range at "
                     "their density",
    "gain_high_max": "highest S21 in the band, high gain, at tt",
    "out_of_band_high": "highest S21 outside 0.8 to 2.5 GHz less the highest inside, high gain",
    "out_of_band_low": "the same in low power",
    "k_bond_high": "Rollett K, equal ground bonds (lgnd), supply on a bond wire (lvdd), high gain",
    "delta_bond_high": "abs(delta) over the same range, high gain",
    "k_bond_low": "Rollett K, the same range, low power",
    "delta_bond_low": "abs(delta) over the same range, low power",
    "k_regulator_high": "Rollett K, equal ground bonds, supply from the regulator, high gain",
    "delta_regulator_high": "abs(delta) over the same range, high gain",
    "k_regulator_low": "Rollett K, the same range, low power",
    "delta_regulator_low": "abs(delta) over the same range, low power",
    "k_unequal_bond_high": "Rollett K, each ground pad 0.2 or 1 nH (lvssin, lvss2, lvss), "
                           "supply on 2 nH, high gain",
    "delta_unequal_bond_high": "abs(delta) over the same range, high gain",
    "k_unequal_regulator_high": "Rollett K, the same ground bonds, supply from the regulator, "
                                "high gain",
    "delta_unequal_regulator_high": "abs(delta) over the same range, high gain",
    "k_unequal_bond_low": "Rollett K, vssin and vss 0.2 or 1 nH, vss2 0.5 nH, supply on 2 nH, "
                          "low power",
    "delta_unequal_bond_low": "abs(delta) over the same range, low power",
    "k_unequal_regulator_low": "Rollett K, the same ground bonds, supply from the regulator, "
                               "low power",
    "delta_unequal_regulator_low": "abs(delta) over the same range, low power",
    "gain_high_bond": "S21 at the pins, high gain, nominal package, supply through 1 nH",
    "gain_low_bond": "S21 at the pins, low power, the same package",
    "s11_high_bond": "S11 at the pin, high gain, the same package",
    "s11_low_bond": "S11 at the pin, low power, the same package",
    "nf_high_bond": "noise figure at the pins, high gain, the same package",
    "gain_high_regulator": "S21 at the pins, high gain, nominal package, supply from the regulator",
    "gain_low_regulator": "S21 at the pins, low power, the same package",
    "s11_high_regulator": "S11 at the pin, high gain, the same package",
    "s11_low_regulator": "S11 at the pin, low power, the same package",
    "nf_high_regulator": "noise figure at the pins, high gain, the same package",
    "bias_ratio": "worst I(RF) / (20 I(replica)) error, three stages, both modes, rfin open, on "
                  "50 ohm and shorted, at 0.9 and 1.1 V and 0 and 70 C",
    "gain_high_reference": "S21, high gain, reference at 19 and 21 uA",
    "gain_low_reference": "S21, low power, reference at 19 and 21 uA",
    "s11_high_reference": "S11, high gain, reference at 19 and 21 uA",
    "s11_low_reference": "S11, low power, reference at 19 and 21 uA",
    "nf_high_reference": "noise figure, high gain, reference at 19 and 21 uA",
    "power_high_reference": "supply power, high gain, at tt, reference at 19 and 21 uA",
    "power_low_reference": "supply power, low power, at tt, reference at 19 and 21 uA",
    "power_high_mismatch": "supply power, high gain, at tt with 21 uA, each of 40 samples",
    "power_low_mismatch": "supply power, low power, at tt with 21 uA, each of 40 samples",
    "nf_high_mismatch": "noise figure, high gain, at ss_0v9_70c, each of 40 samples",
    "headroom_rf_high": "least VDS - VDSAT of M1, M2, M3 and the cascodes, high gain, 20 and 21 uA",
    "headroom_rf_low": "the same, low power",
    "headroom_bias_high": "least VDS - VDSAT of the bias legs and the reference loop, high gain, "
                          "20 and 21 uA",
    "headroom_bias_low": "the same, low power",
    "bias_loop_pm_high": "phase margin of the reference loop, high gain, 19 and 21 uA",
    "bias_loop_gm_high": "gain margin of the reference loop, high gain",
    "bias_loop_pm_low": "phase margin of the reference loop, low power",
    "bias_loop_gm_low": "gain margin of the reference loop, low power",
    "bias_ratio_mismatch": "the bias ratio error in each of 40 samples, at ff and ss with 1.1 V "
                           "and 0 C",
}

TYPICAL = "tt_1v0_27c"


def load_config(path):
    """Rows of a configuration and of the files it includes: name -> (spec, locked)."""
    data = tomllib.loads(path.read_text())
    rows = {}
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    for name in include:
        rows.update(load_config(Path(name)))
    locked = path.name.endswith(".limits.toml")
    for spec in data.get("spec", []):
        rows[spec["name"]] = (spec, locked)
    return rows


def load_values(path):
    values = {}
    with path.open() as f:
        for rec in csv.DictReader(f):
            values.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
    return values


def number(value, unit):
    if value == 0:
        return "0"
    if unit in ("dB", "dBm", "mW", "%"):
        return f"{value:.2f}"
    if unit == "V":
        return f"{value:.3f}"
    if abs(value) >= 100:
        return f"{value:.0f}"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def quantity(value, unit):
    text = number(value, unit)
    return f"{text} {unit}" if unit and unit != "%" else (text + " %" if unit == "%" else text)


def limit_text(spec):
    unit = spec.get("unit", "")
    lo, hi = spec.get("min"), spec.get("max")
    suffix = f" {unit}" if unit else ""
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{suffix}"
    if lo is not None:
        return f"{lo:g}{suffix} min"
    return f"{hi:g}{suffix} max"


def place(where):
    """'ss_0v9_0c high_gain=1 lgnd=1n lvdd=2n' -> 'ss_0v9_0c, lgnd 1n, lvdd 2n'

    A point run off its corner's supply or temperature ('ff_1v1_0c temp=70 vdd=1.1') is named by
    its process and those: 'ff, 1.1 V, 70 C'. A mismatch sample keeps its number.
    """
    corner, *rest = where.split()
    params = dict(p.split("=", 1) for p in rest if "=" in p)
    params.pop("high_gain", None)
    if "temp" in params or "vdd" in params:
        process, vdd, temp = corner.split("_")[:3]
        vdd = params.pop("vdd", vdd[0] + "." + vdd[2:].rstrip("v"))
        temp = params.pop("temp", temp.rstrip("c"))
        corner = f"{process}, {vdd} V, {temp} C"
    words = [corner] + [f"{k} {v}" for k, v in params.items()]
    words += [" ".join(rest[i:i + 2]) for i, p in enumerate(rest) if p == "sample"]
    return ", ".join(words)


def worst(spec, points):
    """The point furthest toward failing the row's limit."""
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        # a window: the point with the least margin to either end
        return min(points, key=lambda p: min(p[1] - lo, hi - p[1]))
    if lo is not None:
        return min(points, key=lambda p: p[1])
    return max(points, key=lambda p: p[1])


def load_verdicts(path):
    """Each row's verdict as signoff wrote it in report.json: pass, fail, met or missed."""
    spec = json.loads(path.read_text())["checks"]["spec"]
    verdicts = {item["name"]: item["status"] for item in spec["items"]}
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\S+), (met|missed):", note)
        if found:
            verdicts[found.group(1)] = found.group(2)
    return verdicts


STATUS = {"pass": "met", "met": "met", "missed": "missed"}


def row_cells(name, spec, points, verdict, view, run, pending):
    unit = spec.get("unit", "")
    where_value = worst(spec, points)
    typical = [p for p in points if p[0].split()[0] == TYPICAL]
    typ = quantity(worst(spec, typical)[1], unit) if typical else "\\-"
    worst_text = f"{quantity(where_value[1], unit)} ({place(where_value[0])})"
    if spec.get("min") is not None and spec.get("max") is not None:
        low = min(points, key=lambda p: p[1])
        if low is not where_value:
            worst_text += f", lowest {quantity(low[1], unit)} ({place(low[0])})"
    if verdict in STATUS:
        status = STATUS[verdict]
    elif verdict == "fail":
        status = "open" if name in pending else "failed"
    else:
        sys.exit(f"row {name}: signoff gave no verdict that this script knows ({verdict})")
    return [f"{name}, {LABELS[name]}", limit_text(spec), typ, worst_text, view, run, status]


def post_figures(log):
    if not log.is_file():
        sys.exit(f"{log}: no such file")
    return dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)


def s11_package(build):
    """S11 at the pin, worst over the band and the five corners, for each ground bond and supply."""
    worst_at = {}
    for bench in ("sp_pkg", "sp_reg"):
        logs = sorted((build / "lna_core" / "spec" / bench).glob("*lgnd_*/post.log"))
        if not logs:
            sys.exit(f"no {bench} runs over the ground-bond grid in run E")
        for log in logs:
            name = log.parent.name
            corner = "_".join(name.split("_")[:3])
            mode = int(re.search(r"high_gain_(\d)", name).group(1))
            lgnd = re.search(r"lgnd_([0-9.]+)n", name).group(1)
            lvdd = re.search(r"lvdd_([0-9.]+)n", name)
            supply = f"{lvdd.group(1)} nH bond" if lvdd else "regulator"
            figures = post_figures(log)
            if "s11_max_db" not in figures:
                sys.exit(f"{log} holds no s11_max_db")
            value = float(figures["s11_max_db"])
            key = (mode, supply, lgnd)
            if key not in worst_at or value > worst_at[key][0]:
                worst_at[key] = (value, corner)
    supplies = ["0.5 nH bond", "1 nH bond", "2 nH bond", "regulator"]
    grounds = sorted({k[2] for k in worst_at}, key=float)
    lines = [
        ".. This file is generated by doc/performance.py from run E in build/signoff; do not edit it",
        "   by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - mode, supply",
    ] + [f"     - grounds {g} nH" for g in grounds]
    for mode in (1, 0):
        for supply in supplies:
            lines.append(f"   * - {'high gain' if mode else 'low power'}, {supply}")
            for g in grounds:
                value, corner = worst_at[(mode, supply, g)]
                lines.append(f"     - {value:.2f} dB ({corner})")
    return "\n".join(lines) + "\n"


CORNERS = ["tt_1v0_27c", "ss_0v9_0c", "ss_0v9_70c", "ff_1v1_0c", "ff_1v1_70c"]


def model_compare(build):
    """The model's S21, S11 and NF at 1.6 GHz against the extracted LNA's, run A, each corner."""
    lines = [
        ".. This file is generated by doc/performance.py from run A in build/signoff; do not edit it",
        "   by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - S21 high gain, model / extracted (dB)",
        "     - difference (dB)",
        "     - S21 low power, model / extracted (dB)",
        "     - S11 high gain, model / extracted (dB)",
        "     - NF high gain, model / extracted (dB)",
    ]
    keys = ["gain_db", "gain_lna_db", "gain_delta_db", "gain_low_db", "gain_low_lna_db",
            "s11_db", "s11_lna_db", "nf_db", "nf_lna_db"]
    for corner in CORNERS:
        log = build / "lna" / "spec" / "model" / corner / "command.log"
        figures = post_figures(log)
        missing = [k for k in keys if k not in figures]
        if missing:
            sys.exit(f"{log} lacks {', '.join(missing)}")
        f = {k: float(figures[k]) for k in keys}
        lines += [
            f"   * - {corner}",
            f"     - {f['gain_db']:.2f} / {f['gain_lna_db']:.2f}",
            f"     - {f['gain_delta_db']:.2f}",
            f"     - {f['gain_low_db']:.2f} / {f['gain_low_lna_db']:.2f}",
            f"     - {f['s11_db']:.2f} / {f['s11_lna_db']:.2f}",
            f"     - {f['nf_db']:.2f} / {f['nf_lna_db']:.2f}",
        ]
    return "\n".join(lines) + "\n"


def s22_table(build):
    """Highest S22 over the band per corner: between ideal ports (run A), nominal package (run E)."""
    cases = [
        ("high gain, ideal ports", "lna", "sp_high", ""),
        ("low power, ideal ports", "lna", "sp_low", ""),
        ("high gain, package, 1 nH supply", "lna_core", "sp_pkg", "_high_gain_1_lgnd_0.5n_lvdd_1n"),
        ("low power, package, 1 nH supply", "lna_core", "sp_pkg", "_high_gain_0_lgnd_0.5n_lvdd_1n"),
        ("high gain, package, regulator", "lna_core", "sp_reg", "_high_gain_1_lgnd_0.5n"),
        ("low power, package, regulator", "lna_core", "sp_reg", "_high_gain_0_lgnd_0.5n"),
    ]
    lines = [
        ".. This file is generated by doc/performance.py from runs A and E in build/signoff; do not",
        "   edit it by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - case",
    ] + [f"     - {corner}" for corner in CORNERS]
    for title, config, bench, suffix in cases:
        lines.append(f"   * - {title}")
        for corner in CORNERS:
            figures = post_figures(build / config / "spec" / bench / (corner + suffix) / "post.log")
            if "s22_max_db" not in figures:
                sys.exit(f"{config} {bench} {corner}{suffix} holds no s22_max_db")
            lines.append(f"     - {float(figures['s22_max_db']):.2f} dB")
    return "\n".join(lines) + "\n"


def main():
    build, out_dir = Path(sys.argv[1]), Path(sys.argv[2])
    (out_dir / "s22.rst").write_text(s22_table(build))
    (out_dir / "s11_package.rst").write_text(s11_package(build))
    (out_dir / "model_compare.rst").write_text(model_compare(build))
    out = out_dir / "performance.rst"
    pending = set()
    for line in Path("signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            pending.add(line.split()[0].split(":")[-1])
    tables = {}
    for run, (config, view) in RUNS.items():
        rows = load_config(Path(f"signoff/{config}.toml"))
        values = load_values(build / config / "spec" / "values.csv")
        verdicts = load_verdicts(build / config / "report.json")
        tables[run] = (rows, values, verdicts, view)

    def cells(run, name):
        rows, values, verdicts, view = tables[run]
        if name not in values:
            sys.exit(f"row {name} has no values in run {run}")
        return row_cells(name, rows[name][0], values[name], verdicts.get(name), view, run, pending)

    a_rows = tables["A"][0]
    locked = [n for n, (s, lk) in a_rows.items() if lk and not s.get("stretch")]
    stretch = [n for n, (s, lk) in a_rows.items() if s.get("stretch")]
    e_rows = tables["E"][0]
    groups = [
        ("Locked rows", [cells("A", n) for n in locked]),
        ("The same rows on Magic's own netlist",
         [cells("E", n) for n in locked if n in e_rows]),
        ("Stretch rows", [cells("A", n) for n in stretch]),
        ("Project rows",
         [cells("A", n) for n in a_rows if not a_rows[n][1]]
         + [cells("E", n) for n in e_rows if n not in locked]
         + [cells("B", n) for n in tables["B"][0]]),
    ]
    lines = [
        ".. This file is generated by doc/performance.py from the sign-off runs in build/signoff;",
        "   do not edit it by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 16 12 22 10 6 8",
        "",
    ]
    header = ["row", "limit", "typical", "worst (corner)", "view", "run", "status"]
    for i, cell in enumerate(header):
        lines.append(("   * - " if i == 0 else "     - ") + cell)
    for title, rows in groups:
        lines.append(f"   * - **{title}**")
        lines += ["     -"] * 6
        for row in rows:
            for i, cell in enumerate(row):
                lines.append(("   * - " if i == 0 else "     - ") + cell)
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
