Design notes
============

Each entry is a failure met while building the converter and its benches, with its cause and the fix. Failures inside one block are kept on that block's page: the delay unit's departures from 1/I scaling in delay_unit.rst, and the first bias generator's range step in bias_gen.rst.

Bench drivers wired backwards
-----------------------------

The first benches drove START, STOP, rearm and coarse through kit inverters written with the input first. The kit's standard-cell subcircuits list the output first (``Y A VDD VSS``), so every driver fought its own source, and the bias lines sat at meaningless levels. Every kit-cell instance in the benches and upper levels now lists the output first.

Operating point of the whole converter
--------------------------------------

With rearm low at time zero the two edge latches have two stable states, and ngspice's operating point failed through gmin and source stepping and then ran 7 minutes before the transient operating point also failed. Every bench now starts with rearm high, so the latches are cleared and the operating point is unique. It then converges through source stepping in about 30 s.

Time step of the long transients
--------------------------------

ngspice limits the time step to the print step when no maximum is given. A 1 us sequence at a 50 ps step had used 27 CPU minutes before it was stopped. The transients now give a maximum step of 1 ns, and the edges are still resolved by the truncation-error control and the sources' breakpoints.

Results lost between analyses
-----------------------------

Vectors made by ``let`` belong to the plot that was current, and a later ``tran`` makes a new plot current, so the fine-range weights were gone when the coarse ratio was formed. Values that must outlive an analysis are kept in ``set`` variables. signoff also removes braces from ``{$k}`` outside quotes, so node names built from loop variables are made inside quotes.

Hold chain against arbiter resolution
-------------------------------------

The arbiter needs 255 ps at tt and 514 ps at slow_cold to resolve a 1 ps difference (arbiter.rst). The hold chain of each swap stage is four inv_1, an inv_2 and an inv_4, about 200 ps at tt. For residuals of a few ps at tt, and up to a few tens of ps at slow_cold, the grant reaches the multiplexer after the leading edge. The gated multiplexer then holds both edges until the grant, so the residual is lost and the error is at most that residual. A hold chain long enough for slow_cold with the design review's 30% margin (about 750 ps) would add about 3.5 ns to the conversion time, which the 10 ns limit does not allow with the present delay units. The hold chain stays short until the units are faster, and the resulting code errors at slow_cold are part of the open corner work.

Per-stage excess weight
-----------------------

The weights bench at tt gives D1 to D7 as 1798, 890, 459, 252, 143, 64 and 44 ps (mean of both decisions). A stage of N pairs weighs about N times 111 ps plus 28 ps, and the 20 ps stages show the same excess. The excess is the sum of three slope terms that the equalizer was meant to cancel: a slow line's first unit is driven by the multiplexer's sharp edge and runs faster than inside the line, the fast line's first unit does the same by less, and the equalizer after a slow line is driven by a slow ramp and runs slower than after a fast line. The terms cancel only if a unit's sensitivity to its input slope is the same at every bias, and it is not. The short stages are therefore heavy, so D4 to D7 together weigh 17.5 LSB against 15 LSB for D3, and code 79 has a negative width. This is the INL of about 2 LSB that the sequence and agreement benches see (function_typ misses by 0.1 LSB in the fine range).

Attempts on function_typ, each run with ``signoff sim signoff/rostime.toml agreement --corner tt`` on a copy of the tree:

1. Present design: fine range 1 failed conversion (code 90, 2.10 LSB from the line), coarse range none.
2. One extra unit in each line of every stage, a fast unit at the end of the slow line and a 20 ps group unit at the end of the fast line. The lines keep equal lengths, and each stage gains a negative weight of one 20 ps pair, close to the excess. The fine range then converts with no failure (codes 0, 15, 40, 66, 91, 117, 142, 165), but the coarse range fails twice (2.09 and -2.84 LSB from the line), because the 20 ps pair and the excess do not scale alike with the range. The change was not kept. It would also have added about 0.85 ns to the fine conversion time at tt.
