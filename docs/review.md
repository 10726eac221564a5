# Review table

Each finding of the design review of the plan, and each case filed against the plan later, has one row here. The last column names the test or run that covers the finding now, or the step of the plan that will. Where a step has not been built, the finding is open, and the matching row of `signoff/pending` says so.

## Design review of the architecture

| id | finding | state | test or run |
|---|---|---|---|
| R1 | The IF buffer's common mode keeps every switch off | partly built | V_CM (0.2 V) is set in `bands/vband.toml` and every switch body is on VSS in the quad template. The quad bench prints the IF level (`quad.if_level_v`, 0.181 V at tt in `runs/quad_warmup.md`). The DC operating-point test of the top netlist at every corner comes with the IF buffer and top netlists (step 5) |
| R2 | γ taken from the off impedance at fRF makes the model read 4 to 7 dB low | model built and checked on ideal trapezoids, misses listed | `gismixsizer.model` takes γ as the hold node's resistive leak over ron, and `gismixsizer model` reads both from a DC sweep of the extracted quad's hold node at each corner (`runs/model_validation.md`). `tests/test_model.py::test_conversion_gain_against_hand_calculation` checks expression (1) at one point, and `tests/test_modelstudy.py` checks ron against an .ac run and the leak against the slope of a DC sweep. The quad bench ran at nine gate trapezoids and three corners (`runs/model_validation.md`). Given the gate pulse's d and τr, expression (1) misses the bench by more than 2 dB at six of them, all listed in `docs/model.md`. Given the duty and rise time of the switch's conductance it comes within 2 dB at eight of nine at tt. The duty and rise-time limits include the loading factor of the same runs. With the leak of 20 kΩ that the sizing states for each hold node, the device table's run gives the sized switch a least γ of 278 over its fifteen corners, and `docs/model.md` gives the limits at that γ |
| R3 | The optimiser can afford about 15 trials | not built | step 8, the recorded optimiser run |
| R4 | The optimiser and signoff judge different circuits | partly built | `tests/test_spice.py::test_corners_follow_the_locked_file` reads the corners from the locked limits file. `tests/test_netlist.py::test_deck_holds_no_sized_value` checks that no deck sets a sized value. Sized values reach the benches only through `build/params/vband.spice`. The first guard band is in `runs/quad_guard_band.md`. The device table (`docs/devices.md`, written by `gismixsizer table`) takes every cornerMOSlv section at the temperature and supply of every locked corner. In the table's run named in `docs/devices.md`, the sized switch has a ron of 60.4 Ω at 1.2 V at tt and 72.0 Ω with mos_ss at the slow corner's 85 °C and 1.425 V. The model study's run (`docs/model.md`, `runs/model_validation.md`) finds the extracted quad 7.8 Ω higher at each of the three corners. `tests/test_devices.py` checks ron, roff and the capacitances against second simulations. Re-simulating finalists extracted comes with the optimiser (step 8) |
| R5 | The pulse-generator current does not fit the 7 ps rise | not built | step 4, the supply bench on one generator with its real gate load against a hand calculation |
| R6 | The settling check voids the clean feed-through run and the bias-short fault | built for the quad bench | Settling is judged on the IF tone, the 2fLO level on IFP and the IF DC levels. `tests/test_quadpost.py::test_balanced_residue_still_prints` shows a perfectly balanced residue printed with its floor, and `test_stuck_gate_prints_failing_gain` shows a stuck gate printing a settled, failing gain. The feed-through and conversion benches (steps 5 and 6) use the same judge |
| R7 | The optimiser works at conditions signoff never judges | partly built | as R4. For each W and V_CM the device table prints the worst ron, roff, on-state gate capacitance and γ over the fifteen pairs of section and locked condition, with the pair where each lies |
| R8 | The sinc fault stays within the 2 dB band at the design's duty | not built | step 7, the sinc fault patch against the agreement check. The ideal-trapezoid validation of the model already has three points at d of 0.18 or more (`runs/model_validation.md`), and `tests/test_model.py` fails on fLO/fRF in the width term |
| R9 | The quarter-width fault may stay under −30 dBc | not built | step 6, the fault swept over the optimiser's bounds at three corners. The layout generator keeps the switch widths in one structure so that the patch can change one switch |
| R10 | Starting from the LO-off operating point leaves the bias moving | built for the quad bench | `runs/quad_warmup.md` (30 ns at tt). The quad has no bias network, so 1 ns of warm-up before three 1 ns windows is enough. Benches with HBTs come with steps 4 to 6 |
| R11 | No named pulse-generator topology meets the current row | not built | as R5 |
| R12 | Transients end before the HBTs warm up | not built | the quad has no HBT; the 30 ns warm-up run of each bench with HBTs comes with steps 4 to 6 |
| R13 | The optimiser uses the whole gain margin on the schematic | first guard band recorded | `runs/quad_guard_band.md`: the extracted quad loses 1.15 to 1.36 dB of EMF-referred gain against the schematic over the three corners. The block's guard band comes with step 10 |
| R14 | The noise-figure bench cannot repeat within 120 s | not built | step 12 |
| R15 | Steps 5 and 8 of the order of work are far larger than three hours | planned | the issue list follows the twelve steps |

## Cases from a second review of the plan

| id | case | state | test or run |
|---|---|---|---|
| C1 | A lossy or dead IF buffer passes every binding row, because the gain and spread rows read V_IF before the buffer and the feed-through row improves with the loss | held in simulation, not built yet, listed | `runs/quad_lossy_coupling.md`: coupling each IF node through 20 fF into a 100 fF follower input raises the gain at the quad's outputs from 2.35 to 4.63 dB, because the quad sees a smaller load, while the follower input receives −10.93 dB. The IF buffer does not exist yet. The rule for it: an own check of the buffer's voltage gain at 1 GHz, from the quad's outputs to the 50 Ω loads, must exceed a floor set by hand calculation at every corner, gate CI and constrain the optimiser. Row `project:check:if_buffer_gain` of `signoff/pending` |
| C2 | A differential feed-through figure cannot see a mismatch between the two pulse generators | held in simulation, not built yet, listed | `runs/quad_pulse_mismatch.md`: with the LON gate dead, fLO on each IF node is −34.7 dBV and in phase, which is −21.7 dBc summed over both loads behind a unity-gain buffer, while the differential fLO alone stays at −113.9 dBc. The feed-through bench must sum the fLO powers of both loads and print the differential part apart. Rows `vband_mixer:spec:lo_feedthrough` and `lo_feedthrough_corners` of `signoff/pending` carry the rule |

## Cases found in the project's own runs

| id | case | state | test or run |
|---|---|---|---|
| C3 | The quad bench's own gate pulse lies past the trapezoid's limit of expression (1) | found, not fixed, listed | The sizing gives the quad bench d = 0.12 with a 7 ps ramp. The width at half height is 6.32 ps, so the flat top would be −0.68 ps and the pulse never reaches its 1.2 V high level. `gismixsizer.model` refuses such a pulse, and the model study uses only pulses inside the limit. The quad bench's recorded figures keep this pulse until a change of the sizing regenerates them. `tests/test_model.py::test_sizing_pulse_lies_inside_the_trapezoid` is a listed miss (strict xfail) until then |
