"""idle512: PCODE 63 conversions straddling code 512, each after a long wait.

The comparator's first decision (bit 9, against 512) comes after PRE_ON has
been low for the whole wait, and the logic takes CMP at the next falling
CLKC edge. Should that decision be late, CMP still holds the previous
conversion's last decision, bit 0's test: after an odd code an input of
505-511 converts to 512, after an even one an input of 512 or more converts
to 511.

Two runs of benches/idle512.sp at the corner:
- calibration: hits 2.5 and 4.5 ns before their CLK edge, 187.5 ns apart;
  their inputs in LSB (the code plus the final residue) give the line from
  interval to input;
- test: three conversions 1.6 us apart whose intervals that line puts at
  inputs of 511.5, 510.5 and 512.5 LSB, in that order, so that 510.5
  follows an odd code and 512.5 an even one. The first follows the
  operating point, where CMP may hold either level.

Figures:
- straddle_tests: the fewer of the two kinds of test that the run reached:
  an input of 505-512 with CMP held at 1, or one of 512-519 held at 0. Each
  needs the first decision to flip CMP. 0 when the intervals missed the
  straddle (the line, or the codes, moved), which fails the row;
- wrong_steps: steps between the codes, taken in the order of the inputs
  (one LSB apart), that are not 1: 0 when no code is missing or doubled;
- the codes, the inputs, the held CMP and the first decision's time of each
  conversion, for reading.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

DECK = "benches/idle512.sp"
CALIBRATION = [2.5e-9, 4.5e-9]
TARGETS = [511.5, 510.5, 512.5]
GAP = {"calibration": 187.5e-9, "test": 1600e-9}
# the straddle: inputs within 7 LSB of 512, the span of the wrong codes that
# a late first decision gave (doc/failures.md)
LOW, MID, HIGH = 505.0, 512.0, 519.0


def run(name, intervals, env):
    folder = Path(env["SIGNOFF_DIR"], name)
    blocks.logic_wrapper(folder)
    slots = list(intervals) + [intervals[-1]] * (3 - len(intervals))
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
    xa, xb = cal["input_lsb_0"], cal["input_lsb_1"]
    if not xb - xa > 50:
        raise MeasureError(f"calibration inputs {xa:.2f} and {xb:.2f} LSB: no slope")
    slope = (CALIBRATION[1] - CALIBRATION[0]) / (xb - xa)
    intervals = [CALIBRATION[0] + (x - xa) * slope for x in TARGETS]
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
    steps = [codes[b] - codes[a] for a, b in zip(order, order[1:])]
    print("codes in the order of the inputs: " + " ".join(str(codes[k]) for k in order))
    print(f"lsb_mv = {test['lsb_mv']:g}")
    print(f"straddle_tests = {min(swallow, missing)}")
    print(f"wrong_steps = {sum(1 for step in steps if step != 1)}")


if __name__ == "__main__":
    blocks.command(main)
