import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ("sparam", "sensor_transfer", "dac_dnl", "strongarm_offset")
CODE_MARGIN = 4
K_BUDGET = 1.5
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"

COLUMNS = [
    ("code", "sparam.code", "{:.0f}"),
    ("S21 (dB)", "sparam.s21_db", "{:.2f}"),
    ("NF (dB)", "sparam.nf_db", "{:.2f}"),
    ("S11 (dB)", "sparam.s11_db", "{:.1f}"),
    ("K", "sparam.k_min", "{:.1f}"),
    ("headroom at 63 (V)", "sensor_transfer.vds_minus_vdsat_min_63_v", "{:.3f}"),
    ("mV per LSB", "sensor_transfer.mv_per_lsb", "{:.2f}"),
    ("Icmp / Istep", "sensor_transfer.icmp_over_istep", "{:.2f}"),
    ("drain offset (mV)", "sensor_transfer.replica_drain_offset_mv", "{:.1f}"),
    ("comparator trip, chop low (mV)", "strongarm_offset.offset_phase1_mv", "{:.4f}"),
    ("comparator offset reaching the code (mV)", "strongarm_offset.offset_mv", "{:.4f}"),
    ("decision at 10 uV (ns)", "strongarm_offset.decision_10uv_ns", "{:.2f}"),
    ("metastable decisions", "strongarm_offset.metastable_events", "{:.0f}"),
    ("DAC DNL (LSB)", "dac_dnl.dac_dnl_max_lsb", "{:.3f}"),
]


def configuration(path):
    config = tomllib.loads(path.read_text())
    if "include" in config:
        included = configuration(ROOT / config["include"])
        for key in ("corner", "spec", "bench"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def read_run(text):
    """Figures of every bench line in a signoff sim output, and the benches that gave none."""
    figures, failed = {}, {}
    for bench in BENCHES:
        found = re.search(rf"^{bench} \S+: (.*)$", text, flags=re.M)
        if not found:
            failed[bench] = "no output"
            continue
        pairs = re.findall(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:,|$)", found.group(1))
        if not pairs:
            failed[bench] = found.group(1)[:160]
            continue
        for name, low, high in pairs:
            values = [float(low)] + ([float(high)] if high else [])
            figures[f"{bench}.{name}"] = values
    return figures, failed


def misses(text, figures):
    """Rows that signoff did not report as met, and the plan's code and K budgets."""
    found = [f"{name}: {verdict.split(':')[0]}" for name, verdict in
             re.findall(r"^row (\w+), (.*)$", text, flags=re.M) if not verdict.startswith("met")]
    code = figures.get("sparam.code", [None])[0]
    if code is not None and not CODE_MARGIN <= code <= 63 - CODE_MARGIN:
        found.append(f"code margin {code:.0f}")
    k_min = figures.get("sparam.k_min", [None])[0]
    if k_min is not None and k_min < K_BUDGET:
        found.append(f"K budget {k_min:.2f}")
    return found


def definition(corner):
    passives = corner.get("res", "typ") if corner.get("res") == corner.get("cap") else \
        f"{corner.get('res', 'typ')}/{corner.get('cap', 'typ')}"
    return (f"{corner['process']} {corner['vdd']} V {corner['temp']} C {passives} "
            f"{corner['params']['iref'] * 1e6:.0f} uA")


def main(folder, names):
    config = configuration(ROOT / "records" / "crossings.toml")
    corners = {corner["name"]: corner for corner in config["corner"]}
    texts = {name: (pathlib.Path(folder) / f"{name}.txt").read_text() for name in names}
    runs = {name: read_run(text) for name, text in texts.items()}

    print("Written by records/tabulate.py through `make crossings` from the runs (lna_core extracted, the other")
    print("blocks as schematics) of")
    print("`signoff sim records/crossings.toml " + " ".join(BENCHES) + " --corner CORNER --samples 0`.")
    print()
    header = ["corner", "process, vdd, temp, res/cap, iref"] + [title for title, _, _ in COLUMNS] + ["off current, sensor and comparator (uA)", "rows not met, budgets missed"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    broken = []
    for name in names:
        figures, failed = runs[name]
        cells = [name, definition(corners[name])]
        for _, figure, form in COLUMNS:
            values = figures.get(figure)
            cells.append(" to ".join(form.format(value) for value in values) if values else "no value")
        sensor = figures.get("sensor_transfer.sensor_off_ua")
        comparator = figures.get("strongarm_offset.clk_low_current_ua")
        cells.append(f"{max(sensor) + max(comparator):.3f}" if sensor and comparator else "no value")
        found = misses(texts[name], figures)
        found += [f"{bench} failed: {reason}" for bench, reason in failed.items()]
        cells.append(", ".join(found) or "none")
        print("| " + " | ".join(cells) + " |")
        broken += [f"{name} {bench}" for bench in failed]
    if broken:
        print(f"\nruns that gave no figures: {', '.join(broken)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
