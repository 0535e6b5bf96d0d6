"""Writes the model's test waveforms in this folder (generated files; run
again after a change here): ideal waveforms whose answers are known exactly.

    python3 tests/cases/model/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2


def write(name, columns, table):
    lines = [" ".join(["time"] + columns)]
    lines += [" ".join(f"{value:.10g}" for value in row) for row in table]
    (HERE / name).write_text("\n".join(lines) + "\n")


def grid(end, corners, step=1e-9):
    """A 1 ns grid with every corner of every pulse on it, so that linear
    interpolation between its points is exact."""
    points = set(np.round(np.arange(0, end, step), 15))
    for corner in corners:
        points.update([round(corner, 15), round(corner + 20e-12, 15)])
    return np.array(sorted(points))


def pulse(time, rise, width, edge=20e-12):
    """A trapezoid 0 -> VDD -> 0 with linear edges."""
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - rise - width) / edge, 0, 1)
    return VDD * (up - down)


def charge_case():
    """Two events of the charge deck, 130 ns apart: hits at 45 and 175 ns,
    CLK 2 and 9 ns later; U lasts the interval plus 1.1 ns, D 0.25 ns from
    the CLK edge plus 0.85 ns; Vd ramps at 24 mV/ns while U is on alone,
    from -0.3002 V. The word is 512 from the start and, 25 ns after each CLK
    edge, the one nearest the charge (0.6 mV an LSB): 126 and 406, which
    leave Vd at -0.2 mV; 512 again from the next event's start."""
    hits, lengths, words = [45e-9, 175e-9], [2e-9, 9e-9], [126, 406]
    corners = []
    for h, t in zip(hits, lengths):
        corners += [h, h + 3e-9, h + t, h + t + 3e-9, h + 0.25e-9, h + t + 1.35e-9, h + t + 1.1e-9, h + t + 25e-9]
    time = grid(270e-9, corners)
    hit = sum(pulse(time, h, 3e-9) for h in hits)
    clk = sum(pulse(time, h + t, 3e-9) for h, t in zip(hits, lengths))
    u = sum(pulse(time, h + 0.25e-9, t + 1.1e-9) for h, t in zip(hits, lengths))
    d = sum(pulse(time, h + t + 1.1e-9, 0.25e-9) for h, t in zip(hits, lengths))
    vd = np.full(time.shape, -0.3002)
    word = np.full(time.shape, 512)
    for h, t, w in zip(hits, lengths, words):
        start, stop = h + 0.25e-9, h + t + 1.1e-9   # U alone until D rises
        inside = (time >= start) & (time < h + 85e-9)
        vd = np.where(inside, -0.3002 + 0.024e9 * np.clip(time - start, 0, stop - start), vd)
        step = (time >= h + t + 25e-9) & (time < h + 85e-9)
        vd = np.where(step, vd + (512 - w) * 0.6e-3, vd)
        word = np.where(step, w, word)
    bits = [VDD * ((word >> k) & 1) for k in range(9, -1, -1)]
    columns = ["v(hit_pin)", "v(clk_pin)", "v(u)", "v(d)", "vd"] + [f"v(b{k})" for k in range(9, -1, -1)]
    write("charge_ideal.txt", columns, np.column_stack([time, hit, clk, u, d, vd] + bits))
    write("charge_swapped.txt", columns, np.column_stack([time, clk, hit, u, d, vd] + bits))


def conversions_case():
    """Two conversions: intervals 1.5 and 12.25 ns, codes 93 and 522 held
    from VALID's rise (100 ns after each CLK edge) until the next VALID."""
    hits, lengths, codes = [20e-9, 200e-9], [1.5e-9, 12.25e-9], [93, 522]
    corners = []
    for h, t in zip(hits, lengths):
        corners += [h, h + 3e-9, h + t, h + t + 3e-9, h + t + 100e-9, h + t + 140e-9, h + t + 99.9e-9]
    time = grid(400e-9, corners)
    hit = sum(pulse(time, h, 3e-9) for h in hits)
    clk = sum(pulse(time, h + t, 3e-9) for h, t in zip(hits, lengths))
    valid = sum(pulse(time, h + t + 100e-9, 40e-9) for h, t in zip(hits, lengths))
    bits = []
    for k in range(9, -1, -1):
        level = np.zeros(time.shape)
        for h, t, code in zip(hits, lengths, codes):
            level = np.where(time >= h + t + 99.92e-9, VDD * ((code >> k) & 1), level)
        bits.append(level)
    columns = ["v(hit_pin)", "v(clk_pin)", "v(valid)"] + [f"v(c{k})" for k in range(9, -1, -1)]
    write("conversions_ideal.txt", columns, np.column_stack([time, hit, clk, valid] + bits))


if __name__ == "__main__":
    charge_case()
    conversions_case()
