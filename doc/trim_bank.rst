D1 trim
=======

The MSB weight of a die is set by the ratio of D1 to the sum of all stage weights, and over mismatch it spreads by about 1.8 LSB, nine times the specification's 0.2 LSB. Matching by size alone would need about twenty times the starving current at L = 1 µm, whose channel charge would ruin the range ratio (design_review.rst, M2). D1 therefore carries a capacitor trim, ``trim_bank`` (``xschem/trim_bank.sch``, written by ``scripts/trim_bank_sch.py``), which the host loads once at start-up from its own non-volatile memory.

Operation
---------

The bank adds charge to the timed node of the first unit of D1's slow line (``xs``) or of D1's fast line (``xf``). A capacitor ΔC on a timed node delays that unit by about ΔC·ΔV/I, so the step follows the range step and the corners as the line does. ``trim[5:0]`` is offset binary:

=========  =============================================  ==========================
Code       Capacitors connected                           D1
=========  =============================================  ==========================
32         none                                           nominal
33 to 63   code - 32 units on the slow line               heavier by (code - 32) steps
0 to 31    32 - code units of five times the size on      lighter by (32 - code) steps
           the fast line
=========  =============================================  ==========================

The fast line runs at five times the current of the 160 ps group (45 against 9 mirror fingers in bias_gen), so its units are five times larger and the steps are equal both ways. At code 32 every capacitor is off on both lines, and the off-state load of the two banks is in the same ratio, so it delays both lines alike and leaves D1 untouched.

Every bench but msb drives code 32. The msb bench finds each die's code as the host's test would (Mismatch, below).

Circuit
-------

Each capacitor is an NMOS varactor with its gate on the timed node and its source and drain on a control line. With the control line low, the channel is held while the node ramps from vdd down to the detector's trip, and the varactor adds its gate capacitance. With the control line at vdd no channel forms, and only the overlap and depletion charge remains, about a third of the on-state charge. A unit is one finger of 0.15/0.26 µm, which adds about 6.2 ps to D1 at tt in the fine range (Record against the code, below).

While the node ramps, the channel charge of every connected finger flows through the control line's driver. A kit gate alone lifted the line of the 80-finger bit by tenths of a volt on the fast ramp, and code 16 came out 8.8 ps below code 15. Each line is therefore driven by a kit buffer whose strength follows the bit (buf_1 to buf_16), so every bit lags by the same small fraction and the binary ratio holds.

Ports
~~~~~

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
xs        inout      timed node of D1's first slow unit
xf        inout      timed node of D1's first fast unit
trim0..5  input      trim code, offset binary, static
vdd       inout      supply
vss       inout      ground
========  =========  ==================================================

Devices
~~~~~~~

==============  =====================  ==  ==========================================================
Device          W/L (µm)               ng  Reason
==============  =====================  ==  ==========================================================
MS0 to MS4      0.15/0.26 a finger     1..16  slow line bits, one unit a finger
MF0 to MF4      0.15/0.26 a finger     5..80  fast line bits, five times the slow bit
MF5             0.15/0.26 a finger     5   the step from code 32 to 31
MS5             0.15/0.26              1   never on, the slow bank's copy of MF5
xs0 to xs4      sg13g2_nand2_1             slow bit on for trim5 and its bit
xf0 to xf4      sg13g2_or2_1               fast bit on for neither trim5 nor its bit
xbs, xbf        sg13g2_buf_1 to _16        drivers, strength as the bit
==============  =====================  ==  ==========================================================

Record against the code
-----------------------

RECORD

Mismatch
--------

MISMATCH
