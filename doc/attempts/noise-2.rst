Noise, attempt 2: the smaller pair
==================================

Circuit
-------

The first committed cut of the channel: the input pair reduced to nfet_01v8 at 200/0.5 um (100 um2), which brings the switched gate capacitance to 322 fF, with C0 of 1.65 pF and Cf sized again for 46 dB. The modulator, the input capacitors and the rest of the channel are as in attempt 1.

Figure
------

1.47 mVrms from 1 Hz to 10 kHz, of which 2.93 uVrms is the held-clock estimate. The charge noise of the switched gate capacitance fell with the square root of Cg, as the analysis below predicts, and still misses the 4 uVrms row by a factor of about 370.

Run and netlist
---------------

Noise bench (benches/noise.sp with scripts/noise.tcl) by ``signoff sim`` at tt, 1.8 V and 27 C, on the schematic netlists of the first committed cut (xschem netlists with junction areas and estimated wire loads).

Analysis
--------

The charge term is (1/(pi Cin)) sqrt(8 kT f_clk Cg) over 1 Hz to 10 kHz (attempt 1). Halving Cg lowers it only by the square root of two, from 2.1 mVrms to 1.5 mVrms, which the run confirms. With 2.93 uVrms held, the term must stay under sqrt(4^2 - 2.93^2), 2.7 uVrms, and Cg under 1.1 aF at 27 C, and under 0.83 aF at ff and 70 C with 3.1 uVrms held. A smaller pair costs gain through C_eq and raises the chopped offset that the ripple row reads, and even a pair of one minimum device would switch about 0.5 fF. Switched capacitance of under 1 aF (0.83 aF at 70 C) would meet 4 uVrms at this placement, and no pair that amplifies can have so little.
