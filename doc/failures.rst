Design failures
===============

Each note gives what was seen, its cause and the fix. Figures name the bench and corner that gave
them. All runs are on schematics.

Input stage cascode
-------------------

The plan asked for the DI drain to sit 4 UT above its source, which needs a cascode about 20 times
wider than the DI. At 24 um the cascode's drain-to-gate tunnelling, about 3.3 pA per um of width at
1 V and 85 C, put 81 pA onto ``vb`` and the node at fast_hot. The cascode is now 1 um wide and 1 um
long, and the DI drain sits 1.3 to 2 UT above the pin. The cost is drain sensitivity: the detector pin
moves 1.6 to 2.5 mV for 0.5 V of node swing (``input_leakage``, ``det_slope_mv``).

Pin step with the node away from VRESET
---------------------------------------

Through that drain sensitivity the reference pin stepped 0.73, 0.37 and 1.13 mV at the ``cal`` edge
(typ, slow_cold, fast_hot) when ``input_pin_step`` held the node at 0.75 V. In the channel ``cal`` and
``run`` switch only while the node is held at VRESET, where the step is 0.0003 mV or less. The bench
now holds the node at VRESET.

Node leakage
------------

At fast_hot the node current other than the detector's reaches 4.1 pA at single node voltages, from
the gate tunnelling of the on steering switch and the n-well junctions of the off ones. What moves
the packet is its mean over the ramp. With a reset switch 0.3 um wide that mean was 1.95 pA at
fast_hot, against 1.25 pA. The reset switch is now of minimum width (0.15 um), and the mean is
0.33 pA (``input_leakage``, ``leak_ramp_pa``).

Master and bias branch ratios
-----------------------------

At fast_hot ``vb`` is only 15 mV, so the diode master runs below 1 UT of drain voltage and carries
about 40 % of its saturated current. The master is therefore 12 DI fingers rather than 9, which keeps
the detector pin between 63 mV at 0.5 nA (fast_hot) and -56 mV at 10 nA (typ). Drain-induced barrier
lowering adds about 65 % at L = 1 um, so the branch that makes ``vbp`` and ``vbn`` is three masters
rather than five. It carries 92, 73 and 264 nA (typ, slow_cold, fast_hot).

Node steering at slow_cold
--------------------------

A minimum PMOS node switch at slow_cold passes only 6.9 nA with the node at 0.50 V, and 54 nA at
0.55 V. At slow_cold the node must therefore stay above about 0.52 V at 10 nA, which holds while the
search ends above code 9. This has not been changed.

Off switches at low supply and high temperature
-----------------------------------------------

At AVDD 1.08 V the off PMOS switches, gated at AVDD with a source at VRESET, are held off by 30 mV
only. ``input_leakage`` at fast_hot and 1.08 V measures a mean node leakage of 283 pA over the ramp,
over half of the 0.5 nA signal. This is open. A boost of the off level, or a VRESET at least 0.27 V
below the lowest AVDD, would fix it.

Trim ladder switch tree
-----------------------

An NMOS-only tree could not pass a tap near 0.6 V at slow_cold, where the gate is at 1.08 V and the
source sees body effect. ``trimdac_steps`` gave steps of 2.2 to 6.1 mV, and code 31 reached only
0.607 V after 1 us. Each switch is now a transmission gate driven by the line and its complement,
which gives 4.79 to 5.03 mV steps and 0.627 V at code 31.

Comparator topology
-------------------

A mirror-loaded first stage with a class-A second stage was too slow at 2 to 3 uA. Its
high-impedance node must swing about 0.5 V on tens of nA of imbalance, which takes about 50 ns. The
first stage now has diode loads and drives a push-pull mirror output stage, which draws only the tail
current at idle. ``comparator_delay`` gives a lag of 6.0, 5.4 and 6.7 ns behind the static trip point
(typ, slow_cold, fast_hot). With both sides of the output inverter starved, the PMOS starve device
moved ``vbp`` by 20 mV near the crossing and shifted the trip by about 8 ns at fast_hot. Only the
pull-down is starved now, and the comparator does not use ``vbp``.

The systematic offset moves from 0.2 mV at typ to 4.6 mV at fast_hot, so the plain delay from the
threshold is negative at fast_hot (-2.4 ns). The calibration absorbs the offset. The comparator row
is therefore taken on the lag behind the static trip point.

NMOS mirrors in this kit
------------------------

An NMOS mirror's current rose about 40 % from 0.3 to 0.6 V of drain voltage at L = 0.5 um, and 5 um
fingers carried 45 % more current per width than 1 um fingers. The comparator tail uses 1 um fingers
like the ``vbn`` reference, and the output-stage pull-down ratio is 2.5 rather than 3 to cancel the
systematic offset.

One-shot
--------

A switched current source of L = 2 um either shared charge onto the delay node (switch on top) or
kicked ``vbn`` by 30 mV (switch below). The starve device now drives the delay node directly, with
its switch below the source.

With blanking set by ``rst`` and a fast re-arm path, the re-arm fell before ``rst`` was
established, which gave pulses of about 1 ns. The trigger is now held by ``rst``, and the re-arm falls
slowly. The same design had a stable state at fast_hot, with the comparator, re-arm and delayed
signal high and ``rst`` low, which the operating point found and which never fired. Blanking is now
set by the delayed signal, so that state cannot hold.

In the loop each reset kicked ``vbn`` by about 12.5 mV through the comparator tail, which shortened
the pulse from 5.2 to 5.6 ns in ``oneshot_pulse`` to 3.9 to 4.4 ns in ``oneshot_glitch``. ``vbn``
now has 200 fF of cmim in ``tally_bias``.

Controller outputs in d_cosim
-----------------------------

The d_cosim glue that vlnggen writes tests output bits with a 32-bit shift, so bits 32 to 36 of a
37-bit output vector copied bits 0 to 4. A smoke run read a count of 40980 instead of 20. The wrapper
now has two output vectors, ``out_count[17:0]`` and ``out_lines[18:0]``. Verilator lists them in
declaration order, so a deck still names the 37 nodes in one order, and ``make cosim`` checks that
order in the generated port table.

Calibration timer resolution
----------------------------

A whole-cycle timer whose trial starts on a rising edge can place the decision boundary only at
whole cycles. With the release on the rising edge it sat at 159.0 cycles instead of 159.44. That gave
packet errors of -0.76 to +0.21 %, and only 91 of 121 points of the controller bench's trim sweep
landed within half a step. ``hold``, ``run``, ``cal``, ``ready`` and ``sleep`` now move on the
falling edge, which puts the boundary at 159.5 cycles. All 121 points land within half a step
(``logic``).

Bench clock
-----------

A pulse clock on the analog side costs about 40 time points a cycle over the whole circuit, because
each of its four corners restarts the time step at a tenth of the edge. That took the channel bench
to about 7.7 minutes of one core and ``lowcurrent`` to about 22, against the 8-minute limit. An XSPICE
oscillator costs the same when its edges reach the analog side through a bridge. The clock reaches
only the controller, so the benches now clock the controller from an event-domain oscillator. The
analog side then steps only when a control line or the node moves, about 170 points a microsecond.
The plan's clock source with 200 ps edges and a series resistance is therefore not modelled, and
this stands in ``signoff/pending``.

Steering lines swapped in the channel netlist
---------------------------------------------

``tally_channel`` first passed the ``cal`` lines to the front end's ``run`` ports and the reverse.
The channel bench still calibrated and counted, because it calibrated on the detector and counted the
reference, both at 10 nA. ``lowcurrent`` exposed it: its 0.5 nA packets read 2695 e-, with the node
discharged at 10 nA in both phases. The instance now follows the front end's port order, and so does
``overload``, which had the same slip.

Second pulse from a numerical latch flip
----------------------------------------

The channel bench at typ showed pairs of reset pulses 68 to 70 ns apart, inside the blanking, at four
crossings out of about sixty. One pair fell in a search trial and cleared a bit that should have been
kept, and one fell in the frame, which gave 21 counts and a packet of 59960 e-. Saving the one-shot's
nodes showed that a step of 0.61 ns, retried after a rejected step of 12.8 ns, moved the trigger from
1.2 V to 0.03 V with the comparator output and the re-arm both low. The trigger and ``rst`` hold each
other during a pulse, so with the comparator low they form a latch with two stable states, and the
solver settled in the wrong one. Nothing in the circuit drove it there. With a maximum step of 10 ns
instead of 20 ns the same deck gave no pair, in the same CPU time, and options ``trtol=1`` and
``newtrunc`` changed nothing. The channel decks now use 10 ns, and the row ``one_pulse_per_crossing``
counts pulse intervals shorter than the blanking over every channel run, so a return fails.

Time step collapse
------------------

Channel runs stopped with 'timestep too small' (a step of 2.5e-20 s) at 3.7, 43.3 and 63.7 us at typ
and at 84.8 us in ``lowcurrent``, at a comparator crossing or a control line edge. ``minbreak`` did not
help, trapezoidal integration and a default ``reltol`` failed sooner, and tighter ``abstol``, ``vntol``
and ``chgtol`` passed in 8.7 minutes of one core. Gear integration with ``reltol=1e-4`` and the 10 ns
maximum step of the note above ran the same deck to its end.
