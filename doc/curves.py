import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import sparam  # noqa: E402

CORNERS = ["tt", "ss_hot_rlow", "ss_cold_rlow", "ff_cold_rhigh", "ff_hot_rhigh"]
SIZE = (6.4, 3.6)
DPI = 90


def corner_files(run, name):
    found = {corner: run / "spec" / "sparam" / corner / name for corner in CORNERS}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise SystemExit("missing run output: " + ", ".join(missing))
    return found


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_sparameters(networks, out):
    figure, (gain, match) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner, network in networks.items():
        ghz = network.f / 1e9
        gain.plot(ghz, network.s_db[:, 1, 0], label=corner)
        match.plot(ghz, network.s_db[:, 0, 0], label=corner)
    gain.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(1.0, 2.0), ylim=(0, 20))
    match.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", xlim=(1.0, 2.0), ylim=(-35, 0))
    for axes in (gain, match):
        axes.axvline(1.5, color="grey", linewidth=0.5)
        axes.grid(alpha=0.3)
    gain.axhline(12, color="red", linewidth=0.8, linestyle="--")
    match.axhline(-7, color="red", linewidth=0.8, linestyle="--")
    match.legend(fontsize=7)
    finish(figure, out / "sparam_corners.png")


def plot_noise(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, nf) in curves.items():
        axes.plot(frequency / 1e9, nf, label=corner)
    axes.axhline(4.0, color="red", linewidth=0.8, linestyle="--")
    axes.axvline(1.5, color="grey", linewidth=0.5)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 5))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, out / "nf_corners.png")


def plot_rollet(networks, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, network in networks.items():
        k, _ = sparam.rollet(network)
        axes.semilogy(network.f / 1e9, k, label=corner)
    axes.axhline(1.0, color="red", linewidth=0.8, linestyle="--")
    axes.set(xlabel="frequency (GHz)", ylabel="Rollet K", xlim=(0.1, 10))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    finish(figure, out / "rollet_k_corners.png")


def read_model_sweep(path):
    """Rows of the temperature and supply table of records/model_sweep.md."""
    header = "| Temperature (C) | Supply (V) | Trimmed code | S21 trimmed (dB) | S21 at code 20 (dB) |"
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(header)]
    if len(starts) != 1:
        raise SystemExit(f"{path}: no single temperature and supply table")
    rows = []
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        rows.append([float(cell) for cell in line.strip("|").split("|")[:5]])
    if len(rows) < 4:
        raise SystemExit(f"{path}: the temperature and supply table has {len(rows)} rows")
    return np.array(rows)


def plot_model_sweep(rows, out):
    figure, (gain, code) = plt.subplots(1, 2, figsize=SIZE)
    for supply, style in zip(sorted(set(rows[:, 1])), (":", "-", "--")):
        chosen = rows[rows[:, 1] == supply]
        chosen = chosen[np.argsort(chosen[:, 0])]
        gain.plot(chosen[:, 0], chosen[:, 3], "b" + style, label=f"trimmed, {supply:.2f} V")
        gain.plot(chosen[:, 0], chosen[:, 4], "r" + style, label=f"code 20, {supply:.2f} V")
        code.plot(chosen[:, 0], chosen[:, 2], "k" + style, marker="o", label=f"{supply:.2f} V")
    gain.set(xlabel="temperature (C)", ylabel="S21 at 1.5 GHz (dB)", ylim=(12, 16))
    code.set(xlabel="temperature (C)", ylabel="trimmed code", ylim=(0, 63))
    for axes in (gain, code):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    finish(figure, out / "model_temperature.png")


def read_nf(path):
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 2 or len(table) < 2:
        raise SystemExit(f"{path}: expected two columns and a sweep")
    return table[:, 0], table[:, 1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "signoff" / "narrowgm",
                        help="output folder of signoff run signoff/narrowgm.toml")
    parser.add_argument("--sweep", type=pathlib.Path, default=ROOT / "records" / "model_sweep.md",
                        help="table written by make model-sweep")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()

    networks = {corner: skrf.Network(str(path))
                for corner, path in corner_files(args.run, "trimmed.s2p").items()}
    curves = {corner: read_nf(path)
              for corner, path in corner_files(args.run, "trimmed_nf.csv").items()}
    plot_sparameters(networks, args.out)
    plot_noise(curves, args.out)
    plot_rollet(networks, args.out)
    plot_model_sweep(read_model_sweep(args.sweep), args.out)


if __name__ == "__main__":
    main()
