# Crossing runs

The four locked corners pair slow devices with the lowest supply and fast
devices with the highest supply and heat. The specification's ranges allow
other pairings, so each block's shortest bench was run once, outside CI, at
five crossings:

| corner | devices | supply | temperature | resistors, capacitors, bipolars |
|---|---|---|---|---|
| slow_cold_hv | ss | 1.32 V | -20 C | wcs |
| fast_hot_lv | ff | 1.08 V | 85 C | bcs |
| fast_cold | ff | 1.32 V | -20 C | bcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs (passives against transistors) |
| ff_wcs | ff | 1.32 V | 85 C | wcs (passives against transistors) |

`make crossings` runs them: `signoff sim crossings/petac.toml BENCH --corner
C` for pfd_block, pump_block, bias_block, cdac_block and comp_block, with the
block rows of signoff/petac.toml and the extracted pump, one simulation at a
time. The figures below are from that run on the tree of commit 6b177fa
(2026-12-23, 8 cores shared, 541 CPU-s for the 25 runs): the comparator
with its VBNC canceller and its 204 uA tail, Q loaded by 21 fF in
comp_block. pump_block.pcode5_error_pct is printed by the same runs. The
cdac_block and comp_block rows below are from a later run of those two
benches alone on the drawn DAC's extraction (1.93 um units), on the tree of
commit e4514b7 (2026-12-23, each run by `signoff sim crossings/petac.toml
BENCH --corner C`, ten at a time); every row met.

## Results

| figure (row limit) | slow_cold_hv | fast_hot_lv | fast_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| pfd_block.ton_ps (200 to 400) | 256 | 251 | 335 | 287 | 366 |
| pfd_block.second_hit_ignored (at most 0.1) | 7e-4 | 0.0018 | 1e-4 | 0.0038 | 2.5e-4 |
| pfd_block.t_mid_ps (mid tap after CLK) | 534 | 409 | 385 | 610 | 373 |
| pump_block.current_error_pct (at most 10) | 1.10 | 1.32 | 1.03 | 1.72 | 1.25 |
| pump_block.pcode5_error_pct (printed) | 2.91 | 3.16 | 2.21 | 2.40 | 3.29 |
| bias_block.ipump_ua (20.9 to 23.1) | 22.29 | 22.48 | 22.40 | 22.21 | 22.47 |
| bias_block.ipump_err_pct_pcode5 (+-5) | 1.35 | 2.51 | 1.82 | 0.97 | 2.48 |
| bias_block.ipump_err_pct_pcode63 (+-5) | 1.31 | 2.07 | 1.78 | 0.91 | 2.04 |
| cdac_block.reset_residue_lsb (+-0.25) | 2e-5 | -1e-6 | -5e-7 | 2e-5 | 1e-5 |
| cdac_block.bit5_settle_err_lsb (+-0.25) | -0.049 | -0.056 | -0.056 | -0.066 | -0.062 |
| cdac_block.release_step_lsb (printed) | -0.023 | -0.014 | -0.022 | -0.015 | -0.017 |
| cdac_block.boost_vgs (V) | 1.09 | 0.85 | 1.05 | 0.85 | 1.09 |
| comp_block.decide_ok, recover_ok (1) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| comp_block.preamp_bw_mhz (at least 450) | 496 | 653 | 593 | 654 | 468 |
| comp_block.preamp_gain | 10.8 | 6.7 | 9.6 | 8.6 | 8.7 |
| comp_block.tail_v (V) | 0.207 | 0.334 | 0.279 | 0.202 | 0.341 |
| comp_block.t_decide_ps | 647 | 762 | 462 | 1125 | 547 |
| comp_block.lsb_mv | 0.568 | 0.541 | 0.543 | 0.548 | 0.565 |

Every row is met at every crossing (the run's log ends "0 rows missed").

## What failed, and what was done

- **The comparator's bandwidth** read 434 MHz at ff_wcs against 450
  (comp_block on the comparator of commit d2477d7, 195 uA tail, 34.8 um
  loads, 3.4 um gate capacitors): fast devices have the largest gate
  capacitors and wcs passives the largest loads. With 68 tail units (204
  uA), 33.3 um loads and 3.3 um gate capacitors it reads 468 MHz there, and
  comp_noise at fast_hot, where the noise row binds, 0.246 LSB against
  0.25 (doc/failures.md has the three sizings tried).
- **The PFD's turn-on overlap**, short at both fast crossings in the run
  of commit 51e45c9 (154 ps at fast_cold, 163 ps at ff_wcs), now reads 335
  and 366 ps there, 251-366 ps over the five crossings: within 200-400 ps
  everywhere.
- **The DAC's one-cycle settling** read 0.336 LSB at slow_cold_hv in the
  run of 51e45c9 while the bottom-plate PMOS drivers' n-well sat at VDD
  (doc/failures.md); with the well at VREFP it reads -0.049 LSB there (drawn DAC). The
  row cdac_one_cycle_settling_hv in signoff/petac.toml holds the case in
  CI, at slow_cold with vdd = 1.32 V (0.334 LSB with the well at VDD).

The reset switch's boost (0.85 V of Vgs at fast_hot_lv and at ss_bcs, the
low-supply crossings, on the drawn DAC) and the comparator's tail (0.202 V
at ss_bcs) keep their margins. comp_block's slowest decision, 1.125 ns at
ss_bcs with 21 fF on Q, is under its 1.177 ns at slow_hot.
