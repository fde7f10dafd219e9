Noise, attempt 1: the first-cut pair
====================================

Circuit
-------

The first cut of the channel before it was committed: an input pair of nfet_01v8 at 240/0.8 um behind the charge-compensated input modulator at the summing nodes, Cin of 10 pF on each side, Cf of 27.7 fF and C0 of 3.36 pF. The modulator moves the pair's gate capacitance, 671 fF read as cgg in the noise bench, between the two summing nodes every half period of the 200 kHz clock.

Figure
------

The held-clock estimate, folded around the odd clock harmonics, was 2.9 uVrms from 1 Hz to 10 kHz and met the 4 uVrms row by itself. The charge noise of the switched gate capacitance added 2.1 mVrms, so the row missed by a factor of about 500.

Run and netlist
---------------

Noise bench (benches/noise.sp with scripts/noise.tcl) by ``signoff sim`` at tt, 1.8 V and 27 C, on the schematic netlists of that cut. The run was made while the cut was designed and its netlists were not committed, so it cannot be repeated from the repository.

Analysis
--------

Each half period the modulator connects the gate capacitance Cg to the other summing node, and the kT/C charge that the opening switch leaves is traded between the nodes. Averaged over the clock this is a white current noise of 8 kT f_clk Cg A2/Hz across the summing nodes. Behind the input capacitors it is referred to the input as a voltage density of 4 x 8 kT f_clk Cg / (2 pi f Cin)^2, which falls as 1/f^2 and so puts most of its power near 1 Hz. From 1 Hz to 10 kHz it integrates to

    v = (1/(pi Cin)) sqrt(8 kT f_clk Cg)

which is 2.1 mVrms for Cg of 671 fF, Cin of 10 pF, f_clk of 200 kHz and 27 C. The held-clock part leaves sqrt(4^2 - 3.1^2), about 2.5 uVrms, for this term at the worst corner (3.1 uVrms held at ff and 70 C), so the switched capacitance must stay under

    Cg = (pi Cin v)^2 / (8 kT f_clk)

which is 1.1 aF at 27 C with 2.94 uVrms held, 1.2 aF at 0 C and 0.83 aF at 70 C. Switched capacitance of under 1 aF, and under 0.83 aF at the hot corner, would therefore meet 4 uVrms at this placement. The smallest nfet_01v8 (0.42 by 0.15 um) alone has about 0.5 fF of gate, five hundred times more, and the input modulator's own switches add more, so no sizing of the pair meets the row with the modulator at the summing nodes. The next attempt reduced the pair to see how far the figure follows Cg.
