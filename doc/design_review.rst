Design review
=============

The channel plan was reviewed before design work by reading and hand arithmetic, and a second reading
of the plan added three cases later. Each row names the case that failed, the change made to the plan
or the reason for none, and the bench or test that now covers it. Benches are listed in
``signoff/tally.toml`` and run by ``signoff run``. A row whose cover is not built yet says so, and the
item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - A reference pair sitting directly on the 1 pF ``iref`` pin moved the pin by a few mV at the
       ``cal`` edge, which kept the wrong MSB and left the packet 1.5 to 4 % small.
     - blocker
     - The reference has its own DI and always-on cascode, steering sits above the cascode, and
       ``cal`` switches with the node held at VRESET.
     - ``input_pin_step`` (row ``reference_pin_step``, under 0.2 mV); ``packet_10n`` over five
       seeds at every corner
   * - 2
     - An off NMOS steering switch with its source near 60 mV leaks 66 pA at fast_hot, 13 % of
       0.5 nA.
     - blocker
     - PMOS steering switches above the cascode, off gate at AVDD, minimum length.
     - ``input_leakage`` (row ``node_leakage``, under 1.25 pA); ``lowcurrent`` at fast_hot
   * - 3
     - The packet-match budget summed to exactly 3 %, with dead time, shunt and leakage all pushing
       the same way at fast_hot.
     - major
     - Comparator delay at most 12 ns, pulse 3 to 6 ns, DI source centred near AVSS.
     - ``lowcurrent`` at every corner; ``comparator_delay`` and ``oneshot_pulse``
   * - 4
     - Keeping a bit when the time exceeds the target ends the search up to one step high.
     - major
     - Threshold half a step below the target plus the synchroniser latency, which the controller
       bench pins at 2.5 cycles.
     - ``logic`` (trim sweep, 121 points within half a step); ``packet_10n``
   * - 5
     - Dead time and reset injection enlarge the packet, so a range centred on 20 fF times 0.5 V
       left too little spare at slow_cold.
     - major
     - A cmim sized so that the typical corner calibrates near mid range. The comparator input and
       switches add about 10 fF, so the cmim is 10.6 fF rather than the plan's 15 fF.
     - ``channel`` prints ``trim`` at every corner
   * - 6
     - At 0.1 nA comparator noise can give two rising edges for one crossing.
     - major
     - Blanking of 110 to 250 ns after each pulse.
     - ``oneshot_glitch``: one pulse for a few mV of glitch on VTRIM at the crossing
   * - 7
     - Above about 1 uA the channel locks at zero, and above 0.3 uA toggles cancel.
     - major
     - The one-shot refires when blanking ends with the comparator still high, and blanking keeps
       ticks below half the clock.
     - ``overload`` at 1 and 10 uA (rows ``overload_rate`` and ``overload_no_lockup``)
   * - 8
     - A signed ``slips`` over the whole run passed a lossy channel, and a stop in the cycle of an
       increment lost a count.
     - major
     - ``slips`` is a magnitude over one frame, and stop reloads the same-cycle increment.
     - ``tests/test_measure.py``; ``logic`` stop-phase sweep; row ``one_count_per_reset``
   * - 9
     - ``pd`` during a search, ``pd`` with ``en`` low, ``en`` rising in ``pd`` and stop during a
       trial each left an unsearched code or a trial timed against a cleared counter.
     - major
     - ``pd`` has priority, a flag records a finished search, and stop acts only in counting.
     - ``logic``, which drives each of these states
   * - 10
     - A trial waited for its eighth tick without limit.
     - major
     - A trial ends when the count passes the threshold.
     - ``logic`` with the reference absent and at half value (code 31 in 43.1 us)
   * - 11
     - The first packet after wake lacks a reset pulse and sees the detector disturbed, 1.3 %
       against 1 %.
     - major
     - ``run`` rises two cycles before the release, the pulse stays at or under 6 ns, and the dumps
       go to VRESET. On the extracted front end the row is missed again (1.67 % at fast_hot) and
       stands in ``signoff/pending``.
     - ``wake`` at every corner
   * - 12
     - Static gates on AVDD were missing from the power-down budget.
     - minor
     - The controller drives every control line and its complement, and the remaining gates are of
       minimum width.
     - ``pdcurrent`` at fast_hot
   * - 13
     - ``lowcurrent`` is the longest run, and a fault aimed at it would stretch CI.
     - minor
     - Every bench's simulated and CPU time is recorded, and circuit faults aim at short benches.
     - README, bench times

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - At AVDD 1.08 V and 85 C the off PMOS switches are held off by 30 mV, and the node leaks
       hundreds of pA.
     - major
     - Fixed by the revision (R1 and R2 below). The first build measured 425.6 pA at the fast
       process, 1.08 V and 85 C.
     - ``input_leakage`` at fast_hot and 1.08 V (row ``node_leakage_low_supply``)
   * - S2
     - Both packet rows can pass on the schematic while the extracted front end misses them.
     - major
     - The four front-end blocks are drawn (``layout/frontend.py``), and every bench of
       ``signoff/tally.toml``, ``channel`` and ``lowcurrent`` among them, simulates their extracted
       netlists at every corner and seed.
     - ``channel`` and ``lowcurrent`` on the extracted front end in ``.ci/run``; each block's DRC and
       LVS in its configuration of kind ``analog``
   * - S3
     - A power-down sum of signed currents cancels a path from VRESET to VREF.
     - major
     - ``pd_na`` adds the mean current that each source delivers and counts a returned current as
       zero.
     - ``tests/test_measure.py`` with a known current from VRESET to VREF; ``pdcurrent``

Revision after the first build
------------------------------

The first build's figures showed that the integration window sat too close to the supply. The plan
was revised (VRESET 0.85 V, a PMOS-input comparator, a cascode bias of its own, the reference switched
in by the bench), and a further reading of the revised plan added R2 to R4. R1 and R5 to R7 come from
the first build's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With VRESET at 1.05 V the off PMOS switches are held off by 30 mV at AVDD 1.08 V, and the
       node leaked 425.6 pA at the fast process and 85 C.
     - blocker
     - VRESET 0.85 V and VREF 0.275 V, a PMOS input pair for a common mode of 0.27 to 0.43 V, and
       node switches that are NMOS only.
     - ``input_leakage`` at fast_hot and 1.08 V (row ``node_leakage_low_supply``); ``lowcurrent``
       at fast_hot and 1.08 V (row ``packet_match_low_supply``)
   * - R2
     - Five off devices between VRESET and the node leak 3.9 to 6.3 pA together, peaking at the
       bottom of the ramp.
     - major
     - Every device on the node in counting, the comparator's input among them, is in
       ``input_leakage``, which takes the trapezoidal mean of the signed current at 21 points from
       0.85 to 0.275 V. The select and dump switches are minimum NMOS devices, and the two paths
       join on one minimum NMOS node device, so the reset switch is the only PMOS on the node.
     - ``input_leakage`` (rows ``node_leakage`` and ``node_leakage_low_supply``);
       ``lowcurrent`` at fast_hot and 1.08 V
   * - R3
     - Switched in at the enable, the reference slews its pin before the first trial and the
       search lands on the wrong code.
     - major
     - The bench switches the reference in while ``en`` is high and ``ready`` is low, on a line
       of 0.2 pF. The controller waits 240 cycles (12 us) before the first trial.
     - ``input_pin_step`` (row ``reference_settle``); ``channel``, ``lowcurrent`` and ``wake``
       with the switched reference; ``calibration_time`` at every corner
   * - R4
     - Two weak-inversion stages at 4 UT give 0.34 mV/V of drain sensitivity at the pin.
     - minor
     - The DI and the cascode are single 0.15 um fingers, the cascode sits on ``vbc`` from a master
       of its own, and the DI keeps 4.8 to 7.1 UT.
     - ``input_leakage`` (rows ``pin_drain_sensitivity`` and ``di_headroom``); ``wake``
   * - R5
     - The trim range ran out at the slow process, and the seeds spanned codes 27 to 31 at
       slow_cold and 2 to 10 at fast_hot.
     - major
     - The node capacitance was measured by parts at each corner (cmim 9.5 to 11.6 fF of a 10.6 fF
       cell, comparator 3.2 to 5.0 fF, input stage 1.4 to 3.1 fF, reset switch and wire 1.2 to
       1.4 fF), the comparator's offset over corners cut from -8 to +14 mV to -2.9 to +3.2 mV, and
       the cmim set to 14.4 fF so that the corners calibrate about mid range. On the extracted
       front end the node's wiring took the place of part of the cmim, now 11.2 fF, and the nominal
       runs search to codes 12 to 21.
     - ``channel`` (row ``trim_margin``, codes 4 to 27 at every corner and seed); the crossing runs
   * - R6
     - The first packet after wake was 2.7 to 3.9 % off steady, from a 3 mV kick on ``vb`` and the
       pin's drain sensitivity.
     - major
     - ``vb`` and ``vbc`` have masters of their own fed from IBIAS, and the switched branch has
       its own master, so nothing on ``vb`` or ``vbc`` is ever switched. On the extracted front end
       the row is missed at fast_hot from another cause (11 above).
     - ``wake`` at every corner; ``bias_levels`` (``vb_kick_mv``, ``vbc_kick_mv``); row
       ``pin_drain_sensitivity``
   * - R7
     - Two of 15 ``packet_10n`` runs stopped in ngspice with 'timestep too small'.
     - major
     - Reproduced in ``loop_packets``. The one-shot has no regenerative latch, and every loop and
       channel deck runs with reltol 1e-5 and trtol 1 (ngspice sets trtol 1 wherever an XSPICE
       device is present, and ``loop_packets`` sets it), which finished every run at the three
       corners and the loop at all five crossings. On the extracted front end two more runs
       stopped: the operating point of ``channel`` at slow_cold, sample 1, which ``optran 0 1 1``
       now finds, and ``wake`` at fast_hot at the sleep edge of the wake, which finishes with reltol
       1e-4 as ``pdcurrent`` does (``doc/failures.rst``).
     - ``loop_packets`` (rows ``loop_finishes`` and ``loop_one_pulse``); ``packet_10n`` over 15
       runs; ``lowcurrent`` at fast_hot and 1.08 V; ``wake`` at fast_hot

Review of the drawn front end
-----------------------------

The drawn and extracted front end was read with its netlists, its waveforms and a whole CI run, and
runs were made at currents, biases and lines that no bench used. D1 to D4 come from that reading, and
a further reading of the model's plan and the work after it added D5 to D9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The first packet after wake was 1.67 % short at fast_hot, because the DI drain ``det_x``
       coupled 0.20 fF to ``joined`` and each DI drain 0.27 fF to its cascode drain.
     - major
     - Each DI sits on its cascode's source diffusion, so the DI drains have no wire, and the dump
       switches and the node device stand over the diffusions that they drain, which cut the
       wiring of the drains and ``joined`` to 0.16 and 0.33 fF. The cmim is 2.68 um (11.2 fF).
     - ``wake`` at every corner on the extracted front end; the couplings of ``det_x`` and
       ``ref_x`` read from Magic's netlist before each attempt (``doc/failures.rst``)
   * - D2
     - The reset rule of an on-resistance times node capacitance under 0.5 ns was held by no row,
       and measured a residual that the calibration removes.
     - minor
     - The node is within 1 mV of VRESET where the one-shot's own pulse ends, at every corner.
     - ``reset_residual`` on the extracted front end with the bias block (row ``reset_residual``)
   * - D3
     - CI took 37 minutes on 8 cores, with the four ``lowcurrent`` runs over 10 minutes each and the
       last of them started after every channel run.
     - minor
     - signoff starts the runs in the order of the rows that need them, the locked rows first, so
       the channel's 18 runs start first, ``lowcurrent`` follows, and its run at 1.08 V is the first
       run of the project's own rows. The time points of ``lowcurrent`` were counted by phase, and
       none could go without a coarser figure; the cost of each point was cut instead by an NMOS
       switch tree and a one-piece top segment in the trim DAC. The model bench simulates the loop
       without the controller.
     - CI wall time of a clean clone in README.md; ``doc/failures.rst``, run time of
       ``lowcurrent``
   * - D4
     - A model compared at the one code that the channel finds can be wrong at every other code.
     - major
     - The model bench holds the trim at codes 4, 16 and 27 in the model and in the transistor loop
       alike, and prints the worst of the three.
     - ``model`` (row ``model_period``) at every corner
   * - D5
     - The shunt current at the pin changes sign over 0.1 to 10 nA, so a model that subtracts it
       reads the chip 4.4 % high at 0.1 nA.
     - major
     - The model adds V(det)/Rshunt with the pin's signed level, simulated at 0.1 and 10 nA, and
       the sweep's count-to-current law carries the same term.
     - ``model`` (``transistor_pin_0n1_mv``, ``transistor_pin_10n_mv``); ``make sweep``. The law
       against the transistors at 0.5 and 10 nA belongs to the datasheet, which is not written yet.
   * - D6
     - A controller bench around one corner's model loses the packet swept across the trim range,
       the latency pin and the ticks near the blanking.
     - major
     - The controller bench is to drive the model from the bounds of the block rows. Not built yet:
       the bench still runs around the behavioural tick source, which covers those three cases, and
       this stands in ``signoff/pending``.
     - ``logic`` (row ``logic_bench``); ``model_trim`` at every corner
   * - D7
     - A slip in a circuit moves the model and the transistor loop alike, so ``period_err_pct``
       cannot catch it.
     - major
     - The model also calibrates on its own reference, and its code and packet are held to the
       transistors' bounds.
     - rows ``model_trim`` and ``model_packet_e``; the planted fault
       ``tests/faults/cmim_half_area.patch``, which they catch
   * - D8
     - A reset pulse at the end of the hold moves neither ``joined`` nor the DI drain, and adds the
       missing pulse to the first packet.
     - major
     - The attempts went to the layout's couplings instead (D1).
     - ``wake`` at every corner
   * - D9
     - A per-packet low-current term would charge each packet for a shortfall that the 1 pF pin
       returns in the next ramp.
     - minor
     - The model has no such term, and the pin's level enters only through the shunt.
     - ``model`` against the transistor loop at 10 nA; the model against ``lowcurrent`` at 0.5 nA
       belongs to the datasheet, which is not written yet
   * - D10
     - A search started while ``vb`` still charges its 5 pF from 8 nA after power-up sets the packet
       outside its limit.
     - major
     - README.md gives the least wait from AVDD and IBIAS to ``en``.
     - ``startup`` at the three corners, outside CI
