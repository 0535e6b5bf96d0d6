"""Block simulations for the model, at the corner and sample that signoff gives.

Each deck is run as signoff would run a bench deck: the kit's header for the
corner ($SIGNOFF_HEADER), the cells ($SIGNOFF_NETLIST, with the pump as
extracted), then the deck without its title line. Every run has its own
folder under $SIGNOFF_DIR and one ngspice thread.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, code_at, codes_after, intervals, pulse_widths, read_figures, read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent
PCODE = {22: "benches/tdc_pcode22.inc", 63: "benches/tdc_pcode63.inc"}

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such command|^Undefined parameter", re.M)


class SimulationError(Exception):
    pass


def command(main):
    """Run a bench's main(): on a failed simulation or measurement, the
    reason on stderr, no figure, and a non-zero exit."""
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as err:
        print(f"ERROR: {err}", file=sys.stderr)
        sys.exit(1)


def environment():
    """The run's settings from signoff; all must be there."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    osdi = sorted(kit.glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI models under {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, deck, env, params=None, pcode=22, extra="", minutes=40):
    """Run one deck in $SIGNOFF_DIR/name; returns the folder and ngspice's output."""
    folder = Path(env["SIGNOFF_DIR"], name)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    body = Path(ROOT, deck).read_text().split("\n", 1)[1]
    lines = [f"* {name}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if pcode is not None:
        lines.append(f".include {ROOT / PCODE[pcode]}")
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + extra + body)
    spice_env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=spice_env, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    errors = _ERROR.findall(text)
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}); see {folder / 'run.log'}")
    return folder, text


# ---- the blocks ---------------------------------------------------------------

EDGE = 25e-12


def dac_schedule():
    """Steps (time, RST_TOP, word) of the DAC deck, and the times to read Vd.

    Ten carry steps 50 ns apart, each a 30 ns reset at word 2^k - 1, then
    word 2^k 6.25 ns after the release; then a reset at word 512, read after
    its release. Vd is read 50 ps before each change.
    RST_TOP is high at the operating point, as the logic holds it, and low
    from 0.5 ns for the booster to charge.
    """
    steps = [(0.0, 1, 0), (0.5e-9, 0, 0)]
    reads = {"before": [], "after": []}
    t = 5e-9
    for k in range(10):
        steps += [(t, 1, 2**k - 1), (t + 30e-9, 0, 2**k - 1), (t + 36.25e-9, 0, 2**k)]
        reads["before"].append(t + 36.2e-9)
        reads["after"].append(t + 46.2e-9)
        t += 50e-9
    steps += [(t, 1, 512), (t + 30e-9, 0, 512)]
    reads["zero"] = t + 36.2e-9
    return steps, reads


def word_sources(steps):
    """PWL sources for RST_TOP and B9..B0 from (time, rst, word) steps, 25 ps edges."""
    lines = []
    signals = [("VRST", "rst", lambda rst, word: rst)]
    signals += [(f"VB{k}", f"b{k}", lambda rst, word, k=k: (word >> k) & 1) for k in range(9, -1, -1)]
    for name, node, level in signals:
        points = []
        previous = None
        for time, rst, word in steps:
            value = level(rst, word)
            if previous is None:
                points.append(f"0 {value}*{{vdd}}".replace("0*{vdd}", "0").replace("1*{vdd}", "{vdd}"))
            elif value != previous:
                for at, v in ((time, previous), (time + EDGE, value)):
                    points.append(f"{at * 1e9:.4f}n " + ("{vdd}" if v else "0"))
            previous = value
        lines.append(f"{name} {node} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def dac_weights(env):
    """Bit weights (V, bit 0 first) at the threshold, and what the reset
    switches leave as they open: {weights, e}."""
    steps, reads = dac_schedule()
    folder = Path(env["SIGNOFF_DIR"], "dac")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "words.inc").write_text(word_sources(steps))
    folder, _ = run("dac", "model/decks/dac.sp", env)
    time, wave = read_wrdata(folder / "dac.txt", ["vd"])
    return weights_from_carries(time, wave["vd"], reads)


def weights_from_carries(time, vd, reads):
    carries = [value_at(time, vd, a) - value_at(time, vd, b) for a, b in zip(reads["before"], reads["after"])]
    weights = []
    for carry in carries:
        weights.append(carry + sum(weights))
    weights = np.array(weights)
    if np.any(weights <= 0) or carries[0] <= 0:
        raise MeasureError("a bit moves the plates the wrong way")
    return {"weights": weights, "e": value_at(time, vd, reads["zero"])}


# each within full scale at every corner, since the plates are read where the
# word cancels the charge: at PCODE 63 full scale comes at 7.1 ns at fast_hot
CHARGE_TIMES = {22: [0.5e-9, 5e-9, 12e-9, 20e-9], 63: [0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9]}
CHARGE_PRE_ON = 15e-9   # PRE_ON after the CLK edge: DONE, then 13-18 ns in the converter
CHARGE_READ = 54.4e-9   # the plates read after the CLK edge, the word then within an LSB


def charge(env, lsb, pcode=22):
    """Measured intervals, U and D widths, and the plates near the threshold
    (Vd and the word there) of the charge deck's four events; lsb is the
    DAC's LSB on the plates (V), with which the deck finds the word."""
    times = CHARGE_TIMES[pcode]
    params = {f"t{k + 1}": f"{t * 1e9:g}n" for k, t in enumerate(times)}
    params.update({"lsbv": f"{lsb:.6g}", "pon": f"{CHARGE_PRE_ON * 1e9:g}n", "tread": f"{CHARGE_READ * 1e9:g}n"})
    folder, _ = run(f"charge{pcode}", "model/decks/charge.sp", env, params, pcode)
    vdd = float(env["SIGNOFF_VDD"])
    names = ["v(hit_pin)", "v(clk_pin)", "v(u)", "v(d)", "vd"] + [f"v(b{k})" for k in range(9, -1, -1)]
    time, wave = read_wrdata(folder / "charge.txt", names)
    return events_from_charge(time, wave, vdd, lsb)


def events_from_charge(time, wave, vdd, lsb, read=CHARGE_READ):
    """Each event's interval, U's width less it, D's width (T_on), and Vd and
    the word at `read` after the CLK edge. Vd there must be within two LSB
    (lsb, V) of the threshold: that is where the deck has set the word, and
    where the plates' map is the small-signal one that the SAR sees."""
    starts, lengths = intervals(time, wave["v(hit_pin)"], wave["v(clk_pin)"], vdd / 2)
    ups = pulse_widths(time, wave["v(u)"], vdd / 2)
    downs = pulse_widths(time, wave["v(d)"], vdd / 2)
    if len(ups) != len(starts) or len(downs) != len(starts):
        raise MeasureError(f"{len(starts)} hits, {len(ups)} U pulses, {len(downs)} D pulses")
    bits = [wave[f"v(b{k})"] for k in range(9, -1, -1)]
    at = [start + length + read for start, length in zip(starts, lengths)]
    v0 = np.array([value_at(time, wave["vd"], t) for t in at])
    if np.any(np.abs(v0) > 2 * lsb):
        raise MeasureError(f"the plates read {np.max(np.abs(v0)) / lsb:.3g} LSB off the threshold, over 2")
    return {
        "interval": lengths,
        "u_extra": np.array([width for _, width in ups]) - lengths,
        "t_on": np.array([width for _, width in downs]),
        "v0": v0,
        "word": np.array([code_at(time, bits, t, vdd) for t in at]),
    }


def pump(env, pcode=22):
    """Up and down currents (A) and the differential current noise (Hz, A^2/Hz)."""
    folder, text = run(f"pump{pcode}", "model/decks/pump.sp", env, pcode=pcode)
    figures = read_figures(text, ["i_up_ua", "i_dn_ua"])
    freq, wave = read_wrdata(folder / "pump_noise.txt", ["onoise_spectrum"], "frequency")
    return figures["i_up_ua"] * 1e-6, figures["i_dn_ua"] * 1e-6, freq, wave["onoise_spectrum"] ** 2


def comparator_offset(env):
    """The comparator's offset (V) on the plates, the converter's own bench deck."""
    _, text = run("comp_offset", "benches/comp_offset.sp", env, pcode=None)
    return read_figures(text, ["offset_mv"])["offset_mv"] * 1e-3


def comparator_noise(env):
    """Input-referred comparator noise (V RMS), an estimate from .noise."""
    _, text = run("comp_noise", "benches/comp_noise.sp", env, pcode=None)
    return read_figures(text, ["noise_uv"])["noise_uv"] * 1e-6


def edge_jitter(env):
    """Stop edge against hit edge (s RMS), an estimate from .noise."""
    _, text = run("pfd_jitter", "model/decks/pfd_jitter.sp", env, pcode=None)
    return read_figures(text, ["jitter_fs"])["jitter_fs"] * 1e-15


# ---- the transistor conversions -------------------------------------------------

AGREEMENT_TIMES = [0.5e-9 + 1.3e-9 * k + 0.011e-9 * (k % 5) for k in range(16)]
FIRST_HIT = 90e-9         # the first READY rises ~78 ns after EN (convtime)
SPACING = 152e-9          # stop edge to the next hit: READY after 144.5 ns, and 7.5 ns
CONVERSIONS_END = 2650e-9  # the deck's tran


def stimulus(times):
    """HIT and one CLK edge a hit, 3 ns pulses, 30 ps edges, for the bench's drivers."""
    hit, clk = ["0 0"], ["0 0"]
    at = FIRST_HIT
    for length in times:
        for points, edge in ((hit, at), (clk, at + length)):
            points += [f"{edge * 1e9:.4f}n 0", f"{(edge + 30e-12) * 1e9:.4f}n {{vdd}}",
                       f"{(edge + 3e-9) * 1e9:.4f}n {{vdd}}", f"{(edge + 3.03e-9) * 1e9:.4f}n 0"]
        at += length + SPACING
    if at - SPACING + 110e-9 > CONVERSIONS_END:
        raise SimulationError("the conversions run past the deck's end")
    return f"VHIT hit 0 pwl({' '.join(hit)})\nVCLK clk 0 pwl({' '.join(clk)})\n"


def logic_wrapper(folder):
    """folder/cells/petac_sar.spice naming the Icarus build linked in folder.

    The logic's wrapper names its build with $ROOT; ngspice lowers the case of
    sim_args, so the build is linked here under a lower-case name.
    """
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    build = ROOT / "build/rtl/petac_sar_cosim.vvp"
    if not build.is_file():
        raise SimulationError(f"{build} is missing (make rtl)")
    link = folder / "petac_sar_cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(build)
    wrapper = (ROOT / "cells/petac_sar.spice").read_text()
    if "$ROOT/build/rtl/petac_sar_cosim.vvp" not in wrapper:
        raise SimulationError("cells/petac_sar.spice no longer names $ROOT/build/rtl/petac_sar_cosim.vvp")
    wrapper = wrapper.replace("$ROOT/build/rtl/petac_sar_cosim.vvp", "./petac_sar_cosim.vvp")
    (folder / "cells/petac_sar.spice").write_text(wrapper)


def conversions(env, times=AGREEMENT_TIMES):
    """Intervals and codes of the transistor conversions (the whole converter)."""
    folder = Path(env["SIGNOFF_DIR"], "conversions")
    logic_wrapper(folder)
    (folder / "stimulus.inc").write_text(stimulus(times))
    folder, _ = run("conversions", "model/decks/conversions.sp", env, minutes=90)
    vdd = float(env["SIGNOFF_VDD"])
    names = ["v(hit_pin)", "v(clk_pin)", "v(valid)"] + [f"v(c{k})" for k in range(9, -1, -1)]
    time, wave = read_wrdata(folder / "conversions.txt", names)
    return codes_from_conversions(time, wave, vdd, len(times))


def codes_from_conversions(time, wave, vdd, count):
    _, lengths = intervals(time, wave["v(hit_pin)"], wave["v(clk_pin)"], vdd / 2)
    bits = [wave[f"v(c{k})"] for k in range(9, -1, -1)]
    codes = codes_after(time, wave["v(valid)"], bits, vdd)
    if len(lengths) != count or len(codes) != count:
        raise MeasureError(f"{len(lengths)} intervals and {len(codes)} codes, expected {count}")
    return lengths, np.array(codes)
