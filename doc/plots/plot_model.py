"""Plot the model's curves and the LSB against PCODE for the datasheet.

Generated files: `make model-plots` runs this script on what the last
`signoff run signoff/petac.toml` (make test) left in build/signoff/petac/:

    python3 doc/plots/plot_model.py CURVES_JSON VALUES_CSV OUT_DIR

CURVES_JSON is model_curves.json from the model bench's run folder at tt,
VALUES_CSV the run's spec/values.csv (rows gain, lsb_pcode4, lsb_pcode63).
It writes code_vs_interval.png, dnl_inl.png, precision.png and
lsb_vs_pcode.png into OUT_DIR.
"""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.2, 3.0)


def transfer(curves, out):
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(curves["transfer"]["t_ns"], curves["transfer"]["code"], lw=1)
    ax.set_xlabel("interval from hit to stop edge (ns)")
    ax.set_ylabel("code")
    ax.set_title(f"Code against interval, PCODE 22, model at {curves['corner']}", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "code_vs_interval.png", dpi=110)


def linearity(curves, out):
    data = curves["linearity"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 3.8), sharex=True)
    top.plot(data["code"][:-1], data["dnl"], lw=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(data["code"], data["inl"], lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"DNL and INL after gain and offset trim, 0.5-20 ns, model at {curves['corner']}", fontsize=9)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "dnl_inl.png", dpi=110)


def precision(curves, out):
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(curves["precision"]["t_ns"], curves["precision"]["ps"], "o-", ms=3, label="PCODE 22 (25 ps)")
    ax.plot(curves["fine_precision"]["t_ns"], curves["fine_precision"]["ps"], "s-", ms=3, label="PCODE 63 (10 ps)")
    ax.set_xlabel("interval (ns)")
    ax.set_ylabel("single-shot RMS error (ps)")
    ax.set_title(f"Precision, quantization included, model at {curves['corner']}", fontsize=9)
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "precision.png", dpi=110)


def lsb_by_pcode(values, out):
    """LSB of the transistor gain benches: PCODE 4, 22 and 63 at each corner."""
    rows = {"lsb_pcode4": 4, "gain": 22, "lsb_pcode63": 63}
    points = {}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] in rows and row["value"]:
                points.setdefault(row["where"], []).append((rows[row["row"]], float(row["value"])))
    if not points:
        raise SystemExit(f"{values}: no gain figures")
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, pairs in sorted(points.items()):
        pairs.sort()
        ax.plot([p for p, _ in pairs], [v for _, v in pairs], "o-", ms=3, label=corner)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xticks([4, 10, 22, 63])
    ax.set_xticklabels(["4", "10", "22", "63"])
    ax.set_xlabel("PCODE")
    ax.set_ylabel("LSB (ps)")
    ax.set_title("LSB against PCODE, transistors with the pump extracted", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "lsb_vs_pcode.png", dpi=110)


def main(curves_path, values_path, out_dir):
    curves = json.loads(Path(curves_path).read_text())
    out = Path(out_dir)
    transfer(curves, out)
    linearity(curves, out)
    precision(curves, out)
    lsb_by_pcode(values_path, out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
