# Macuvo

Macuvo is one recording channel of a multi-channel neural-probe readout chip in SKY130 (sky130A). It is a chopper-stabilized capacitive-feedback amplifier with a gain of 200 (46 dB) from 1 Hz to 10 kHz, for 1.7 V to 1.9 V and 0 C to 70 C. The electrode couples through two 10 pF MIM capacitors to the summing nodes. A charge-compensated input modulator, in which every switch is a transmission gate flanked by half-size dummies on the opposite phase, sits between the summing nodes and the cascoded NMOS pair of a single-ended folded-cascode OTA. The output modulator sits at the folding nodes. A DC servo trims the OTA's mirror to hold the output at vref. A beta-multiplier bias, a non-overlapping clock-phase driver and a two-pole RC ripple filter complete the channel, which runs from a 200 kHz clock.

```
 inp --[electrode]-- Cin --+ sum_p                                              +-- C0 --+
                           +--[input mod]--[ cascoded pair ]-- fp,fn --[out mod]-- cascodes -- ota_out --R1--+--R2--+-- out
 inn ----------------- Cin + sum_n                        mirror <-- trim --[servo]<--------------- C1     C2  (0.5 pF)
 vref --Cf||Rp||settle||release-- sum_p     ota_out --Cf||Rp||settle||release-- sum_n     (servo senses out and vref)
 clk --[clkgen]-- p1 p1b p2 p2b      settle, release, acquire      bias: vbn vbp vcp vcn
```

The channel is a schematic design at the transistor level; nothing is drawn yet. It does its job at every corner with the clock running, and several rows of the specification are not met. Two of them cannot be met with the input modulator at the summing nodes, where the specification places it. The modulator moves the pair's gate capacitance between the summing nodes every half period, and the kT/C charge this trades is about 1.5 mVrms at the input against the 4 uVrms noise limit. The same switched capacitance shorts the summing nodes at DC, so the high-pass corner is set by the OTA's running output resistance (17.6 Hz at tt and 58.6 Hz at ff from the step bench), not by the pseudo-resistors, and a corner below 0.5 Hz would need a DC gain near 136 dB at every corner. Were the corner that low, the switched-gate charge noise would reach about 0.3 Vrms at the output and use the whole swing. Both figures are reported as measured and stand unmet.

## Results

Figures from ngspice on the schematics (nothing is drawn yet), from the whole `signoff run signoff/macuvo.toml` of this revision on 8 cores (CI run on a clean clone, 70 minutes). Corners: tt at 1.8 V and 27 C, ss at 1.7 V and 0 C with res and cap high, ff at 1.9 V and 70 C with res and cap low. A blank cell is a corner that the row does not name. Rows with samples give |mean| + 3 sigma over 16 mismatch samples with fixed seeds. The noise figure is an estimate from .noise with the clock held, folded around the odd clock harmonics, plus the charge noise of the switched gate capacitance, and it excludes the electrode's own noise.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Gain at 1 kHz, clock running (also function_tt) | 46 +/- 1 dB | 45.91 dB | 45.74 dB | 46.18 dB | met |
| -3 dB bandwidth, against the passband peak | at least 7.5 kHz | 12.9 kHz | 10.8 kHz | 14.8 kHz | met |
| Noise, 1 Hz to 10 kHz (estimate) | at most 4 uVrms | 1505 uVrms | 1445 uVrms | 1593 uVrms | unmet, out of reach at this placement |
| of which held-clock estimate | | 2.93 uVrms | 2.91 uVrms | 3.14 uVrms | |
| Ripple and clock spikes, input-referred | at most 20 uVpp | 37.1 uVpp | 23.3 uVpp | | unmet |
| THD, 3 mVpp at 2 kHz | at most -40 dB | | -39.81 dB | | unmet |
| Loop phase margin, clock held, at a DC solution | at least 60 deg | 106.3 deg | 106.9 deg | 105.3 deg | met |
| Supply power | at most 36 uW | 27.1 uW | | | met |
| Noise efficiency factor (stretch) | at most 3.5 | 2241 | 2207 | 2257 | unmet, gates nothing |
| Bias start-up, worst of two ramps | at most 100 us | 4.4 us | 5.8 us | 3.0 us | met |
| Output DC in record (project row) | within 20 mV | 15.1 mV | 8.4 mV | | met |
| Output drift in record (project row) | at most 0.35 mV/ms | 64 mV/ms | 40 mV/ms | | unmet |
| Output after a restart of chopping (project row) | within 110 mV | 6.5 mV | | | met |
| High-pass corner, step in record (project row) | at most 0.5 Hz | 17.6 Hz | 22.4 Hz | 58.6 Hz | unmet, out of reach at this placement |
| Held operating point off vref, a DC solution (project row) | at most 50 mV | 0.33 mV | 0.82 mV | 4.8 mV | met |
| Release element current (project row) | at most 1 pA | 0.50 pA | 0.32 pA | 0.17 pA | met |
| Servo overshoot, fast acquire (project row) | at most 10 % | 3.5 % | 4.1 % | 6.0 % | met |
| Servo overshoot, acquire alone (project row) | at most 10 % | 12.1 % | 7.9 % | 14.6 % | unmet at tt and ff |
| Servo supply power (project row) | at most 1 uW | 0.55 uW | 0.40 uW | 0.99 uW | met |
| Model against transistors, clock control logic and its flow | | | | | not built |

The start-up fault (the start-up device disconnected) is caught by the startup row.

Only SIGNOFF PASS is signed off. Every row that is not met, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Use

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp | input | recording electrode, AC coupled through Cin |
| inn | input | reference electrode, AC coupled through Cin |
| vref | input | 0.9 V reference, sets the summing-node and output DC level |
| clk | input | 200 kHz chopper clock, full swing; held high, it holds the modulators in phase 1 |
| settle | input | closes the switches across Cf and resets the servo's integrator while high |
| release | input | shunts each Cf by about 1 GOhm (two 2.6 fF capacitors switched in antiphase, bottom plate last) while high |
| acquire | input | runs the servo while high: fast while release is also high, slower against the record plant while release is low; low holds the trim |
| out | output | filter output, drives 0.5 pF |

After power-up and after every restart of chopping, the controls run a start sequence on the clock: settle for 32 periods, release alone for 48, release with acquire for 80, acquire alone for 80, then record from 1.2 ms. Every transient bench follows it, each control through 1 kOhm with 5 ns edges like the clock. Benches that hold the clock (loop gain, noise) hold it high with every control low.

## Set-up

On a machine with the tools below, two commands do all the set-up:

```
make          # netlists from the schematics, then the channel bench at the typical corner
make check    # tests of the measurement scripts
```

The project needs ngspice, xschem, tclsh with tcllib, GNU make and patch, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run signoff/macuvo.toml` runs every bench at every corner that its row names and judges the figures; its last line is the verdict, and only SIGNOFF PASS is signed off. Longer runs outside CI are make targets: `make gmin` (the gmin sensitivity of the held operating point at ff), `make crossings` (the crossings of the supply, temperature and passive corners, from `sweeps/crossings.toml`) and `make thd3sigma` (THD at ss on a core with 3 sigma offsets of the pair, the input modulator and the mirror, from `sweeps/thd3sigma.toml`). Their last results are in `doc/design_notes.rst` and `doc/design_review.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: chopper, core, frontend, bias, clkgen, servo, ripple_filter |
| spice/ | the hand-written top level, macuvo |
| benches/ | ngspice testbenches, the electrode and control fixture, and the bench list shared by both configurations |
| scripts/ | Tcl measurement code (fits, folding, margins, decay and overshoot) |
| tests/ | tcltest tests of the measurement code, its inputs in tests/cases/, the planted fault in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| sweeps/ | the configurations of the crossings and of the THD run with 3 sigma offsets, outside CI |
| doc/ | design review findings and design notes |

## Benches

| Bench | Figures | Method |
|---|---|---|
| channel | gain_db, c_eq_ff, out_dc, sum_p_dc, sum_n_dc | ten tones of 0.1 mV from 1 kHz to 20 kHz starting at record, fitted together over a quadratic tail from 0.2 ms to 1.2 ms into record; gain of the 1 kHz tone |
| bandwidth | f3db_hz, gain_peak_db | the same deck, -3 dB point above the passband peak |
| noise | noise_uvrms, noise_held_uvrms, noise_cg_uvrms, nef, held_offset_mv | .noise with the clock held at a DC solution, contributions ahead of the output modulator folded, plus 8 kT f_clk Cg referred to the input |
| ripple | ripple_uvpp, drift_mv_per_ms, out_dc_mv | zero input, 0.2 ms window from 50 us into record: output less its one-period running mean over 200, drift between the first and last period means, output less vref at the end |
| thd | thd_db | 3 mVpp at 2 kHz from the start of record, harmonics fitted together over a quadratic tail, 1 ms window |
| loop | pm_deg, ugf_hz | Middlebrook loop gain at the core output, clock held, at a DC solution |
| power | power_uw | average supply power in record |
| servopower | servo_uw | the servo alone on its own supply with the bias and clock generator, out held 2 mV above vref, average power in each of its three modes; the largest |
| startup | start_us, iref_ua | supply ramps of 10 us and 1 ms, reference current of the bias |
| chopstart | out_start_mv | chopping restarted after a held phase through the whole sequence, output less vref 100 us into record |
| step | f_hp_hz, acquire_overshoot_pct, handoff_overshoot_pct | 0.5 mV input step 50 us into record, the output's decay toward zero against an idle copy on the same clock (the one bench that subtracts a copy), read from 0.1 ms to 0.6 ms after the step; overshoot of the servo in its two running modes |
| release | release_abs_pa | one release element with the 3 sigma offset triangle on ota_out, average current at zero output error |
| gmin | shifts of the held levels | held operating point at the configured gmin and a decade below |

Times of the CI run of this revision (70 minutes on 8 cores), for one simulation each (ngspice, one thread, wall time read from its run folder while the other runs shared the cores): the step bench, which carries two channels to 1.86 ms, about 28 minutes at each corner, and signoff starts it last, so it is the tail of the run; the tone deck about 14 minutes at each corner, run once for the channel bench and once more for the bandwidth bench; THD about 14 minutes; each ripple and chopstart sample 4 to 5.5 minutes; power about 4 minutes; servopower, release, start-up, loop and noise under 2 minutes. Every transient must pass the 1.2 ms start sequence before it measures, so the run exceeds the 30-minute aim of CI, which stays in the open items.
