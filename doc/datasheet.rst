Macuvo datasheet
================

Macuvo is one recording channel of a multi-channel neural-probe readout chip in sky130A. It is a chopper-stabilized capacitive-feedback amplifier with a gain of 200 (46 dB) from its high-pass corner (21.8 Hz to 36.7 Hz over the corners, see Known limits) to 10 kHz, and it runs from a 200 kHz clock. The recording electrode and the reference electrode couple through two 10 pF MIM capacitors (Cin) to the summing nodes. A charge-compensated input modulator sits between the summing nodes and the cascoded NMOS input pair of a single-ended folded-cascode OTA, and every one of its switches is a transmission gate flanked by half-size dummies on the opposite phase. The output modulator sits at the folding nodes. Cf, a bounded pseudo-resistor, a settle switch and a release element in parallel join sum_n to the OTA output, and the same network joins sum_p to vref.

A DC servo senses the filter output against vref and trims the OTA's mirror to hold the output at vref. A beta-multiplier bias, a non-overlapping clock-phase driver and a two-pole RC ripple filter complete the channel. The filter output drives 0.5 pF.

::

    inp --[electrode]-- Cin --+ sum_p                                              +-- C0 --+
                              +--[input mod]--[ cascoded pair ]-- fp,fn --[out mod]-- cascodes -- ota_out --R1--+--R2--+-- out
    inn ----------------- Cin + sum_n                        mirror <-- trim --[servo]<--------------- C1     C2  (0.5 pF)
    vref --Cf||Rp||settle||release-- sum_p     ota_out --Cf||Rp||settle||release-- sum_n     (servo senses out and vref)
    clk --[clkgen]-- p1 p1b p2 p2b      settle, release, acquire      bias: vbn vbp vcp vcn

The core is the input modulator, the cascoded pair with the folded cascode and its trim nodes, and the output modulator. Only the core is drawn. It measures 101.8 um by 222.5 um, and every port is labelled on metal in its top cell. The frontend capacitors and pseudo-resistors, the bias, the clock-phase driver, the servo and the ripple filter exist as schematics and are not drawn yet.

.. figure:: core_layout.png
   :width: 60 %

   Layout of the core, drawn by layout/core.tcl from the kit's device generators.

The channel's clock and controls come from chopctl, a synthesisable clock control on sky130hd (see Clock control). Its routed netlist drives the channel bench, which gives the gain and bandwidth rows, at every corner. The other benches take the clock and the controls from the fixture's sources with chopctl's timing, each behind 1 kOhm with real edges.

Ports
-----

The channel's subcircuit, macuvo, has these ports.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 V to 1.9 V
   * - inp
     - input
     - recording electrode, AC coupled through Cin
   * - inn
     - input
     - reference electrode, AC coupled through Cin
   * - vref
     - input
     - 0.9 V reference, which sets the DC level of the summing nodes and the output
   * - clk
     - input
     - 200 kHz chopper clock, full swing. Held high, it holds the modulators in phase 1.
   * - settle
     - input
     - While high, closes the switches across each Cf and resets the servo's integrator.
   * - release
     - input
     - While high, shunts each Cf by about 1 GOhm (two 2.6 fF capacitors switched in antiphase, bottom plate last).
   * - acquire
     - input
     - While high, runs the servo. It runs fast while release is also high and slower against the record plant while release is low. While low, the servo holds its trim.
   * - transfer
     - input
     - the servo's transfer strobe from chopctl. A latch open in phase 1 holds it, and the servo transfers in phase 2 of each period that it marks while acquire is high.
   * - out
     - output
     - filter output, drives 0.5 pF

The channel has no reset or enable input. rst_n and en are inputs of chopctl.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply, vdd to vss
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock frequency, full swing
     -
     - 200
     -
     - kHz
   * - Reference, vref
     -
     - 0.9
     -
     - V
   * - Load on out
     -
     - 0.5
     -
     - pF

The electrical characteristics hold for the electrode model and the drive described under Test conditions.

Start sequence
--------------

After power-up and after every restart of chopping, the channel runs a start sequence on the clock before it records. chopctl holds the clock high in phase 1 with settle high for 20 periods, and then lets it run. With the clock running, settle stays high for 32 periods, shorting each Cf and resetting the servo's integrator. Release alone follows for 48 periods. The servo runs fast against the release plant for 80 periods with release and acquire high, and then alone against the record plant for 80 periods, so that the hand-off to the record plant is made inside its loop. Record starts 240 periods (1.2 ms) after the clock starts, and from then on the servo holds its trim.

Periods are counted as chopctl counts them, from the first rising edge of clk at which its synchronised en is high. The times are those of the benches' drive, whose clock starts at time 0. The benches that begin in reset (ripple, servo and settled) add the 20 held periods ahead of it, so their record starts at 1.3 ms.

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 10 10 10 10 14

   * - Step
     - Periods
     - Bench time
     - clk
     - settle
     - release
     - acquire
     - Servo transfers
   * - Reset hold
     - 0 to 19
     - before 0
     - held high
     - high
     - low
     - low
     - none
   * - Settle
     - 20 to 51
     - 0 to 160 us
     - running
     - high
     - low
     - low
     - integrator reset
   * - Release alone
     - 52 to 99
     - 160 us to 400 us
     - running
     - low
     - high
     - low
     - none
   * - Fast acquire
     - 100 to 179
     - 400 us to 800 us
     - running
     - low
     - high
     - high
     - every period
   * - Acquire alone
     - 180 to 259
     - 800 us to 1.2 ms
     - running
     - low
     - low
     - high
     - one period in four
   * - Record
     - from 260
     - from 1.2 ms
     - running
     - low
     - low
     - low
     - none, trim held

In the channel bench each strobe reaches the channel from chopctl through 1 kOhm with 4 ns edges, and chopping starts 111.25 us after the bench begins (rst_n is released at 1 us), so its record starts at 1.31125 ms. In the other benches the fixture's sources make the same strobes through 1 kOhm with 5 ns edges. chopctl also makes a strobe for a record servo (record_transfer) that is not built.

Clock control
-------------

chopctl is written in SystemVerilog (rtl/chopctl.sv) and goes through the stock OpenROAD flow on sky130hd. It makes the gated clock and every sequencing strobe of the channel from clk, rst_n and en. Its outputs are registered on the rising edge of clk, except clk_gated.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 200 kHz clock, high is phase 1
   * - rst_n
     - input
     - asynchronous reset, active low. It must be released at least 100 us after the supply reaches 90 %.
   * - en
     - input
     - chopping enable, asynchronous, through a two-stage synchroniser
   * - clk_gated
     - output
     - clock for the clock-phase driver. It is held high (phase 1) in reset, while en is low and for the first 20 periods after each start.
   * - settle
     - output
     - high in reset, while en is low and for the first 52 periods of each start
   * - release_on
     - output
     - periods 52 to 179 of each start (release is a keyword in Verilog)
   * - acquire
     - output
     - periods 100 to 259 of each start
   * - transfer
     - output
     - the servo's transfer strobe, every period from 100 to 179, then one period in four up to 256
   * - record
     - output
     - from period 260
   * - record_transfer
     - output
     - one period in each group of RECORD_PERIODS (1024 by default), for a record servo

While rst_n is low, settle is high, every other strobe is low and the clock gate is shut, so clk_gated stays high and the channel is held in phase 1. The period counter and the synchroniser are cleared. rst_n has no synchroniser of its own. Every register but the synchroniser keeps its reset value until the synchroniser's second stage has seen en high, so rst_n may be released at any edge of clk. chopctl has no supply monitor, and the 100 us between the supply and the release of rst_n must come from outside it.

When the synchronised en rises, the counter starts at period 0 and the start sequence of the previous section follows. When it falls, the counter returns to 0, settle rises and every other strobe falls at the next rising edge of clk, and the clock gate closes. Raising en again repeats the whole start sequence, with its 20 held periods. The gate's enable moves on the falling edge of clk and passes a latch that is open only while clk is high, so a low phase of clk_gated is always passed or held whole, and a stopped clock stays high. In record the counter wraps within its record group, so record_transfer repeats every RECORD_PERIODS periods for as long as en stays high.

The strobes change one register delay after clk rises, which can be before the clock-phase driver has ended phase 2. The servo therefore latches transfer while phase 1 is high, so the strobe holds still through phase 2. Without the latch, every strobe's rise closed the transfer switches for about 11 ns at the tail of the previous phase 2. The flow's vectorless estimate of chopctl's power at the typical Liberty corner, with every net toggling once in ten periods, is 0.44 uW (flow bench of the CI run of revision ac7ed1e), so the channel and its clock control draw 27.4 uW and 0.44 uW, about 27.9 uW together, at tt.

Electrical characteristics
--------------------------

Each row of the sign-off configurations is given at every corner at which it ran. The limits are the specification's locked limits and the project's own rows. A cell left blank is a corner that the row does not name. Rows with mismatch samples show the two ends of mean - 3 sigma to mean + 3 sigma over their samples, and the row is met only if both ends lie within the limit. A row marked stretch gates nothing. "no figure" means that the bench ran at that corner but gave no value, and "not run" that it did not run there. The status is judged against the limit by the table's generator, and only the sign-off tool's verdict signs the channel off.

The Configuration column names the sign-off configuration that ran the row, and so the netlists it ran on.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Configuration
     - Netlists
   * - macuvo
     - the whole channel, with the core from the sign-off tool's own extraction of the drawn core (capacitance only) and every other block from its schematic. Benches that hold no core (release, servopower) run schematics only. The model rows come from the channel's real-number model, with its parameters from block runs of these netlists. The logic bench and the flow run chopctl's RTL and its routed netlist.
   * - held
     - the held-clock benches (loop, noise) with the core from Magic's extraction of the same layout, each node's junction area spread over its terminals, and every other block from its schematic
   * - core
     - the core alone, extracted

The Netlist column is the sign-off tool's label for each figure. It reads schematic where any block of the bench ran from its schematic, layout where every block was extracted, and configured for benches that run their own command on the configured netlists.

.. include:: datasheet_tables.rst

Real-number model
-----------------

model/macuvo.sv is a real-number SystemVerilog model of the channel, written as its node equations averaged over the chopper and run in Icarus. Its parameters come from block runs of the same netlists at each corner (scripts/blocks.tcl). C_eq and the high-pass corner come out of its equations. The model bench compares it at every corner with its own 1 kHz tone of 1 mV on the transistors, and the model_gain row in the table above holds the difference to 0.5 dB. The model reads high at every corner.

Main curves
-----------

The curves come from the same sign-off run as the table above, all on the extracted core with the other blocks from their schematics. scripts/plots.tcl extracts their data from the run's folders and doc/plots.gp draws them.

.. figure:: gain_frequency.png

   Gain against frequency at tt, ss and ff, channel bench under chopctl's routed netlist. Each point is one of its tones (1 kHz at 1 mV and eight band tones of 0.1 mV), fitted together over a quadratic tail from 0.1 ms to 1.1 ms into record, the same fit that gives the gain and bandwidth rows.

.. figure:: start_sequence.png

   Output less vref through the start sequence at tt, servo bench with nominal devices and zero input. The upper panel shows the clock and the controls as the bench's netlist drives them. The bench holds phase 1 with settle high for 20 periods first, so release opens at 0.9 ms and record starts at 1.3 ms. The output moves away from vref while release alone is high and the fast acquire pulls it back. In record the trim is held and the output keeps moving.

.. figure:: startup.png

   Reference current of the bias for a supply ramp of 10 us and one of 1 ms at tt, start-up bench, clock held high and every control low. The start-up row is the time from the supply reaching 90 % to the current within 5 % of its final value, the worse of the two ramps.

The real-number model's noise spectrum down to 1 Hz has not been run, so no noise curve is given. The step bench runs outside CI and has no curve here either.

Known limits
------------

Two rows of the specification cannot be met with the input modulator at the summing nodes, where the specification places it. The modulator moves the pair's gate capacitance from one summing node to the other every half period. The kT/C charge that this trades is about 1.6 mVrms at the input against the 4 uVrms noise limit (design review, finding 1), and under 1 aF of switched capacitance would be needed. On the spread extraction the estimate was 1603 uVrms at tt, 1535 uVrms at ss and 1701 uVrms at ff in the CI run of revision ac7ed1e, and its held-clock part was 2.94 uVrms, 2.97 uVrms and 3.10 uVrms (noise bench of the held configuration). The noise row and the noise efficiency factor therefore stand unmet.

The same switched capacitance shorts the summing nodes at DC. The high-pass corner is therefore set by the OTA's running output resistance and not by the pseudo-resistors, and a corner below 0.5 Hz would need a running DC gain near 136 dB at every corner. The step bench on the extracted core gave 21.8 Hz at tt, 30.2 Hz at ss and 36.7 Hz at ff (``make step`` on revision 2889e66, whose circuits are those of the run above). The high-pass row reads the corner of the real-number model at every corner, with its parameters from block runs at that corner, and ``make step`` runs the step bench on the transistors beside it. The model's corner follows the step bench only loosely (30.2 Hz, 50.9 Hz and 30.9 Hz at tt, ss and ff in the CI run of revision ac7ed1e), so it does not yet stand in for the transistors' corner.

The servo holds its trim in record, with no integrator, so the output still moves after record starts. The drift row reads this movement 0.05 ms to 0.25 ms into record with nominal devices, and the out_dc row reads the output 0.25 ms into record while it still moves. ``make settled`` carries two mismatch samples to 5 ms, and their output is still moving at the end (design notes, Output level over a longer record). A record servo on chopctl's record_transfer strobe is the planned fix, and it is not built. The servo rows and the drift are resolved only to about 2 % and 1 mV/ms at the configuration's tolerance (design notes, Clock edges and the time step).

On the sign-off tool's own extraction the held-clock benches find a wrong DC operating point at ff, 668 mV from vref, and the noise bench finds none at tt. That extraction gives each shorted dummy switch the whole junction area of its node, and the extra leakage upsets the femtoampere balance at the summing nodes. The noise, phase margin, held operating point and noise efficiency rows of the macuvo configuration therefore give no figure at one corner or more, and the held configuration runs the same benches on the spread extraction, by which the design is judged.

The ripple row was not met at either of its corners in the CI run of revision ac7ed1e. The chopped offset of the pair into C0 and the servo's switching both reach the output, and the 100 um2 pair was kept for the gain. In the same run a 2 kHz tone of 3 mVpp lifted the output's mid-line by 130.9 mV at ss before it settled, and the element that rectifies the tone has not been located. The THD row is read once the mid-line has settled (design notes, THD once the mid-line has settled).

The following parts are not built yet. chopctl drives the channel bench, but the other transient benches take the clock and the strobes from the fixture's sources. The record servo, a supply monitor for the release of rst_n and the layout of every block but the core do not exist, and the model's long records (its noise spectrum down to 1 Hz and the settled output level) have not been run. Every unmet row and every missing part is listed with its reason in the open items (signoff/pending).

Test conditions
---------------

The analog figures come from ngspice through the sign-off tool, on the netlists that the Configuration column names. The logic rows come from Icarus Verilog and the timing and routing rows from the stock OpenROAD flow, which times its own slow and fast Liberty corners, and they are given in the tt column. The analog corners are these.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 40

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.7 V
     - 0 C
     - high
   * - ff
     - fast
     - 1.9 V
     - 70 C
     - low

The input is a voltage source at 0.9 V that carries the signal, reaching inp through the electrode model. The model is 10 kOhm in series with 1 nF, which 10 MOhm shunts, and inn returns to vref through 10 kOhm. The output carries 0.5 pF. vref is 0.9 V through 1 kOhm. The controls reach the channel through 1 kOhm with 5 ns edges, and the clock through 1 kOhm with either 5 ns ramps or edges shaped as a hyperbolic tangent, 4 ns from 10 % to 90 %. The tone, THD and step benches use the shaped clock, and the ripple, servo and settled benches use the ramps. Benches that hold the clock (loop, noise) hold it high with every control low.

Rows with samples run 16 mismatch samples with fixed seeds at each of their corners. The servo rows and the drift use nominal devices. The configuration's tolerance is reltol 1e-4 with gmin 1e-15 S and Gear integration, and the ripple and THD benches run at reltol 1e-3, where a comparison at one corner moved their figures by under a tenth of their margins (design notes, Merged decks and their tolerance).

The noise figure is an estimate over 1 Hz to 10 kHz. It takes .noise with the clock held at a DC operating point, folds the contributions ahead of the output modulator around the odd clock harmonics, and adds the charge noise of the switched gate capacitance, 8 kT f_clk Cg, referred to the input. The electrode's own noise is excluded.
