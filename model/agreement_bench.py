"""The agreement bench: sixteen transistor conversions over 0.5 to 20 ns against
the model with this corner's parameters, from its own block simulations.

The model here is the noiseless one (the transistor run has no noise either).
Prints max_error_lsb, the largest |model code - transistor code|.
"""


import numpy as np

import blocks
from model_bench import converter


def main():
    env = blocks.environment()
    dac = blocks.dac_weights(env)
    v_os = blocks.comparator_offset(env)
    params, _, _ = converter(env, dac, 22, (v_os, 0.0), 0.0)
    lengths, codes = blocks.conversions(env)
    model = params.code(lengths)
    errors = model - codes
    for length, code, guess in zip(lengths, codes, model):
        print(f"interval {length * 1e9:7.3f} ns: transistor {code:4d}, model {guess:4d}")
    print(f"max_error_lsb = {int(np.max(np.abs(errors)))}")
    print(f"mean_error_lsb = {float(np.mean(errors)):.4g}")


if __name__ == "__main__":
    blocks.command(main)
