"""Plot one conversion of petac at typical: doc/plots/conversion_tt.png.

Generated file: run `make plots`, which runs the convtime bench
(`signoff sim signoff/petac.toml convtime --corner tt`) and then this script
on the waveform that the bench writes into its run folder (conversion.txt,
ngspice wrdata: time/value column pairs, in the order of the bench's wrdata
line). The figure names the run in its title.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["hit", "clk", "u", "d", "done", "topp", "topn", "latch", "cmp",
         "rst_top", "arm_n", "valid", "ready", "code"]


def main(src, dst):
    raw = np.loadtxt(src)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"{src}: expected {2 * len(NAMES)} columns, got {raw.shape}")
    t = raw[:, 0] * 1e9
    w = {n: raw[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    lo, hi = 107.5, 272.5
    keep = (t >= lo) & (t <= hi)
    t = t[keep]
    w = {n: v[keep] for n, v in w.items()}
    fig, ax = plt.subplots(5, 1, figsize=(8, 8), sharex=True,
                           gridspec_kw={"height_ratios": [1, 1, 2.2, 1.4, 1]})
    ax[0].plot(t, w["clk"], label="CLK")
    ax[0].plot(t, w["hit"] + 1.5, label="HIT (+1.5 V)")
    ax[0].plot(t, w["done"] + 3.0, label="DONE (+3 V)")
    ax[1].plot(t, w["u"], label="U")
    ax[1].plot(t, w["d"] + 1.5, label="D (+1.5 V)")
    ax[2].plot(t, w["topp"], label="TOPP")
    ax[2].plot(t, w["topn"], label="TOPN")
    ax[2].set_ylabel("V")
    ax[3].plot(t, w["latch"], label="LATCH")
    ax[3].plot(t, w["cmp"] + 1.5, label="CMP (+1.5 V)")
    ax[4].plot(t, w["rst_top"], label="RST_TOP")
    ax[4].plot(t, w["arm_n"] + 1.5, label="ARM_N (+1.5 V)")
    ax[4].plot(t, w["valid"] + 3.0, label="VALID (+3 V)")
    ax[4].plot(t, w["ready"] + 4.5, label="READY (+4.5 V)")
    for a in ax:
        a.legend(loc="upper right", fontsize=7, ncol=2)
        a.grid(alpha=0.3)
    code = int(round(w["code"][-1]))
    ax[0].set_title(f"one conversion at tt, hit 1.0 ns before a CLK edge: CODE {code}\n"
                    "(convtime bench, signoff sim --corner tt; extracted pump, other blocks schematic)", fontsize=9)
    ax[-1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(dst, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
