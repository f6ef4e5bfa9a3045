Design failures
===============

Each note gives what was seen, its cause and the fix. Figures name the bench and corner that gave
them. The notes up to the front end's layout are on schematics; those under that heading are on the
drawn and extracted front end.

Input stage cascode
-------------------

The plan asked for the DI drain to sit 4 UT above its source, which needs a cascode about 20 times
wider than the DI. At 24 um the cascode's drain-to-gate tunnelling, about 3.3 pA per um of width at 1
V and 85 C, put 81 pA onto ``vb`` and the node at fast_hot. The cascode is now 1 um wide and 1 um
long, and the DI drain sits 1.3 to 2 UT above the pin. The cost is drain sensitivity: the detector
pin moves 1.6 to 2.5 mV for 0.5 V of node swing (``input_leakage``, ``det_slope_mv``). Making the DI
6 um long, so that the cascode is twenty times its W/L, raised the DI drain only from 1.65 to 1.85 UT
at typ and left the slope at 1.5 mV. The 1 um cascode needs about 55 mV more gate drive than the long
DI at the same current density.

Pin step with the node away from VRESET
---------------------------------------

Through that drain sensitivity the reference pin stepped 0.73, 0.37 and 1.13 mV at the ``cal`` edge
(typ, slow_cold, fast_hot) when ``input_pin_step`` held the node at 0.75 V. In the channel ``cal``
and ``run`` switch only while the node is held at VRESET, where the step is 0.0003 mV or less. The
bench now holds the node at VRESET.

Node leakage
------------

At fast_hot the node current other than the detector's reaches 4.1 pA at single node voltages, from
the gate tunnelling of the on steering switch and the n-well junctions of the off ones. What moves
the packet is its mean over the ramp. With a reset switch 0.3 um wide that mean was 1.95 pA at
fast_hot, against 1.25 pA. The reset switch is now of minimum width (0.15 um), and the mean is
0.33 pA, and 0.23 pA once the node switches became transmission gates (``input_leakage``,
``leak_ramp_pa``, fast_hot).

Master and bias branch ratios
-----------------------------

At fast_hot ``vb`` is only 15 to 28 mV, so the diode master runs with about 1 UT of drain voltage and
carries well under its saturated current. The master is therefore 12 DI fingers rather than 9, which
keeps the detector pin between 54 mV at 0.5 nA (fast_hot) and -59 mV at 10 nA (typ). With the master
at L = 1 um, drain-induced barrier lowering made the branch that mirrors it into ``vbp`` and ``vbn``
carry 92, 73 and 264 nA (typ, slow_cold, fast_hot). The DI, the master and that branch are now 6 um
long, and the branch carries 77, 68 and 141 nA (``bias_levels``, ``loadp_ua``).

Node steering at slow_cold
--------------------------

A minimum PMOS node switch at slow_cold passes only 6.9 nA with the node at 0.50 V, and 54 nA at
0.55 V, and its threshold mismatch decides how far down the node can go. In the channel bench at
slow_cold two of five mismatch samples calibrated on the reference path to code 15, while the
detector path's switch could not carry 10 nA near the bottom of the ramp. Their packets read 69513
and 79099 e-, and ``overload`` at slow_cold and 1 uA gave no tick at all. Each node switch is now a
transmission gate, with an NMOS on ``run`` or ``cal`` beside the PMOS. ``input_leakage`` at slow_cold
then holds 510 mV across the input stack at 10 nA with the node at 0.46 V, where it had collapsed.

Off switches at low supply and high temperature
-----------------------------------------------

At AVDD 1.08 V the off PMOS switches, gated at AVDD with a source at VRESET, are held off by 30 mV
only. ``input_leakage`` at fast_hot and 1.08 V measures a mean node leakage of 425.6 pA over the
ramp, most of the 0.5 nA signal. This is open after one attempt, with 425.6 pA as its figure. A boost
of the off level, or a VRESET at least 0.27 V below the lowest AVDD, would fix it. The revision
lowered VRESET to 0.85 V and made the node switches NMOS only (see the notes on the revised front
end), and the row is met.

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

With blanking set by ``rst`` and a fast re-arm path, the re-arm fell before ``rst`` was established,
which gave pulses of about 1 ns. The trigger is now held by ``rst``, and the re-arm falls slowly. The
same design had a stable state at fast_hot, with the comparator, re-arm and delayed signal high and
``rst`` low, which the operating point found and which never fired. Blanking is now set by the
delayed signal, so that state cannot hold.

In the loop each reset kicks ``vbn`` by about 12.5 mV through the comparator tail, which shortens
the pulse from 5.2 to 5.6 ns in ``oneshot_pulse`` to 3.9 to 4.4 ns in ``oneshot_glitch``, still
within 3 to 6 ns. A 200 fF cmim on ``vbn`` evened this out, but it slowed the recovery of ``vbn``
after power-down. The comparator then ran at about half its tail current at the release, and the
first packet after wake grew from 3.5 to 6.8 % short at typ. The capacitor was removed.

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
to about 7.7 minutes of one core and ``lowcurrent`` to about 22, against the 8-minute limit. An
XSPICE oscillator costs the same when its edges reach the analog side through a bridge. The clock
reaches only the controller, so the benches now clock the controller from an event-domain oscillator.
The analog side then steps only when a control line or the node moves, about 170 points a
microsecond. The plan's clock source with 200 ps edges and a series resistance is therefore not
modelled, and this stands in ``signoff/pending``.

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
``newtrunc`` changed nothing. The channel decks took a 10 ns step, and later 5 ns (see the next
note). The row ``one_pulse_per_crossing`` counts pulse intervals shorter than the blanking over every
channel run, so a return fails.

Time step collapse
------------------

Channel runs stopped with 'timestep too small' (a step of 2.5e-20 s) at 3.7, 43.3 and 63.7 us at typ
and at 84.8 us in ``lowcurrent``, at a comparator crossing or a control line edge. ``minbreak`` did
not help, trapezoidal integration and a default ``reltol`` failed sooner, and tighter ``abstol``,
``vntol`` and ``chgtol`` passed in 8.7 minutes of one core. A 10 ns maximum step still left 5 of 24
long runs of a whole ``signoff run`` stopped in this way. On one of them (typ, sample 5, at 32.7 us)
longer delays in the input bridges failed at the same point, while edges of 1 ns instead of 100 ps on
the output bridges, or a maximum step of 5 ns, each ran it to the end in about the same CPU time. The
control lines now have 1 ns edges, which is also nearer a small gate driving 2 kOhm and a gate, and
the channel decks use a 5 ns maximum step. Two of 15 channel runs still stopped (slow_cold sample 2
at 25.1 us, fast_hot sample 1 at 17.1 us), each as the comparator output rose through the one-shot's
input threshold, where the trigger and ``rst`` regenerate on nodes of 0.2 to 0.5 fF. Wire estimates
of 1 fF on the one-shot's gate outputs and the comparator output, and 0.5 fF on its stack nodes, ran
both decks past those points, but the next whole run stopped three other runs, and the pulse grew to
6.6 ns at slow_cold. Those loads were taken out again. A hundred Newton iterations a time point
instead of ten (``itl4``) stopped at the same instants, and the step reported is the minimum step
over eight, so Newton fails at every step size there. ngspice records no cause and no node. This is
open: in the first build's whole signoff run, 2 of 15 channel runs stop (fast_hot sample 1 at 17.1 us,
slow_cold sample 2 at 25.1 us), and ``packet_10n`` stands in ``signoff/pending``. The revised loop
reproduced the stop in a short deck, see 'Time step collapse in the revised loop' below.

First packet after wake
-----------------------

``wake`` at typ gives a first packet 6.8 % short of the steady one (928 against 995.5 ns), against 1
%. In power-down the detector is dumped to VRESET, so its cascode drain sits at 1.05 V, while in
counting the drain follows the node and averages about 0.8 V. Through the DI drain sensitivity of the
note on the input stage cascode, the 1 pF detector pin settles 0.9 mV apart in the two states (-59.2
against -58.3 mV). After the release the pin relaxes with a time constant of about 3.4 us, and the
charge that it gives up is drawn from the node, so the node falls up to 14 % faster at first. Two
more causes were found by saving ``vb`` and ``vbn``. Cutting the bias branch in power-down drops the
drain of its 10.8 um mirror device from 0.72 V to 0, which kicks ``vb`` by -2.9 mV through the
overlap, and the release kicks it back by 3.2 mV. ``vb`` then recovers through the master in about 1
us, and the pin follows it. ``vbn`` also recovered slowly while it carried 200 fF (see the note on
the one-shot). A trial cascode bias ``vbc``, stacked on the master in the same current, cut the pin's
drain sensitivity from 1.5 to 0.17 mV at typ and to 0.71 mV at fast_hot, but moved the first packet
only from 7.1 to 6.8 %, and it left the cascode in triode at slow_cold with the node at 0.46 V. It
was not kept. The plan budgets 0.3 % for this disturbance, which needs about thirty times less drain
sensitivity: a higher cascode bias than ``vb``, a second cascode, or a gain-boosted cascode. None of
these is built yet, and the row is open after three attempts. Attempt 1, with 200 fF on ``vbn``: 7.1
% at typ, 21.0 % at slow_cold, 2.7 % at fast_hot. Attempt 2, the trial ``vbc``: 6.8 % at typ. Attempt
3, without the capacitor on ``vbn``: 3.95 % at typ, 2.74 % at slow_cold and 3.29 % at fast_hot in the
first build's whole signoff run, so the best figure was 2.74 %. The revision gave the cascode its own bias ``vbc``, fed
``vb``, ``vbc`` and the switched branch from masters of their own, and narrowed the DI and the cascode
to single 0.15 um fingers. ``wake`` then gives 0.25, 0.014 and 0.004 % (typ, slow_cold, fast_hot), and
the row is met.

Pins left unsettled by the operating point
------------------------------------------

Two of five mismatch samples at slow_cold calibrated to code 15 with packets of 72685 and 74235 e-,
where the nominal run needed code 31. Their first trial read eight packets about 17 % fast, with
intervals growing from 599 to 777 ns. In both runs the operating point had failed (gmin and source
stepping), and ngspice's transient stand-in of a few nanoseconds had left the reference pin at -120 mV
and the detector pin at -109 mV, against about -48 mV settled. The 1 pF pins then settled during the
first trial, with a time constant of about 3.4 us at 10 nA. Without the trim ladder the same operating
point converged, so the rppd ladder is what upsets it. Nodesets, a smaller gmin, KLU and more
iterations did not help, and a 1e15 Ohm shunt on every node fixed one seed but broke four others. Every
simulation now gives the transient stand-in 400 us (``optran`` in ``signoff/tally.toml``), which
settles both pins to -48.4 mV in 24 s of CPU where it is needed.

Detector settling in ``lowcurrent``
-----------------------------------

``lowcurrent`` at fast_hot gave a match of 3.94 %, with 10 nA packets 2.7 % above those of the
channel bench at the same corner. The detector pin moves about 100 mV when the current steps from 0.5
to 10 nA and settles with a time constant of about 4 us at 85 C, so 20 us after the step it still
drew about 0.17 nA from the node. The measurement now waits 35 us, and the deck runs to 218 us.

Trim range
----------

With a cmim of 14.9 fF the typical corner calibrated to code 31 with a packet of 70535 e-, because the
comparator's input pair and the switches add about 10 fF to the node instead of 5. At 11.1 fF the
search landed on codes 18 (typ), 10 (fast_hot) and 31 (slow_cold), and one slow_cold seed needed a
code above 31 (64002 e- at 31). The cmim is now 10.6 fF, which moves every corner down by about three
codes. Over five seeds the search now lands on codes 10 to 18 (typ), 27 to 31 (slow_cold) and 2 to
10 (fast_hot), so the plan's spare of four codes at each end is kept at neither extreme corner.

Revised front end
=================

The notes below come from the revision after the first build: VRESET 0.85 V, VREF 0.275 V, a
PMOS-input comparator, a cascode bias of its own and the reference switched in by the bench.

PMOS junctions on the node
--------------------------

At fast_hot and 1.08 V a minimum PMOS with its gate at AVDD and one terminal on the node gave 1.5 pA
with the node at 0.27 V: 0.7 pA of channel, 0.6 pA of gate-edge junction and 0.3 pA of gate overlap.
An off NMOS half, 0.27 V above its gate, gave only 0.2 pA. The node and dump switches are therefore
single minimum NMOS devices, and the reset switch is the only PMOS left on the node. An NMOS node
switch with its gate at AVDD still carries 10 nA, because the cascode drain sits below the node near
VRESET and the switch then acts as a second cascode.

Wide cascode fingers on the node
--------------------------------

A cascode of twelve 0.15 um fingers (1.8 um in all) drew 5 pA from the node at 0.85 V at fast_hot
through drain-to-gate tunnelling. The cascode is now one finger, and the ``vbc`` master is nine such
fingers in series.

Drain sensitivity of wide fingers
---------------------------------

A 1 um wide finger moves its source 15 to 20 mV per volt of drain at 10 nA even at L = 6 um, so two
stages of them gave 0.3 to 1.1 mV/V at the detector pin. With 0.15 um fingers for the DI and the
cascode the pin moves 0.08 to 0.16 mV/V (``input_leakage``, ``det_slope_mv_per_v``).

Reference switch-in kicked vb
-----------------------------

With DI_ref at 0.15/10 um and a 4 nA master on 1 pF, switching the reference in pulled ``vb`` down
by 0.28 mV through DI_ref's channel charge. The reference pin was then 0.14 mV from its final level
12.3 us later at typ, recovering with a time constant of 7 us. The DI is now 6 um long, the ``vb``
master carries 8 nA, and ``vb`` has 5 pF. ``input_pin_step`` gives 0.008 to 0.017 mV at 12.3 us.

False operating points in the leakage sweep
-------------------------------------------

With the default gmin, points of the dc sweep in ``input_leakage`` that needed gmin stepping settled
in a false state: the bias read 10 pA short, ``vbc`` 40 uV low, and the pin slope 0.33 instead of
0.10 mV/V at typ. With vntol = 1e-10 the slow_cold operating point broke Kirchhoff's current law by
711 nA. The bench uses gmin = 1e-15 and vntol = 1e-9.

Reset at slow_cold
------------------

A minimum PMOS reset switch alone from 0.85 V left the node 10 mV short after a 3 ns pulse at
slow_cold. A 0.3 um PMOS raised the mean node leakage at fast_hot and 1.08 V to 3.4 pA. A minimum
NMOS half beside the PMOS, driven by an inverter of the reset gate, leaves 2.1 mV after 3 ns and under
1 mV after 4 ns (``input_pin_step``, ``reset_residual_mv``).

Cut switch leakage in power-down
--------------------------------

One minimum cut switch in the ``vbp`` branch leaked 0.5 nA at fast_hot in power-down, and
``bias_levels`` read 20.62 nA against 21. Two in series give 20.25 nA.

Bias splitters at fast_hot
--------------------------

IBIAS is split into the ``vb`` master, the ``vbc`` master and the switched branch's master by PMOS
devices with their gates at AVSS and their wells at the ``ibias`` pin, so the split draws nothing
from AVDD. Single 10 um splitters held ``ibias`` only 1.6 UT above ``vbc`` at fast_hot. Each is now a
stack of four, since the kit's PCell allows at most L = 10 um.

Comparator speed
----------------

With a diode-loaded first stage, a push-pull stage that idles at the rail and one inverter starved at
200 nA, ``comparator_delay`` lagged 17.3 ns at typ. The stage had to slew about 0.45 V on tens of nA,
and the starved inverter added about 10 ns. Cross-coupled half loads and a current gain of three in
the stage cut the lag. The first inverter now runs at 0.9 uA at the load's current density and drives
a minimum output inverter, and the lag is 7.1 to 9.9 ns over the corners and crossings.

Comparator offset over corners
------------------------------

With the stage idling low, the pull-up mirror worked at 0.1 to 0.7 V more drain voltage than its
diode, and the fold at up to 0.4 V more. Offsets ran from -8 mV at slow_cold to +14 mV at fast_hot,
which would have spent about five codes of the trim range. The fold's drain now sits under a cascode
gated by the tail, and the first inverter's NMOS runs at the load's current density. The offset is
-2.85 to +3.15 mV (``comparator_delay``, ``offset_mv``).

Comparator mismatch
-------------------

With NMOS mirror fingers of 0.3 by 0.3 um the offset over 30 seeds at typ was 18 mV sigma, against
17.2 mV for the first build's comparator. Fingers 0.45 um long give 12.1 mV for 0.5 ns more lag.

Comparator gate current on the node
-----------------------------------

At fast_hot the input device draws up to 2.5 pA from the node at VRESET. A 1/0.13 um pair gave a mean
of 0.96 pA over the ramp, and 1.5/0.18 um gave 1.45 pA. The 1/0.3 um pair gives 0.73 pA, and the node
total with the input stage and the integrator is -0.24 pA (``input_leakage``, fast_hot).

Comparator sleep current
------------------------

The first sleep scheme drew 32.6 nA at fast_hot, because NMOS devices 0.45 um long leak about 13 nA
per um with their drain high. Series cuts on the fold, the inverter and the output, and two cuts on
the tail, bring the settled figure to 3.0 nA. Opening the tail cut kicks ``vbp``, and the bench's
ideal reference takes about 1 us to recover, so ``comparator_delay`` reads the sleep current 1.9 us
after sleep.

One-shot latch flip reproduced
------------------------------

In a loop of comparator, one-shot and integrator at fast_hot, the first build's one-shot gave pulse
pairs 107 ns apart with ``cmp`` low. Its blanking was only about 107 ns there, because ``late``
lasted 0.4 ns once ``cmp`` had fallen, so ``armed`` emptied only halfway. The one-shot now has no
regenerative loop. The trigger fills a delay node at once, a starved sink empties it, and the charge
on that node holds the pulse, while ``ready`` ends the trigger. The delay node empties ``armed``
completely.

Operating point with the controller outputs at zero
---------------------------------------------------

``lowcurrent`` at fast_hot and 1.08 V read a 0.5 nA packet of 52645 e- against 62341 e- at 10 nA, a
match of 15.6 %. Saving the pins showed the detector pin at -1.6 mV at the start of the run, rising
to 48 mV by 97 us, against 55 mV settled. ngspice finds the operating point before the co-simulated
controller is first evaluated, so every control line was at 0 there. The node and dump switches are
NMOS only, so with ``run`` and ``run_b`` both low the DI had no drain path, and the pin then settled
with a time constant of about 40 us at 0.5 nA, into the packets. The lines that idle high (``hold``,
``run_b``, ``cal_b``, ``sleep_b``, ``trim[4]`` and ``trim_b[3:0]``) now leave the d_cosim wrapper as
their complement and pass an inverting bridge, so the operating point sees the idle state. The pin
then starts at 55.1 mV.

Time step collapse in the revised loop
--------------------------------------

The revised loop still stopped with 'timestep too small'. ``loop_packets`` reproduces it in 30 us
of 10 nA packets, as an inverter output passes its threshold after the step has grown to about 1.7
ns inside the edge. The node that ngspice names is only the first in netlist order that failed to
converge: it named ``vbn``, with ``vbn`` ideal it named ``vbp``, and then ``avdd``. With the kit's
gate tunnelling off in a test copy of the models, none of 8 runs with the detector current and the
threshold moved slightly stopped, against 7 of 8 with it on. With reltol 1e-4 the nominal runs at
typ and slow_cold stopped, and so did ``lowcurrent`` at typ (47.1 us, with abstol 1e-13), at fast_hot
and 1.08 V (132.9 us, with a supply resistance of 0.5 Ohm) and a 0.5 nA loop at slow_cold (21.5 us).
abstol 1e-13, gmin, chgtol, maxord 1, itl4 50 and a 10 pF decoupling capacitor on AVDD did not
help. A maximum step of 1 ns left 2 of 8 stopped, trtol 1 left 0 of 8 at slow_cold but 2 of 8 at
typ. With reltol 1e-5 all nine loop runs at typ and slow_cold finished, the nominal slow_cold run among them,
for about 5 % more time points. Every deck of the loop and the channel now runs with reltol 1e-5.

A trace of the Newton iterations in ``loop_packets``, with zero-current probes and a debug build of
the kit's PSP103 source, found the mechanism. Newton fails about once a packet at edges where a slow
node drives a fast gate: the comparator output at firing, its first stage about 100 ns before, and
the one-shot's re-arm, where the trigger NAND's inner node, floating at 0.43 to 0.52 V since the
last firing, is discharged. The kit's PSP103 has no voltage limiting, so the first update of a
failed step can throw a node more than a volt past the rails. After a failed step of 1.7 ns or more
the iterates run on to kilovolts, where the gate tunnelling current overflows to NaN, and ngspice
restarts each OSDI device from that last iterate, so every shorter retry fails too. Every stop seen
began with a failed step at least 1.7 ns long, and the named node (``vbn``) is only the first
unknown of the matrix.

ngspice sets trtol to 1 wherever an XSPICE device is present, which keeps the channel decks' steps
short. ``loop_packets`` ran with the default of 7 and now sets trtol 1 as well; at the fast process
and -40 C it then finishes 30 us, where it stopped at 8.9 us. Faster settings were tried and
dropped: a maximum step of 20 or 50 ns stopped 2 and 3 of seven loop runs (three corners, three
seeds and the crossing), trtol 2 or 4 with a 50 ns step stopped 1 and 2 of four; ``xtrtol=7`` in the
channel decks stopped ``channel`` at slow_cold at 33.8 us and ``lowcurrent`` at typ and 1.08 V at
189.5 us; and a 20 ns maximum step gave ``channel`` at typ 48461 time points against 41588. Only
``lowcurrent``, whose 0.5 nA ramps are slow, gains from it (66682 time points against 94461, and a
match of 1.141 against 1.138 %), and it alone keeps a 20 ns maximum step.

Pulse count of the loop deck
----------------------------

``loop_packets`` counted its pulses as the mean of a vector of rising edges times its length, which
can come out as 31.000...01. Its loop over the pulses then ran a 32nd ``meas`` that failed, and
``period_min_ns`` read 0 in some runs of the seeds at typ. The count is now rounded to an integer.
In the ``.ci/run`` of 3f510de the 35th pulse at fast_hot rose 2.3 ns before the run's end at 30 us
and fell after it, so its ``meas`` of the falling edge failed and both rows of the deck gave no value.
The loop now runs over the pulses that fell within the run, as ``reset_residual`` does.

Trim range in the revision
--------------------------

With the cmim kept at 10.6 fF the channel at typ ran out of range at code 0 with a packet of 59282
e-, because the PMOS input pair and the NMOS-only switches put about 3.5 fF less on the node than the
first build's devices. At 14.0 fF the search landed on codes 15, 20 and 6 (typ, slow_cold, fast_hot)
with the first build's short settling wait, and at 14.4 fF with the 12 us wait on codes 17, 22 and 9, and 12 to 20 over five seeds at typ
(``channel``), 17 to 25 at slow_cold and 5 to 11 at fast_hot.

Calibration transfer between the two paths
------------------------------------------

Over five seeds at each corner the packet at 10 nA lay from 62262 to 63417 e-, except slow_cold
sample 1, which gave 63548 e- (+1.68 %) on code 17 against the 1.5 % row. Its tick times in
``channel`` show the search working as designed: eight reference packets took 1.0058 us each at code
17 and 0.9950 us at code 18. The detector path then counted at 1.0182 us on code 17, 1.23 % slower
than the reference path at the same code.

Each path had its own minimum NMOS node switch with its gate at AVDD. Near VRESET that switch runs
as a second cascode, so the cascode drain behind it stops following the node and waits about a
threshold below AVDD until the node comes down to it. The charge of that drain (its junctions and a
1 fF wire estimate) enters the packet only below that level, and the level carries the switch's
threshold mismatch. The calibration times the reference path and counts on the detector path, so the
two switches' mismatch moved the packet. At fast_hot the level lies above VRESET, which is why the
seeds spread least there.

Cutting the wire estimate of that drain to 0.1 fF, as a shared diffusion, left a gap of 0.52 % and a
packet of 63095 e- at slow_cold sample 1, but nominal runs at typ and fast_hot then searched to
codes 13 and 4: the drain no longer pinned at slow_cold moved the corners apart by about four codes,
which the trim margin could not hold. A longer node switch would halve the mismatch, but its gate
current at AVDD gave a node leakage of 9.6 and 4.0 pA at typ and 109 and 45 pA at fast_hot (1 and
0.5 um). Instead both select switches now join on one node device, a minimum NMOS with its gate at
AVDD, common to both paths. The level where the joined wire stops following the node is the same in
calibration and counting, and only the shared diffusion of each cascode drain (0.1 fF of wire) still
depends on its own switch. Slow_cold sample 1 now counts at 1.0099 us against 1.0066 us on the
reference path at code 22 (0.33 %), a packet of 63030 e-. Nominal runs search to codes 19, 22 and 12
(typ, slow_cold, fast_hot). ``input_leakage`` gives 0.81 pA at fast_hot, 0.11 pA at fast_hot and
1.08 V and 0.07 pA at slow_cold, against 1.25 pA. In the ``.ci/run`` of 61de8c7,
the nominal runs and five seeds at each corner give packets from 62278 to 63030 e- and codes from 7
to 26.

Controller outputs before its reset
-----------------------------------

With the lines that idle high inverted at the bridge, ``channel`` at typ, sample 5, stopped with
'timestep too small' at 0.1 ns, at a node of the trim ladder's top segment. The controller's
registers start at 0 and reach reset only on the first clock edges with ``en`` low, so its first
evaluation at 0.1 ns turned ``hold`` off and the trim code from 16 to 0 at once, against the idle
state of the operating point. The d_cosim wrapper now holds every output at 0, which is the idle
state there, for the first three rising clock edges.

Power-down edge with a tight tolerance
--------------------------------------

``pdcurrent`` at fast_hot stopped with 'timestep too small' at 150 ns, where ``sleep`` rises, with
reltol 1e-5, 1e-6, or 1e-5 with trtol 1, and finished with reltol 1e-4. The cause was not found in
this work. ``pdcurrent`` holds the channel in power-down and has no comparator crossing, so it keeps
reltol 1e-4 and reads 28.6 nA.

Front end layout
----------------

The notes below come from runs of single benches (``signoff sim``) on the extracted front end, with
the trim DAC and the bias still schematics.

Drain nodes of the two paths
----------------------------

The first drawing of the input stage ran each cascode drain on a track of its own to its two
switches, and the node device sat at the far end of the switch row. Extraction gave 7.9 fF on
``det_c`` and 6.1 fF on ``ref_c``, and 1.9 fF between ``joined`` and ``ref_c`` against 0.6 fF
between ``joined`` and ``det_c``. While one path counts, its drain follows the node and the other
path's drain sits at VRESET, so the wire between ``joined`` and the idle drain adds to the packet of
one path and not of the other: about 2.5 fF, or 10 % of the node, between calibration and counting.
The block was then drawn mirror-symmetric about the joined diffusion. The cascodes faced each other
across the two select switches, so that ``det_c``, ``joined`` and ``ref_c`` were shared diffusions,
the node device sat under the joined diffusion, and the two drains' tracks shared one height either
side of the axis, with a free track between them and ``vreset``. Extraction gave 2.52 fF on each
drain, 0.64 fF from ``joined`` to each, and equal couplings elsewhere. The drawing that replaced it
for the first packet after wake keeps the symmetry, and its two drains' couplings are equal.

Node capacitance on the drawn blocks
------------------------------------

With the input stage and the integrator extracted and the 14.4 fF cmim, ``channel`` at typ searched
to code 31, the end of the range, and still counted 63583 e- (+1.7 %). ``noise`` at typ gave a node of
25.1 fF against 20.6 fF on the schematic. The extracted wiring that follows the node (the
integrator's node wire 3.1 fF, the input stage's ``int`` 1.1 fF, ``joined`` 2.5 fF and the drains
2.5 fF each, then the comparator's input 1.3 to 1.8 fF) replaced wire estimates of 1 fF a block. With
the cmim at 2.3 um (8.3 fF) the node was 18.7 fF in ``noise`` and ``channel`` at typ searched to code
11, the comparator's lag having dropped with its redrawing; at 2.5 um (9.8 fF) the nominal runs
search to codes 19, 17 and 18 (typ, slow_cold, fast_hot). Below 2.68 um the kit's PCell draws a
TopMetal1 top plate narrower than the 1.64 um rule (TM1.a), so the script's TopMetal1 strip covers
the whole plate. The input stage drawn for the first packet after wake cut the wiring of each drain
from 2.52 to 0.16 fF and of ``joined`` from 2.63 to 0.33 fF, and the cmim is now 2.68 um (11.2 fF),
with which the nominal runs search to codes 17, 21 and 12 and count 62759, 62576 and 62322 e-
(``channel``, typ, slow_cold, fast_hot).

One-shot pulse and blanking
---------------------------

On the extracted one-shot the reset pulse was 10.0 ns at typ (``oneshot_pulse``, 3 to 6 ns) and the
blanking 215 ns, against 4.35 and 171 ns on the schematic. ``delay`` carries 3.2 fF of wiring and
``armed`` 4.6 fF, against estimates of 0.5 fF. The pulse is the sink emptying ``delay``, so the sink
is now 5.5 um in five fingers (550 nA) instead of 2 um (200 nA); six fingers gave 3.51 ns at fast_hot,
close to 3 ns, and five of 1 um gave 5.80 ns at slow_cold, close to 6 ns. The blanking capacitor is now
2.8 um square (12.2 fF) instead of 3.4 um, so that its wiring keeps the blanking at the fast_wcs
crossing, 246.6 ns on the schematic, below 250 ns. In the ``.ci/run`` of 8c6b0e9,
the pulse is 4.21, 5.40 and 4.10 ns and the blanking 160, 129 and 198 ns (typ, slow_cold, fast_hot),
6 % shorter at typ than on the schematic, so the tick rate at 1 and 10 uA (``overload``), which the
blanking sets, rose from 5.05 to 5.38 MHz at typ.

Comparator lag
--------------

The first drawing of the comparator ran every net on tracks across the block, beside ``sleep``,
``sleep_b`` and the supplies. Extraction gave 9.7 fF on ``sharp``, 7.9 fF on ``stage`` and 7 to 8 fF
on ``fold``, ``first`` and ``dp``, against estimates of 0.3 to 1 fF, and ``comparator_delay`` gave a
lag of 15.9 ns at typ against 12 ns. Couplings between nets that swing in opposite directions cost
most: ``sharp`` to ``stage`` cost about 1.75 ns per fF at typ. The comparator is now drawn with each
fast net as short local metal between the rows, each inverter's gate as one poly line from its NMOS
to its PMOS, shared diffusions where devices sit in series or on one node, and the controls contacted
outside the rows. ``sharp`` carries 0.7 fF, ``stage`` 1.7 fF and ``fold`` 1.3 fF, and the lag is
9.08, 7.50 and 10.23 ns (typ, slow_cold, fast_hot).

Packet match on the extracted front end
---------------------------------------

``packet_match`` rose from 1.13, 1.10 and 1.55 % on the schematic to 1.45, 1.31 and 1.74 % (typ,
slow_cold, fast_hot), still within 3 %. The packet at 0.5 nA is the smaller one in both. The part of
each packet that the joined wire and the drains carry grew with their extracted wiring, and the
dead time's share of a period is twenty times smaller at 0.5 nA; which of the two moved the match was
not separated by a run.

Simulation time on the extracted netlists
-----------------------------------------

Magic extracts each finger of a device as a device of its own: the comparator's 25 devices became 81,
mostly the 44 fingers of its tail and starved supply. A 20 us run of the channel deck at typ took
63.7 s of analysis against 43.8 s with the comparator and one-shot as schematics, with 9 % more
iterations and 47 % more device-loading time. ``layout/parallel.py`` joins fingers that share
model, gate, bulk, length and finger width between the same two nets into one device of ng fingers,
with their areas and perimeters summed in the first finger's orientation, which the kit's subcircuit
takes as given when ``as`` is set. The same run then took 50.7 s. ``make extracted`` writes Magic's
netlist and the joined one, and every configuration simulates the joined one through ``extracted``.

Operating point with mismatch
-----------------------------

``channel`` at slow_cold, sample 1, stopped before its first time point: gmin stepping, source
stepping and the transient stand-in all failed ('Transient op failed, timestep too small'). With
``optran 0 0 0`` (no stepping, straight to the transient stand-in) it passed, but 11 of the other 53
transient runs of that ``.ci/run`` then failed; ``optran 1 0 0`` failed 8 of 11 of those. ``optran 0
1 1 100n 400u 0``, which tries the plain iteration before one gmin and one source step, passed the
operating point of all 54 runs, each stopped after 20 ns, and is now the set-up of every
configuration.

Sleep edge of the wake at fast_hot
----------------------------------

On the extracted front end ``wake`` at fast_hot stopped with 'timestep too small' at 67.15 us, the
falling ``sleep`` edge of the wake, 'trouble with node avdd'. It stopped there with reltol 1e-5 and a
maximum step of 5 or 2 ns, with rshunt 1e12, maxord 2, chgtol 1e-16, and with breakpoints every 0.5
ns from 67.12 us. It finished with reltol 1e-4, with a 1 ns maximum step (2.5 times the time
points), and with breakpoints every 0.2 ns from 67.10 to 67.20 us; all three gave a first packet
error of 1.667 to 1.671 %. ``wake`` now runs with reltol 1e-4, as ``pdcurrent`` does for the same
edge.

First packet after wake on the extracted front end
--------------------------------------------------

In the ``.ci/run`` of 8c6b0e9, the first packet after wake is 0.92 % and 0.39 %
longer than the steady packet at typ and slow_cold and 1.67 % shorter at fast_hot, against 1 %. The schematic without wire loads (``signoff sim
--schematic``) gives 0.94 and 0.46 %. A steady period holds the dead time of the reset pulse and the
comparator, which the first packet after the release lacks, and a steady packet starts with the
joined wire and the drain behind it still short of the level where the node device pins them, which
the long hold before the first packet has left at that level. Removing the extracted couplings of
one block at a time from the fast_hot run gave 0.02 % without the input stage's, 1.93 % without the
integrator's or the comparator's, and 0.76 % without the one-shot's; removing only the six couplings
of ``det_x`` and ``ref_x`` to ``det_c``, ``ref_c``, ``joined`` and ``int`` gave 0.10 %.

Attempt 1 drew the DI pair mirror-symmetric too, each DI drain under its cascode's source and the
two DI drain wires at one track height. It cut ``det_x`` to ``joined`` from 0.20 to 0.04 fF but left
``det_x`` to ``det_c`` at 0.27 fF, and gave 1.63, 0.85 and 1.12 % (typ, slow_cold, fast_hot); it was
not kept.

Attempt 2 drew each DI and its cascode in one chain on the DI drain's diffusion, so that ``det_x`` and
``ref_x`` have no wire at all. The row holds a dummy, the detector DI and cascode, the two select
switches, the reference cascode and DI and a dummy, mirror-symmetric about the joined diffusion, with
the dump switches and the node device in a row above and the drains and ``joined`` on channel tracks.
Extraction gave 2.3 aF from ``det_x`` to ``det_c`` and none to ``ref_c``, ``joined`` or ``int``, the
same from ``ref_x`` to ``ref_c``, 1.92 fF of wiring on each drain and 2.12 fF on ``joined``. ``wake``
gave 1.79, 0.71 and 0.03 % (typ, slow_cold, fast_hot), the first packet longer at typ and slow_cold,
and the layout was not kept.

The couplings of the DI drains had hidden part of a larger error of the other sign. After a reset
pulse ``joined`` and the drain behind it are still a few mV short of the level where the node device
pins them (6 to 7 mV at typ on attempt 2's netlist without their wiring), and a steady packet draws
the rest from the node, while the first packet after the hold starts with them at that level and
lasts longer. The more wiring the two nets carry, the more charge this takes. Through the couplings
the reset step of ``det_c`` and ``joined`` lifted ``det_x`` (by 93 mV at fast_hot on the first
drawing's netlist, and it took about 50 ns to return), which held the cascode off and lengthened
every steady packet, so the first packet came out short against it. With the six couplings taken
out of the netlist of the first drawing, ``wake`` gave 2.29 % at typ and 1.01 % at slow_cold, against
the 0.10 % at fast_hot above, and on attempt 2's netlist without the wiring of ``det_c`` and
``joined`` it gave 0.19 % at typ.

Attempt 3 keeps attempt 2's row and stands the dump switches and the node device upright over the
diffusions that they drain, on metal1 columns 0.5 um long for the drains and 1.4 um for ``joined``,
with ``vreset`` on metal3 over the dump switches and the node device's gate contacted on both sides.
Extraction gives 2.1 aF from ``det_x`` to ``det_c`` and none to ``ref_c``, ``joined`` or ``int``, the
same from ``ref_x`` to ``ref_c``, 0.16 fF of wiring on each drain and 0.33 fF on ``joined``. ``wake``
gave 0.28, 0.04 and 0.04 % (typ, slow_cold, fast_hot). The node lost the drains' wiring with it, and
``channel`` searched to codes 10 and 13 at typ and slow_cold and ``wake`` to code 4 at fast_hot, so
the cmim is now 2.68 um (11.2 fF) instead of 2.5 um. With that cmim ``wake`` gives 0.27, 0.02 and
0.03 % (typ, slow_cold, fast_hot), and this layout is kept.

Reset residual
--------------

The row ``reset_residual`` replaces the rule that the reset switch's on-resistance times the node
capacitance stay under 0.5 ns, which no row held. Its bench, ``reset_residual``, runs the drawn front
end with the bias block as in the channel, counting 10 nA at the threshold of trim code 4, the lowest
that ``trim_margin`` allows, so that each reset starts from the deepest ramp of a calibrated channel.
It reads VRESET at the integrator's pin less the node where each of the one-shot's reset pulses in
4.6 us ends, as ``tick`` falls through half the supply. With the input stage as it was drawn before
attempt 3 of the first packet after wake, the 2.5 um cmim and the first one-shot sink, ``signoff sim``
of the bench gave:

============  ==========  ============
corner        pulse, ns   residual, mV
============  ==========  ============
typ           4.87        0.74
slow_cold     6.37        0.64
fast_hot      4.40        0.08
fast_hot_low  4.39        0.65
slow_hot      6.18        0.95
fast_cold     4.13        0.42
fast_wcs      4.40        0.08
slow_bcs      6.34        0.67
============  ==========  ============

The 5.5 mV at slow_cold that ``input_pin_step`` gives (``reset_residual_mv``) is read 50 ns after a
3 ns pulse from a source, on a second integrator with 8 fF in place of the input stage and the
comparator, once the switch has opened again.

By the end of the pulse the node no longer settles on the switch's own time constant. The input
stage's node device, with its gate at AVDD, lets ``joined`` and the cascode drain behind it follow the
node near VRESET only slowly, and at slow_hot they still rise by 7 to 8 mV/ns when the pulse ends. The
current that charges them and the detector's 10 nA flow through the minimum PMOS half of the reset
switch, because the NMOS half has only 0.23 V of gate drive at VRESET and 1.08 V. At slow_hot the node
is 1.00 mV short 5.5 ns after ``tick`` rises and 0.91 mV after 6 ns, so that crossing holds on a pulse
longer than the one-shot's range (see the next note). Trial copies of the extracted integrator at
slow_hot gave 0.92 mV 6 ns after ``tick`` rises with the NMOS half at 0.6 um, and 0.83 mV with the
reset gate's pull-down (``xm2``) at 0.6 um. Neither was kept: the row holds at the three corners, and
neither moves the floor that the PMOS half sets.

Reset pulse on the bias block
-----------------------------

In ``reset_residual`` the one-shot takes ``vbn`` from the bias block, and its pulse is 4.87, 6.37 and
4.40 ns (typ, slow_cold, fast_hot), and 6.18 and 6.34 ns at the crossings slow_hot and slow_bcs,
against 3 to 6 ns. ``oneshot_pulse`` and ``oneshot_glitch``, whose rows hold the pulse, bias the
one-shot from a 100 nA reference into a diode of the size of the bias block's ``vbn`` diode, and
``oneshot_pulse`` gives 4.21, 5.40 and 4.10 ns. At slow_cold the bias block sets ``vbn`` at 0.303 V,
where such a diode carries 79 nA, against 0.310 V on the reference; ``reset_residual`` with the
reference in place of the bias block gives 5.44 ns. No row held the pulse in the channel.
``reset_residual`` now prints the shortest and the longest pulse of its run (``pulse_min_ns``,
``pulse_max_ns``), the rows ``reset_pulse_short`` and ``reset_pulse_long`` hold them to 3 and 6 ns,
and a run with a failed ``meas`` gives none of its three figures.

Ammeters in each branch of a copy of the bias block found the causes. The switched branch's master,
two 0.15/10 um fingers in series, carries 4.0 nA, and the ``vbp`` mirror is ten such fingers side by
side. That is a ratio of 20, not 25, and with its drain at 0.2 V the mirror gives 80 nA at typ and
slow_cold. With its drain at ``vbp`` (0.63 to 1.04 V) it carries 6 to 9 % more, and at fast_hot the
master's drain sits only 2.7 UT up, so the mirror gives 90.7 nA even at 0.2 V. The ``vbn`` copy, two
PMOS fingers of 2/2 um in series, carried 8 to 14 % less than the 1/2 um ``vbp`` diode of the same
W/L. The operating points, with IBIAS at 20 nA, are below; fast_wcs and slow_bcs equal fast_hot and
slow_cold.

============  ========  ===============  ==================  =================
corner        ``vbp``   ``vbn``, before  ``vbn``, attempt 1  ``vbn``, kept
============  ========  ===============  ==================  =================
typ           86.2 nA   79.7 nA          98.7 nA             86.2 nA
slow_cold     83.6 nA   77.8 nA          96.9 nA             82.0 nA
fast_hot      98.5 nA   88.9 nA          104.1 nA            99.4 nA
fast_hot_low  96.5 nA   86.9 nA          103.2 nA            97.2 nA
slow_hot      84.7 nA   80.9 nA          100.4 nA            84.8 nA
fast_cold     88.8 nA   76.8 nA          97.4 nA             88.5 nA
============  ========  ===============  ==================  =================

Attempt 1 mended the bias block. The master became four fingers in series (3.9 UT at fast_hot), the
mirror 25 stacks of four of the same fingers, and the copy was drawn in 1 um fingers. ``vbp`` then
carried 97.8 to 103.1 nA over the eight corners. ``reset_residual`` gave pulses of 4.21, 5.49 and
3.92 ns (typ, slow_cold, fast_hot), and 3.53 to 5.46 ns at the crossings, with residuals of 0.91,
0.78 and 0.11 mV but 1.25 mV at slow_hot, where the pulse was 5.33 ns. ``wake`` gave 1.35, 0.68 and
1.46 %. The 25 stacks have ten times the old mirror's gate area on ``branch``, and fingers 40 um long
in place of 10 um, so ``branch`` fell 30 mV at power-down and was still 27 mV low 3 us later. At the
release ``vbp`` still stood 17.9 mV above its steady level, against 10.3 mV with the old mirror, and
the first packet was 2.1 ns longer.
With 20 and 21 stacks (80 and 84 nA) ``wake`` at typ still gave 1.27 and 1.28 %. A cut between the
second and third finger of each stack, where the charge of the two halves nearly cancels, kept
``branch`` within 10 mV in power-down. The mirror then lacked the overshoot of the old one at the
wake, ``vbp`` stood 51.7 mV high at the release, and ``wake`` at typ gave 1.84 %. A 5 um sink on
this bias gave 5.81 ns and 1.05 mV at slow_hot but 6.11 ns at slow_cold. The attempt was not kept.

Attempt 2 kept the mirror and drew only the copy in 1 um fingers, so that ``vbn`` follows ``vbp``
within 2 %. The pulse was 4.61, 6.15 and 4.06 ns, out of range at slow_cold, and ``wake`` at typ
gave 1.01 %. With eleven mirror fingers the pulse was 4.33 and 5.77 ns at typ and slow_cold, and
``wake`` at typ 1.07 %. The first packet after wake at typ grows by about 0.3 % for each ns that the
pulse loses (0.87, 0.94 and 1.01 % at 4.99, 4.79 and 4.61 ns), because a shorter pulse leaves the
joined wire and the cascode drain further below their level (see the note Reset residual). That
shortens every steady packet but not the first. With the one-shot's pulse 1.33 times longer at
slow_cold than at typ, no level of the sink current holds both rows.

Attempt 3, which is kept, adds to attempt 2 a sink 3.3 um long (7.5 um in six fingers) in place of
2 um. A sink longer than the ``vbn`` diode gains current on it at cold, and the pulse at slow_cold
is now 1.08 times the pulse at typ. Sinks of 2.8 to 4 um gave 1.17 to 1.04 times at slow_cold, and
1.25 to 1.19 times at slow_hot. The one-shot's drawn block passes DRC and LVS, and the kept design
gives the figures below (``reset_residual``, on the extracted front end with the bias block).

============  ==========  ============
corner        pulse, ns   residual, mV
============  ==========  ============
typ           4.85        0.76
slow_cold     5.26        0.89
fast_hot      4.78        0.08
fast_hot_low  4.66        0.61
slow_hot      5.94        1.01
fast_cold     4.14        0.43
fast_wcs      4.79        0.08
slow_bcs      5.24        0.84
============  ==========  ============

At slow_hot the residual misses 1 mV by 0.01 mV. With a 7.2 um sink the pulse there was 6.13 ns and
the residual 0.97 mV, and a pulse within 6 ns leaves the node about 1 mV short. The current that the
joined wire and the cascode drain draw through the reset switch's PMOS half when the pulse ends sets
this floor (see the note Reset residual), and neither the bias block nor the one-shot can move it.
With the input stage of attempt 3 of the first packet after wake, whose drains and ``joined`` carry
0.16 and 0.33 fF of wiring instead of 2.52 and 2.63 fF, and the 2.68 um cmim, that current is smaller:
``reset_residual`` gives 0.43, 0.82 and 0.16 mV (typ, slow_cold, fast_hot) and 0.22 to 0.68 mV at the
five crossings, 0.67 mV at slow_hot, with pulses of 4.14 to 5.94 ns, and ``wake`` gives 0.28, 0.18
and 0.08 %.

The other rows hold with the kept design. The comparator on the bias block was read with a copy of
``comparator_delay`` that takes ``vbn`` and ``vbp`` from the bias block, outside the rows. At typ
the channel draws 5.03 uW and ``overload`` gives 5.42 MHz, and at fast_hot ``pdcurrent`` gives
28.5 nA.

===============================================  ============  ============  ============
bench and figure                                 typ           slow_cold     fast_hot
===============================================  ============  ============  ============
``oneshot_pulse``, pulse and blanking, ns        4.41, 161     4.64, 130     4.81, 199
``oneshot_glitch``, pulse in the loop, ns        4.41          4.65          4.81
``comparator_delay``, lag in ns, current in uA   9.08, 3.48    7.50, 3.32    10.23, 3.57
comparator on the bias block, the same           9.67, 3.02    8.27, 2.82    10.25, 3.54
``channel``, trim code and packet in e-          19, 62264     16, 62817     18, 62625
``wake``, first packet against steady, %         0.92          0.64          1.69
``bias_levels``, current in power-down, nA       20.00         20.00         20.26
===============================================  ============  ============  ============

Run time of ``lowcurrent``
--------------------------

On a machine of the project's kind that is slower than the one of the earlier results, ``lowcurrent``
at typ took 11.6 minutes of one core (``signoff sim``), against 8, and ``channel`` about 9. The run
has 54837 time points: 24594 in the calibration, 9362 in the 0.5 nA packets, 15421 in the 35 us that
the detector pin takes to settle after the step to 10 nA, and 4624 in the 10 nA packets that are
measured. None of these spans can be shortened without a coarser figure: the tick intervals after the
step fall from 20 % to 0.05 % above the steady period with a time constant of about 4 us, so 25 us
would leave the 10 nA packet about 0.4 % high, and the packet figure takes at least five steady
periods at each current. Each time point cost about 13 ms, and most devices of the channel were the
trim DAC's: a switch tree of 62 transmission gates (124 MOS) and 42 rppd instances, against about 90
MOS devices everywhere else. With taps at 0.275 to 0.425 V an NMOS switch keeps at least 0.65 V of
gate drive, so the tree is now NMOS only, and the top segment is one serpentine rppd of ten bends
instead of eleven bars. The first 60 us of the ``lowcurrent`` deck took 378 s of CPU as it was, 284 s
with the NMOS tree and 244 s with the one-piece top segment, with the same number of time points. A
whole ``lowcurrent`` run at typ now takes about 7 minutes and ``channel`` 5.4, and ``trimdac_steps``
gives steps of 4.90 mV at the three corners and 4.88 to 4.93 mV at the five crossings.

Channel model
-------------

The notes below come from the model bench (``signoff sim signoff/tally.toml model``) on the extracted
front end, with the trim DAC and the bias as schematics.

Packet charge from one ramp
---------------------------

The bench first read the charge of every code from one 10 nA ramp of the front end whose comparator
threshold sat at 0.25 V, below every tap, at the trip point of each code. At typ the model's period
was then 0.15 % shorter than the transistor loop's at code 4 (1155.0 against 1156.8 ns) and 0.89 %
shorter at code 27 (904.6 against 912.8 ns). A probe in the comparator's input showed two parts of
the charge that belong to the comparator at its own threshold. Between 0.6 V and the trip point of
code 27 the comparator's input drew 650 e- more with its threshold there than with its threshold at
0.25 V, because its input pair turns on in the last tens of millivolts before the trip point. After
a reset from 0.25 V the input stage and the integrator gave up 170 e- more by that trip point than
after a reset from the trip point itself, because the joined wire and the drain behind the node
device start each ramp from a level that depends on where the node was reset from. The bench now
simulates the charge at nine thresholds (codes 0, 4 and so on to 28, and 31), each from a ramp that
follows the one-shot's pulse from the same trip point, and the model interpolates linearly in the
trip point between them. The worst of the three codes is then 0.022, 0.009 and 0.056 % (typ,
slow_cold, fast_hot).


KLayout runs at once
--------------------

In a whole ``.ci/run`` the build of the fault ``cascode_on_vb`` failed with 'no PCell nmos in
SG13_dev', which signoff counts as no catch. The faults' builds (``make extracted``) ran at the same
time, and the kit's PCell library preprocesses its modules into fixed file names in the temporary
folder (``via_stack_code_pre.py`` among them) and deletes each after loading it, so one KLayout run
deleted a file that the other was loading. ``make layout`` and ``make picture`` now give each KLayout
run a temporary folder of its own through TMPDIR; three pairs of ``make layout`` at once then drew
both copies every time.

Wide-line space and substrate ties in the one-shot
--------------------------------------------------

The one-shot of 1ed0853 broke two of the kit's rules that signoff's DRC passed. Its capacitor
island's metal5 ran 1.41 um beside the blanking capacitor's bottom plate at 0.21 um, against 0.24 um
beside a line wider than 0.39 um over a run of more than 1 um (M5.e): the island kept the minimum
space, which holds in the integrator, whose node leaves the capacitor at its middle on a 0.62 um
pad, but the one-shot's ``armed`` track lies 1.1 um below its plate's middle. The delay sink's N+
activ is 22.4 um long, and its far end lay 28.25 um from the row's only substrate tie, against 20 um
(LU.b). The kit's deck as signoff runs it saw neither, for the reason in the ``drc_deck`` row of
``signoff/pending``. The island now keeps 0.24 um from the plate in both blocks, the sink has a tie
of its own at its far end, and ``layout/rules.py``, run by ``make layout``, checks M1.e to M5.e,
LU.a and LU.b on each part and finds none in the four blocks.
