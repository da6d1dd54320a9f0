Design notes
============

Each entry is a design failure met while the circuit was built: what failed, its cause and its
fix. Figures come from schematic simulations at the corner named.

Stage 1 and its bias
--------------------

Constant-gm cell lost gm at ss_cold
   The first wide device of the cell, at L = 0.15 um, gave gm·R of 0.71 at ss_cold against 0.88
   at tt, so Gm1 fell 28 %. The wide device's drain sits one PMOS gate-source drop below vdd,
   0.29 V at ss_cold against the reference's 0.83 V, and the loop runs on only about 75 mV
   across the resistor, so tens of millivolts of DIBL matter. A run with an ideal cascode that
   forced equal drain voltages gave gm·R of 0.92 to 0.97 at every corner, which confirmed the
   cause. A real cascode does not fit in 1.62 V with these PMOS devices, so the wide device is
   drawn at L = 0.5 um. The stage-1 gm spread went from -28 % to -7 %/+4 %.

PMOS mirror of the cell left no headroom at 1.62 V
   At 10/1 um the mirror needed a 1.24 V gate-source drop. It is now 20/0.5 um, at 1.10 V.

Gm1 of 0.055 S with the planned 0.9 pF gate-source capacitance
   The pad and ESD diodes (about 230 fF) take part of the input current, and Ls degenerates the
   device. The gate-source MIM went from 0.73 to 0.65 pF (0.82 pF in total), Ls from 1.0 to
   0.9 nH and Lg to 5.5 nH. Gm1 is 0.059 S at tt.

Stage 1 settled 630 to 780 ns after en
   A 10 kohm gate-bias resistor charges the 5.7 pF at the gate node (DC block and gate-source
   MIM). The resistor is now 5 kohm, which settles in 340 to 500 ns for 0.06 dB more noise.

Gate coil larger than planned
   The plan's 3.8 nH gate coil assumed no DC block and no pad. With the 5 pF DC block, the
   150 fF pad and the ESD diodes, the match needs 5.5 nH, so the gate-coil loss costs about
   0.5 dB against the planned 0.3 dB.
