Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix, or the reason it stands. Figures are from ngspice at the typical corner unless a corner is named. Entries before the core was drawn used the schematic (xschem netlists with junction areas and estimated wire loads), and later ones say whether they used the schematic or the extracted core. Runs named ``signoff sim`` used the project's configuration and benches.

Gain far below 46 dB once the clock runs
----------------------------------------

The first cut had a 240/0.8 input pair (Cg of 671 fF read as cgg in the noise bench), C0 of 3.36 pF and Cf of 27.7 fF. Held in one phase it gave 50.2 dB (bandwidth bench as first written, an .ac run), but the channel bench with the clock running gave 41.1 dB. The switched gate capacitance added about 60 fF beside Cf, three times the 20 fF that the plan's formula 4 f_clk Cg C_L/gm gives. Hand runs of the channel bench on copies of the netlists showed that the extra capacitance follows Cg and C0:

.. list-table::
   :header-rows: 1

   * - Pair W/L (um)
     - C0 (pF)
     - Gain (dB)
     - C_eq (fF)
   * - 240/0.8
     - 3.36
     - 41.1
     - 60
   * - 120/0.8
     - 3.36
     - 44.4
     - 32
   * - 240/0.8
     - 1.65
     - 42.8
     - 44
   * - 120/0.8
     - 1.65
     - 45.7
     - 24
   * - 200/0.5
     - 1.65
     - 44.9
     - 28

The pair is now 200/0.5 (100 um2, cgg 322 fF), C0 is 1.65 pF, and Cf was brought to 20.5 fF and then 19.8 fF. ``signoff sim`` of the channel bench then gave 45.9 dB with 20.5 fF, and the CI run with 19.8 fF gave 46.0 dB at tt, 45.8 dB at ss and 46.0 dB at ff. The smaller pair raises the pair offset by about 1.4 times, which the ripple row pays for, and the smaller C0 leaves C1 (1.33 pF) above 0.4 C0, so the second filter section now loads the first.

Held-clock benches do not show the chopped loop
-----------------------------------------------

With the clock held, the switched gate capacitance is absent, so the held gain is 4 dB high and the feedback factor about 40 % low. An .ac bandwidth with the clock held gave 7.2 kHz, while the same circuit with the clock running passes 15.0 kHz. The bandwidth bench therefore reads ten tones from 1 kHz to 20 kHz with the clock running. The loop-gain and noise benches stay held, as the specification asks, and their figures are for the held loop.

Output drift with the clock running
-----------------------------------

After settle the output does not stay at vref. At nominal tt it moves at about 0.3 V/ms and levels off near 0.55 V to 0.6 V within about 1 ms. Over 8 mismatch samples at tt it reached 0.14 V to 1.18 V within 1.3 ms. The cause is the open DC loop of the chopped channel (design review, findings 3, 16 and 17). The switched gate capacitance shorts the summing nodes at DC, so the output settles where the OTA's own systematic and random error currents balance its finite output conductance (Rout near 0.38 GOhm from the core's block runs), not at vref. This is not fixed. A servo on the unchopped mirror current and a higher DC gain are the candidate fixes, and both change the architecture.

The drift also spoiled the measurements. A sine fit over one period of 1 kHz read the drift as signal, and ten small tones were lost in it. In the first cut the channel, bandwidth and THD benches therefore subtracted an idle copy of the channel. With the servo holding the output they read the channel itself, and only the step bench keeps an idle copy. The ripple figure is the peak-to-peak of the output less its running mean over one clock period, so the drift no longer counts as ripple.

Running DC gain below the held core's
-------------------------------------

The first cut's channel with the clock running showed about 20 dB less DC gain than the core's held block runs, and a high-pass corner near 390 Hz where the hand estimate gave 65 Hz. Short block transients of the core at tt with the clock running, its summing nodes and output forced by sources, located the gap by ruling out the obvious causes:

.. list-table::
   :header-rows: 1

   * - Quantity (core alone, tt, forced nodes)
     - Clock running
     - Clock held
   * - Pair gm from a 1 mV DC difference across the summing nodes
     - 111 uS
     - 113 uS
   * - R_sc across the summing nodes (100 us average)
     - 3.4 MOhm (370 fF switched)
     - none
   * - Output resistance from a 10 mV output step
     - 0.28 GOhm
     - 0.33 GOhm

So neither the modulators' effect on gm nor on the output resistance explains the gap, and R_sc is close to 1/(4 f_clk Cg). In the whole channel the same core behaved differently. A 0.2 nA current step into ota_out in record, read against a run without it, settled to 10.8 mV with a time constant of 380 us, so the running output resistance was 54 MOhm, and the initial slope gave an effective load of 7.45 pF.

The cause is a path that forced summing nodes hide. An output change moves the source of the output-side PMOS cascode by dV/(gm_c ro_c). The output modulator connects that node alternately to the two folding nodes, which were the pair's drains, so the pair's Cgd carries a chopped charge into the gates. The input modulator demodulates it into a DC current across R_sc, and the OTA answers with gm times that voltage. The effective output conductance is about gm (Cgd/Cgg)/A_c, near 15 nS, five times the core's own.

The fix is at the cause. An NMOS cascode (nfet_01v8_lvt, 100/0.5) now sits on each pair drain, with its gate at vcn, so the pair's Cgd sees a node that barely moves. The same current-step transient then gave 361 MOhm and 3.0 ms (a corner near 54 Hz, DC gain near 92 dB). The cascode leaves the pair 0.13 V of drain-source voltage at tt, ss and ff, which weak inversion tolerates.

These block and channel runs were made by hand with ngspice in the compatibility mode that signoff uses (``set ngbehavior=hsa``). Hand runs without it give the kit's devices different currents. In that mode the folded cascode's PMOS sources carried less than half the tail current, so the cascodes were starved and the folding nodes collapsed to 0.12 V. That result was an artefact of the missing mode, not of the circuit.

Release bench resolution
------------------------

The first release bench gave -0.12 pA at tt, +1.28 pA at ss and -0.65 pA at ff, but changing the time step by a factor of four moved the figures by about 0.4 pA. ngspice's default abstol is 1 pA, as large as the average being measured. The bench now sets abstol to 1e-16 A, chgtol to 1e-20 C and vntol to 10 nV, limits the step to 1 ns and averages over two whole clock periods between mid-phase points, and changing step and window then moves the result by about 0.1 pA. With that bench the element gave -0.85 pA at tt, +0.53 pA at ss and -1.95 pA at ff (hand runs in the signoff compatibility mode). The ff error grows with the square of the triangle's amplitude and keeps its sign when the triangle is inverted, so it comes from the curvature with voltage of the charge that the ota_out-side switch injects, not from the sampling instants, which fall 12 ns after the turning points on both phases. Slower gate edges moved the error between corners without removing it.

Bounded pseudo-resistor
-----------------------

The first cut's 24 stacked diode-connected pfets give about 1700 TOhm at tt, so with the clock held the channel has no usable DC path across Cf. ngspice needs its transient fallback for the held operating point, and ota_out rests about 0.45 V below vref at tt and ss. A single minimum pfet cannot be biased from a plain diode replica, because its p+ junction alone conducts 1.6 pS at ff and 70 C and 15.6 fS at tt, and a replica at femtoamperes is not possible. A level-shifted element, each half's gate referenced to its outer terminal through a diode, a follower and a diode, gave 2.4 TOhm at tt, 9.2 TOhm at ss and 0.64 TOhm at ff with ideal bias currents, a spread of 14 because the kit scales each corner's threshold shift with total device width, so narrow elements and wide shifter devices do not track. A shifter whose first device is a diode on the summing node draws its bias from that node, so the shifters are referenced to vref and to ota_out instead.

Servo first cut and the hand-off to record
------------------------------------------

The first servo was a switched-capacitor integrator with a return-to-zero proportional path, running while acquire was high with the release elements in place and holding in record. With release in place the plant from trim current to output is about 2 MOhm flat to several kHz, and the acquire loop settled with a time constant near 106 us. In record the plant is 361 MOhm with a 3 ms pole, so the release loop gain is about 180, and every error left when release opens is multiplied by it. In the whole channel at tt, acquire ended 18 mV off (the integrator started at +85 nA of trim from the DC operating point), and in record the output ran to 0.58 V above vref within 0.5 ms. A record integrator slow enough to keep its crossover at a tenth of the 54 Hz corner needs f_clk Cs/Ci near 1e-6 or a transconductor near 0.35 pS at the required trim range of +/-90 nA, which cannot be built. The start sequence therefore gained a step in which the servo keeps running with release open (acquire alone), so that the hand-off to the record plant is made inside the loop, and the servo resets its integrator during settle. The held-clock .noise of the first servo gave 51 uVrms input-referred from its integrator amplifier, against a hand estimate near 0.2 uVrms; the cause is not found yet.

Servo second cut
----------------

The servo now runs in three modes. With release and acquire high its switched-capacitor integrator transfers every period against the release plant. With acquire high and release low it transfers every fourth period against the record plant, with a proportional capacitor that follows out. With acquire low every switch is idle and the trim is held. Settle resets the integrator to mid-range, so the trim starts near zero. Hand runs of the whole channel in the signoff compatibility mode gave out - vref 0.25 ms into record of -0.57 mV at tt, +0.18 mV at ss and -0.26 mV at ff. Each of the following failures was met on the way:

- A second, smaller sampling capacitor for the slow mode gave -8 mV of offset in a block bench, because each switch leaves a fixed charge (about 0.11 fC) every cycle and the offset is that charge over the sampling capacitance. One sampling capacitor transferred every fourth period lowers the rate without raising the offset. The divide-by-four is a two-stage Johnson counter on p1 and p2.
- A return-to-zero proportional path made the held trim differ from the running average by the proportional share of the offset, multiplied by about 180 at out. The proportional capacitor now follows out during acquire and keeps its charge in record.
- The counter's dynamic nodes floated with the clock held, and the held operating point failed gmin and source stepping. Pull-ups hold them while acquire is low.
- The top-plate reset switch left the channel charge of whichever device turned off last. Driving its n gate one inverter late makes the two charges roughly cancel (-2.3 mV to -0.9 mV in the block bench).
- The proportional switch stepped the integrator by 0.22 mV when acquire fell, about 40 mV at out after the 3 ms pole. A p device twice the n device cut the step to 0.016 mV.

The servo's offset is still about -2.6 mV at tt with nominal devices, against 2.5 mV at 3 sigma. About -0.9 mV is the integrator amplifier's own systematic offset at a gain of 145, and about -1.8 mV is switch charge with the clock generator's real edges. Three mismatch seeds at tt gave -2.6 mV, -5.4 mV and -3.1 mV at the end of acquire, and in one seed the release elements' opening step (25 mV) had not settled by the end of the acquire-alone step. In record the output drifts by about 8 mV/ms at tt. A faster acquire-alone loop, more amplifier gain and switch balance tuned against the clock generator are the next steps.

Loop probe without a DC solution
--------------------------------

With the bounded pseudo-resistors the held channel inside the macuvo subcircuit has a DC solution that ngspice finds directly, but the loop bench, which opens the channel at the core output with a zero-volt source, fell back to its transient operating point at tt. The same wiring with the source replaced by a resistor converged when wrapped in a subcircuit, and only with a 1 mOhm resistor (1 Ohm still fell back). The loop bench now opens the loop with a 1 mOhm resistor inside a subcircuit and injects the Middlebrook voltage as its Norton equivalent, a current across that resistor. The phase margin at a held operating point that is a DC solution is then 101 deg at tt, 102 deg at ss and 100 deg at ff (``signoff sim``, schematic).

Held operating point and leakage
--------------------------------

The bounded pseudo-resistors (each half three pfets of 0.42/8, gates from diode, follower and diode shifters biased from vbn and vbp) give 2.7 TOhm at tt, 1.0 TOhm at ss and 2.0 TOhm at ff, with 23 fA to 70 fA at +/-0.3 V. Their current is capped, so they could not carry the drain of the core's lvt input chopper with the clock held (23 fA at tt, 2.5 pA at ff), which pulled the summing nodes 0.28 V low at tt and 0.55 V at ff. A pfet of 18.5/0.15 on each summing node, gate and well on vdd, now supplies that leakage from its p+ diffusion. The balance must hold to a few percent, so it must be reset whenever the input chopper changes. The held operating point is then a DC solution within 1 mV of vref at every corner at gmin 1e-15 (noise bench, 0.37 mV at tt). At gmin 1e-16 and ngspice's default iteration limit, ngspice needed its fallback at tt and ss, and at ff the summing nodes move 6.9 mV between the two values (``make gmin``), against the review's 5 mV bound, while their difference moves 1 uV and the output 0.05 mV. With the iteration limit raised (see Held operating point at ss) tt has a DC solution at 1e-16 too and its summing nodes move 4.8 mV, but ss still has none, even with itl1 at 10000, with gmin stepping alone, or with an ideal 10 TOhm resistor across the servo's integrating capacitor (hand runs). The configuration stays at 1e-15.

Gain with the pair cascodes
---------------------------

With the pair cascodes the running loop gain rose, and C_eq fell to 16.2 fF. The channel bench at tt gave 48.75 dB with Cf of 19.85 fF (``signoff sim``). Cf is now 33.1 fF (4.07 um square), so that Cf + C_eq is near 49.4 fF and Cin/(Cf + C_eq) near 200.

Pseudo-resistor of four elements too low at ff
----------------------------------------------

Four pfet_01v8 elements reach only about 2.2 TOhm at ff and 70 C, because the p+ sidewall junction of each element conducts about 1.9 pS, far more than its channel. Each pseudo-resistor now has 24 elements, which gives 14 TOhm at ff and 70 C (one element simulated and scaled, since the whole frontend has no DC solution at low gmin). With Cf and C_eq together near 50 fF the corner of the pseudo-resistors alone is then about 0.23 Hz at ff, and 0.57 Hz against Cf alone, so the margin rests on C_eq. The well leakage of the 23 inner wells is not modelled by the kit's pfet, and is not in these figures.

Operating point at low gmin
---------------------------

In the first cut ngspice found no DC operating point for the whole channel with gmin at 1e-15 S (see Held operating point and leakage for the present state). It falls back to a transient operating point, which sign-off notes on every run. Every transient starts with settle high, which shorts the pseudo-resistors and sets the summing nodes, so the transient benches are not affected. The held benches (loop, noise) take their operating point from that fallback, and their summing-node levels were checked against vref in the channel bench only.

Held operating point off vref
-----------------------------

With the clock held, the DC level of the channel is set only by the pseudo-resistors (about 1700 TOhm at tt and 14 TOhm at ff and 70 C) against femtoamperes of leakage on the summing nodes, so it is not where the running channel sits. ngspice finds no plain DC solution and takes its transient fallback. At tt the held operating point of the noise and loop benches has the summing nodes at 0.882 V and 0.883 V and the output at 0.11 V, near the bottom of the OTA's swing. At ff, 1.9 V and 70 C both summing nodes sit near 58 mV and the output near 1.05 V, the held loop finds no crossover, and the noise estimate reads 50 mVrms (design review, finding 10). A .nodeset at vref did not move the tt solution. The held figures (phase margin, held noise) are therefore taken at an operating point that the running channel does not have, and the phase-margin row stands open. Which device leaks has not been found yet.

``make gmin`` at ff moved the summing nodes by 454 mV when gmin dropped from 1e-15 S to 1e-16 S (to 0.51 V), so gmin 1e-15 S fails the 5 mV bound there. A trial with 1e-18 S against 1e-19 S moved them by less than 1 uV, both at the 58 mV solution, so the held problem has more than one DC solution and the configuration's gmin should come down to 1e-18 S once the held operating point is mended. The transient benches start with settle high, so their levels are set by settle and do not depend on gmin over a millisecond.

Settle stores the input
-----------------------

The THD bench first gave -27.4 dB at ss. Settle opened while the 2 kHz input was at 0.88 mV, which was stored on Cin, so the output swung from +0.12 V to -0.48 V about its settled level and clipped at the bottom of the swing. The input of the channel, THD and bandwidth benches now starts as settle opens, as a recording starts after settle. THD then reads -39.2 dB at ss (``signoff sim``), still short of -40 dB, because the idle output has drifted down to about 0.75 V and the negative peaks of the 600 mVpp signal reach the swing limit near 0.35 V.

Bias and core figures off the plan
----------------------------------

The kit's pfet_01v8 has a weak-inversion slope factor near 1.7, so the beta multiplier needs R1 near 84 kOhm, not 47 kOhm, for 1 uA. The pair's gm is 123 uS, not 135 uS, at the first-cut size. The OTA's output resistance is about 0.38 GOhm (DC gain near 93 dB), so the high-pass corner with the clock running sits near 65 Hz (design review, finding 17), far above 0.5 Hz. At ff the dummies of the modulator overcompensate, because the bare transmission gate's NMOS and PMOS charges nearly cancel there (0.29 fC with dummies against 0.05 fC without, into 10 pF). These figures are from the core's own block runs and were not repeated in the channel.

Held operating point at ss
--------------------------

At ss and 0 C the noise bench reached its held operating point only by ngspice's transient fallback, which left the servo's integrator amplifier cut off (its summing node near 0.45 V, the channel output near 0.15 V), 749 mV from vref. The first suspect was the servo's proportional plate, which floats between two off switches in record. Tying it to vref whenever acquire is low did not help, and it would also remove the proportional charge at the hand-off and kick the trim by CP/CI times the error there, which the record plant multiplies by about 19, so that change was dropped. An ideal resistor of 10 TOhm or even 1 GOhm across the integrating capacitor did not help in the whole channel either, nor did nodesets at vref. The channel without the servo converged at once. Hand runs of the servo with only the bias and clock generator converged or failed with vbp changed by 2 mV, so the failure is Newton's, not a missing solution. With ngspice's DC iteration limit raised from 100 to 2000 (itl1 in the configuration's options) plain Newton converges at every corner. The held point at ss is then 0.81 mV from vref (noise bench, ``signoff sim``, schematic), with the servo's integrator at 1.14 V, a trim imbalance of about 92 nA that leakage sets, which moves the held output by less than 1 mV because the held trim has only about 0.8 mV of authority.

Servo noise with the clock held
-------------------------------

The first servo's held-clock noise of 51 uVrms came from a held operating point that ngspice reached only by its transient fallback. There the integrator amplifier is cut off and its output is held by about 10 fS of leakage, so the noise at that node is 0.34 V/rtHz at 1 Hz, and how much reaches out depends on where the fallback leaves the trim pair. The present servo gave 5.1 uVrms to 23.7 uVrms in such fallback runs at ss. At a DC solution it gives 0.28 uVrms at tt and 0.17 uVrms at ss (0.25 uVrms with the trim balanced by a resistor in a copy of the bench), referred through the bench's own gain (``signoff sim`` of the noise bench and hand .noise runs on its deck, schematic). The integrator amplifier dominates (MN2 0.17 uVrms, MN1 0.12 uVrms) through the degenerated transconductance of the trim pair, about 0.6 uS, into the core's mirror, and 85 % of the power lies between 1 kHz and 10 kHz. The servo therefore meets its 0.5 uVrms budget at a DC solution. A fourfold tail current in the amplifier would bring tt to 0.19 uVrms for about 0.33 uW more, which was not taken.

High-pass corner from the step
------------------------------

The step bench first fitted a decay with a free final value over a window that opened 50 us after the step, while the response was still rising through the filter. On the data of the whole run with the earlier bench this gave 13.1 Hz at tt and 16.3 Hz at ss, and no figure at ff. The same data read from 100 us after the step, as a decay toward zero, gives 20.6 Hz at tt and 21.4 Hz at ss, and the free final value had taken up the slow curvature of the decay. The response of a high-pass channel against its idle copy returns to zero, so the fit now fixes that final value, and a window much shorter than the time constant then still gives the rate. At ff the response is not a single exponential. It falls faster as it goes (64 Hz from 0.1 ms to 0.6 ms after the step, 102 Hz from 0.1 ms to 1.3 ms), so the figure there depends on its window, and the cause of that acceleration has not been found. The bench now applies the step 50 us into record and reads 0.1 ms to 0.6 ms after it, which shortened the run by a third.

Run time of the transient benches
---------------------------------

The whole sign-off run took about 78 minutes on 8 cores. Each transient must pass the 1.2 ms start sequence before it measures. ngspice at reltol 1e-3 ran the ripple deck 2.4 times faster than at the configuration's 1e-4, and moved out - vref by 0.2 mV, the drift by 1.5 mV/ms and the ripple by 4 nV (tt, nominal, ``signoff sim``). The chopstart figure moved by 0.3 mV at half the run time. The ripple, chopstart and power decks therefore set reltol 1e-3. The tone deck is kept at 1e-4, because 1e-3 moved the gain by 0.13 dB (45.77 dB against 45.90 dB at tt), and so is the step deck, because 1e-3 moved the servo's hand-off overshoot from 6.8 % to 13.3 %. A smaller time-step limit of 0.5 us, in place of 0.1 us, saved only 3 %.

Crossings of the corners
------------------------

``make crossings`` runs the start-up, release, noise, loop, ripple and channel benches once at the crossings of the specification's ranges: ff transistors at 70 C and 1.7 V with low passives, ff transistors at 1.9 V and 70 C with high passives, and ss transistors at 1.7 V and 0 C with low passives (ss at 0 C with high passives is CI's own ss corner). Figures from its last run, on the schematic core before it was drawn (``signoff sim`` with sweeps/crossings.toml), when the power came from a power bench that the ripple deck has since replaced:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - Phase margin
     - Power
     - Start-up
     - Release element
     - Held point
   * - ff, 70 C, 1.7 V, passives low
     - 46.09 dB
     - 105 deg
     - 29.6 uW
     - 3.7 us
     - 0.17 pA
     - 13.2 mV, DC solution
   * - ff, 70 C, 1.9 V, passives high
     - 44.58 dB
     - 105 deg
     - 25.0 uW
     - 4.6 us
     - 1.37 pA
     - 5.6 mV, DC solution
   * - ss, 0 C, 1.7 V, passives low
     - 46.79 dB
     - 107 deg
     - 30.1 uW
     - 4.1 us
     - 0.92 pA
     - 0.75 mV, DC solution

With ff transistors and high passives the gain misses its 45 dB floor. The bias resistor runs high there, the reference current falls to 0.82 uA, the pair's gm falls with it, and C_eq rises to 25 fF. A bias whose current does not follow the poly resistor, or a gain centred higher at tt, is the fix, and the case stays in the open items until then. The release element misses 1 pA there too, as at ff. At ss with low passives both held benches (noise and loop) first needed the transient fallback. With the DC iteration limit raised they reach a DC solution there (noise and loop rerun alone, ``make crossings`` targets), and the other figures of that row come from the earlier run of the same circuit.

Servo counter at ff
-------------------

A block bench of the servo alone on its own supply (servopower, ``signoff sim``, schematic) gave 0.53 uW at tt and 0.38 uW at ss, but 43 uW at ff while acquire was high, against 0.90 uW in record. The divide-by-four counter was built from dynamic latches: each latch node is left floating by its transmission gate for half a period, 2.5 us. At ff and 70 C the off devices charged a floating node by about 1.3 V within that time, so the inverter behind it conducted through and the counter lost its state, and the acquire-alone step did not transfer every fourth period as planned. Every figure of the acquire-alone step at ff before this fix (the hand-off overshoot of 55 %, the decay that was not a single exponential) came from that broken counter. A weak inverter (0.42/2 um) from each latch's output back to its node now holds the four latch nodes between edges. The same bench then gave 0.55 uW at tt, 0.40 uW at ss and 0.99 uW at ff, and at ff the integrator transfers every period with release high and every fourth period (20 us) with acquire alone (hand run of the bench's deck). With the counter holding, the step bench at ff gave a hand-off overshoot of 14.6 % and a corner of 58.6 Hz (``signoff sim``, schematic), where the broken counter had given 55 % and 64 Hz; whether the decay at ff is now a single exponential (see High-pass corner from the step) was not checked again. At tt the same bench gave 12.1 % and 17.6 Hz, as before the fix. The servo_power row now holds that bench's figure at every corner; at ff it meets 1 uW with under 1 % to spare, most of it the trim pair's tail and the integrator amplifier, whose bias current rises at ff with the low poly resistor of the bias cell.

THD at ss
---------

The THD bench at ss gave -39.81 dB on this revision (``signoff sim``, schematic), where an earlier revision, before the bottom-plate release element and the raised DC iteration limit, gave -40.03 dB in its whole run. The second harmonic is -40.0 dB and every other one lies below -57 dB. The joint fit of the harmonics puts the output's mid-line over the window 37 mV above vref, rising at 61 mV/ms, while the ripple bench at ss with no input gave 9.9 mV/ms and -0.25 mV at the end of its window (``signoff sim``, nominal devices). The tone itself therefore drives the output's DC upward, into the top of the swing. A block run of the servo alone at ss with a 0.28 V sine at 2 kHz on its sense input in record left its integrator and its trim current unchanged to within 1 pA (hand run), so the servo's held trim is not the path. With the 3 sigma offsets of ``make thd3sigma`` the mid-line sat 19 mV to 26 mV above vref and the THD was -42.5 dB and -43.0 dB. The element that rectifies the tone has not been located. A record integrator (servo_record in the open items) would hold the mid-line at vref and is the next step.

Finger widths of the drawn core
-------------------------------

The first drawing of the core used fingers that suited the floor plan: 20 um for the tail (drawn as four fingers where the schematic has forty of 2 um), 12 um for the folding sources (four where the schematic has twelve of 4 um) and one 10 um finger for each mirror segment. The kit's models are binned by finger width, so the tail and the folding sources no longer matched the bias block's units of 2 um and 4 um, and with the schematic changed to the drawn finger counts the held operating point lost its DC solution at tt (noise bench, ``signoff sim``, schematic). Restoring the tail's forty fingers alone brought it back. A block run of the core alone with those finger counts found it resting in a DC state with fp, fn and tail near 0.08 V and no transconductance: the tail of 20 um fingers sank 10.2 uA there, while each folding source of 12 um fingers gave 5.1 uA (``signoff sim`` of the core bench, schematic). Every device is now drawn with the schematic's finger width, in units that add up to its finger count (the tail as four rows of ten fingers, the folding sources as four units of three), and the schematic keeps its values.

Clock coupling of the summing nodes
-----------------------------------

The first routing gave every net of a row its own track, in the order in which the row met them. In the input modulator this put sum_p's track next to the clock tracks, and the extraction gave sum_p 2.0 fF to p2 and 2.3 fF to p2b against 0.2 fF and 0.4 fF for sum_n. The folding nodes showed the same in the output modulator and in the single rows of the cascodes and folding sources (fp 69 fF in total against 62 fF for fn). Now the two summing nodes share one track, each on its own half of the modulator, the modulator's outputs change tracks at the core's axis (one over a jog on metal 3, the other under it on metal 1), and the pair, cascodes, folding sources and output cascodes are drawn as two cross-coupled rows in which the order of each pair's tracks is reversed. The extraction of the final drawing (0.9 um between track centres) gives each summing node 0.23 fF, 0.23 fF, 0.65 fF and 0.71 fF to p1, p1b, p2 and p2b, the same for sum_p and sum_n to 0.01 fF, and the two nets of each pair the same total wiring capacitance within 0.6 % (fp 84.4 fF against fn 84.3 fF, gp 46.6 fF against gn 46.3 fF), from the netlist that ``signoff run signoff/core.toml`` extracted in the CI run of revision 38ba6a1. A net's lowest track faces the next row's gate tracks or the body track, so the rails take the lowest track of every row.

Latch-up spacing of the folding sources
---------------------------------------

With the folding sources and the output cascodes in one guard ring, parts of the 12 um and then 4 um wide p diffusion lay more than 15 um from the ring's n tap (Magic's LU.3). Each of the two PMOS groups now has its own ring.

Held operating point on the sign-off extraction
-----------------------------------------------

On the netlist that ``signoff`` extracts from the drawn core the held operating point is no DC solution at tt: ngspice reaches it only by its transient fallback, 754 mV from vref, and the noise and loop benches fail. The cause is in Magic's SPICE writer. A shorted dummy has its source and drain on one node, and the extractor gives one of those two terminals no junction area. The writer then gives that terminal the node's whole area, on top of the areas that the node's other terminals already carry. The summing nodes, the pair's gates and the folding and output-cascode nodes all carry such dummies, so their junction areas in the netlist are 6.09 um2 of each diffusion type where 3.48 um2 is drawn. The held operating point rests on a balance of femtoampere leakages at the summing nodes, which the frontend's compensating p+ diffusion sets to a few percent (see Held operating point and leakage), and 75 % more junction leakage breaks it. The same layout written by Magic with its area spread over each node's terminals (``ext2spice -d``, ``make layout``) keeps the drawn totals, and on that netlist the held point is a DC solution within 0.41 mV of vref at tt, 0.90 mV at ss and 4.78 mV at ff, with a phase margin of 105.3 deg, 105.8 deg and 104.5 deg (``signoff run signoff/held.toml`` in the CI run of revision 38ba6a1). The channel's configuration keeps the sign-off extraction, so its held rows stand open with a reason that starts with "tool:", and signoff/held.toml, which runs the two held benches on the spread netlist, stands in for them.

Switched capacitance of the core alone
--------------------------------------

The core's own row is R_sc across the summing nodes with the clock running (core bench, signoff/core.toml). The schematic gives 4.9 MOhm at every corner, about 255 fF switched. On the first drawing with 0.6 um between track centres the sign-off extraction gave 4.294 MOhm at tt, just under the row's 4.3 MOhm, and the spread extraction 4.352 MOhm, so the double junction area of the modulator's outputs (see Held operating point on the sign-off extraction) took about 1.3 % of it. The rest is about 48 fF of wiring on each pair gate, of which 8.8 fF lay between gp and gn, mostly their adjacent gate tracks over the pair rows and the modulators. With the tracks 0.9 um apart that coupling fell to 6.8 fF and each gate's wiring to 46.6 fF, and R_sc is 4.324 MOhm at tt, 4.351 MOhm at ss and 4.326 MOhm at ff on the sign-off extraction (``signoff sim``). The core grew from 21782 um2 to 22649 um2.

Gain on the extracted core
--------------------------

The extracted core adds about 48 fF of wiring to each pair gate, which the input modulator switches with the gate, and C_eq rose from about 16 fF to 19 fF. The channel bench at tt gave 45.53 dB with Cf of 4.07 um square (``signoff sim``, extracted core). The kit's model gives that capacitor 35.6 fF at tt, not the 33.1 fF used so far for c_eq_ff. Cf is now 3.9 um square, 32.8 fF at tt, which puts Cin/(Cf + C_eq) back near 200.

Channel on the extracted core
-----------------------------

With the extracted core in place of the schematic one, the CI run of revision 38ba6a1 gave a gain of 46.04 dB at tt, 45.72 dB at ss and 46.31 dB at ff, and C_eq of 16.5 fF, 18.3 fF and 15.0 fF, with Cf of 3.9 um square. THD at ss fell from -39.81 dB to -38.95 dB, and the ripple at mean + 3 sigma went from 37.1 uVpp to 33.3 uVpp at tt and from 23.3 uVpp to 20.4 uVpp at ss. The two held benches lost their DC solution at tt and at ss (see Held operating point on the sign-off extraction), and at ff they found one with the output 668 mV from vref, where the loop gain never falls through 1. The other rows kept their status.

Step bench on the extracted core
--------------------------------

The step bench carries two channels, the one under test and its idle copy, to 1.86 ms. On the schematic it took about 28 minutes at each corner, and with the extracted core none of the three corners finished within the 30 minutes that signoff gives a run by default, so the first CI run on the extracted core had no figure for the high-pass corner or for either servo overshoot. The bench's entry then allowed 90 minutes. Two CI runs of revision 38ba6a1 were cut off by restarts of the machine before the step bench finished. The third ran whole in 108 minutes, and its step runs took 45 minutes at tt, 47 minutes at ss and 42 minutes at ff. On the extracted core the high-pass corner is 21.3 Hz at tt, 30.3 Hz at ss and 36.4 Hz at ff (17.6 Hz, 22.4 Hz and 58.6 Hz on the schematic), the fast-acquire overshoot 3.9 %, 4.1 % and 6.9 %, which meets its row, and the hand-off overshoot 15.4 %, 11.9 % and 17.6 % (12.1 %, 7.9 % and 14.6 % on the schematic), which now misses at ss as well. The cause of the change was not traced. signoff notes that this bench's operating point at time zero was reached only by ngspice's transient fallback; the bench measures after the 1.2 ms start sequence, which settles every node from that point.

Merged decks and their tolerance
--------------------------------

The ripple, chop-start and power decks ran the same start sequence separately, and the chop-start deck already began with phase 1 held. They are now one ripple deck: zero input, phase 1 held with settle high for 20 periods as in reset, then the start sequence, record from 1.3 ms. It prints the ripple and the drift over 0.05 ms to 0.25 ms into record, out - vref over the clock period that ends 0.25 ms into record (out_dc), the same over the period that ends 0.1 ms into record (out_start, the chop_start row) and the supply power over the ripple window. Its 16 samples at tt and ss serve the ripple, out_dc and chop_start rows, and one nominal run at tt the power row. The servo deck is the same circuit and start at the configuration's reltol of 1e-4 with nominal devices at every corner, for the two servo rows and the drift.

The ripple deck runs at reltol 1e-3. The comparison that allows it is the nominal ripple deck at 1e-3 against the servo deck at 1e-4 at tt (``signoff sim``, extracted core, both with ngspice's KLU solver):

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3
     - reltol 1e-4
     - Move
     - A tenth of the margin
   * - out_dc
     - -0.555 mV
     - -0.751 mV
     - 0.20 mV
     - 0.52 mV (14.8 mV at 3 sigma against 20 mV)
   * - out_start
     - -1.442 mV
     - -1.245 mV
     - 0.20 mV
     - 10 mV
   * - ripple
     - 0.020 uVpp
     - 0.018 uVpp
     - 0.002 uVpp
     - 2 uVpp (nominal against 20 uVpp)
   * - power
     - 27.417 uW
     - 27.428 uW
     - 0.011 uW
     - 0.86 uW
   * - drift
     - 6.04 mV/ms
     - 3.37 mV/ms
     - 2.67 mV/ms
     - 0.035 mV/ms (a tenth of the limit)

Every figure but the drift moves by well under a tenth of its margin. The drift moves by 76 times a tenth of its limit, so the 1e-3 deck cannot resolve it. The same deck at 1e-3 with ngspice's own sparse solver in place of KLU gave 5.45 mV/ms, so at 1e-3 even the order of the arithmetic moves the drift by 0.6 mV/ms. The drift row therefore reads the servo deck at 1e-4, with nominal devices at tt, ss and ff, and its mismatch spread is no longer read in CI (open item drift_spread). The ripple deck still prints each sample's drift, but at 1e-3 that figure gives only its order of magnitude.

The THD deck also runs at 1e-3 (see THD once the mid-line has settled). The servo's supply bench ran at 1e-3 as well, with no comparison recorded. At ff, where its row has the least margin, it gave 0.9940 uW at 1e-3 and 0.9962 uW at 1e-4 (``signoff sim``, schematic of the servo, bias and clock generator). The move of 2.2 nW is more than a tenth of the 3.8 nW margin, so that bench now runs at 1e-4, which doubles its run time to about 7 CPU-minutes.

Simulator settings tried for speed
----------------------------------

Settings of ngspice were tried on the first 0.15 ms of the nominal ripple deck at tt and then on whole decks (hand runs of the signoff run folders with the same start-up file, extracted core):

- KLU in place of the default sparse solver ran the short deck 1.45 times faster, but the whole ripple deck took 1369 s against 1391 s, and it moved out_dc by 0.09 mV. Those runs had two threads each and other loads that differed between them. On one thread, with the two solvers side by side beside a whole CI run, the first 0.2 ms of the nominal ripple deck at tt took 64 s of transient analysis with KLU against 77 s (device loads 50 s against 59 s, factoring 5.7 s against 8.8 s), so the ripple deck now uses KLU. Its figures at 1e-3 with KLU are those of the tolerance comparison above. At reltol 1e-4 it ran the servo deck in 2331 s against about 2820 s, and moved its figures by less than a tenth of their margins (see Clock edges and the time step), so the servo deck uses it, and so do the decks with the clock's tanh edges.
- Device bypass (``bypass=1``) ran 1.3 times faster and gave a supply power of 0.55 uW in place of 27.4 uW: the bias never started. It is not used.
- The trapezoidal method in place of Gear ran the whole decks 1.3 to 1.6 times faster, but at 1e-4 it moved the hand-off overshoot from 13.7 % to 17.4 %, out_dc from -0.75 mV to -1.26 mV and the drift from 3.37 mV/ms to 2.79 mV/ms (servo deck at tt). The hand-off figure moved by ten times a tenth of its margin, so Gear stays.
- This ngspice is built with OpenMP, and unless told otherwise it runs the device loads on two threads. On the first 0.2 ms of the nominal ripple deck at tt (a hand run of a signoff run folder, extracted core) two threads took 27.6 s of wall time and 51 s of CPU time, one thread 39 s of both, and the two wrote the same output to the last digit. With eight copies running at once, as in CI, each copy took 122 s to 137 s on two threads and 72 s to 88 s on one. Every configuration's options now carry ``num_threads=1``, which changes no figure and gives the machine about 1.65 times the throughput under CI's load. Every run time recorded here before this change, and the README's earlier figures, were taken on two threads, so most of the slowness put down to this machine was the threads contending for its cores.
- At reltol 1e-3 the tone deck at tt took 8.5 minutes against 27.3 minutes at 1e-4 (one thread, ``signoff sim``, extracted core, two or three runs sharing the cores). It gave 46.166 dB and 12509 Hz against 46.072 dB and 12707 Hz. The gain moved by 0.094 dB, just over a tenth of its 0.93 dB margin to 47 dB, so the tone deck stays at 1e-4.
- At reltol 1e-3 the step bench at tt gave 26.58 Hz against 22.47 Hz at 1e-4 (same conditions, 28 minutes). The move of 4.1 Hz is more than a tenth of the row's distance to 0.5 Hz (2.2 Hz), so the step bench stays at 1e-4.
- With tones of 0.2 mV in place of 0.1 mV, so that the output's swing stands further above what reltol 1e-3 resolves, the ten-tone deck at 1e-3 gave 46.283 dB and 12080 Hz at tt and 45.689 dB and 10647 Hz at ss (``signoff sim``, extracted core), against 46.072 dB and 12707 Hz, and 45.705 dB and 10.8 kHz in the CI run at 1e-4 with 0.1 mV. The gain moved by 0.21 dB at tt, so the tone deck stays at 1e-4 with 0.1 mV tones.
- A time step of 50 ns in place of 10 ns in the core's block run (161 us of the core with the clock running) took 97 s against 93 s and gave the same R_sc and gm to six digits, so the breakpoints of the clock's ramps, not the step limit, set its time points.
- The tanh clock in the ripple deck at reltol 1e-3 ran a nominal run in 169 s against 303 s with the pulse clock (about six runs sharing the cores), and 16 mismatch samples at tt read 33.76 uVpp of ripple at mean + 3 sigma, against 33.3 uVpp with the pulse clock in the CI run of revision 6d8452b. Samples 1 to 4, run with both clocks on the same seeds, gave the same ripple to within 2 % (4.40 uVpp against 4.35 uVpp for sample 1), but out_dc moved by up to 9.5 mV (-0.12 mV against -9.62 mV for sample 4) and the drift by up to 48 mV/ms. The tanh deck at 1e-4 read -1.72 mV on the nominal run, where the pulse clock reads -0.56 mV at 1e-3 and -0.75 mV at 1e-4 (``signoff sim``, extracted core, the counter's servo). The ripple deck keeps the pulse clock.
- Copies of the first 0.1 ms of the ripple deck at tt (reltol 1e-3, KLU, one thread each, with one other run on the machine) took 33 s each with two runs at once, 40 s with four, 47 s with six and 54 s with eight. The throughput still rises at eight runs at once, so the sign-off keeps a run on every core.

Clock edges and the time step
-----------------------------

The fixture's clock is a pulse source with 5 ns ramps. ngspice takes each of a ramp's four corners a period as a breakpoint, restarts its step there from a fraction of a picosecond at first order, and spends about 40 time points on each. On the first 0.1 ms of the ripple deck at tt, reltol 1e-3 (hand runs of a signoff run folder, nominal devices, extracted core, four runs sharing the cores), the pulse clock took 3567 time points and 61 s. A clock whose edges are a tanh of a sine, with the same mid-supply crossings and the same 4 ns from 10 % to 90 %, has no corners: 1465 time points and 44 s, and 33 s with KLU, where KLU alone on the pulse clock gave 50 s. A capacitor of 1 pF on the clock input or no source resistance left the pulse clock's count unchanged, and a step limit of 0.05 us to 0.2 us changed the run time by under 3 % (0.5 us and 1 us were slower). At reltol 1e-4 the gain was smaller (90 s against 76 s), because there the truncation error, more than the breakpoints, sets the step.

Whole decks with the tanh clock and KLU against the pulse clock (``signoff sim`` at one corner, extracted core, five runs sharing the cores; the pulse-clock figures are those of the tolerance comparison above, the servo bench of this revision and the CI run of revision 38ba6a1):

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - Pulse clock
     - tanh clock and KLU
     - A tenth of the margin
     - CPU time
   * - tone deck, tt, 1e-4
     - gain, bandwidth
     - 46.055 dB, 12736 Hz
     - 46.072 dB, 12707 Hz
     - 0.094 dB, 524 Hz
     - 39 min against 54 min with KLU alone
   * - THD deck, ss, 1e-3
     - THD, mid-line shift
     - -44.57 dB, 132.0 mV (1e-4)
     - -44.61 dB, 129.7 mV
     - 0.46 dB
     - 33 min against 86 min
   * - step bench, tt, 1e-4
     - high-pass corner
     - 21.3 Hz (CI run of 38ba6a1)
     - 22.47 Hz
     - 2.1 Hz (of its distance to 0.5 Hz)
     - 75 min against more than 82 min
   * - ripple deck, tt, 1e-3
     - out_dc, out_start, power
     - -0.47 mV, -1.29 mV, 27.417 uW
     - +1.54 mV, +0.04 mV, 27.348 uW
     - 0.52 mV, 10 mV, 0.86 uW
     - 8 min against 23 min
   * - servo deck, tt, 1e-4
     - hand-off overshoot, drift, out_dc
     - 13.56 %, 3.14 mV/ms, -0.80 mV
     - 23.34 %, 0.19 mV/ms, -1.72 mV
     - 0.36 %, 0.28 mV/ms, 0.52 mV
     - 24 min against 47 min

The tone, THD and step decks keep their figures within a tenth of their margins and use the tanh clock and KLU (``drive_tanh`` in the fixture). The servo's figures do not: the hand-off overshoot moved by 27 times a tenth of its margin and the drift fell to a value that would meet its row. To tell the edge's shape from the simulator, the servo deck ran with pulse clocks of 3 ns and 8 ns ramps (reltol 1e-4, KLU): 14.26 % and 12.66 % hand-off overshoot, 3.23 mV/ms and 3.26 mV/ms of drift, -1.00 mV and -0.67 mV of out_dc. A real change of the edge therefore moves these figures by about a tenth of what the tanh clock did, and the tanh clock's figures are taken as the simulator's error: without the restarts at the corners the steps through each edge grow, and the servo's residual, which the release loop gain of about 180 carries to the output, is lost in them. The ripple deck's out_dc shows the same at 1e-3 (+1.54 mV against -1.72 mV at 1e-4 on the same clock, where the pulse clock gave -0.47 mV against -0.80 mV). The ripple, servo and settled decks keep the pulse clock (``drive``). The servo deck adds KLU (13.67 %, 3.37 mV/ms and -0.75 mV against 13.56 %, 3.14 mV/ms and -0.80 mV with the sparse solver), and the ripple deck now does too (see Simulator settings tried for speed). The same servo deck at reltol 1e-5 with KLU tested this reading (``signoff sim``, tt, extracted core). With the pulse clock it gave 15.24 % hand-off overshoot, 2.25 mV/ms of drift and -1.01 mV of out_dc (62 CPU-minutes), and with the tanh clock 13.25 %, 2.10 mV/ms and -0.47 mV (70 CPU-minutes). At 1e-5 the two clocks agree, so the tanh clock's figures at 1e-4 were the simulator's error. The pulse clock at 1e-4 lies 1.6 % of hand-off overshoot, 1.1 mV/ms of drift and 0.26 mV of out_dc from its own figures at 1e-5, so even at 1e-4 the servo deck resolves the hand-off overshoot only to about 2 %, more than a tenth of its margin (0.36 %). The row misses at either tolerance (13 % to 15 % at tt against 10 %), and so does the drift (2.1 mV/ms to 3.4 mV/ms against 0.35 mV/ms); the servo deck stays at 1e-4, the configuration's tolerance, and the open items give this resolution.

THD once the mid-line has settled
---------------------------------

The THD bench read 0.2 ms to 1.2 ms after the tone started, while the tone was still lifting the output's mid-line. The deck now runs to 7 ms. The script takes the mean of the output over each tone period from the second period on, fits it as one exponential toward a final level, and opens the 1 ms window on the first tone period at which the fit lies within 5 mV of that level. The harmonics are then fitted together over a quadratic tail as before. The script fails when the window would end after the data, or when a period mean inside the window lies more than 5 mV from the fitted level. Over the later windows the THD changes by about 0.1 dB per millivolt of remaining lift, so 5 mV keeps the figure within about 0.5 dB of its settled value.

At ss with nominal devices (``signoff sim`` of the 7 ms deck, extracted core) the mid-line was 4.35 mV below vref before the tone and rose by 132.0 mV with a time constant of 1.25 ms, the period means lying within 0.5 mV of the fit. The window opened at 5.7 ms and the THD was -44.57 dB at reltol 1e-4. At 1e-3 the same deck gave -44.89 dB, a rise of 134.4 mV and a time constant of 1.19 ms, with the same window. The THD moved by 0.32 dB, under a tenth of its 4.57 dB margin, so the deck runs at 1e-3, which halves its run time (86 CPU-minutes against 173). With a 10 mV tolerance the window would open at 4.7 ms and read -44.22 dB at 1e-4.

The element that rectifies the tone into a lift of about 0.13 V is still not located. The servo was ruled out earlier (see THD at ss). ``make thd3sigma`` uses the same script and window, and it was not run on this revision.

Step bench at ss and ff
-----------------------

The step bench runs at tt in CI, and ``make step`` runs it at ss and ff outside CI at reltol 1e-4. On this revision (``signoff sim``, extracted core) the corner was 30.27 Hz at ss (a time constant of 5.26 ms) and 36.00 Hz at ff (4.42 ms), against 30.3 Hz and 36.4 Hz in the CI run of revision 38ba6a1. Both miss the 0.5 Hz row, so the target exits non-zero. Each run took about two hours beside seven others. At tt the same bench at reltol 1e-3 read 15.97 Hz, against 21.3 Hz at 1e-4 in the CI run of revision 38ba6a1, so the bench stays at 1e-4.

Output level over a longer record
---------------------------------

The out_dc row reads the output over the clock period that ends 0.25 ms into record, while the output is still moving, because the servo holds its trim in record (open item servo_record). ``make settled`` carries the ripple deck to 5.05 ms for mismatch samples 1 and 2 at tt and prints out - vref every 0.25 ms into record (``signoff sim``, extracted core, this revision):

.. list-table::
   :header-rows: 1

   * - Time into record
     - Sample 1
     - Sample 2
   * - 0.25 ms (where out_dc reads)
     - -10.0 mV
     - -6.3 mV
   * - 0.5 ms
     - -17.7 mV
     - -8.5 mV
   * - 1.0 ms
     - -37.8 mV
     - -13.5 mV
   * - 1.5 ms
     - -59.5 mV
     - -18.8 mV
   * - 2.0 ms
     - -73.8 mV
     - -25.1 mV
   * - 3.0 ms
     - -93.1 mV
     - -40.1 mV
   * - 3.75 ms
     - -100.2 mV
     - -51.1 mV

Sample 1 leaves the 20 mV band about 0.57 ms into record and sample 2 about 1.6 ms into record, and at 3.75 ms both still move, by 1.3 mV and 3.4 mV in the last 0.25 ms. The figure of the out_dc row therefore describes the start of record only. The record servo of the plan is the fix, and until it exists the item settled_dc in the open items carries these figures.

Run time on the present machine
-------------------------------

The machine of this revision's work has 8 virtual cores of an AMD EPYC of the first Zen generation at 2.0 GHz that share one 8 MB L3 cache. The figures of this section up to the CI run of revision 186b386 were taken with two OpenMP threads to each ngspice run, which this build uses unless told otherwise (see Simulator settings tried for speed). CPU times of single runs of revision 8975790 with seven to ten runs sharing the cores (``signoff sim``, extracted core, read from the runs' own time counts; the servo and tone decks ran with KLU):

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - reltol
     - CPU time
     - Same deck in the CI run of 38ba6a1
   * - ripple deck, tt, nominal
     - 1.56 ms
     - 1e-3
     - 23 min
     - 6 to 8 min (1.46 ms)
   * - servo deck, tt
     - 1.56 ms
     - 1e-4
     - 39 min
     - none
   * - tone deck, tt
     - 2.4 ms
     - 1e-4
     - 54 min
     - 20 to 22 min
   * - THD deck, ss
     - 7 ms
     - 1e-3
     - 86 min
     - 22 min (2.4 ms at 1e-4)
   * - THD deck, ss
     - 7 ms
     - 1e-4
     - 173 min
     - 22 min (2.4 ms at 1e-4)
   * - step bench, tt
     - 2 x 1.86 ms
     - 1e-3
     - 71 min
     - 45 min at 1e-4
   * - step bench, tt
     - 2 x 1.86 ms
     - 1e-4
     - over 82 min, cut off by its 90-minute limit
     - 45 min

One run alone on the machine took 99 s where the same run took 128 s beside six others, so the cores share less than their count. At these rates the locked rows alone of revision 8975790 (three tone runs, 33 ripple runs, the THD run and the short held and start-up runs) needed about 1100 CPU-minutes and the whole sign-off about 1300, 160 minutes on 8 cores even with no idle core. CI runs on the machine of the session that submits, and the CI run of revision 8975790 did not end within its 120 minutes.

The tanh clock and KLU (see Clock edges and the time step) bring the tone deck to 39 CPU-minutes, the THD deck to 33 and the step bench to 75, and KLU the servo deck to 39. The 33 ripple runs keep the pulse clock at 23 CPU-minutes each, about 760 of the remaining 1240 CPU-minutes, so the whole run still needs about 155 minutes on 8 cores. No deck of the plan can be left out: every row keeps its corners and samples. The whole .ci/run of revision 186b386 on a clean clone, started with no other run on the machine but two servo runs at 1e-5 for its first 40 minutes, took 177 minutes and exited 0 (core and held SIGNOFF PASS, macuvo and step SIGNOFF OPEN), 57 minutes over CI's 120. The README's table under Run time gives the wall time of each bench's runs from its run folders.

With one thread to each run the machine still shares less than its cores. One short deck (the first 0.2 ms of the nominal ripple deck at tt, a hand run) took 39 s alone and 72 s to 88 s with eight copies running at once, so eight runs give about four times the throughput of one, and the contention does not come from the threads. The whole .ci/run of revision 1fa03bb (one thread) was stopped after 53 minutes, when its ripple runs (19 to 22 minutes each) showed that it would end near 125 minutes. Revision 5678a54 adds KLU to the ripple deck, and its whole .ci/run on a clean clone took 121 minutes (7255 s) and exited 0, with core and held SIGNOFF PASS and macuvo and step SIGNOFF OPEN. Its runs add up to about 1000 minutes: 33 ripple runs of 15 to 19 minutes (554), three tone runs of 52 to 67 (178), the step run of 96, three servo runs of 24 to 29 (79), the THD run of 34 and under 70 for the rest. All 32 ripple samples had started by 86 minutes, and the THD run, which signoff starts after them because its row follows the ripple row in the locked limits, ended the run. glibc's huge-page tunable (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``) ran the short deck in 74 s against 77 s on average with eight copies at once and in 39.7 s against 42.6 s beside one other run, with the same output to the last digit, and ``signoff sim`` of the start-up bench at tt with it gave the same 4.55641 us, so .ci/run sets it for the sign-off. The whole run has not been repeated with it.

The CI run of revision 5678a54 with glibc's huge-page tunable, the landing of that revision, took 7194 s. Revision 6d8452b takes the step bench out of CI, where the high-pass row now reads the model's corner, and adds the modelfit bench at tt and its planted fault. Its whole .ci/run on a clean clone, with no other run on the machine, took 110 minutes (6605 s) and exited 0, with core and held SIGNOFF PASS and macuvo SIGNOFF OPEN. With the step bench's run gone from the first 96 minutes, the ripple runs took 13 to 15 minutes in place of 15 to 19, the last ripple sample and the THD run started at 70 minutes in place of 86, and the rows' runs ended at 100 minutes. The planted faults run after the rows, and they took the last 9 minutes, most of it the model fault's block runs. The runs of the rows add up to about 770 minutes.

With every row, corner and sample of the bench plan and the tolerances that its comparisons allow, this machine needed about two hours for the sign-off with the step bench in it, against the plan's 65 minutes and the specification's 30. The levers left are those of the architecture: a faster acquire that shortens the start sequence, which every transient repeats, and fewer transistors switching every period, such as the servo's own counter, which goes once it takes its strobes from chopctl.

The CI run of revision 6d8452b did not land: on landing, CI ran it again and cut it off at its 120 minutes, with the last of the planted faults still running. Revision ac7ed1e ran on another machine, whose 8 virtual cores report an AMD EPYC at 2.45 GHz with the vaes and rdpid extensions, which the first generation lacks. There a nominal ripple run at tt took 303 s with about six runs sharing the cores, where the CI run of 6d8452b took 13 to 15 minutes per ripple run. The same revision also moves the channel deck to reltol 1e-3 under chopctl (7.2 to 7.3 minutes a corner in CI, against 44 to 55 minutes for the ten-tone deck at 1e-4), removes the servo's counter, and adds the model bench at every corner. Its whole .ci/run on a clean clone, with an empty HOME and no other run on the machine, took 48 minutes (2854 s) and exited 0, with core and held SIGNOFF PASS and macuvo SIGNOFF OPEN. The runs of the rows add up to about 310 minutes: 33 ripple runs of 4.3 to 5.7 minutes (160), three model runs of 15.8 to 18.8 (51), three servo runs of about 9 (27), three channel runs of about 7 (22), the THD run of 12.6, and under 40 for the rest. The model runs, which start after the THD run, ended the rows at 43 minutes, and the planted faults took 300 s. The README's table under Run time gives the wall time of each bench's runs from the run folders. How long the same run takes on the earlier machine was not measured. The whole .ci/run of revision 2889e66 on a clean clone took 66 minutes (3945 s) with ``make step``'s three step runs beside it for its first 50 minutes, exited 0 with the same verdicts, and gave the same figures to the last digit in every configuration's values.csv. The whole .ci/run of revision 2cba99a, which only moves the flow script's openroad runs into one helper, took 44 minutes (2652 s) alone on the machine, with the same verdicts and figures.

Order of the sign-off runs
--------------------------

signoff starts the runs in the order of the rows, and it merges the locked limits ahead of every other file, so the project orders only its own rows. The locked rows come first: the tone deck at three corners, the noise bench, the 32 ripple samples, then the THD run at ss, then the loop, power and start-up runs. The project's rows follow, longest first: the three servo runs, then the short ones. The THD run therefore starts only after every ripple sample has started. In the CI run of revision 38ba6a1 the step runs started last and formed the tail, and in the channel's configuration they would still start after every ripple sample. The high-pass row was therefore a configuration of its own, signoff/step.toml, which .ci/run started beside the channel's configuration on a core of its own, as it does core and held. Since the real-number model exists, the high-pass row reads the model's corner in the channel's configuration, and the step bench runs outside CI (see Real-number model). Every ten minutes .ci/run prints how many runs of each configuration have started and how many are running, so that a run cut off by CI's time limit still shows how far it got.

Clock control logic
-------------------

A latch-based clock gate of the usual form (latch open while the clock is low, AND with the clock) idles low. Clock low is phase 2 here, so a stopped channel would park in the phase that the held benches do not use (design review, finding 32). chopctl gates in the OR form instead: clk_gated is clk OR the inverted enable, the latch is open while clk is high, and the enable register moves on the falling edge, while the latch is shut. A change of the enable therefore reaches the gate only while clk_gated is forced high, a low phase is passed or held whole, and a stopped clock stays high in phase 1.

The controls are registered on the rising edge, one register delay after clk rises, which can be before clkgen has ended phase 2. The fixture's control sources move at the same instant.

The logic bench (Icarus, ``signoff sim`` of the logic bench) gives no failed check and no unknown output after reset. The planted fault tests/faults/logic_sync.patch takes en from the first synchroniser stage, and the same bench then counts 1439 failed checks. Hand mutations of a copy were caught as well: a latch open in the low phase (14 failures), a gate without its latch (16) and a divide-by-four counter one period off (126). The stock flow on sky130hd, with CORNERS of slow and fast, gives 88 cells after synthesis and, with the 5 % derate, a worst slack of 0.744 ns at the slow Liberty corner (the clock gate's hold margin) and 0.172 ns at the fast one (hold), with no routing or DRC violation (``signoff sim`` of the flow bench, 86 s to 94 s on two cores). OpenSTA infers no gating check on the OR gate, so scripts/flow_check.tcl takes the gate's two margins from the arrival times at its inputs. As a hand run outside any bench, the routed netlist with the kit's functional cell models passed both logic benches.

Servo strobes from the clock control
------------------------------------

The servo's divide-by-four Johnson counter, its keepers and its enable gate (42 transistors) are gone. The servo takes chopctl's transfer strobe as an input, and its transfer switches close in phase 2 of each period that the strobe marks while acquire is high. The fixture drives the strobe from two sources with chopctl's timing: high from period 80 to the end of period 160 of the fixture's count (chopctl's 100 to 180), then one period in four from period 164 to 236.

The first cut took the strobe straight into the transfer gate with p2 and acquire. The servo's block run of the model bench then read a trim step per transfer twice the counter's (-53 nA/V against -26.9 nA/V at tt), and its waveform showed an 11 ns transfer at the rise of every strobe, 50.003 us to 50.014 us against a strobe that rises at 50 us. The strobe moves at the clock's rising edge, and p2 has not yet fallen there, so the switches closed for the tail of the previous phase 2. The servo bench gave a hand-off overshoot of 18.7 % at tt with that cut. A transmission-gate latch open in phase 1, with a weak keeper, now holds the strobe still through phase 2. It reuses the counter's first stage and its sizes.

With the latch, the servo bench at tt (nominal devices, reltol 1e-4, extracted core, ``signoff sim`` of revision ac7ed1e) gives an acquire overshoot of 3.22 %, a hand-off overshoot of 12.34 % and a drift of 3.58 mV/ms, against 3.34 %, 13.67 % and 3.37 mV/ms with the counter in the CI run of revision 6d8452b. A variant with the acquire-alone strobes three periods later (fixture periods 163 to 239, the counter's old phase) gave 11.89 % and 2.01 mV/ms on the same bench. Both differences lie near what reltol 1e-4 resolves (about 2 % and 1 mV/ms), so chopctl keeps its timing. The ripple deck with nominal devices at tt gave out - vref of +1.35 mV 0.25 ms into record and 27.413 uW, against -0.56 mV and 27.417 uW with the counter (``signoff sim``, reltol 1e-3), and a run took 283 s against 303 s with about six runs sharing the cores. The servo's supply bench gives 0.529 uW at tt against 0.55 uW. The CI run of revision ac7ed1e gave the same figures at tt, and at ss and ff an acquire overshoot of 3.51 % and 4.65 %, a hand-off overshoot of 9.79 % and 14.44 % and a drift of 8.00 mV/ms and 0.0015 mV/ms, against 3.44 % and 5.14 %, 9.77 % and 20.65 %, and 8.01 mV/ms and -0.51 mV/ms with the counter. Without the counter's latches the servo's largest supply power at ff fell from 0.996 uW to 0.873 uW.

With the servo's counter gone and the strobe latch added, the held loop bench on the spread extraction (signoff/held.toml) at ss reached its operating point only by ngspice's transient fallback at the configuration's itl1 of 2000 (true gmin stepping reached it for the second .ac analysis of the same run). At itl1 of 5000 both analyses reach it by gmin stepping, so held.toml now sets 5000. On the sign-off extraction the loop bench now finds a DC solution at tt and ss (105.1 deg and 105.8 deg), and the noise bench at ss (0.89 mV from vref), where it found none before.

Channel bench under the clock control
-------------------------------------

The channel bench (benches/tones.sp) runs under chopctl's routed netlist at every corner. ``make cosim`` runs the stock flow and compiles its netlist with the kit's functional cell models into an Icarus image (scripts/cosim.tcl), and the fixture's drive_chopctl places it in the deck through d_cosim, with adc_bridges on clk, rst_n and en and dac_bridges with 4 ns edges on its outputs, each behind 1 kOhm as the fixture's sources are. Four things were needed. d_cosim holds its outputs low until Icarus first runs, so the gated clock and settle, which reset holds high, leave the wrapper (benches/chopctl_cosim.v) inverted and a bridge with swapped levels inverts them back. ngspice sets trtol to 1 in a deck with XSPICE devices, and the deck sets it back to 7, the default that every other transient deck runs with. Icarus links the first top-level module it finds, and the cell library holds hundreds, so the compile names the wrapper. The clock tree's buffers have no delay in the functional models, so a unit delay of 1 ns from clock to output keeps one flop from racing the next one's clock.

rst_n is released at 1 us and the clock rises at 1.25 us plus whole periods, so chopping starts at 111.25 us and record at 1.31125 ms. At tt settle fell at 271.29 us, acquire rose at 511.42 us, release fell at 911.40 us and acquire fell at 1311.30 us, 32, 80, 160 and 240 periods after chopping started, and the 20th fall of the transfer strobe came at 1296.39 us, the end of the last acquire-alone strobe (a deck of the whole channel to 1.45 ms at reltol 1e-3, ``signoff sim``, extracted core). Before the strobe latch, the channel under chopctl gave 46.035 dB and a band edge of 12691 Hz at tt, and the same deck with the fixture's tanh clock and sources gave 46.042 dB and 12744 Hz. With the latch, under chopctl, it gave 46.045 dB and 12666 Hz. The bridges' ramps are breakpoints, so the deck under chopctl took 393 s to 407 s against 237 s with the fixture (about six runs sharing the cores).

In the CI run of revision ac7ed1e the channel under chopctl gave 46.04 dB, 45.65 dB and 46.32 dB and a band edge of 12666 Hz, 10837 Hz and 14975 Hz at tt, ss and ff, with record starting at 1.3113 ms to 1.3114 ms at every corner.

The tones changed with it. The 1 kHz tone is 1 mV, which stands far above what reltol 1e-3 resolves, and the band tones of 0.1 mV at 4, 6, 8, 10, 12, 14, 17 and 20 kHz set only the band edge. The 2 kHz tone is gone, because the second harmonic of the 1 kHz tone would lie on it. The even band tones lie on the 1 kHz tone's fourth and higher harmonics, and third-order products with it fall on their neighbours, but at 1 mV these are far below the band tones. With the fixture's tanh clock and the counter's servo the deck read 45.894 dB and 13344 Hz at tt and 45.468 dB and 11368 Hz at ss at reltol 1e-3, against 45.906 dB and 13231 Hz, and 45.442 dB and 11368 Hz at 1e-4 (``signoff sim``, extracted core), so the deck runs at 1e-3. It took about 5 minutes a corner at 1e-3, and 16 to 20 minutes at 1e-4, with about six runs sharing the cores.

The gain at 1 kHz depends on the output level that the start sequence leaves. With the counter's servo the deck read 45.894 dB with the output 9.5 mV above vref over the fit, and with the strobe-driven servo (before the latch) 46.042 dB with it 6.3 mV above. The trim that the servo holds sets the OTA's currents, and with them gm and C_eq (17.3 fF against 16.5 fF). The ten-tone deck of the CI run of revision 6d8452b read 46.07 dB at tt, and a single 1 mV tone on the same servo read 45.96 dB (``make model`` on that revision); that 0.1 dB between the ten tones and one tone was not explained.

Real-number model
-----------------

model/macuvo.sv models the channel as its node equations, averaged over the chopper: the electrode, Cin to each summing node, Cf with its pseudo-resistor, settle switch and release element across it, R_sc between the summing nodes, the OTA as gm times the summing nodes' difference less the running output conductance g_run at ota_out, C0 and the core's output capacitance, the two-pole filter and its load, the servo's integrator with its proportional path and its transfers, the chopped pair offset as a square-wave current at ota_out, and a white input noise with a seed. The equations are written once as the current out of each node and the charge on its capacitors, and the solver takes G and C from them. It steps them with the second-order backward difference, which stays stable with the two poles near 50 MHz that the settle switch and the electrode's series resistance give. C_eq is not a parameter. It comes out of the equations as 2 C_L/(gm R_sc), because the current through R_sc leaves one summing node and enters the other, and for the same reason the corner is 2 g_run/(2 pi gm R_sc (Cf + C_eq)).

The parameters come from block runs at the corner that signoff sets, through its header and netlist (scripts/blocks.tcl). Each capacitor and resistor of the frontend, the filter and the servo is read from the netlist and simulated alone with the kit's model, the core's output capacitance C_out and the summing node's parasitic capacitance come from .ac runs of the core with the clock held at a DC solution, R_sc and gm from the core with the clock running (the method of the core bench), and g_run from the core with the frontend attached and ota_out forced 25 mV either side of vref, with the clock running. The charge that the ota_out source carries is read over the last 50 us of two halves of 225 us. Halves of 150 us read g_run 43 % high at tt (3.10 nS against 2.17 nS), and halves of 337.5 us read 1.5 % lower than 225 us at tt, 2.2 % at ss and 1.3 % at ff (hand runs of scripts/blocks.tcl on signoff's header and netlist of this revision). The model bench runs both and takes the longer, and CI's modelfit bench takes one pair of 225 us halves. The held and pseudo-resistor runs reach their operating points by gmin stepping, which ngspice counts as a DC solution, and no run needed the transient fallback. The servo's block run holds out 1 mV either side of vref with acquire high alone and reads the trim step at each transfer, and a core run converts the trim current into ota_out current. The servo moves the ota_out current by -26.9 nA, -24.0 nA and -28.9 nA per volt of output error at each transfer at tt, ss and ff, which is negative feedback at every corner, and the transfers alone inject as much as an output error of 2.2 mV, 2.6 mV and 1.0 mV would (the same hand runs; a hand run at reltol 1e-5 at tt moved the step by 0.8 %). Alone on the machine, the block runs take 24 to 28 minutes at each corner, of which the two output conductance runs take 7 to 8 and 11.5 to 14 minutes.

At tt the block runs give Cin of 10.00 pF, Cf of 32.8 fF, R_sc of 4.32 MOhm, gm of 112.8 uS, g_run of 2.17 nS and a load of 3.65 pF at ota_out, so C_eq is 15.0 fF, and the model gives 46.32 dB at 1 kHz and a corner of 30.66 Hz (modelfit bench, ``signoff sim`` of revision 6d8452b, extracted core). The channel bench's C_eq, taken from its gain with the same Cin and Cf, is 16.9 fF, so the model's C_eq is about 11 % low, and its gain lies 0.36 dB above the transistors' own 1 kHz tone at tt (see below). The load's share of C_eq is the likeliest place for the difference, since the extracted core's wiring at ota_out is counted only through the held .ac run. The step bench on the transistors gave 22.47 Hz at tt (CI run of revision 186b386), so the model's corner lies 36 % above it, outside the 20 % within which the model may carry the high-pass corner's long records. g_run is read with ota_out forced, where the summing nodes' common level floats and moves, and in the running channel the loop holds it, which may be why. This is not resolved, and the model carries no long record yet (open item model).

The model's own transistor tone (benches/model/tone.sp) is one 1 kHz tone of 1 mV through the channel bench's start sequence, read from 0.2 ms to 1.2 ms into record. A 1 mV tone read 45.960 dB at reltol 1e-3 and 45.969 dB at 1e-4, and a 0.3 mV tone 45.975 dB and 45.953 dB, while a 0.1 mV tone read 45.913 dB at 1e-3 (``signoff sim`` at tt, extracted core). At 1 mV the deck therefore runs at 1e-3, in 8.4 minutes against 26.7 minutes at 1e-4, with the gain resolved to about 0.01 dB. One tone reads about 0.1 dB below the ten-tone channel bench's 1 kHz figure (46.07 dB) at the same corner.

``make model`` on revision 6d8452b, with the servo's counter (``signoff sim`` of the model bench at every corner, extracted core, three runs sharing the cores), gave these figures. The model's corner there uses g_run from halves of 337.5 us, so at tt it reads 30.22 Hz against the 30.66 Hz of the modelfit bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model's gain at 1 kHz
     - 46.32 dB
     - 45.91 dB
     - 46.66 dB
   * - transistors' gain at 1 kHz, one 1 mV tone
     - 45.96 dB
     - 45.51 dB
     - 46.32 dB
   * - model_gain, magnitude of the difference
     - 0.36 dB
     - 0.40 dB
     - 0.34 dB
   * - model's C_eq
     - 15.0 fF
     - 17.8 fF
     - 12.8 fF
   * - g_run
     - 2.14 nS
     - 3.88 nS
     - 1.91 nS
   * - model's high-pass corner
     - 30.2 Hz
     - 50.7 Hz
     - 30.9 Hz
   * - step bench on the transistors
     - 22.47 Hz (CI run of revision 186b386)
     - 30.27 Hz (make step, revision 8975790)
     - 36.00 Hz (make step, revision 8975790)
   * - servo's step per transfer, ota_out current per output error
     - -26.9 nA/V
     - -24.0 nA/V
     - -28.9 nA/V

The model meets model_gain at every corner, with its gain 0.34 dB to 0.40 dB above the transistors'. Its corner tracks the step bench only loosely (1.3 times it at tt, 1.7 times at ss and 0.86 times at ff), so g_run as read with ota_out forced is not yet the running channel's output conductance.

CI runs the modelfit bench at tt: every block run but the servo's, and the model. It gives the model_own_gain row, which holds the model's gain to the gain row's limits and which the planted fault tests/faults/model_cf.patch aims at. With both feedback capacitors doubled it read 41.80 dB at tt, and the row failed (``signoff sim`` on a patched copy of this revision), and the CI run of revision 6d8452b caught the fault. The servo is left out there, because it holds its trim in record, where both figures are read. The whole model bench, with the servo's block run and the transistor tone, ran at every corner only in ``make model`` while the sign-off took 110 minutes on the earlier machine. On the present machine, with the channel deck at reltol 1e-3, it runs in CI at every corner, gives model_gain its figure and the high-pass row the model's corner at every corner. With the servo on chopctl's strobe it gave 0.360 dB, 0.402 dB and 0.343 dB (the model's 46.32 dB, 45.91 dB and 46.66 dB against the transistors' 45.96 dB, 45.51 dB and 46.32 dB), corners of 30.23 Hz, 50.90 Hz and 30.89 Hz, and a trim step per transfer of -27.1 nA/V, -24.2 nA/V and -29.2 nA/V at tt, ss and ff (``signoff sim`` of revision ac7ed1e, extracted core, three runs at once beside two servo runs, about 22 minutes), and the CI run of that revision gave the same figures.

``make step`` on revision 2889e66, with the servo on chopctl's strobe, gave the step bench's corner as 21.82 Hz, 30.25 Hz and 36.66 Hz at tt, ss and ff (decay time constants of 7.29 ms, 5.26 ms and 4.34 ms), and the modelfit bench beside it 30.66 Hz, 52.90 Hz and 31.41 Hz. The model's corner is 1.40, 1.75 and 0.86 times the step bench's, so the comparison at tt fails its 20 % (``make step`` exits with an error, as it should), and the model still carries no long record. The step runs took about 45 minutes at once, beside a whole CI run.

Attempts at missed limits
-------------------------

Noise. Attempt 1: the held-clock estimate of the first cut is 2.9 uVrms and meets the row, but the charge noise of the switched gate capacitance, 8 kT f_clk Cg, adds 2.1 mVrms with Cg of 671 fF (noise bench, ``signoff sim``, tt). Attempt 2: the smaller pair (Cg of 322 fF) brings it to 1.47 mVrms, with 2.93 uVrms held (same bench). Meeting 4 uVrms would need Cg under 1 aF at this placement, so no sizing reaches it (design review, finding 1). Attempt 3, the design with pair cascodes, servo, bounded pseudo-resistors, Cf of 33.1 fF): 1505 uVrms at tt and 1593 uVrms at ff, with 2.93 uVrms and 3.14 uVrms held (whole ``signoff run`` of an earlier revision, schematic). At ss the held operating point is not a DC solution, so no estimate is taken there. On the drawn core the pair's gates carry about 47 fF of wiring each, which the modulator switches with them, and the estimate on the spread extraction is 1603 uVrms at tt, 1535 uVrms at ss and 1701 uVrms at ff, with 2.94 uVrms, 2.97 uVrms and 3.10 uVrms held (``signoff run signoff/held.toml`` in the CI run of revision 38ba6a1). The row is out of reach at this placement and stays open until the locked limits carry it as such.

Bandwidth. Attempt 1: C0 from 3.36 pF to 1.65 pF, read with the held .ac bench, 7.0 kHz. Attempt 2: the same circuit read with tones and the clock running, 15.0 kHz at tt. The CI run gave 14.8 kHz at tt, 12.6 kHz at ss and 17.7 kHz at ff, which meets the row.

THD. Attempt 1: -27.4 dB at ss with settle opening during the signal. Attempt 2: input started as settle opens, -39.2 dB at ss, bounded by the output drift. Attempt 3: with the servo holding the output at vref and the harmonics fitted together over the tail of a tone started at record, -40.03 dB at ss (whole ``signoff run`` of an earlier revision, schematic), which meets the row with almost no margin. Attempt 4 is no new circuit: the same bench on the revision with the bottom-plate release element and the servo's latch keepers gave -39.81 dB at ss (``signoff sim``, schematic), which misses the row; see THD at ss for the cause found so far. The extracted core, with no change to the circuit, gave -38.95 dB at ss (CI run of revision 38ba6a1), so it is no new attempt. The window that opens once the mid-line lies within 5 mV of its final level (see THD once the mid-line has settled) reads -44.89 dB at ss at reltol 1e-3 and -44.57 dB at 1e-4 on the same circuit (``signoff sim``, extracted core), which meets the row. The circuit did not change, so this is no new attempt. The earlier misses were read while the tone still lifted the output.

Ripple. Attempt 1: first cut over 8 mismatch samples at tt, 620 uVpp at mean + 3 sigma, which was mostly drift curvature in a linear detrend. Attempt 2: with the running-mean figure three of those samples read 0.5 uVpp to 16 uVpp, and the CI run with 16 samples gave 35.9 uVpp at tt and 22.5 uVpp at ss. The smaller pair chosen for gain raised the offset, and most samples drift far from vref within the window.

Ripple. Attempt 3: with the servo holding the output near vref, 16 samples gave 36.2 uVpp at tt and 22.7 uVpp at ss at mean + 3 sigma (whole ``signoff run`` of an earlier revision, schematic), with single samples from 3 uVpp to 22 uVpp. The chopped pair offset into C0 and the servo's switching both reach the output. A larger pair lowers the offset but raises C_eq and costs gain, so the next attempt is a larger C0 with the gain held by Cf.

Output DC and drift in record. Attempt 1 (first cut, no servo): the output drifted at hundreds of mV/ms to a rail. Attempt 2 (first servo, hold after release with acquire): 0.58 V off within 0.5 ms of record at tt, from the release loop gain of 180 (hand run). Attempt 3 (servo with the acquire-alone step): out - vref at the end of the 0.2 ms window gave |mean| + 3 sigma of 18.8 mV at tt and 8.9 mV at ss, which meets the out_dc row, but the drift over the window was 104 mV/ms at tt and 61 mV/ms at ss against 0.35 mV/ms (whole ``signoff run`` of an earlier revision, schematic). The acquire-alone loop has not settled in its 80 periods, and the held trim leaves a current error on the 3 ms record plant. A longer or faster acquire-alone step and a record integrator are the next steps (design review, findings 25 and 27). On the extracted core the drift row now reads the servo bench with nominal devices at reltol 1e-4, which gives 3.14 mV/ms at tt, 7.97 mV/ms at ss and -0.50 mV/ms at ff (``signoff sim``, this revision), and out_dc reads 0.25 ms into record on the ripple deck's samples (see Output level over a longer record).

High-pass corner. Attempt 1: the first cut's corner was near 390 Hz (step transient against an idle copy), because the output modulator and the pair's Cgd gave the running output a conductance of about 15 nS. Attempt 2: the pair cascodes removed that path, and a current step gave a time constant of 3.0 ms, a corner near 54 Hz (hand run, tt). A corner of 0.5 Hz needs a running DC gain near 136 dB at every corner, which a single folded cascode does not reach, so the row is out of reach at this placement. The extracted core, with no change to the circuit, gave 21.3 Hz at tt, 30.3 Hz at ss and 36.4 Hz at ff (CI run of revision 38ba6a1), so it is no new attempt.

Servo hand-off overshoot. Attempt 1: the second-cut servo gave 6.8 % at tt and 6.1 % at ss, and 55 % at ff, which came from the counter that lost its state there (step bench, ``signoff sim``, schematic). Attempt 2: with the bottom-plate release element and the latch keepers, 12.1 % at tt and 14.6 % at ff (same bench). Attempt 3: the proportional capacitor from 18 um to 22 um square, to put the integral zero at a sixth of the record crossover in place of a third, raised the overshoot to 16.8 % at tt and 17.4 % at ff and lowered it to 9.6 % at ss (same bench), so the zero is not what sets it, and the faster poles of the loop (the integrator amplifier, the ripple filter) and the release element's opening are the suspects; the capacitor went back to 18 um. With it the ripple bench with nominal devices gave a drift of 4.8 mV/ms at tt and 6.4 mV/ms at ss, against 9.9 mV/ms at ss with 18 um. The extracted core, with no change to the circuit, gave 15.4 % at tt, 11.9 % at ss and 17.6 % at ff (CI run of revision 38ba6a1), so it is no new attempt. The servo bench, which runs the restart deck with nominal devices at reltol 1e-4, gave 13.6 % at tt, 9.7 % at ss and 20.7 % at ff on the same circuit (``signoff sim``, extracted core, revision 6d8452b). Attempt 4: the servo on chopctl's transfer strobe, latched in phase 1, in place of its counter, gave 12.34 %, 9.79 % and 14.44 % (CI run of revision ac7ed1e, see Servo strobes from the clock control), and the same servo with the acquire-alone strobes three periods later gave 11.89 % at tt. Attempt 5, on the fixture only: release falling 50 ns after the clock's rising edge, in phase 1 once phase 2 has ended, in place of at the edge, gave 14.06 %, 10.28 % and 27.60 % at tt, ss and ff (``signoff sim`` of the servo bench with a copy of the fixture, revision bc0d3a3), worse at every corner, so the race between release and the tail of phase 2 is not what sets the overshoot (design review, finding 44), and chopctl keeps release at the edge. The row stays open.

Release element current. Attempt 1: transmission-gate switches on two 2.6 fF capacitors in antiphase, -0.12 pA at tt, +1.28 pA at ss and -0.65 pA at ff, read on a bench that resolved only 0.4 pA. Attempt 2: with the bench resolved to 0.1 pA, slower gate edges (inverters at L of 0.5 um and 1 um) moved the error between corners (-0.29 pA, -2.48 pA and -0.30 pA at tt, ss and ff for one variant) without bringing all three under 1 pA (hand runs). Attempt 3: the element as built gave -0.76 pA at tt, +0.83 pA at ss and -1.90 pA at ff (whole ``signoff run`` of an earlier revision, schematic). The error grows with the square of the triangle, so bottom-plate sampling, which takes the voltage-dependent charge off the switched node, is the next attempt.

Release element current. Attempt 4, bottom-plate sampling. Each 2.6 fF capacitor now floats between a top plate, switched between the summing node and vref, and a bottom plate, switched between ota_out and vref. The bottom-plate switches run on late copies of the release phases, about 0.6 ns behind them (an inverter at L of 2 um), so the top plate leaves the summing node before the bottom plate leaves ota_out, and the channel charge of the ota_out switch, whose curvature with voltage caused the error, goes out through vref. The element gave +0.50 pA at tt, +0.32 pA at ss and +0.23 pA at ff, which meets the row. With the delay device at L of 4 um it gave +0.48 pA at tt, and with ota_out-side switches three times wider +0.20 pA, +0.40 pA and +0.22 pA, so most of the residual is that switch's resistance seen by the top plate as it opens. The summing nodes no longer see the switch capacitance of the switched node, so the element is now 0.94 GOhm at tt with ota_out held 50 mV high, where the previous one was 0.55 GOhm. The channel gain at tt moved from 45.91 dB to 45.92 dB. These were ``signoff sim`` runs of the release and channel benches and a held-offset bench on a copy of the frontend (schematic). In the step bench at tt with nominal devices the higher release resistance left a smaller error when release opens (5.4 mV against 8.0 mV) and raised the servo's hand-off overshoot from 6.8 % to 12.0 % of it, about 0.65 mV against 0.54 mV.

