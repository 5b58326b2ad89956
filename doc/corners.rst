Corner crossings
================

Sign-off runs every bench at tt, slow_cold and fast_hot. The specification's ranges also allow slow silicon when hot, fast silicon at the low supply, fast silicon when cold, and passives that move against the transistors. Each block's shortest bench was run once at these crossings, outside CI, with the corners defined in ``benches/crossings.toml``:

.. code-block:: text

   signoff sim benches/crossings.toml BENCH --corner CORNER

========================= ======= ====== ====== ==========
Corner                    Process Supply Temp.  Passives
========================= ======= ====== ====== ==========
slow_hot                  ss      1.08 V 85 C   wcs
fast_hot_low              ff      1.08 V 85 C   bcs
fast_cold                 ff      1.32 V -40 C  bcs
slow_bcs                  ss      1.08 V -40 C  bcs
fast_wcs                  ff      1.32 V 85 C   wcs
========================= ======= ====== ====== ==========

Results
-------

The delay unit is measured on the pair bench, which biases each group through an ideal replica copy (delay_unit.rst), so these figures hold the unit alone. The arbiter and the stage are measured on their own benches (arbiter.rst, swap_mux.rst), and the bias loops on the bias_loop bench.

=============================== ======== ============ ========= ======== ========
Figure                          slow_hot fast_hot_low fast_cold slow_bcs fast_wcs
=============================== ======== ============ ========= ======== ========
fast unit, fine (ps)            152.2    102.9        87.1      152.1    83.9
80 ps pair, fine (ps)           80.8     69.8         81.8      98.0     73.2
ratio80                         4.054    3.994        3.923     3.910    4.214
ratio20                         5.100    4.090        3.626     4.547    3.911
20 ps to 80 ps group ratio      0.200    0.238        0.257     0.216    0.252
output rise, fast unit (ps)     29.6     19.9         13.5      26.9     15.3
arbiter resolution, 1 ps (ps)   460      262          158       534      175
arbiter resolution, 5 ps (ps)   371      213          128       403      141
arbiter resolution, 10 ps (ps)  332      191          114       350      125
residual lost, 5 ps apart (ps)  1.99     -0.03        -0.10     4.48     -0.01
residual lost, 10 ps apart (ps) -0.18    -0.07        -0.19     0.36     -0.16
stage latency, lagging (ps)     462      292          192       458      208
bias loop phase margin (deg)    85.1     85.3         85.2      85.6     85.1
=============================== ======== ============ ========= ======== ========

The pair bench and the stage bench contain no passive device, so slow_bcs repeats slow_cold and fast_wcs repeats fast_hot for them. The bias loops' figures at slow_hot and fast_hot_low were taken before the bias generator's master went from 38 to 44 fingers (bias_gen.rst), and those at the other three crossings after it.

Findings
--------

The arbiter, the hold pair and the bias loops work at every crossing. The hold pair loses at most 2 ps of a 5 ps residual at slow_hot, inside the 0.5 LSB allowed at slow corners, and every loop keeps at least 85 degrees.

The delay unit misses its ratio target at two crossings. At slow_hot its 20 ps pair comes out short (16.1 ps against 80.8/4), so ``ratio20`` is 5.10 and the group ratio 0.200, for the same reason as at slow_cold: the 2u/0.13u switch cannot carry the fast current at 1.08 V, and the fast unit runs below its current (delay_unit.rst, Limits). At fast_cold ``ratio20`` is 3.63. The 20 ps group carries 3 of 127 LSB, so these move the full-scale ratio by about 2%, but they move the widths of codes around D6 and D7 by up to 0.6 LSB. The crossing stays open on the pending list (corner_crossings) until the switch is widened with the unit's input load.
