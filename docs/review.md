# Review table

Every finding of the design review of the sampler plan is listed here with the test or run that shows its fix. A finding without one stays open, with its row in `signoff/pending`.

| ID | Finding | Shown by | State |
|---|---|---|---|
| OR1 | the alpha fit named devices and could not run on the extracted netlist | fit on both netlists, C0 against a hand sum | open, `lamhold:review:OR1` |
| OR2 | the supply figure was negative | `benches/supply.sp` prints idd_ma = -1000*avg(i(VDD)), positive; `tests/supply.test` holds it within 10 % of the hand sum at tt | shown |
| OR3 | a starved input follower voided the settling run | settling bench with a starved sink, `lamhold predict` | open, `lamhold:review:OR3` |
| OR4 | a pfet B_in could not be swapped in alone | the sizer's condition checks on both channels | open, `lamhold:review:OR4` |
| OR5 | crossing corners could not be selected | `signoff/sha-crossings.toml` and one crossing run | open, `lamhold:review:OR5` |
| LM1 | a clocked reference hid an unfinished acquisition | the cut-sink step run against the settled reference | open, `lamhold:review:LM1` |
| LM2 | conditions 1, 3 and 4 were checked at the wrong corner | the sizer's condition report at the four ends, and the crossings | open, `lamhold:review:LM2`; `docs/levels.md` checks the hand sizes at the four ends |
| LM3 | the noise goal could not read on the extracted netlist | C_N from the .ac method against a hand sum, hold_cap_quarter on goals | open, `lamhold:review:LM3` |
| LM4 | pending rows for ldo and crossing misses broke the lock or CI | `signoff run signoff/sha.toml` ends in SIGNOFF OPEN with the rows `lamhold:ldo` and `lamhold:crossings` in the pending list | shown |
| BU1 | the input followers' offset used up the pedestal | pedestal row with 40 samples beside the sizer's 3 sigma | open, `lamhold:review:BU1` |
| BU2 | feedthrough and pedestal conflicted at ss_hot | feedthrough row at ss_hot and its prediction | open, `lamhold:review:BU2` |
| BU3 | the HD3 term was below what the bench could resolve | hd3_model's standard error, both alpha2 faults | open, `lamhold:review:BU3` |
| BU4 | a quartered C_H failed no row | hold_cap_quarter failing goals | open, `lamhold:review:BU4` |
| BU5 | the bias cut could not push settle_ns past 5 ns | `lamhold predict` on the cut, follower_bias_cut on settling | open, `lamhold:review:BU5` |

## Second review

Case 1 held for the plan. With M driven through the input follower's 1/gm, M is no AC ground, so the noise of v_N in acquisition is kT over C_P + C_H*C_M/(C_H + C_M), while S2 freezes the charge at N and leaves kT/(C_H + C_P) in hold. A check of integrated v_N noise against kT/C_total therefore fails a correct circuit by a ratio near 1.5, whichever clamp is used for the run. `tests/noise.test` runs the case as resistors in `tests/cases/sampled_noise.sp` (C_H 0.5 pF, C_P 0.05 pF, C_M 0.3 pF) and gets 132.1 uV for v_N and 86.8 uV for the sampled charge over C_H + C_P, against 86.8 uV for kT/0.55 pF. The noise bench is not built yet. Its pending row, `lamhold:bench:noise`, carries the rule that kt_ratio integrates (C_H*(v_N - v_M) + C_P*v_N)/(C_H + C_P) and keeps the 10 % check.
