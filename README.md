# gismixsizer

gismixsizer sizes a double-balanced subsampling resistive mixer on IHP SG13G2 from its analytic conversion-gain model, then proves the sizing in ngspice and in layout. The design point is RF 58 GHz, LO 19 GHz and IF 1 GHz, so the RF is sampled near the third LO harmonic. The block follows the V-band design of *Subsampling resistive mixer in the 46–65 GHz band integrated in 0.13 µm BiCMOS technology* (sections 2 to 4).

The top cell `vband_mixer` holds four cells of its own.

| cell | contents | state |
|---|---|---|
| `vband_switch_quad` | four sg13_lv_nmos switches in two halves each, three dummies, a substrate tie ring | netlist, layout and quad bench built |
| `vband_pulse_generator` | npn13G2 pull-down on an emitter floor and sg13_lv_pmos pull-up, both driven by one LO phase in class C, replica biases and `VCTRL` | netlist and pulse bench built, no layout yet |
| `vband_if_buffer` | hold capacitors, npn13G2 emitter followers coupled through cap_cmim, nmos current sinks, the V_CM divider | netlist and ifbuffer bench built, no layout yet |
| `vband_mixer` | one quad, two pulse generators, one IF buffer, two RF common-mode resistors, shield ring | netlist and its conversion, supply, feed-through, band and VCTRL benches built, no layout or shield ring yet |

## What you need

| tool | used for |
|---|---|
| IHP SG13G2 in the folder that `PDK_ROOT` names | models, PCells and rule decks |
| ngspice | every bench |
| KLayout | the layout generators, run as `klayout -zz -r` |
| Magic and Netgen | extraction and LVS inside `signoff` |
| `signoff` | the project's sign-off command |
| Python 3.11 or newer at `/usr/bin/python3`, with its venv module | the package; `make` installs numpy, scipy, jinja2, spicelib, matplotlib and pytest into `.venv` |

The project needs `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures that all stand on `signoff/pending`, so it is not a sign-off.

## Set-up

On a fresh machine with the tools above and `PDK_ROOT` set, run these two commands from the repository root:

```
make          # main job: render the V-band default sizing, draw the layouts, run signoff
make test     # the tests: build, pytest, then signoff run whole
```

The first of them creates `.venv` from the system's `/usr/bin/python3` and installs the package into it with `pip install -e ".[test]"`. Every Python step, and the post script of every bench that signoff runs, uses `.venv/bin/python`, so nothing depends on your PATH. The environment is installed again when `pyproject.toml` changes. Both commands take `SIZING=path` to use another sizing file, and `SYSTEM_PYTHON=path` to create the environment from another interpreter. Other targets are listed below.

| target | does |
|---|---|
| `make venv` | creates `.venv` and installs the package, which every other target does first when needed |
| `make build` | renders `build/netlist/`, `build/params/vband.spice` and `build/gds/` from the sources |
| `make pytest` | the unit tests alone |
| `make studies` | regenerates every study in `runs/`, the device table in `doc/devices.md` and the model study in `doc/model.md` |

`.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`.

## Design point and sizing

`bands/vband.toml` holds the frequencies, the harmonic number, the band, the LO power, the RF source, V_CM and the optimiser's bounds. Its LO power is the power available at each of LOP and LON from 50 Ω, not the power into the coupler that splits the LO. The benches take that power as `plo_dbm` from the specification's corners, and `tests/test_spice.py` checks that the two agree and that every bench with an LO source drives each LO input from the band file's 50 Ω. `sizing/vband.toml` holds the chosen sizing and names the run that made it. The renderer (`gismixsizer build`) writes every cell netlist from its template in `templates/` and writes the bench values into `build/params/vband.spice`, which the sign-off configuration loads through `[spice] include`. No bench deck holds a sized value of its own, and a test checks that.

| value | where | now |
|---|---|---|
| RF, LO, IF | bands | 58, 19, 1 GHz |
| V_CM (channel of every switch) | bands | 0.2 V |
| switch width W, halves, fingers per half, L | sizing | 16 µm, 2, 4 of 2 µm, 0.13 µm |
| holding capacitance (quad and pulse benches, and the IF buffer's input at tt) | sizing | 100 fF on each IF node |
| hold-node leak (device table's γ) | sizing | 16 kΩ on each IF node |
| quad-bench gate pulses | sizing | d = 0.12, rise 7 ps, 0 to 1.2 V |

The width of 16 µm comes from the schematic sweep in `runs/quad_sweep.md`. At 100 fF the EMF-referred gain rises by 1.7 dB from 8 to 16 µm and by only 0.16 dB more at 24 µm, while the gate load that the pulse generator must drive grows with W.

## Switch quad

Switch 1 connects RFP to IFP and switch 2 RFN to IFN, both gated by LOP. Switch 3 connects RFP to IFN and switch 4 RFN to IFP, both gated by LON half an LO period later. Drains face the RF side. Bodies and dummy gates are on VSS.

| port | direction | description |
|---|---|---|
| RFP, RFN | input | differential RF at V_CM |
| LOP, LON | input | gate pulses of the two LO phases |
| IFP, IFN | output | the holding nodes |
| VSS | ground | bodies, dummies and the tie ring |

The layout generator `layout/vband_switch_quad.py` places the kit's SG13_dev `nmos` PCells in one common-centroid row (1a 4a 2a 3a, a dummy finger, then the mirror image) with a dummy finger at each end, and draws its own wiring and p+ tie ring. Switch 1 (LOP, IFP) faces an end dummy and switch 3 (LON, IFN) the centre dummy, so each LO net and each IF net faces VSS once in each half. RF buses lie above the row and IF buses below it, two tracks each, and every RF and IF bus runs across the whole row. The two nets of a pair swap tracks, so that each holds the near and the far track for about half the row. The RF pair swaps once on the axis, where RFN crosses over on a Metal3 bridge. The IF pair swaps in the middle gap of each half, where each IF net crosses over once on a Metal4 bridge. Every IF trunk runs past both IF tracks. Both LO buses run between the row and the IF buses, so every IF trunk crosses LOP and LON alike and the two LO phases cancel on each IF node. The centre dummy is tied to the ring below by a Metal2 strap across the LO and IF buses. The wiring capacitance of each RF and IF bus to VSS, as `signoff extract` gives it, must lie within 10 % of its partner's, and `tests/test_buses.py` checks that on the sized quad and on a quad of two 2 µm fingers per half. The generator also computes the cell's box from a sizing without drawing it, for the optimiser. It needs at least two fingers per half. Run it as `make layout`.

## Quad bench

The bench `quad` (`benches/quad.sp`, post script `gismixsizer.quadpost`) drives the quad with ideal gate trapezoids of known duty and ramp, a 100 Ω differential RF source of 20 mV EMF and ideal holding capacitors. signoff runs it on the extracted quad at every corner. The configuration holds one stretch row for the terminal ratio and one for the gain at each corner, with no limit, and a goal on each, so that a bench that gives no value at any corner fails the run. Its figures are measured with a coherent DFT over whole 1 ns windows after resampling onto a uniform grid.

| figure | meaning |
|---|---|
| `quad.ratio_db` | terminal ratio 20·log10(\|V_IF\| / \|V_RF\|) at the quad's own terminals |
| `quad.gain_db` | EMF-referred gain 20·log10(2·\|V_IF\| / E) |
| `quad.loading_db` | 20·log10(2·\|V_RF\| / E), the loss of the source into the quad |
| `quad.lo_ifp_dbv`, `quad.lo_ifn_dbv`, `quad.lo_diff_dbv` | fLO on IFP, on IFN and on the differential IF |
| `quad.if_level_v` | mean DC level of the IF nodes |

The maximum time step of 0.2 ps is the largest whose mean gain lies within 0.05 dB of a 0.1 ps run (`runs/quad_step.md`). One nanosecond of warm-up is enough for the quad, which has no bias network (`runs/quad_warmup.md`). A figure stands only when the last three windows of the IF tone, the 2fLO level on IFP and both IF levels agree within 0.1 dB (1 mV for a level) and their changes shrink. Changes below the simulator's own scatter between windows (0.05 dB, 0.5 mV) count as zero. A tone below 10⁻⁶ of the RF EMF counts as settled, so a stuck gate still prints a failing gain. A perfectly balanced residue prints as computed, with a floor of −300 dB.

| study | command | result |
|---|---|---|
| maximum time step | `gismixsizer quad-step` | `runs/quad_step.md` |
| warm-up over 30 ns | `gismixsizer quad-warmup` | `runs/quad_warmup.md` |
| width and holding capacitance | `gismixsizer quad-sweep` | `runs/quad_sweep.md` |
| schematic against extracted, three corners | `gismixsizer quad-guard` | `runs/quad_guard_band.md` |
| fLO under a pulse mismatch | `gismixsizer quad-mismatch` | `runs/quad_pulse_mismatch.md` |
| a lossy coupling into the IF buffer | `gismixsizer quad-coupling` | `runs/quad_lossy_coupling.md` |
| the switch transistor against W at every corner and V_CM | `gismixsizer table` | `doc/devices.md`, `doc/devices.csv` |
| the model against the extracted quad | `gismixsizer model` | `runs/model_validation.md`, `doc/model.md` |

`make studies` runs them all. The extracted quad loses 1.38 to 1.62 dB of EMF-referred gain against its schematic over the three corners (`runs/quad_guard_band.md`), which is the first guard band for the optimiser. The same report gives each RF and IF bus's wiring capacitance to VSS and the fLO level on IFP and IFN at every corner. The same run reproduces the figures of the sign-off run in `runs/signoff_quad.md` at every corner.

## Pulse generator

`vband_pulse_generator` turns one LO phase into positive gate pulses for the quad. The LO reaches two devices through their own cap_cmim coupling capacitors. An npn13G2 of 10 emitters pulls OUT down while the LO is high, and a 40 µm sg13_lv_pmos pulls OUT up while the LO is near its trough, so OUT is high around each LO trough. The npn's emitter and that of its replica diode (an npn13G2 of one emitter) stand on an emitter floor, an rppd of 4 by 2 µm to VSS decoupled by a 30 µm cap_cmim. The floor carries the npn's mean current and holds the gate's low level near 0.1 V, so the gate starts its rise nearer the switch's threshold. The npn's base bias is the replica's voltage raised through a resistive divider from `VCTRL`, so it tracks the npn's base-emitter voltage and the floor over corners. The pmos gate is biased from a diode-connected pmos replica fed through a 100 µm rppd. That bias is weak, so the pull-up conducts only late in the LO trough and the window stays narrow. The cell holds only kit devices (npn13G2, sg13_lv_pmos, rppd and cap_cmim).

| port | direction | description |
|---|---|---|
| LO | input | one LO phase, AC-coupled inside the cell |
| VCTRL | input | npn bias control; one generator draws 35.0 µA from it at tt with the LO applied and 22.4 to 43.0 µA over the corners |
| OUT | output | gate pulse of one pair of quad switches |
| VDD, VSS | supply | 1.5 V nominal |

The `VCTRL` current with the LO applied is that of one generator in the supply bench's copy of the block, on the extracted quad (`runs/conversion_corners.md`). Without LO, one generator alone draws 33.9 µA at tt and 26.4 to 39.1 µA over the corners (`runs/if_buffer_corners.md`).

Raising `VCTRL` strengthens the npn, so the switch conducts over a shorter window. At tt on the schematic quad the conduction window falls from d = 0.242 at 0.8 V to 0.143 at 1.5 V, and the gain rises from −10.57 dB at 0.8 V to −0.52 dB at 1.5 V (`runs/pulse_vctrl_sweep.md`). At 0.7 V the window jumps to d = 0.414 and the run does not settle within the bench's record (`runs/pulse_generator_attempts.md`, section "VCTRL at tt"). At the crossings slow_cold and fast_hot the pulse bench gives −1.80 and −3.33 dB on the extracted quad (`runs/pulse_crossings.md`). `sizing/vband.toml` sets `VCTRL` to 1.2 V, in the middle of the range where the gain changes slowly, because the slow corner and the extracted quad narrow the window.

| corner, extracted quad | gate d | rise (ps) | high (V) | low (V) | conduction d | conduction rise (ps) | both generators (mA) | gain (dB re E) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.328 | 17.3 | 0.957 | 0.103 | 0.149 | 8.6 | 3.14 | −1.98 |
| slow | 0.344 | 17.7 | 0.840 | 0.085 | 0.123 | 7.4 | 2.70 | −3.92 |
| fast | 0.297 | 16.0 | 1.064 | 0.144 | 0.163 | 8.8 | 3.58 | −2.18 |

These figures come from the pulse bench in `runs/pulse_corners.md`, which also holds the schematic quad. The extracted quad's wiring lowers the gate's high level at every corner, most at slow, where it stands 0.639 V above V_CM against the DC plan's 0.9 V, which stands on `signoff/pending`. The low level at fast, 0.144 V, leaves the off switch 3.8·10⁻⁹ of its on conductance, far below the hold node's leak.

The generator is attempt F2 of thirteen, each screened on the pulse bench at 46, 58 and 65 GHz and every locked corner with the waveform model on its gate waveforms, in the corrected simulation (`runs/pulse_generator_attempts.md`). No attempt meets the gain, spread and current rows at every corner with its window on the first lobe of the width term, so the study's rule takes none of them for the block, and the block takes F2 on its own figures. Of the attempts whose window stays on the first lobe, F2 has the highest least model gain at 58 GHz over the corners (−2.82 dB), the least model spread over 46, 58 and 65 GHz (5.11 dB) and, with the IF buffer, 7.13 mA at fast. It misses the rule's spread target and its `VCTRL` sweep at tt does not reach a conduction duty of 0.10. The other attempts fall into these groups:

- Push-pull stages without a floor (P0, P2) keep a wider window and a least gain of −5.50 and −8.15 dB, with spreads above 7 dB.
- Stages whose pull-up is biased to reach the rail (P1, D1) put the window past the first null at d = 1/3, so their gain comes from the second lobe and lies near the −12 dB row.
- The clamped push-pull stages (C1 to C3) hold their npn on at their sized `VCTRL` at fast, where the gate peaks at 0.08 to 0.12 V and the switches never conduct.
- The inverter, mirror and common-base stages (I1, I2, M1, B1) miss the gain row at some corner.
- F1, the floor with a weaker npn, keeps a window near d = 0.27 and a least gain of −8.37 dB.

F2's window still shrinks as fLO rises, from about 14 ps at 46 GHz to 7 ps at 65 GHz, because the pull-up's rise is set in seconds, so the band row is still missed and stands on `signoff/pending`.

## Pulse bench

The bench `pulse` (`benches/pulse.sp`, post script `gismixsizer.pulsepost`) drives the quad's LOP and LON gates from two generators. An ideal 180-degree coupler, fed 3 dB above `plo_dbm`, drives the two generators from 50 Ω sources in antiphase, so each generator's input sees `plo_dbm` available, as the generator of *Subsampling resistive mixer in the 46–65 GHz band integrated in 0.13 µm BiCMOS technology* (sections 3 and 4) is characterised. The RF source, V_CM and holding capacitors are those of the quad bench. Each generator has its own supply source. The supplies and `VCTRL` ramp up from zero over 100 ps, because at the fast corner the transient could not take its first step from the operating point. signoff runs the bench on the extracted quad at every corner, with the generators' schematic until their layout exists.

| figure | meaning |
|---|---|
| `pulse.lop_duty`, `pulse.lon_duty` | gate pulse's width at half height times fLO |
| `pulse.lop_rise_ps`, `pulse.lop_fall_ps` (and LON's) | 10 to 90 % rise or fall divided by 0.8 |
| `pulse.lop_high_v`, `pulse.lop_low_v` (and LON's) | mean of each LO period's highest and lowest gate level |
| `pulse.lop_current_ma`, `pulse.lon_current_ma`, `pulse.current_ma` | mean supply current of each generator and of both |
| `pulse.duty_difference`, `pulse.rise_difference_ps` | LOP minus LON |
| `pulse.gain_db`, `pulse.ratio_db`, `pulse.loading_db` | as the quad bench's, under the real pulses |
| `pulse.lop_conduction_duty`, `pulse.lop_conduction_rise_ps` (and LON's) | the same figures of the switch's conductance, read from the gate waveform through a DC sweep of the quad's conductance against gate voltage at the same corner |
| `pulse.trapezoid_gain_db`, `pulse.gain_against_trapezoid_db` | the quad bench's gain under ideal trapezoids of LOP's measured duty, rise, fall and levels, and the pulse bench's gain minus it |

Every figure is taken over whole LO periods of the last 1 ns window. A pulse window starts at the gate's minimum in the LO period before it, so that no edge falls on the window's boundary. A figure stands only when the last three windows agree: both supply currents within 0.1 dB, the replica and base levels within 1 mV, the pulse levels within 2 mV and the IF tone within 0.1 dB, with shrinking changes. A gate that does not pulse, or pulses in no regular train, prints a duty of 0 and the gain, so a stopped generator fails its row instead of voiding the run. The bench starts warm, as the block benches do (see "Warm start of the block benches"), and its fine record is 8.1 ns (`runs/pulse_warmup.md`).

| study | command | result |
|---|---|---|
| two output stages on the same gate load, hand calculation beside simulation | `gismixsizer pulse-stages` | `runs/pulse_output_stages.md` |
| warm-up over 30 ns of fine transient from the warm start, at tt on the schematic quad and at slow and fast on the extracted quad | `gismixsizer pulse-warmup` | `runs/pulse_warmup.md` |
| `VCTRL` from 0.8 to 1.5 V at tt | `gismixsizer pulse-sweep` | `runs/pulse_vctrl_sweep.md`, `runs/pulse_vctrl_sweep.png` |
| the sizing's `VCTRL` at every corner, schematic and extracted quad | `gismixsizer pulse-corners` | `runs/pulse_corners.md` |
| the sizing's `VCTRL` at the crossings slow_cold (slow's sections at −40 °C) and fast_hot (fast's sections at 85 °C), both at 1.425 V, beside the locked corners | `gismixsizer pulse-crossings` | `runs/pulse_crossings.md` |
| thirteen output stages and bias schemes at 46, 58 and 65 GHz and every corner, with the waveform model, hand currents and a `VCTRL` sweep at tt | `gismixsizer pulse-attempts` | `runs/pulse_generator_attempts.md` |

## IF buffer

`vband_if_buffer` holds the quad's samples and drives the two 50 Ω IF loads. Each hold node carries a cap_cmim hold capacitor to VSS and an rppd resistor to VCM, and drives an npn13G2 emitter follower of six emitters through a 16 µm cap_cmim coupling capacitor. The follower's base is biased from VDD through an rppd resistor, because a base near 0.9 V above its emitter can't sit at V_CM. An sg13_lv_nmos mirror sinks each follower's current, with its reference current set by an rppd resistor from VDD. A divider of two rppd resistors makes V_CM from VDD, decoupled by a cap_cmim, and the top cell will carry it to RFP and RFN through two more resistors (`common_mode.rf_resistor_um`). The cell holds only kit devices.

| port | direction | description |
|---|---|---|
| INP, INN | input | the quad's IF hold nodes, held at V_CM by the cell |
| OUTP, OUTN | output | emitter-follower outputs, each for a DC-blocked 50 Ω load |
| VCM | output | V_CM for the RF common-mode resistors of the top cell |
| VDD, VSS | supply | 1.5 V nominal |

The buffer's input capacitance at fIF is the hold capacitance of expression (1), and its input conductance is part of the hold node's leak. The hold capacitor is sized so that the input capacitance matches `hold.cap_ff` at tt. The follower's input looks like about β times its 50 Ω load, which sets the least leak at the slow corner, where β is lowest. `hold.leak_kohm` states that least leak, rounded down, for the device table's γ.

| corner | gain (dB) | input C (fF) | leak (kΩ) | current (mA) | V_CM (V) |
|---|---|---|---|---|---|
| tt | −4.18 | 100.2 | 21.9 | 2.90 | 0.201 |
| slow | −5.53 | 110.9 | 16.7 | 2.22 | 0.190 |
| fast | −3.06 | 89.8 | 25.6 | 3.71 | 0.212 |

These figures come from `runs/if_buffer_corners.md`. The buffer stays within its 4 mA budget at every corner, and with both pulse generators the block draws at most 7.13 mA (fast).

The gain rows of the specification read the quad's outputs, so a lossy or dead buffer would pass them. The buffer's own row `if_buffer_gain` therefore requires a gain of at least −6.3 dB at every corner. This floor is the least hand-calculated gain over the corners (−5.26 dB at slow) less 1 dB, from `runs/if_buffer_floor.md`. A test checks that the row and the report state the same floor, and `ifbuffer.floor()` reads the limit from the row for the optimiser. The fault `lossy_if_coupling` (`tests/faults/lossy_if_coupling.patch`) shrinks the coupling capacitors to 5 µm square and must fail that row.

## IF buffer bench

The bench `ifbuffer` (`benches/ifbuffer.sp`, post script `gismixsizer.ifbufferpost`) drives INP and INN with an ideal differential tone of 10 mV peak at fIF through ideal DC blocks, so the hold nodes keep the common mode that the buffer sets. Each output drives 50 Ω through an ideal DC block. The transient starts from the operating point and runs 4 ns with a 2 ps step. Its figures come from a coherent DFT of the last 1 ns window, and stand only when the last three windows agree: the output tone within 0.1 dB, the supply current within 0.01 dB, and the levels of OUTP, OUTN, VCM, INP and INN within 1 mV. signoff runs the bench on the buffer's schematic at every corner.

| figure | meaning |
|---|---|
| `ifbuffer.gain_db` | 20·log10 of the differential voltage on the loads over the differential voltage on INP and INN, at fIF |
| `ifbuffer.input_cap_ff`, `ifbuffer.leak_kohm` | capacitance and resistive leak of each hold node at fIF in the differential mode |
| `ifbuffer.current_ma` | mean supply current |
| `ifbuffer.vcm_v`, `ifbuffer.hold_level_v` | V_CM and the mean DC level of INP and INN |
| `ifbuffer.outp_level_v`, `ifbuffer.outn_level_v` | DC levels of the outputs |

| study | command | result |
|---|---|---|
| the gain floor by hand calculation at every corner, beside the bench | `gismixsizer buffer-floor` | `runs/if_buffer_floor.md` |
| the bench at every corner against an .ac of the same netlist, the DC levels of the block, and the supply current against the budget | `gismixsizer buffer-corners` | `runs/if_buffer_corners.md` |

The DC levels come from an operating point of the top cell `vband_mixer` at every corner, which also gives the current that `VCTRL` draws without LO. `tests/test_ifbuffer.py` runs the same operating point and fails when V_CM or any of the quad's RF and IF nodes leaves the DC plan's range of 0 to 0.5 V, or when a level or the `VCTRL` current is missing from the output. It compares the block's `VCTRL` current at tt with twice that of one pulse generator alone in an operating point of its own, and the bench with the .ac at tt.

## Block

`vband_mixer` wires its cells as the plan draws them. The quad samples RFP and RFN onto the hold nodes under the gate pulses of the two pulse generators, one for each LO phase, and the IF buffer drives IFP and IFN from the hold nodes. The buffer makes V_CM, and two rppd resistors (`common_mode.rf_resistor_um`) carry it to RFP and RFN. The cell holds only its own cells and kit devices, and a test checks that.

| port | direction | description |
|---|---|---|
| RFP, RFN | input | differential RF, held at V_CM by the block |
| LOP, LON | input | LO phases 180 degrees apart, AC-coupled inside the pulse generators; each driven from 50 Ω with 0 dBm available, in antiphase, as from an ideal 180-degree coupler fed 3 dBm. With 0 dBm into the coupler, 3 dB less at each input, the block fails the gain row at tt and slow |
| VCTRL | input | class-C bias control of both pulse generators; draws 70.1 µA at tt with the LO applied and 44.8 to 86.1 µA over the corners, from a source that must hold its voltage at that current |
| IFP, IFN | output | the IF buffer's outputs, each for a DC-blocked 50 Ω load |
| VDD, VSS | supply | 1.5 V nominal |

The `VCTRL` current with the LO applied comes from the supply bench on the extracted quad (`runs/conversion_corners.md`). Without LO the block draws 67.8 µA at tt and 52.7 to 78.2 µA over the corners (`runs/if_buffer_corners.md`). `VCTRL` sets the gain directly: on the VCTRL bench at tt the gain falls from −2.99 dB at 1.2 V to −4.05 dB at 1.1 V (`runs/band_corners.md`). A source resistance of 1 kΩ, such as that of a resistive divider, would lower `VCTRL` by 86 mV at slow's 86.1 µA.

Inner nets that the benches probe are `holdp` and `holdn` (the quad's IF nodes), `gatep` and `gaten` (the gate pulses) and `vcm`.

## The npn13G2 in ngspice

ngspice 45's VBIC transient stamps the extrinsic base-collector epi charge without its correction term, and the kit's npn13G2 card switches that charge on with qco = 1e-18. An npn13G2 in a transient therefore draws a spurious base current that grows as the time step shrinks, and most where the device saturates, as a class-C pull-down does. Every deck that holds an npn13G2 sets qco to zero on each instance's own model at run time. No kit file is copied or edited.

The first lines of each bench's control block do it:

```
shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp npn_qco.cmd
alias npn_qco source npn_qco.cmd
npn_qco
```

`gismixsizer.npnmodels` reads the netlist that the run simulates (`run.sp` and every file it includes, so the netlist that signoff supplies, schematic or extracted, with its own instance names), finds every instance of the kit's npn13G2 subcircuits through the hierarchy, and writes an ngspice script of `altermod <path>:npn13g2_nx_vbic qco=0` lines followed by a table of every VBIC model's qco. `reset`, `source` and the warm start load the circuit again and undo every `altermod`, so a deck calls `npn_qco` after every load and before each analysis. A wrong path is an ngspice error, which voids the run.

The project's runner and every bench's post script refuse a run whose log holds an analysis without a full table of zeros since the circuit was last loaded, a table whose count of VBIC models differs from the netlist's npn13G2 instances, or a missing or garbled table. Decks that the package writes itself (the IF buffer's .ac and operating points, the hand-current operating points) carry the same lines.

| test or study | shows |
|---|---|
| `tests/test_npnmodels.py::test_transient_base_current_equals_the_operating_point_at_two_steps` | one 14-emitter device at Vbe 0.85 V and Vce 0.05 V draws the operating point's base current within 0.1 % at 0.2 and 0.05 ps, and the same deck without the change does not |
| `tests/test_npnmodels.py::test_change_follows_the_warm_start_reload` | the change and its table follow the warm start's reload, and a deck that changes the models only before it is refused |
| `tests/test_npnmodels.py::test_nested_netlist_runs_with_the_change` | nested cells with renumbered and parallel devices, as an extraction writes them |
| `gismixsizer npn-qco` (`runs/npn_qco.md`) | the held device's base current at three steps with and without the change, and its .ac admittances at 1, 19 and 58 GHz, which the change moves by at most 0.01 % |

Every bench deck runs with `.options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15`. Its pre-run, whose end state only seeds the fine transient, runs at `reltol=1e-3 vntol=1e-6 abstol=1e-12`, and the warm-up runs below judge the fine transient that starts from it. Each bench's maximum time step is checked by halving it at its corners (`gismixsizer step-convergence`, `runs/step_convergence.md`).

## Warm start of the block benches

The pulse, conversion, supply, feed-through, band and VCTRL benches start warm. Each deck first runs a pre-run of 15 ns at a 1 ps step from the operating point. The pre-run ends on a whole period of the tones' grid, so every source is back at its phase of time zero. ngspice's `wrnodev` then writes the voltage of every node of the circuit as an `.ic` line, and the deck sources itself under those lines with the parameter `warm` set to 1, which starts `VCTRL`, and on the pulse bench the supplies, at their values instead of ramping them. The fine transient at the 0.2 ps step runs from that state, and the reload runs the qco change again (see "The npn13G2 in ngspice"). The pre-run names no node, so it follows any patched copy of the circuit, and each mismatch sample starts from its own pre-run. signoff and the project's runners both write the deck as `run.sp` in the run's folder, and the deck includes that file again. No committed warm-state file is used.

The npn13G2's self-heating is the VBIC model's thermal node `t`, an ordinary node of the kit's `npn13G2` subcircuit (`xdut.xgp.xq1.t`, for example). `wrnodev` writes it with the other nodes and `.ic` sets it, so the thermal state is carried into the fine transient, and no thermal time constant is added to a record.

Each bench's fine record is its warm-up from the warm state, the three windows that its post script judges and one LO period, rounded up to 0.1 ns. The warm-ups were measured in 30 ns of fine transient.

| bench | first passing window of the fine transient | fine record |
|---|---|---|
| conversion, supply, feed-through | 2 ns at tt, 1 ns at slow on the extracted quad and 5 ns at fast (`runs/conversion_warmup.md`), 2 ns for the feed-through bench at tt (`runs/feedthrough_warmup.md`) | 8.1 ns |
| pulse | 2 ns at tt and at slow on the extracted quad, 5 ns at fast on the extracted quad (`runs/pulse_warmup.md`) | 8.1 ns |
| band, 3 ns windows | 2 ns at every point at tt, and 5 ns at every point at fast (`runs/band_warmup.md`) | 14.1 ns a point |
| VCTRL | 2 ns on the first step at tt, within 6 ns of each later step's ramp down to 0.8 V, and 17 ns at 0.7 V (`runs/band_warmup.md`) | 6 ns on the first step, 23 ns on each later one |

Only the VCTRL bench's first step starts from the pre-run. A later step's thermal state follows the new bias without a pre-run, so each later step's last judged window starts a thermal time constant (5 ns) after its first passing one. At 0.7 V the generator's window jumps past d = 0.4, and its levels settle with a time constant of about 3.5 ns, which sets the later steps' hold. On the band bench the first point's pre-run starts from the operating point and each later one from the warm state of the point before. The fast corner's first VCTRL step does not settle within 6 ns (`runs/band_corners.md`), and signoff runs that bench at tt only.

The pre-run's own step and looser tolerances leave a small offset that the fine transient removes slowly. In `runs/conversion_warmup.md` the gain over the windows that the bench judges lies within 0.034 dB of the gain after 30 ns of fine transient at tt, slow and fast, and the supply current within 0.5 % (7.212 against 7.177 mA at fast). A deliberately wrong start, a pre-run of 1 ns, voids the bench's figure on ten of its settling quantities, and a warm start with every thermal node at 0 K of self-heating moves the gain by 0.006 dB and stands.

## Conversion and supply benches

The bench `conversion` (`benches/conversion.sp`, post script `gismixsizer.conversionpost`) feeds the block from a 100 Ω differential RF source of 20 mV EMF at 58 GHz through ideal DC blocks, and each pulse generator from `plo_dbm` through the ideal 180-degree coupler, with `VCTRL` from the sizing. Each IF output drives 50 Ω through an ideal DC block. The pre-run starts from the operating point, so every DC block and bias network starts at its bias, and only `VCTRL` ramps up from zero over 100 ps, because at the fast corner the transient could not take its first step with the npn pull-down already biased. The fine transient runs 8.1 ns from the warm state.

| figure | meaning |
|---|---|
| `conversion.gain_db` | mixer-only gain 20·log10(2·\|V_IF\| / E), with V_IF the differential IF on the hold nodes |
| `conversion.total_gain_db` | transducer gain from the RF source's available power to the power at fIF in both 50 Ω loads |
| `conversion.buffer_gain_db` | the loads' differential IF over the hold nodes' |
| `conversion.ratio_db`, `conversion.loading_db` | as the quad bench's, at the quad's terminals |
| `conversion.lop_duty`, `conversion.lop_rise_ps` and the rest of each gate pulse's figures (and LON's) | as the pulse bench's |
| `conversion.lop_conduction_duty`, `conversion.lop_conduction_rise_ps` (and LON's) | the switch's conduction window, through a DC sweep of the same quad at the same corner |
| `conversion.current_ma`, `conversion.vcm_level_v`, `conversion.hold_level_v`, `conversion.rf_level_v` | supply current and DC levels |

A figure stands only when the last three windows agree on both generators' bias, base and pulse levels, the supply current, the levels of VCM, the hold nodes and RF, and the IF tone on the hold nodes and on the loads. A gate that stops pulsing prints a duty of 0 and a failing gain, and the post script still exits 0, so that the row fails instead of the run.

The bench `supply` (`benches/supply.sp`, post script `gismixsizer.supplypost`) runs the block with the LO applied and the RF source at zero EMF, from its own pre-run and for the conversion bench's fine record of 8.1 ns. It prints `supply.current_ma`, the mean VDD current of the block over the last 1 ns window (19 LO periods), and `supply.vctrl_ma`, the mean current that the block's `VCTRL` pin draws. Beside the block, a copy of it built from the same cells draws each pulse generator's and the buffer's current from a supply source of its own, and each pulse generator's `VCTRL` current from a `VCTRL` source of its own, so the bench also prints `supply.generator_p_ma`, `supply.generator_n_ma`, `supply.buffer_ma`, their sum and the block's current less that sum, and `supply.vctrl_p_ma`, `supply.vctrl_n_ma`, their sum `supply.vctrl_parts_ma` and the block's `VCTRL` current less that sum. A figure stands only when the last three windows agree on each of the seven sources' currents. The copy doubles the bench's run time.

| study | command | result |
|---|---|---|
| warm-up over 30 ns of fine transient from the warm start, at tt and fast on the schematic quad and at slow on the extracted quad, and the bench from a wrong start and with cold thermal nodes | `gismixsizer conversion-warmup` | `runs/conversion_warmup.md` |
| both benches at every corner on the schematic and extracted quad, the bias-short fault at every corner, and the hand sum of the current at tt | `gismixsizer conversion-corners` | `runs/conversion_corners.md` |

| corner | gain, schematic quad (dB) | gain, extracted quad (dB) | total gain, extracted quad (dB) | buffer gain (dB) | block current, extracted quad (mA) |
|---|---|---|---|---|---|
| tt | −3.05 | −2.36 | −6.55 | −4.19 | 6.07 |
| slow | −2.14 | −4.38 | −9.90 | −5.52 | 4.93 |
| fast | −2.82 | −2.21 | −5.29 | −3.09 | 7.36 |

These figures come from `runs/conversion_corners.md`. signoff judges the rows `conversion_gain` and `supply_current` on the schematic of `vband_mixer` until its layout exists. On the conversion bench that schematic holds the schematic quad, where the gain holds the −12 dB row at every corner. On the supply bench it holds the extracted quad, because the bench's copy instantiates the quad itself and signoff then loads the quad's extracted netlist for both. The extracted quad's wiring lowers the gate's high level at slow from 0.956 to 0.837 V and narrows the conduction window from d = 0.148 to 0.122, so slow is the corner with the least margin, 7.62 dB inside the row. Each gain holds when the bench's step is halved (`runs/step_convergence.md`).

The fault `bias_resistor_short` (`tests/faults/bias_resistor_short.patch`) shorts the resistor that feeds each generator's pmos replica, so the pull-up's gate bias falls to VSS and the pmos conducts over most of each LO period. It must fail the row `conversion_gain`, and it does at every corner on the extracted quad: the gate's duty grows to 0.64, 0.58 and 0.71 at tt, slow and fast, and the gain falls to −21.85, −21.99 and −25.34 dB (`runs/conversion_corners.md`). The entry `bias_resistor_short_supply` plants the same patch against the row `supply_current`. Under it the block draws 11.28 mA at tt and 13.56 mA at fast, within the 20 mA row, so that entry is not caught and stands on `signoff/pending` as a listed miss.

## Feed-through, band and VCTRL benches

The bench `feedthrough` (`benches/feedthrough.sp`, post script `gismixsizer.feedthroughpost`) drives the block with the LO alone, `plo_dbm` available at each generator through the ideal coupler, with `VCTRL` from the sizing and the RF source at zero EMF. It starts warm as the conversion bench does and runs the conversion bench's fine record of 8.1 ns, longer than the 5.1 ns that its own warm-up run asks for at tt (`runs/feedthrough_warmup.md`).

| figure | meaning |
|---|---|
| `feedthrough.lo_dbc` | power at fLO that both 50 Ω loads take, relative to the LO power available at one generator's input |
| `feedthrough.leak_dbm` | the same power in dBm |
| `feedthrough.differential_dbc`, `feedthrough.common_dbc` | the same power split between the two loads' differential and common modes, which add up to `lo_dbc` |
| `feedthrough.loadp_dbc`, `feedthrough.loadn_dbc` | each load's share |
| `feedthrough.holdp_lo_dbv`, `feedthrough.holdn_lo_dbv` | fLO amplitude on the quad's outputs, before the buffer |
| `feedthrough.available_dbm` | LO power available at one generator, from the mean EMF of the two LO sources |

The bench sums the power of both loads, so that fLO in phase on both outputs, which a mismatch between the two pulse generators causes, counts in full (review row C2). A figure stands when the block's bias, pulse and supply quantities settle as on the conversion bench and the fLO level of each load settles within 0.1 dB, where a change smaller than the level of −70 dBc counts as none. The balanced block without mismatch therefore prints its residue as computed, far below the row. The row `lo_feedthrough` runs the bench on 40 mismatch samples with fixed seeds at tt, and `lo_feedthrough_corners` runs it at every corner without mismatch.

The bench `band` (`benches/band.sp`, post script `gismixsizer.bandpost`) runs the conversion bench's circuit once for each RF point of the band, with the LO at (fRF − 1 GHz)/3, in a control loop that runs a pre-run and a fine transient at each point. Every point is read over 3 ns windows, whole periods of the coarsest grid in the band (1/3 GHz at 65 GHz). It prints the mixer-only gain, terminal ratio, loading factor, LOP duty and current at each point (`band.gain_46ghz_db` and so on), and `band.spread_db`, the greatest gain less the least. A point without a figure fails the bench and leaves no spread. Each point's fine transient runs 14.1 ns, as the warm-up run of the whole band at fast asks (`runs/band_warmup.md`).

The bench `vctrl` (`benches/vctrl.sp`, post script `gismixsizer.vctrlpost`) runs the conversion bench's circuit at the design point with `VCTRL` held on nine equal steps from 1.5 down to 0.7 V (`bounds.vctrl_v` of the band file) in one transient. The first step lasts 6 ns from the warm state and each later one 23 ns. Each step is read over the three 1 ns windows that end with it, and gives the gain with the LOP gate's and conduction window's duty and rise time. The bench prints `vctrl.best_vctrl_v`, `vctrl.best_gain_db`, the gain at the sizing's `VCTRL` and the difference. Its warm-up run asks for 5.1 ns on the first step and, with a thermal time constant, 23 ns on each later one at tt (`runs/band_warmup.md`), because the last step, at 0.7 V, first passes 17 ns after its ramp. signoff runs it at tt only.

| study | command | result |
|---|---|---|
| feed-through warm-up over 30 ns of fine transient on one mismatch sample at tt, and the same sample at 0.2 and 0.1 ps | `gismixsizer feedthrough-warmup` | `runs/feedthrough_warmup.md` |
| feed-through at every corner and on the 40 mismatch samples at tt | `gismixsizer feedthrough-spread` | `runs/feedthrough_spread.md` |
| the quarter-width switch fault over the optimiser's width and hold-load bounds at every corner | `gismixsizer feedthrough-fault` | `runs/feedthrough_quarter_width.md` |
| band warm-up over 30 ns of fine transient at every point at tt and fast, and VCTRL warm-up with longer steps at tt | `gismixsizer band-warmup` | `runs/band_warmup.md` |
| band and VCTRL benches at every corner, with the VCTRL plot at tt | `gismixsizer band-corners` | `runs/band_corners.md`, `runs/vctrl_sweep.png` |

| corner | LO feed-through (dBc) | band spread (dB) | least band gain (dB) | best VCTRL (V) | gain there (dB) | gain at the sizing's 1.2 V (dB) |
|---|---|---|---|---|---|---|
| tt | −95.22 without mismatch, −32.18 worst of 40 samples | 5.35 | −7.02 (46 GHz) | 1.5 | −0.88 | −2.99 |
| slow | −108.37 | 3.06 | −5.04 (46 GHz) | 1.5 | −1.55 | −2.12 |
| fast | −72.64 | 5.61 | −6.80 (46 GHz) | 1.4 | 0.98 (not settled) | −2.74 |

These figures are on the schematic of the block, as signoff judges it until the top layout exists (`runs/feedthrough_spread.md`, `runs/band_corners.md`). Over the 40 samples the feed-through holds its −30 dBc row by 2.18 dB (seed 3), with a median of −40.95 dBc. Nearly all of it is common mode, which follows the difference between the two gates' high levels, up to 131 mV over the samples, because each generator's pmos pull-up and its replica set that level (review row C8). The band misses its 3 dB row at every corner, because the gate's conduction window shrinks as fLO rises, so the gain climbs from 46 to 65 GHz at tt and fast (review row C9, and the waveform model below). Section 4 of *Subsampling resistive mixer in the 46–65 GHz band integrated in 0.13 µm BiCMOS technology* (figure 6) finds the optimum Vctrl of its own block from the same sweep. Here the gain rises up to the top of the sweep at tt and slow, and the best `VCTRL` is 1.5 V there and 1.4 V at fast, 2.11, 0.56 and 3.72 dB above the sizing's 1.2 V. The sizing keeps 1.2 V, at which every other bench of this README ran. The sweep runs at 58 GHz on the schematic quad only, so it does not show what a higher `VCTRL` does to the band or to the extracted quad. The fast sweep did not settle on its first step. signoff runs the VCTRL bench at tt only.

The fault `quarter_width_switch` (`tests/faults/quarter_width_switch.patch`) draws switch 1 of the quad at a quarter of its width in the quad template and in the layout generator. At the sizing it lifts the feed-through to −26.08 dBc at tt and −23.18 dBc at fast (where that run did not settle), so its entry plants it against `lo_feedthrough_corners`, which fails at tt. At slow it reaches only −30.07 dBc, so the fault is not caught at that corner (review row R9). Within the optimiser's bounds it stays under −30 dBc on a 400 fF hold load and on 4 µm switches with 100 fF at every corner (`runs/feedthrough_quarter_width.md`), so a sizing there would leave it uncaught. The entry names `lo_feedthrough_corners` rather than `lo_feedthrough`, because signoff runs each fault on two jobs and forty mismatch samples would take some 30 minutes there.

## Device table

`gismixsizer table` takes operating points of sg13_lv_nmos at L = 0.13 µm for W from 1 to 40 µm, split into halves and fingers as the quad layout draws them. It runs every cornerMOSlv section (tt, ss, ff, sf, fs) at the temperature and supply of every locked corner, with drain and source at V_CM (0, 0.25, 0.5 V and the band's own V_CM) and the body on VSS. Each row gives ron with the gate at 1.0, 1.2 and 1.4 V and at VDD, the off-state resistance and gate capacitances at the gate's low level, the source and drain junction capacitances, the on-state gate capacitance and γ for the hold-node leak that the sizing states (`hold.leak_kohm`). It writes `doc/devices.csv` and `doc/devices.md`, each naming the run that made it, and the model study reads the CSV. The table runs fifteen decks, one for each section at each locked condition. The same command writes `doc/devices_conductance.csv`, the channel conductance (gds at Vds = 0) of the sized switch at the band's V_CM against gate voltage from 0 V to VDD in 25 mV steps, for every section at every locked condition. `devices.conductance_sweep` reads one section and condition of it as the gate-voltage and conductance arrays that `model.conduction_window` takes, and `model.switch_conduction_window` reads the conduction window of a gate trapezoid through it.

## Conversion-gain model

`gismixsizer.model` computes expression (1) of *Subsampling resistive mixer in the 46–65 GHz band integrated in 0.13 µm BiCMOS technology* (section 3), the terminal ratio of the quad, from γ = roff/ron, the duty d, the rise time τr, fRF and fLO. It refuses a ramp longer than the pulse's width at half height, where expression (1) no longer holds. `gismixsizer model` derives the duty and rise-time limits from a stated criterion, checks the model against the extracted quad under ideal gate trapezoids at every corner, and writes `doc/model.md` with its plots and `runs/model_validation.md`. Read `doc/model.md` before you use the model on a gate pulse, because the switch conducts over a narrower window than its gate pulse's width at half height.

Expression (1) has no term for the hold node's droop between samples. `model.droop_db` gives it, 20·log10|1 + j2π·fIF·(R_S/2 + ron)·C_hold/(2d)| with d the conduction duty, and `doc/model.md` prints it beside each validation point. With it, expression (1) at the conduction window lies within 1 dB of the bench at 26 of the 27 runs and within 2 dB at all of them. At the sized 100 fF hold load it moves the rise-time limit by 0.05 ps and the duty limits at 7 ps by 0.0008 at most.

The quad bench's own pulse (d = 0.12 with a 7 ps ramp) lies just past that limit. Its width at half height is 6.32 ps, so its flat top would be −0.68 ps and the pulse never reaches its high level. The model refuses it, and the case stands as C3 in the review table (`doc/design_review.rst`).

## Waveform model

Expression (1) describes a trapezoidal conduction pulse into a hold node that only samples, and the generator's conduction pulses are neither. `gismixsizer.waveform` therefore computes the quad's periodic steady state as a linear periodically switched RC network from the LOP and LON gate waveforms of one LO period. Each switch is a conductance read from `doc/devices_conductance.csv` at the gate's voltage, with its gate, junction and channel capacitances from `doc/devices.csv`. The hold nodes carry the capacitance and leak that you give, and the RF nodes are driven through the source resistance, with the bench's DC block where it has one. The one-period map gives the steady state directly, so one evaluation costs milliseconds.

```
from gismixsizer import waveform
from gismixsizer.design import Design

design = Design("sizing/vband.toml")
quad = waveform.block_quad(design, "tt", 100.2e-15, 21.9e3, 10e-12)
gates = waveform.trapezoid(0.2, 10e-12, design.f_lo, 0.0, 1.2)   # or waveform.from_raw(...), waveform.from_table(...)
result = waveform.evaluate(quad, gates, design.f_rf, design.harmonic, emf=design.rf_emf)
result.ratio_db, result.gain_db, result.loading_db              # -2.60, 2.37, 4.97 dB
```

The model refuses a waveform that does not cover one LO period, a corner or width that the device table does not hold, a capacitance that is not positive, NaN in any input, and an fRF and fLO that leave no positive IF or lie on no common grid, each with `WaveformError`. `doc/model.md` says which capacitances it takes and what it leaves out.

| study | command | result |
|---|---|---|
| the model beside the 27 ideal-trapezoid quad runs of the model study | `gismixsizer model` | `doc/model.md`, `runs/model_validation.md` |
| the band bench at every corner, the model on each point's gate waveforms, and the model with the gate's shape and levels swapped | `gismixsizer band-slope` | `runs/band_slope.md` |
| worst gain and band spread against the conduction window, held in LO phase and held in seconds, with each rise's hand current | `gismixsizer waveform-targets` | `runs/waveform_targets.md`, `runs/waveform_targets.png` |

On the 27 quad runs the model lies within 1 dB of the bench's terminal ratio at 25 runs and within 2 dB at all of them (`doc/model.md`). On the 24 band points of the three corners under the block's generator it lies within 1 dB of the bench at every point, within 0.54 dB in terminal ratio and 0.46 dB in gain (`runs/band_slope.md`). `tests/test_waveformstudies.py::test_model_against_the_conversion_bench_at_tt` runs the conversion bench at 58 GHz and tt in CI and fails when the model on that run's gate waveforms lies more than 1 dB from it.

The same report finds the cause of the band's slope. At tt the gate's high level falls from 1.275 V at 46 GHz to 0.980 V at 65 GHz while its duty moves only from 0.352 to 0.330, and the conduction window from d = 0.216 to 0.149, because the pull-up's rise is set in seconds and it gets less far in a shorter period. With the 58 GHz gate waveform held in LO phase at every point, the model's gain spread falls from 5.45 to 0.33 dB at tt, from 3.42 to 0.34 dB at slow and from 5.44 to 0.28 dB at fast, and the 58 GHz shape at each point's own levels gives 68 to 78 % of the move. In `runs/waveform_targets.md` no rise of the map (up to 0.15 LO periods) lets a resistive pull-up fit the 7 mA budget of one generator at fast, while a stage that draws current only during its edge fits that budget from a rise of 0.13 LO periods (6.8 ps), where a window of d = 0.14 gives a worst gain of −1.15 dB and a worst spread of 0.40 dB on the schematic quad.

One evaluation took 13.4 ms of processor time in the run of `gismixsizer model` that wrote `doc/model.md`, 18.7 ms in that of `runs/waveform_targets.md` and 12.5 ms in that of `runs/band_slope.md`, against the plan's budget of 50 ms. The first two runs shared the machine with a CI run. `tests/test_waveform.py::test_one_evaluation_within_its_budget` times 40 evaluations and fails when one takes more than that budget.

## Sign-off

`signoff/vband_mixer.toml` includes `signoff/vband_mixer.limits.toml`, an exact copy of the locked specification. `signoff/pending` lists every row, cell and fault of the specification that is not built or not met yet, with its reason.

```
signoff run signoff/vband_mixer.toml                   # whole run, as CI does
signoff sim signoff/vband_mixer.toml quad --corner tt  # one bench while working
```

`runs/signoff_quad.md` (`gismixsizer signoff-report`) keeps the last CI run's verdict, figures, planted faults and the time of each check. After a CI run, give the command the run's time, core count and commit (`--ci-seconds`, `--cores`, `--commit`), and it writes that run's costs to `runs/signoff_costs_Ncores.csv` and shows every recorded run's bench costs beside the plan's lines.

| CI run | cores | whole run | pytest | spec check | faults check | bench runs |
|---|---|---|---|---|---|---|
| commit 0ae52a9, generator F2, corrected simulation | 8 | 2166 s | 352 s | 1391 s | 377 s | 7301 core-s |
| commit 9cd7797, first generator, pinned with `taskset -c 0,1` | 2 | 2475 s | 152 s | 1894 s | 402 s | 4536 core-s |

The benches' lines of the plan's closed sum allow 2712 core-seconds on the schematic block, so most benches cost more than their lines, about twice as much as before the npn13G2 was simulated correctly, with the VCTRL bench's 190 ns of fine transient the largest step up (review rows C10, U4 and V5). The run at 0ae52a9 ended in SIGNOFF FAIL, because the quarter-width fault's run at fast did not settle, which now stands on `signoff/pending`.

## Documents

| document | contents |
|---|---|
| `doc/devices.md` | the device table of the switch transistor, written by `gismixsizer table` with `doc/devices.csv` |
| `doc/model.md` | the conversion-gain model, its duty and rise-time limits and its validation, written by `gismixsizer model` |
| `doc/design_review.rst` | the project's review table: each finding of the design review and each later case, with its failing case, severity, fix or reason for none, and the test or run that covers it |
| `runs/` | short reports of the runs that the documents cite, each written by the command it names |
| `runs/signoff_quad.md` | the last sign-off run, written by `gismixsizer signoff-report` after `signoff run` |
