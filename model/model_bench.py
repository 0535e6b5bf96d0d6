"""The model bench: block simulations at signoff's corner and sample, then the
model's figures over 0.5 to 20 ns (PCODE 22) and at the highest PCODE.

Prints 'name = value' lines for signoff; a failed simulation or measurement
prints no figure and exits non-zero.
"""

import json
import os
from pathlib import Path

import numpy as np

import blocks
from petac_model import PEDESTAL, Params, fit_transfer, linearity, precision

T_LOW, T_HIGH = 0.5e-9, 20e-9
FINE_HIGH = 8e-9          # the 10 ps setting's range at most, 1023 codes of ~9.8 ps less the pedestal
PRECISION_POINTS = [0.5e-9, 1e-9, 2e-9, 3.5e-9, 5e-9, 7.5e-9, 10e-9, 12.5e-9, 15e-9, 17.5e-9, 20e-9]
FINE_POINTS = [0.5e-9, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9]
SEED = 20261222           # the noise draws of the precision figures


def converter(env, dac, pcode, comp=(0.0, 0.0), jitter=0.0):
    """Params at one PCODE from the DAC's, the pump's and the charge simulations."""
    i_up, i_dn, freq, psd = blocks.pump(env, pcode)
    weights, e = dac["weights"], dac["e"]
    events = blocks.charge(env, float(np.sum(weights)) / 1023, pcode)
    word = lambda value: sum(weights[k] for k in range(10) if (value >> k) & 1)
    # the plates near the threshold, as the SAR's last decisions see them
    vq = events["v0"] + np.array([word(w) for w in events["word"]]) - word(PEDESTAL)
    t_on = float(np.mean(events["t_on"]))
    fit = fit_transfer(events["interval"], vq - e, i_up, i_dn, t_on)
    params = Params(i_up=i_up, i_dn=i_dn, t_on=t_on, t_u=fit["t_u"], c=fit["c"], tau=fit["tau"],
                    weights=np.asarray(weights), e=e, v_os=comp[0], comp_noise=comp[1], jitter=jitter,
                    temp_c=float(blocks.environment()["SIGNOFF_TEMP"]), noise_freq=freq, noise_psd=psd)
    return params, events, fit


def static_figures(nominal, fit):
    """DNL and INL over 0.5 to 20 ns, and the parameters behind them."""
    dnl, inl, lsb, ks, _ = linearity(nominal, T_LOW, T_HIGH)
    weights = nominal.weights
    return lsb, {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_ps": lsb * 1e12,
        "codes_in_range": len(ks),
        "offset_ps": -float(nominal.t_u) * 1e12,
        "i_up_ua": nominal.i_up * 1e6,
        "i_dn_ua": nominal.i_dn * 1e6,
        "t_on_ps": nominal.t_on * 1e12,
        "t_u_ps": nominal.t_u * 1e12,
        "c_pf": nominal.c * 1e12,
        "tau_ns": nominal.tau * 1e9,
        "fit_residual_uv": fit["residual"] * 1e6,
        "reset_offset_mv": nominal.e * 1e3,
        "lsb_mv": nominal.lsb_volt() * 1e3,
        "bit9_error_lsb": (weights[9] - sum(weights[:9]) - weights[0]) / nominal.lsb_volt(),
    }


def main():
    env = blocks.environment()
    dac = blocks.dac_weights(env)

    # A mismatch sample is run for the DNL row alone, which after gain trim
    # is the DAC's: the pump's mismatch moves the gain and the offset, and
    # the curvature of its transfer (tau of microseconds) moves the DNL by
    # under 0.001 LSB. So a sample takes its DAC from its own simulation and
    # a straight transfer of 25 ps a nominal LSB; the noise, the highest
    # PCODE and the pump are the corner's, from the run without a seed.
    if os.environ.get("SIGNOFF_SEED"):
        weights = dac["weights"]
        lsb = float(np.sum(weights)) / 1023
        nominal = Params(i_up=lsb * 1e-12 / 25e-12, i_dn=0.0, t_on=0.0, t_u=1.5e-9, c=1e-12, tau=np.inf,
                         weights=np.asarray(weights), e=dac["e"])
        dnl, inl, _, ks, _ = linearity(nominal, T_LOW, T_HIGH)
        figures = {
            "dnl_lsb": float(np.max(np.abs(dnl))),
            "inl_lsb": float(np.max(np.abs(inl))),
            "codes_in_range": len(ks),
            "lsb_mv": nominal.lsb_volt() * 1e3,
            "bit9_error_lsb": (weights[9] - sum(weights[:9]) - weights[0]) / nominal.lsb_volt(),
        }
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    v_os = blocks.comparator_offset(env)
    comp_noise = blocks.comparator_noise(env)
    jitter = blocks.edge_jitter(env)
    nominal, _, fit = converter(env, dac, 22, (v_os, comp_noise), jitter)
    fine, _, _ = converter(env, dac, 63, (v_os, comp_noise), jitter)
    lsb, figures = static_figures(nominal, fit)

    # the 10 ps setting's range ends one LSB short of overflow (code 1023)
    fine_high = min(FINE_HIGH, full_scale(fine) - fine.lsb_time())
    fine_points = [t for t in FINE_POINTS if t <= fine_high]
    rng = np.random.default_rng(SEED)
    spread = precision(nominal, PRECISION_POINTS, rng)
    _, _, fine_lsb, _, _ = linearity(fine, T_LOW, fine_high)
    fine_spread = precision(fine, fine_points, rng)

    # the parts of the precision at 20 ns, each alone, in time
    slope = nominal.slope(T_HIGH)
    figures.update({
        "precision_ps": float(np.max(spread)) * 1e12,
        "precision_at_ns": PRECISION_POINTS[int(np.argmax(spread))] * 1e9,
        "fine_lsb_ps": fine_lsb * 1e12,
        "fine_precision_ps": float(np.max(fine_spread)) * 1e12,
        "fine_range_ns": fine_high * 1e9,
        "comp_offset_mv": v_os * 1e3,
        "comp_noise_uv": comp_noise * 1e6,
        "jitter_fs": jitter * 1e15,
        "pump_noise_ps": nominal.pump_noise(T_HIGH) / slope * 1e12,
        "pump_noise_1khz_ps": nominal.pump_noise(T_HIGH, 1e3) / slope * 1e12,
        "ktc_ps": nominal.ktc() / slope * 1e12,
        "comp_noise_ps": comp_noise / slope * 1e12,
        "jitter_ps": jitter * 1e12,
        "quantization_ps": lsb / np.sqrt(12) * 1e12,
    })
    write_curves(env, nominal, fine, spread, fine_points, fine_spread)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def full_scale(params):
    """The shortest interval that gives code 1023 (overflow), to 10 ps."""
    low, high = 0.0, 40e-9
    if params.code(high)[0] < 1023:
        raise ValueError("no overflow below 40 ns")
    while high - low > 10e-12:
        middle = 0.5 * (low + high)
        low, high = (low, middle) if params.code(middle)[0] >= 1023 else (middle, high)
    return high


def write_curves(env, nominal, fine, spread, fine_points, fine_spread):
    """The curves behind the figures, for the datasheet's plots (doc/plots/plot_model.py)."""
    dnl, inl, lsb, ks, edges = linearity(nominal, T_LOW, T_HIGH)
    t = np.linspace(0, 24e-9, 961)
    curves = {
        "corner": env["SIGNOFF_CORNER"],
        "transfer": {"t_ns": (t * 1e9).tolist(), "code": nominal.code(t).tolist()},
        "linearity": {"code": ks.tolist(), "dnl": dnl.tolist(), "inl": inl.tolist(), "lsb_ps": lsb * 1e12},
        "precision": {"t_ns": [x * 1e9 for x in PRECISION_POINTS], "ps": (spread * 1e12).tolist()},
        "fine_precision": {"t_ns": [x * 1e9 for x in fine_points], "ps": (fine_spread * 1e12).tolist()},
        "i_up_ua": {"22": nominal.i_up * 1e6, "63": fine.i_up * 1e6},
    }
    Path(env["SIGNOFF_DIR"], "model_curves.json").write_text(json.dumps(curves))


if __name__ == "__main__":
    blocks.command(main)
