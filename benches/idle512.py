"""idle512: PCODE 63 conversions straddling code 512, each after a long wait.

The comparator's first decision (bit 9, against 512) comes after PRE_ON has
been low for the whole wait, and the logic takes CMP at the next falling
CLKC edge. Should that decision be late, CMP still holds the previous
conversion's last decision, bit 0's test: after an odd code an input of
505-511 converts to 512, after an even one an input of 512 or more converts
to 511.

Two runs of benches/idle512.sp at the corner:
- calibration: hits 2.5, 3.5 and 4.5 ns before their CLK edge, 1.6 us
  apart as in the test, so that each follows the same long wait; their
  inputs in LSB (the code plus the final residue) give the parabola from
  input to interval (a line through two of them missed 512 by about 1 LSB
  at slow_hot, since the transfer bows, and calibration conversions 187.5
  ns apart put the test's inputs 0.5 LSB low);
- test: four conversions 1.6 us apart whose intervals that parabola puts at
  inputs of 451.5, 511.5, 452.5 and 512.7 LSB: 511.5 follows an odd code
  (CMP held at 1) and 512.7 an even one (held at 0). The parabola is good
  to ~0.1 LSB at the setting inputs, far from 512, but puts inputs just
  under 512 about 0.5 LSB low (bit 9's weight error at 512), so the tests
  keep that margin within their straddle.

Figures:
- straddle_tests: the fewer of the two kinds of test that the run reached:
  an input of 505-512 with CMP held at 1, or one of 512-519 held at 0. Each
  needs the first decision to flip CMP. 0 when the intervals missed the
  straddle (the line, or the codes, moved), which fails the row;
- wrong_codes: conversions whose final residue, the input less the code,
  lies outside -0.25 to 1.25 LSB (in 0 to 1 when every decision was right;
  a wrong first decision leaves about -1.5 or +1.5): 0 when 512 is neither
  missing nor taken by a lower input;
- the codes, the inputs, the held CMP and the first decision's time of each
  conversion, for reading.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

DECK = "benches/idle512.sp"
CALIBRATION = [2.5e-9, 3.5e-9, 4.5e-9]
TARGETS = [451.5, 511.5, 452.5, 512.7]
GAP = {"calibration": 1600e-9, "test": 1600e-9}
# a right code's final residue, with the comparator's noise and offset
RESIDUE = (-0.25, 1.25)
# the straddle: inputs within 7 LSB of 512, the span of the wrong codes that
# a late first decision gave (doc/failures.md)
LOW, MID, HIGH = 505.0, 512.0, 519.0


def run(name, intervals, env):
    folder = Path(env["SIGNOFF_DIR"], name)
    blocks.logic_wrapper(folder)
    slots = list(intervals) + [intervals[-1]] * (4 - len(intervals))
    params = {f"d{k}": f"{d:.6e}" for k, d in enumerate(slots)}
    params["nconv"] = len(intervals)
    params["tgap"] = f"{GAP[name]:.6e}"
    _, text = blocks.run(name, DECK, env, params=params, pcode=63, minutes=30)
    names = ["lsb_mv"]
    for k in range(len(intervals)):
        names += [f"code_{k}", f"input_lsb_{k}", f"held_q_{k}", f"first_flip_{k}"]
    figures = read_figures(text, names)
    flips = [f"t_first_ps_{k}" for k in range(len(intervals)) if figures[f"first_flip_{k}"] == 1]
    figures.update(read_figures(text, flips))
    return figures


def main():
    env = blocks.environment()
    cal = run("calibration", CALIBRATION, env)
    xs = [cal[f"input_lsb_{k}"] for k in range(len(CALIBRATION))]
    if not all(b - a > 25 for a, b in zip(xs, xs[1:])):
        raise MeasureError("calibration inputs " + ", ".join(f"{x:.2f}" for x in xs) + " LSB: no slope")
    fit = np.polyfit(xs, CALIBRATION, 2)
    intervals = [float(np.polyval(fit, x)) for x in TARGETS]
    slope = float(np.polyval(np.polyder(fit), 512.0))
    print(f"calibration_lsb_ps = {slope * 1e12:.4f}")
    for x, d in zip(TARGETS, intervals):
        print(f"interval for {x} LSB: {d * 1e9:.4f} ns")

    test = run("test", intervals, env)
    codes = [int(test[f"code_{k}"]) for k in range(len(TARGETS))]
    inputs = [test[f"input_lsb_{k}"] for k in range(len(TARGETS))]
    held = [int(test[f"held_q_{k}"]) for k in range(len(TARGETS))]
    swallow = missing = 0
    for k in range(len(TARGETS)):
        kind = ""
        if LOW <= inputs[k] < MID and held[k] == 1:
            swallow += 1
            kind = ", must flip CMP to 0"
        elif MID <= inputs[k] < HIGH and held[k] == 0:
            missing += 1
            kind = ", must flip CMP to 1"
        flip = (f", first decision {test[f't_first_ps_{k}']:.0f} ps"
                if test[f"first_flip_{k}"] == 1 else ", CMP did not change")
        print(f"conversion {k}: {intervals[k] * 1e9:.4f} ns, input {inputs[k]:.3f} LSB, "
              f"code {codes[k]}, CMP held at {held[k]}{kind}{flip}")
    order = sorted(range(len(TARGETS)), key=lambda k: inputs[k])
    print("codes in the order of the inputs: " + " ".join(str(codes[k]) for k in order))
    wrong = [k for k in range(len(TARGETS)) if not RESIDUE[0] <= inputs[k] - codes[k] <= RESIDUE[1]]
    print(f"lsb_mv = {test['lsb_mv']:g}")
    print(f"straddle_tests = {min(swallow, missing)}")
    print(f"wrong_codes = {len(wrong)}")


if __name__ == "__main__":
    blocks.command(main)
