"""idle512: PCODE 63 conversions straddling code 512, each after a long wait.

The comparator's first decision (bit 9, against 512) comes after PRE_ON has
been low for the whole wait, and the logic takes CMP at the next falling
CLKC edge. Should that decision be late, CMP still holds the previous
conversion's last decision, bit 0's test: after an odd code an input of
505-511 converts to 512, after an even one an input of 512 or more converts
to 511.

Three runs of benches/idle512.sp at the corner:
- calibration: hits 2.5 and 4.5 ns before their CLK edge, 187.5 ns apart;
  their inputs in LSB (the code plus the final residue) give the line from
  interval to input;
- refinement: the four test intervals that the line gives, 187.5 ns apart;
  each is then moved by its own input's miss along the line. The inputs are
  in the DAC's real steps, so a line or a parabola through distant points
  missed by up to 0.7 LSB (slow_hot); a wait of 1.6 us against 187.5 ns
  moved the inputs by under 0.01 LSB;
- test: the four conversions 1.6 us apart, at inputs of 451.5, 511.5,
  452.5 and 512.5 LSB: 511.5 follows an odd code (CMP held at 1) and 512.5
  an even one (held at 0).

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

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

DECK = "benches/idle512.sp"
CALIBRATION = [2.5e-9, 4.5e-9]
TARGETS = [451.5, 511.5, 452.5, 512.5]
GAP = {"calibration": 187.5e-9, "refinement": 187.5e-9, "test": 1600e-9}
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
    xa, xb = cal["input_lsb_0"], cal["input_lsb_1"]
    if not xb - xa > 50:
        raise MeasureError(f"calibration inputs {xa:.2f} and {xb:.2f} LSB: no slope")
    slope = (CALIBRATION[1] - CALIBRATION[0]) / (xb - xa)
    print(f"calibration_lsb_ps = {slope * 1e12:.4f}")
    first = [CALIBRATION[0] + (x - xa) * slope for x in TARGETS]
    near = run("refinement", first, env)
    intervals = [d + (x - near[f"input_lsb_{k}"]) * slope for k, (x, d) in enumerate(zip(TARGETS, first))]
    for k, (x, d) in enumerate(zip(TARGETS, intervals)):
        print(f"interval for {x} LSB: {d * 1e9:.4f} ns (the line's missed by {near[f'input_lsb_{k}'] - x:+.3f} LSB)")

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
