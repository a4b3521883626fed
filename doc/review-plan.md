# ODELIA review table

One line for each finding of the plan's design review (R1-R7): the test or run that covers it,
its result, and the run that gave it. "tt runs" are `signoff sim signoff/odelia.toml BENCH --corner tt`
on the schematic netlists; "the sign-off run" is `signoff run signoff/odelia.toml` (every corner),
whose figures stand in README.md. Cases from the second review are in doc/design_review.rst.

| id | finding | test or run | result | run |
|---|---|---|---|---|
| R1 | fbmod ahead of the divider flips it every half period; r_on in series with R2 | fbmod sits on the divider's taps (spice/odelia.spice); benches/blocks/div.sp prints the ratio; tran prints tap_uv and tap_step_uv, the difference of the taps' means over the two halves of the last period; gain row at every corner | div_ratio = 100 (div_beta = 0.01); tap_uv = 2000.0, tap_step_uv = 0.0001 uV against 2*beta*vout = 4000 uV had the divider flipped; gain_vv = 100.018 | tt runs of div and tran; gain at every corner: the sign-off run |
| R2 | Gm1's current sources after one demodulator are not chopped | odelia_gm1 has two switch matrices (NMOS at the fold nodes, PMOS between the top sources and the PMOS cascodes), so every current-carrying device but the cascodes is chopped; offset_mc at 49.5% duty | offset_mc: \|mean\| + 3 sigma = 30.4 uV over 30 samples at tt, with clk 49.5% high; the Gm1 block bench with mismatch (chopped against unchopped) is not built yet (signoff/pending: gm1_mismatch) | the sign-off run |
| R3 | the first preamp pair was in moderate inversion | benches/blocks/preamp.sp prints A and gm/ID of an input device | tt: A = 15.50 (both ports), gm/ID = 22.0 /V; over the corners A = 14.77-18.24 and gm/ID = 19.0-24.4 (stretch rows, the plan's 15-18 and 20 missed at ss_hot and ss_cold, listed in signoff/pending); noise row: floor_nv 39.9-54.6 nV/rtHz over the corners, worst at ss_hot | tt run of preamp; CI (preamp_gain, preamp_gmid); the sign-off run (noise) |
| R4 | the plan's -3 dB formula was off by 2 | benches/ac.sp measures f3db_khz on the closed loop with the modulators parked; the loop was sized with f3dB ~ sqrt(2)*beta*A*Gm1/(pi*C1) | f3db_khz 0.763-1.228 over the corners (0.991 at tt, ac_gain_vv = 99.999, no peaking); the tcltest of the model's loop equations comes with the model (signoff/pending: model) | the sign-off run |
| R5 | Gm2 built as a summing stage has no output CM control | odelia_gm2 compares c1 with its own output on each side, port B straight from the outputs; benches/gm2pm.sp breaks the loop at port B; tran prints vocm_v | gm2_pm 91.4-91.9 deg over the corners; function_tt met (gain_vv = 100.018 at tt), function 100.015-100.024; vocm_v = 1.502 at tt | the sign-off run; vocm_v: tt run of tran |
| R6 | full-scale swing and overload had no headroom and no bench | block benches print the ranges: Gm1 rswing >= 0.65 V, buffer follower range 0.14-2.25 V at tt (2.17 V at ff_cold) | the fullscale bench is not built yet (signoff/pending: fullscale) | tt, ss_cold and ff_cold runs of gm1 and buf |
| R7 | the verification would not fit CI's 30 minutes | docs/design-notes.md records the cost of a clock period (1.4 s at gear, reltol 1e-3, 1 us maximum step) and each bench's length; .ci/run prints each configuration's wall time; the offset of one mismatch sample at reltol 1e-3, 1e-4 and 1e-5 | CI on a clean clone: 832 s in all, 829 s for signoff/odelia.toml; offset_uv 14.430 / 14.478 / 14.470 uV: 1e-4 and 1e-5 agree within 0.01 uV | 0.2 ms tt runs; CI; hand runs on copies of the sign-off deck (sample 2, tt) |
