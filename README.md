# Macuvo

Macuvo is one recording channel of a multi-channel neural-probe readout chip in SKY130 (sky130A). It is a chopper-stabilized capacitive-feedback amplifier with a gain of 200 (46 dB) from its high-pass corner (21.8 Hz to 36.7 Hz over the corners, see the step bench's high-pass row under Results) to 10 kHz, for 1.7 V to 1.9 V and 0 C to 70 C. The electrode couples through two 10 pF MIM capacitors to the summing nodes. A charge-compensated input modulator, in which every switch is a transmission gate flanked by half-size dummies on the opposite phase, sits between the summing nodes and the cascoded NMOS pair of a single-ended folded-cascode OTA. The output modulator sits at the folding nodes. A DC servo trims the OTA's mirror to hold the output at vref. A beta-multiplier bias, a non-overlapping clock-phase driver and a two-pole RC ripple filter complete the channel, which runs from a 200 kHz clock.

```
 inp --[electrode]-- Cin --+ sum_p                                              +-- C0 --+
                           +--[input mod]--[ cascoded pair ]-- fp,fn --[out mod]-- cascodes -- ota_out --R1--+--R2--+-- out
 inn ----------------- Cin + sum_n                        mirror <-- trim --[servo]<--------------- C1     C2  (0.5 pF)
 vref --Cf||Rp||settle||release-- sum_p     ota_out --Cf||Rp||settle||release-- sum_n     (servo senses out and vref)
 clk --[clkgen]-- p1 p1b p2 p2b      settle, release, acquire      bias: vbn vbp vcp vcn
```

Under the diagram, the core is the input modulator, the cascoded pair with the folded cascode and its trim nodes, and the output modulator. It is drawn in Magic. The frontend capacitors and pseudo-resistors, the bias, the clock-phase driver, the servo and the ripple filter are schematics and are not drawn yet.

chopctl, the channel's clock control, is synthesisable SystemVerilog (rtl/chopctl.sv) and goes through the stock OpenROAD flow on sky130hd. It takes clk, rst_n and en and makes the gated clock and every sequencing strobe of the channel, the servo's transfer strobe among them. Its routed netlist, with the kit's cell models in Icarus, drives the channel bench at every corner through ngspice's d_cosim, so the gain and bandwidth rows run under the real controller. The other transient benches take the clock and the strobes from the fixture's sources with chopctl's timing.

Every row of the channel is judged with the core's extraction in place of its schematic. With the clock running, the channel does its job at every corner in the first milliseconds of record, where its gain and bandwidth are read. With the trim held, its output keeps moving after that (open item settled_dc). Several rows of the specification are not met. Two of them cannot be met with the input modulator at the summing nodes, where the specification places it. The modulator moves the pair's gate capacitance between the summing nodes every half period, and the kT/C charge this trades is about 1.6 mVrms at the input against the 4 uVrms noise limit. The same switched capacitance shorts the summing nodes at DC, so the high-pass corner is set by the OTA's running output resistance (21.8 Hz at tt, 30.2 Hz at ss and 36.7 Hz at ff by the step bench on the extracted core, `make step` on revision 2889e66), not by the pseudo-resistors, and a corner below 0.5 Hz would need a DC gain near 136 dB at every corner. Both figures are reported as measured and stand unmet.

A real-number SystemVerilog model (model/macuvo.sv) carries the channel's node equations averaged over the chopper, with its parameters from block runs of the same netlists at each corner (scripts/blocks.tcl). In CI it is compared at every corner with its own 1 kHz tone on the transistors, and it gives the high-pass row its figure. The datasheet is doc/datasheet.rst.

## Results

Figures from ngspice on the extracted core, and from the real-number model with its parameters from block runs of the same netlists. They come from the whole CI run of revision ac7ed1e on a clean clone, on the 8-core machine of this revision's work. That run ended with exit code 0 (SIGNOFF PASS for core and held, SIGNOFF OPEN for macuvo, every failed item on the open list, the three planted faults of macuvo caught) after 48 minutes (see Run time below). In that revision the servo takes chopctl's transfer strobe in place of its own counter, and chopctl's routed netlist drives the channel bench, so most figures differ from earlier runs. The Run column names the source of each row:

- CI: the whole CI run of revision ac7ed1e, from its run folders
- older runs, named in the row, where a bench no longer runs in CI

The Netlist column says which core each figure ran on:

- extracted: signoff's own extraction of the drawn core (capacitance only), with every other block from its schematic (signoff/macuvo.toml)
- spread: Magic's extraction of the same layout with each node's junction area spread over its terminals (signoff/held.toml, see below)
- schematic: a bench that holds no core (the release element and the servo alone)
- model: the real-number model in Icarus, with its parameters from block runs of the extracted core and the other blocks' schematics at the same corner; the model against transistors row also runs its own 1 kHz tone on the extracted core
- RTL and routed: chopctl's SystemVerilog in Icarus, and its netlist from the stock flow on sky130hd (the logic rows are judged once, in the tt column, since no process corner bears on them; the flow times its own slow and fast Liberty corners)

Corners are tt at 1.8 V and 27 C, ss at 1.7 V and 0 C with res and cap high, and ff at 1.9 V and 70 C with res and cap low. A blank cell is a corner that the row does not name. Rows with samples give |mean| + 3 sigma over 16 mismatch samples with fixed seeds. The noise figure is an estimate from .noise with the clock held, folded around the odd clock harmonics, plus the charge noise of the switched gate capacitance, and it excludes the electrode's own noise.

| Row | Limit | tt | ss | ff | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 kHz, clock running, under chopctl's routed netlist (also function_tt) | 46 +/- 1 dB | 46.04 dB | 45.65 dB | 46.32 dB | extracted | CI | met |
| -3 dB bandwidth, against the passband peak, under chopctl | at least 7.5 kHz | 12.7 kHz | 10.8 kHz | 15.0 kHz | extracted | CI | met |
| Ripple and clock spikes, input-referred | at most 20 uVpp | 33.3 uVpp | 20.4 uVpp | | extracted | CI | unmet |
| THD, 3 mVpp at 2 kHz, 1 ms once the mid-line has settled | at most -40 dB | | -44.83 dB | | extracted | CI | met |
| Supply power | at most 36 uW | 27.4 uW | | | extracted | CI | met |
| Bias start-up, worst of two ramps | at most 100 us | 4.6 us | 6.0 us | 3.2 us | extracted | CI | met |
| Output DC 0.25 ms into record (project row) | within 20 mV | 17.0 mV | 14.7 mV | | extracted | CI | met |
| Output drift in record, nominal devices (project row) | at most 0.35 mV/ms | 3.58 mV/ms | 8.00 mV/ms | 0.0015 mV/ms | extracted | CI | unmet |
| Output 0.1 ms into record after a restart of chopping (project row) | within 110 mV | 6.9 mV | | | extracted | CI | met |
| High-pass corner of the real-number model, parameters from block runs | at most 0.5 Hz | 30.23 Hz | 50.90 Hz | 30.89 Hz | model | CI | unmet, out of reach at this placement |
| High-pass corner, step bench on the transistors (outside CI) | at most 0.5 Hz | 21.82 Hz | 30.25 Hz | 36.66 Hz | extracted | make step on revision 2889e66 | unmet |
| Servo overshoot, fast acquire, nominal devices (project row) | at most 10 % | 3.22 % | 3.51 % | 4.65 % | extracted | CI | met |
| Servo overshoot, acquire alone, nominal devices (project row) | at most 10 % | 12.34 % | 9.79 % | 14.44 % | extracted | CI | unmet |
| Noise, 1 Hz to 10 kHz (estimate) | at most 4 uVrms | no DC solution | 1537 uVrms | 1469 uVrms, 668 mV off vref | extracted | CI | unmet (tool, see below) |
| Noise, 1 Hz to 10 kHz (estimate) | at most 4 uVrms | 1603 uVrms | 1535 uVrms | 1701 uVrms | spread | CI | unmet, out of reach at this placement |
| of which held-clock estimate | | 2.94 uVrms | 2.97 uVrms | 3.10 uVrms | spread | CI | |
| Noise efficiency factor (stretch) | at most 3.5 | 2387 | 2339 | 2409 | spread | CI | unmet, gates nothing |
| Loop phase margin, clock held, at a DC solution | at least 60 deg | 105.1 deg | 105.8 deg | no crossing, 668 mV off vref | extracted | CI | open (tool) |
| Loop phase margin, clock held, at a DC solution | at least 60 deg | 105.3 deg | 105.8 deg | 104.5 deg | spread | CI | met |
| Held operating point off vref, a DC solution (project row) | at most 50 mV | no DC solution | 0.89 mV | 668 mV | extracted | CI | open (tool) |
| Held operating point off vref, a DC solution (project row) | at most 50 mV | 0.52 mV | 0.84 mV | 4.71 mV | spread | CI | met |
| R_sc of the core, clock running (core configuration) | 4.3 to 5.4 MOhm | 4.32 MOhm | 4.35 MOhm | 4.33 MOhm | extracted | CI | met |
| Release element current (project row) | at most 1 pA | 0.44 pA | 0.34 pA | 0.08 pA | schematic | CI | met |
| Servo supply power, largest of three modes (project row) | at most 1 uW | 0.53 uW | 0.38 uW | 0.87 uW | schematic | CI | met |
| Clock control, self-checking logic bench, failed checks | 0 | 0 | | | RTL | CI | met |
| Clock control, outputs unknown after reset | 0 | 0 | | | RTL | CI | met |
| Clock control, worst slack at the slow Liberty corner, 5 % derate | at least 0 ns | 0.744 ns | | | routed | CI | met |
| Clock control, worst slack at the fast Liberty corner, 5 % derate | at least 0 ns | 0.172 ns | | | routed | CI | met |
| Clock control, routing and DRC violations | 0 | 0 | | | routed | CI | met |
| Clock control power at the typical Liberty corner, vectorless estimate (no row) | | 0.44 uW | | | routed | CI | |
| Model's own gain at 1 kHz, servo left out (project row) | 46 +/- 1 dB | 46.32 dB | | | model | CI | met |
| Model against transistors, gain at 1 kHz | at most 0.5 dB | 0.36 dB | 0.40 dB | 0.34 dB | model and extracted | CI | met |

The THD row reads 1 ms from the first tone period at which the output's mid-line lies within 5 mV of its fitted final level (5.7 ms at ss); the tone lifts the mid-line by 130.9 mV with a time constant of 1.25 ms, and the element that rectifies it is not located. The servo rows and the drift are resolved to about 2 % and 1 mV/ms at the configuration's reltol of 1e-4: the same deck at 1e-5 gave 15.24 % and 2.25 mV/ms at tt with the servo's counter (design notes, Clock edges and the time step). The step bench's figures come from `make step` on revision 2889e66, whose circuits are those of the CI run. The model's corner tracks the step bench only loosely (design notes, Real-number model), and its gain lies 0.34 dB to 0.40 dB above the transistors' own 1 kHz tone. The channel's gain depends by about 0.15 dB on the output level that the start sequence leaves, since the held trim sets the OTA's currents (design notes, Channel bench under the clock control).

The extraction that signoff makes of the core gives each shorted dummy switch the whole junction area of its node as well as the device that already carries it, so the summing nodes carry 6.09 um2 of each diffusion type where 3.48 um2 is drawn. The extra leakage upsets the femtoampere balance at the summing nodes. The noise bench that holds the clock finds no DC solution at tt, and both held benches find one 668 mV from vref at ff. Since the servo's counter was removed, both find the right one at ss, and the loop bench at tt. These rows stay open with reasons that start with "tool:". signoff/held.toml runs the same two benches on Magic's extraction of the same layout with each node's area spread over its terminals, and those are the figures the design is judged by. The benches with the clock running are not upset by the leakage and use the sign-off extraction.

signoff/core.toml signs off the core alone and passes (SIGNOFF PASS). DRC gives zero errors with the kit's KLayout deck and with Magic's full rules, LVS matches 67 devices and 15 ports, and the capacitance extraction adds 1578 fF of wiring. Its row is R_sc above. Four planted faults are caught. The start-up device disconnected (tests/faults/startup_open.patch) is caught by the startup row, one broken connection in the layout script (tests/faults/layout_open.patch) by LVS, chopctl taking en from the first stage of its synchroniser (tests/faults/logic_sync.patch) by the logic bench, and both feedback capacitors with a multiplier of 2 (tests/faults/model_cf.patch) by the model's own gain at tt.

Only SIGNOFF PASS is signed off. Every row that is not met, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Layout

![core layout](doc/core_layout.png)

The core measures 101.8 um by 222.5 um (22649 um2). The input pair is a common centroid of two cross-coupled rows with dummy fingers at both ends. The mirror, the cascodes, the folding sources and the output cascodes are interdigitated. The two modulators are mirror-symmetric about the core's axis, and each switch sits between its two half-size dummies. The clock tracks run past both summing nodes alike, so each summing node sees the same coupling (0.23 fF from p1 and p1b, 0.65 fF from p2 and 0.71 fF from p2b, the same for both nodes to 0.01 fF, in the extraction that signoff made of the core in the CI run). Each group has its own guard ring, and every port is labelled on metal in the top cell. `make layout` draws it with layout/core.tcl from the kit's device generators, and `make layout-png` draws the picture with KLayout's Python module.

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
| transfer | input | the servo's transfer strobe from chopctl, latched in phase 1; the servo transfers in phase 2 of each period it marks while acquire is high |
| out | output | filter output, drives 0.5 pF |

chopctl's ports:

| Port | Direction | Description |
|---|---|---|
| clk | input | 200 kHz clock, high is phase 1 |
| rst_n | input | asynchronous reset, active low; must be released at least 100 us after the supply reaches 90 % |
| en | input | chopping enable, asynchronous, through a two-stage synchroniser |
| clk_gated | output | clock for clkgen; held high (phase 1) in reset, while en is low and for the first 20 periods after each start |
| settle | output | high in reset, while en is low and for the first 52 periods of each start |
| release_on | output | periods 52 to 179 of each start (release is a keyword in Verilog) |
| acquire | output | periods 100 to 259 of each start |
| transfer | output | the servo's transfer strobe: every period from 100 to 179, then one period in four up to 256 |
| record | output | from period 260 |
| record_transfer | output | one period in each group of RECORD_PERIODS (1024 by default), for the record servo |

Period 0 is the first rising edge of clk at which the synchronised en is high. The 20 held periods before chopping starts are those that the ripple, servo and settled benches hold.

After power-up and after every restart of chopping, the controls run a start sequence on the clock: settle for 32 periods, release alone for 48, release with acquire for 80, acquire alone for 80, then record 1.2 ms after the clock starts. The channel bench takes the clock and every strobe from chopctl's routed netlist, each through 1 kOhm with 4 ns edges. rst_n is released at 1 us, so chopping starts at 111.25 us, after the synchroniser and the 20 held periods, and record at 1.31125 ms. The other transient benches follow the same sequence from the fixture's sources, each control through 1 kOhm with 5 ns edges. Their clock is a pulse with 5 ns ramps (ripple, servo, settled and the servo's supply bench) or has edges shaped as a hyperbolic tangent, 4 ns from 10 % to 90 %, which give ngspice no corner to restart its step at (THD, step and the model's tone). The ripple, servo and settled benches first hold phase 1 with settle high for 20 periods, as chopctl holds the channel after reset, so their record starts at 1.3 ms. Benches that hold the clock (loop gain, noise) hold it high with every control low.

## Set-up

On a machine with the tools below, two commands do all the set-up:

```
make          # netlists, the core's layout and extraction, chopctl's routed image, then the channel bench at tt
make check    # tests of the measurement scripts, the model and the datasheet's generators
```

The project needs ngspice, xschem, Magic, Netgen, KLayout (with its Python module for the picture), Icarus Verilog, Yosys and OpenROAD with its flow scripts under `FLOW_HOME`, tclsh with tcllib, GNU make and patch, the sky130A kit under `PDK_ROOT` (`PDK` defaults to sky130A), and `signoff`, the project's sign-off tool. `signoff run` on a configuration in signoff/ runs every bench at every corner that its rows name and judges the figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. `make cosim` runs the stock flow on chopctl and compiles its routed netlist with the kit's cell models into the Icarus image that the channel bench loads through d_cosim. `make signoff` runs the three configurations (core, held and macuvo). `make model` runs the model bench at every corner as CI does. Longer runs outside CI are make targets: `make step` (the step bench on the transistors at every corner, from `sweeps/step.toml`, beside the model's corner, and their comparison), `make datasheet` (the datasheet's tables and curves from a whole sign-off run's folders; it needs gnuplot, from Debian's gnuplot-nox package), `make settled` (two mismatch samples of the ripple deck at tt carried to 5 ms), `make gmin` (the gmin sensitivity of the held operating point at ff), `make crossings` (the crossings of the supply, temperature and passive corners, from `sweeps/crossings.toml`) and `make thd3sigma` (THD at ss on a core with 3 sigma offsets of the pair, the input modulator and the mirror, from `sweeps/thd3sigma.toml`). The results of `make step` on revision 2889e66, and of `make settled` on an earlier revision with the servo's counter, are in `doc/design_notes.rst`; `make step` exits with an error there, because the model's corner lies 40 % from the step bench's at tt. `make gmin`, `make crossings` and `make thd3sigma` last ran on the schematic core before it was drawn, and their results are in `doc/design_notes.rst` and `doc/design_review.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: chopper, core, frontend, bias, clkgen, servo, ripple_filter |
| spice/ | the hand-written top level, macuvo |
| rtl/ | chopctl, the clock control |
| model/ | the real-number model of the channel and its testbench |
| flow/ | chopctl's configuration and constraints for the stock OpenROAD flow |
| layout/ | the Magic scripts that draw the core and make its spread extraction |
| benches/ | ngspice testbenches, the electrode and control fixture with chopctl's d_cosim drive and its wrapper, the model's transistor tone, the channel's bench list and the held benches' list, which both channel configurations include |
| scripts/ | Tcl measurement code (fits, folding, margins, decay and overshoot), the model's block runs and runner, chopctl's flow checks, power estimate and d_cosim image, and the datasheet's generators |
| tests/ | tcltest tests of the measurement and report code, the model, its block runs and the datasheet's generators, their inputs in tests/cases/, chopctl's testbenches in tests/logic/, the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (core, held and macuvo), the locked limits and the list of open items |
| sweeps/ | the configurations of the runs outside CI: the crossings, the THD run with 3 sigma offsets and the step bench |
| doc/ | the datasheet with its tables and curves, design review findings, design notes and the layout picture |

## Benches

| Bench | Figures | Method |
|---|---|---|
| core | rsc_mohm | the core alone with the clock running, 1 mV across the summing nodes in each sign for ten periods, R_sc from the charge carried |
| channel | gain_db, c_eq_ff, f3db_hz, gain_peak_db, out_dc, sum_p_dc, sum_n_dc, record_ms | under chopctl's routed netlist through d_cosim; a 1 kHz tone of 1 mV and band tones of 0.1 mV at 4, 6, 8, 10, 12, 14, 17 and 20 kHz from record (1.31125 ms), fitted together over a quadratic tail from 0.1 ms to 1.1 ms into record; gain of the 1 kHz tone, -3 dB point above the passband peak; reltol 1e-3, KLU |
| noise | noise_uvrms, noise_held_uvrms, noise_cg_uvrms, nef, held_offset_mv | .noise with the clock held at a DC solution, contributions ahead of the output modulator folded, plus 8 kT f_clk Cg referred to the input |
| ripple | ripple_uvpp, drift_mv_per_ms, out_dc_mv, out_start_mv, power_uw | zero input, phase 1 held with settle high for 20 periods, then the start sequence (record from 1.3 ms); 0.2 ms window from 50 us into record: output less its one-period running mean over 200, drift between the first and last period means, out - vref over the periods that end 0.25 ms (out_dc) and 0.1 ms (out_start) into record, average supply power; reltol 1e-3, KLU |
| servo | acquire_overshoot_pct, handoff_overshoot_pct, drift_mv_per_ms and the ripple deck's figures | the ripple deck with nominal devices at reltol 1e-4 with KLU; overshoot of the servo in its two running modes, drift over the ripple window |
| thd | thd_db, midline_shift_mv, midline_tau_ms, window_from_ms | 3 mVpp at 2 kHz from the start of record to 7 ms; the tone's period means fitted as one exponential, the window opens on the first tone period at which the fit lies within 5 mV of its final level, harmonics fitted together over a quadratic tail over 1 ms; reltol 1e-3, tanh clock edges and KLU |
| loop | pm_deg, ugf_hz | Middlebrook loop gain at the core output, clock held, at a DC solution |
| servopower | servo_uw | the servo alone on its own supply with the bias and clock generator, out held 2 mV above vref, average power in each of its three modes; the largest |
| startup | start_us, iref_ua | supply ramps of 10 us and 1 ms, reference current of the bias |
| step | f_hp_hz, tau_ms, step_mv | 0.5 mV input step 50 us into record, the output's decay toward zero against an idle copy on the same clock (the one bench that subtracts a copy), read from 0.1 ms to 0.6 ms after the step, tanh clock edges and KLU; outside CI, by `make step` at every corner |
| modelfit | gain_db, f_hp_hz, c_eq_ff, r_sc_mohm, gm_us, g_run_ns | a command bench: block runs of the configured netlists at the corner (each capacitor and resistor alone, the core held for C_out and the summing node's capacitance, the core running for R_sc and gm, the core with the frontend and ota_out forced for g_run), then the real-number model in Icarus: a 0.1 mV tone at 1 kHz from record for the gain, a 0.5 mV step in record for the corner; the servo left out |
| model | the modelfit figures, transfer_na_per_mv, transistor_gain_db, gain_error_db | the same with the servo's block run (its trim step per transfer, with its sign, strobed one period in four), and a 1 mV tone at 1 kHz through the transistors from record (reltol 1e-3, tanh clock, KLU), read as the channel bench reads its tones |
| settled | out - vref every 0.25 ms into record | the ripple deck carried to 5 ms, for two mismatch samples at tt by `make settled` |
| release | release_abs_pa | one release element with the 3 sigma offset triangle on ota_out, average current at zero output error |
| gmin | shifts of the held levels | held operating point at the configured gmin and a decade below |
| logic | failures, unknown_outputs | chopctl in Icarus: every period of the start sequence checked against its expected strobes, en falling and rising in record, reset in the middle of the sequence, whole low phases of clk_gated; a second test counts the outputs that are X or Z after reset |
| flow | slack_slow_ns, slack_fast_ns, violations, power_tt_uw | the stock OpenROAD flow on sky130hd from scratch, then each Liberty corner loaded alone with a 5 % derate: worst setup, hold and clock-gate margin, and the DRC and antenna violations left; power at the typical Liberty corner, a vectorless estimate with every net toggling once in ten periods |

## Run time

CI runs `signoff run` whole on each configuration in signoff/, side by side: macuvo on every core, and core and held on one core each beside it. The machine of this revision's work has 8 virtual cores of an AMD EPYC that reports 2.45 GHz and the vaes and rdpid extensions, so it is a later generation than the first-generation EPYC at 2.0 GHz on which the earlier CI runs in the design notes were made. Every ngspice run has one thread (`num_threads=1` in each configuration's options), and .ci/run sets glibc's huge-page tunable for the sign-off.

The whole .ci/run of revision ac7ed1e on a clean clone, with an empty HOME and no other run on the machine, took 48 minutes (2854 s), 45 of them sign-off, and exited 0: core and held SIGNOFF PASS, macuvo SIGNOFF OPEN with every failed item on the open list. The rows' runs ended 43 minutes after the start, and macuvo's three planted faults took the last 5 minutes (300 s). The whole .ci/run of revision 2889e66, which changes only documents and the loading of chopctl's openroad scripts, took 66 minutes (3945 s) beside `make step`'s three runs, exited 0 with the same verdicts, and gave every figure of the first run to the last digit (values.csv compared for all three configurations). The whole .ci/run of revision 2cba99a, whose flow script runs chopctl's openroad scripts through one helper, took 44 minutes (2652 s) with no other run on the machine, exited 0 with the same verdicts (macuvo's last line SIGNOFF OPEN) and gave the same figures to the last digit. The whole .ci/run of revision d9e5ac9, which changes only documents, took 92.5 minutes (5551 s) on a clean clone with an empty HOME and no other run on the machine, 89 of them sign-off, and exited 0 with the same verdicts and the same failing figures. That is past the 75 minutes that the plan allows. Every bench took about twice as long as in the run of 2cba99a (channel 15 to 16 min a run, servo 19 to 20 min, thd 27 min, read from the run folders' file times), on a machine that reported the same processor, and the cause was not found. The table gives the run of 2cba99a. Wall time of the runs of each bench, read from that run's folders (one thread each, eight to ten runs sharing the cores for most of the run):

| Bench | Configuration | Runs | Simulated in each | Tolerance and clock | Wall time per run |
|---|---|---|---|---|---|
| channel (tone deck) | macuvo | 3 | 2.42 ms | 1e-3, chopctl's routed netlist through d_cosim, KLU | 7.2 to 7.3 min |
| ripple | macuvo | 33 | 1.56 ms | 1e-3, pulse clock, KLU | 4.3 to 5.7 min |
| servo | macuvo | 3 | 1.56 ms | 1e-4, pulse clock, KLU | 8.8 to 9.1 min |
| thd | macuvo | 1 | 7 ms | 1e-3, tanh clock, KLU | 12.6 min |
| model | macuvo | 3 | every block run, the model and a 2.4 ms transistor tone | 1e-4 for the blocks, 1e-3 for the tone | 15.8 to 18.8 min |
| modelfit | macuvo | 1 | block runs but the servo's, and the model | 1e-4 | 4.9 min |
| noise | macuvo | 3 | .op, .ac and .noise | 1e-4, clock held | 0.6 to 1.0 min |
| noise | held | 3 | .op, .ac and .noise | 1e-4, clock held, itl1 5000 | 1.5 to 2.6 min |
| loop | macuvo | 3 | .ac | 1e-4, clock held | under 0.5 min |
| loop | held | 3 | .ac | 1e-4, clock held, itl1 5000 | 0.6 to 1.6 min |
| startup | macuvo | 3 | two ramps, 1.25 ms | 1e-4 | 0.5 to 0.6 min |
| release | macuvo | 3 | 21.25 us | 1e-4 with tighter absolute tolerances | 0.9 to 1.1 min |
| servopower | macuvo | 3 | 1.3 ms | 1e-4 | 1.6 to 1.7 min |
| core | core | 3 | 161 us | 1e-4 | 1.6 to 3.2 min |
| logic | macuvo | 1 | Icarus, two testbenches | | under a minute |
| flow | macuvo | 1 | the stock flow on two cores, two timing corners and the power estimate | | 1.2 min |
| planted faults | macuvo | 5 (startup at three corners, logic, model at tt) | as their benches | as their benches | 5 min together, at the end |

The runs of the rows add up to about 310 minutes, of which the 33 ripple runs are about half. The last ripple sample started 22 minutes after the start, and the model runs, which start after it because model_gain follows the ripple row in the locked limits, ended the rows. `make cosim` builds chopctl's image before the sign-off (about a minute and a half of the stock flow), and the flow bench runs the flow again in its own folder. The step bench (two channels to 1.86 ms at 1e-4) runs outside CI, in `make step`. The run meets the 75 minutes that the plan allows with the model and the clock control, and not the 30-minute aim of the specification; the ci_time item of the open items carries the figures.
