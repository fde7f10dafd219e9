# Macuvo

Macuvo is one recording channel of a multi-channel neural-probe readout chip in SKY130 (sky130A). It is a chopper-stabilized capacitive-feedback amplifier with a gain of 200 (46 dB) from 1 Hz to 10 kHz, for 1.7 V to 1.9 V and 0 C to 70 C. The electrode couples through two 10 pF MIM capacitors to the summing nodes. A charge-compensated input modulator, in which every switch is a transmission gate flanked by half-size dummies on the opposite phase, sits between the summing nodes and the NMOS pair of a single-ended folded-cascode OTA. The output modulator sits at the low-impedance folding nodes. A beta-multiplier bias, a non-overlapping clock-phase driver and a two-pole RC ripple filter complete the channel, which runs from a 200 kHz clock.

```
 inp --[electrode]-- Cin --+ sum_p                                      +-- C0 --+
                           +--[input mod]--[ pair ]-- fp,fn --[out mod]-- cascodes -- ota_out --R1--+--R2--+-- out
 inn ----------------- Cin + sum_n                                                          C1     C2  (0.5 pF)
 vref --Cf||Rp||settle-- sum_p        ota_out --Cf||Rp||settle-- sum_n
 clk --[clkgen]-- p1 p1b p2 p2b                     bias: vbn vbp vcp vcn
```

The channel is a first cut at the transistor level, simulated from its schematics. It does its job at the typical corner, and several rows of the specification are not met yet. The noise row cannot be met with the input modulator at the summing nodes, where the specification places it: each half period the modulator moves the pair's gate capacitance between the summing nodes, and the kT/C charge that this trades is about 1.5 mVrms at the input against the 4 uVrms limit. The figure is reported as measured, and the row stands unmet.

## Results

Figures from one whole run of `.ci/run` on a clean clone of this repository (`signoff run signoff/macuvo.toml`, 8 cores, 23 minutes), from ngspice on the schematics, since nothing is drawn yet. Corners: tt at 1.8 V and 27 C, ss at 1.7 V and 0 C with res and cap high, ff at 1.9 V and 70 C with res and cap low. A blank cell is a corner that the row does not name. The noise figure is an estimate from .noise with the clock held, folded around the odd clock harmonics, plus the charge noise of the switched gate capacitance. It excludes the electrode's own noise. Rows with samples give mean + 3 sigma over 16 mismatch samples with fixed seeds.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Gain at 1 kHz, clock running (also function_tt at tt) | 46 +/- 1 dB | 46.02 dB | 45.80 dB | 46.03 dB | met |
| -3 dB bandwidth, clock running | at least 7.5 kHz | 14.8 kHz | 12.6 kHz | 17.7 kHz | met |
| Noise, 1 Hz to 10 kHz (estimate) | at most 4 uVrms | 1471 uVrms | 1414 uVrms | 49978 uVrms | unmet, out of reach at this placement |
| of which held-clock estimate | | 2.93 uVrms | 2.88 uVrms | not valid | |
| Ripple and clock spikes, input-referred | at most 20 uVpp | 35.9 uVpp | 22.5 uVpp | | unmet |
| THD, 3 mVpp at 2 kHz | at most -40 dB | | -39.2 dB | | unmet |
| Loop phase margin, clock held | at least 60 deg | 101.7 deg | 102.4 deg | no crossover | open, held operating point off vref |
| Supply power | at most 36 uW | 26.4 uW | | | met |
| Noise efficiency factor (stretch) | at most 3.5 | 2171 | 2163 | 67648 | unmet, gates nothing |
| Bias start-up, worst of two ramps | at most 100 us | 4.0 us | 5.4 us | 2.6 us | met |
| Output drift after settle (project row) | at most 0.35 mV/ms | 1928 mV/ms | 1998 mV/ms | | unmet |
| Output step when chopping starts (project row) | at most 110 mV | 523 mV | | | unmet |
| Model against transistors, clock control logic and its flow | | | | | not built |

The start-up fault (the start-up device disconnected) was caught by the startup row. The held operating point of the noise and loop benches is not where the running channel sits: the output rests near 0.11 V at tt, and at ff both summing nodes rest near 58 mV, so the held figures, and all of them at ff, are not valid yet. The design notes give the details.

The last line of that run was `SIGNOFF OPEN macuvo (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Only SIGNOFF PASS is signed off. Every row that is not met is listed with its reason in `signoff/pending`, which CI prints.

## Use

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp | input | recording electrode, AC coupled through Cin |
| inn | input | reference electrode, AC coupled through Cin |
| vref | input | 0.9 V reference, sets the summing-node and output DC level |
| clk | input | 200 kHz chopper clock, full swing; held, it holds the modulators in one phase |
| settle | input | closes the switches across the pseudo-resistors while high |
| out | output | filter output, drives 0.5 pF |

Every transient bench starts with settle high for 50 us. Benches that hold the clock (loop gain, noise) hold it high, which is phase 1.

## Set-up

On a machine with the tools below, two commands do all the set-up:

```
make          # netlists from the schematics, then the channel bench at the typical corner
make check    # tests of the measurement scripts
```

The project needs ngspice, xschem, tclsh with tcllib, GNU make and patch, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run signoff/macuvo.toml` runs every bench at every corner that its row names and judges the figures. `make gmin` runs the gmin sensitivity check of the design review at ff, which is not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: chopper, core, frontend, bias, clkgen, ripple_filter |
| spice/ | the hand-written top level, macuvo |
| benches/ | ngspice testbenches, one a figure group, and the electrode and source fixture |
| scripts/ | Tcl measurement code (fits, folding, detrending, margins) |
| tests/ | tcltest tests of the measurement code, its inputs in tests/cases/, the planted fault in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design review findings and design notes |

## Benches

| Bench | Figures | Method |
|---|---|---|
| channel | gain_db, c_eq_ff, out_dc, sum_p_dc, sum_n_dc | transient with the clock, 1 mVpp at 1 kHz through the electrode model, gain over one whole period after settling, less the output of an idle copy of the channel |
| bandwidth | f3db_hz | transient with the clock, ten tones from 1 kHz to 20 kHz, each read against the 1 kHz tone |
| noise | noise_uvrms, noise_held_uvrms, noise_cg_uvrms, nef | .noise with the clock held, contributions ahead of the output modulator folded in Tcl, plus 8 kT f_clk Cg referred to the input |
| ripple | ripple_uvpp, drift_mv_per_ms | transient with zero input, output less its running mean over one clock period, divided by 200 |
| thd | thd_db | 3 mVpp at 2 kHz, 1 ms window after settling, at the slow corner |
| loop | pm_deg, ugf_hz | loop gain at ota_out by voltage and current injection, clock held |
| power | power_uw | average supply power with the clock running, after settle |
| startup | start_us, iref_ua | supply ramps of 10 us and 1 ms from 0 V, reference current of the bias |
| chopstart | out_start_mv | chopping started after a held phase with a settle pulse, output distance from vref |

Times of that run, for one simulation each (ngspice, one thread): channel, bandwidth and THD about 9 to 10 minutes at each corner, each of the 16 ripple samples about 1.7 minutes at tt and ss, each of the 16 chop_start samples under 1 minute, power 1 minute, start-up 20 s, loop and noise under 15 s. The whole CI run, with the tests and the planted fault, took 23 minutes on 8 cores.
