Noise, attempt 3: the final channel on the drawn core
=====================================================

Circuit
-------

The channel as it stands: the 200/0.5 um pair with NMOS cascodes on its drains, the DC servo, the bounded pseudo-resistors and release elements in the frontend, Cf of 3.9 um square (32.8 fF at tt) and the core drawn in Magic. The pair's gates carry about 47 fF of wiring each in the drawing, which the modulator switches with the gate.

Figure
------

1603 uVrms at tt, 1535 uVrms at ss and 1701 uVrms at ff from 1 Hz to 10 kHz, of which the held-clock estimate is 2.94 uVrms, 2.97 uVrms and 3.10 uVrms. On the schematic core of the same design before it was drawn the figures were 1505 uVrms at tt and 1593 uVrms at ff (2.93 uVrms and 3.14 uVrms held), and the held operating point at ss was no DC solution there.

Run and netlist
---------------

Noise bench by ``signoff run signoff/held.toml`` in the CI run of revision 38ba6a1, on Magic's extraction of the drawn core with each node's junction area spread over its terminals (capacitance only), with every other block from its schematic. The schematic figures are from the whole ``signoff run`` of the revision that added the servo and the pair cascodes.

Analysis
--------

The charge term (1/(pi Cin)) sqrt(8 kT f_clk Cg) grows with the wiring that the drawing adds to each gate, from about 1.5 mVrms to 1.6 mVrms, and with the temperature at ff. No part of the channel outside the modulator changes it, because the noise is the kT/C charge of the switched gate itself, referred through Cin. With about 3 uVrms held at every corner, meeting 4 uVrms needs Cg under 1.1 aF at 27 C and under 0.83 aF at 70 C. Switched capacitance of under 1 aF (0.83 aF at 70 C) would meet the row at this placement, which no amplifying pair and no modulator switch can reach. Placing the modulator ahead of Cin was reviewed and rejected, because the input switches then trade kT/C charge with the electrode and the channel loses its high-pass corner (design review, second round). The row stands unmet with these figures.
