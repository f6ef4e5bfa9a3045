Channel model
=============

The channel's real-number model is SystemVerilog with ``real`` signals in ``model/``. The module
``tally_analog`` holds the node, the comparator and the one-shot as a few equations, and
``tally_model`` joins it to ``rtl/tally_controller.sv``, so that the model calibrates and counts as
the channel does. Every parameter comes from a block simulation at the corner, which the model bench
makes and writes into ``model_parameters.txt`` in its run folder. The model runs in Icarus Verilog,
built by ``make model``.

Equations
---------

The node discharges from VRESET, and a ramp ends when the node has given up the charge of the code.
The comparator fires its lag after that crossing, the tick lasts the one-shot's pulse, and the node's
next ramp starts when the pulse ends. The static offset sits in the charge, because each charge is
read at the comparator's trip point, and the lag is counted from the trip point.

+--------------------+--------------------------------------------------+----------------------------------+
| quantity           | equation                                         | parameter lines                  |
+====================+==================================================+==================================+
| threshold          | VTRIM(k) = VREF + s(k)                           | ``vref_v``, ``tap_v k s``        |
+--------------------+--------------------------------------------------+----------------------------------+
| trip point         | Vtrip(k) = VTRIM(k) + Voffset(VTRIM(k))          | ``offset_v level offset``        |
+--------------------+--------------------------------------------------+----------------------------------+
| charge of one ramp | Q(k) = Q(Vtrip(k)), linear between trip points   | ``charge_c trip charge``         |
+--------------------+--------------------------------------------------+----------------------------------+
| node current       | Idet + V(det)/Rshunt + Ileak while ``run`` is    | ``pin_v current level``,         |
|                    | high, Iref + V(iref)/Rline + Ileak while ``cal`` | ``rshunt_ohm``, ``rline_ohm``,   |
|                    | is high; V linear in the log of the current      | ``leakage_a``                    |
+--------------------+--------------------------------------------------+----------------------------------+
| ramp               | ends when the node has given up Q(k) + z qn      | ``noise_c`` (qn)                 |
+--------------------+--------------------------------------------------+----------------------------------+
| dead time          | Td = Tlag(I/C) + Tpulse, C = dQ/dV at Vtrip(k)   | ``lag_s slope lag``, ``pulse_s`` |
+--------------------+--------------------------------------------------+----------------------------------+
| period             | Tramp + Td, and at least the blanking            | ``blanking_s``                   |
+--------------------+--------------------------------------------------+----------------------------------+

z is a Gaussian drawn for each ramp from a fixed seed (``+seed``, 1 unless given). ``hold`` and
``sleep`` keep the node at VRESET and fire nothing, and with the comparator high after a pulse the
one-shot refires when the blanking ends, so an overload counts at the blanking rate. The model carries
no low-current term of its own: the pin's level enters only through the shunt.

+-------------------+-----------------------------------------------------------------------------+
| module            | ports                                                                       |
+===================+=============================================================================+
| ``tally_analog``  | ``detector``, ``reference`` (real, A, out of the pin), ``trim[4:0]``,       |
|                   | ``hold``, ``cal``, ``run``, ``sleep``; ``tick``                             |
+-------------------+-----------------------------------------------------------------------------+
| ``tally_model``   | ``clk``, ``en``, ``pd``, ``stop``, ``detector``, ``reference``;             |
|                   | ``count[17:0]``, ``ready``, ``trim[4:0]``                                   |
+-------------------+-----------------------------------------------------------------------------+
| ``held_bench``    | ``+parameters``, ``+code``, ``+current``, ``+packets``: the tick period at  |
|                   | a held code                                                                 |
+-------------------+-----------------------------------------------------------------------------+
| ``channel_bench`` | ``+parameters``, ``+current``, ``+dwell_ms``: calibration on a 10 nA        |
|                   | reference switched in while ``en`` is high and ``ready`` low, then the      |
|                   | packet, or the count of one frame                                           |
+-------------------+-----------------------------------------------------------------------------+

Model bench
-----------

The command bench ``model`` (``python3 -m model``) simulates, through the corner's header and the
listed cells (the front end extracted, the trim DAC and the bias as schematics), the decks below, and
then runs the model twice and the transistor loop at codes 4, 16 and 27. Any ngspice error, failed
measure, missing file or figure stops it with a non-zero exit.

+-------------------------------+---------------------------------------------------------------+
| deck                          | gives                                                         |
+===============================+===============================================================+
| ``benches/model_ladder.sp``   | the trim DAC's settled tap at every code                      |
+-------------------------------+---------------------------------------------------------------+
| ``benches/model_trip.sp``     | the comparator's static trip point at ten thresholds from     |
|                               | 0.265 to 0.445 V, on ``tally_bias``                           |
+-------------------------------+---------------------------------------------------------------+
| ``benches/model_input.sp``    | the detector pin's mean level over the ramp at 0.1 and 10 nA, |
|                               | and the node's signed mean leakage at 0.1 nA                  |
+-------------------------------+---------------------------------------------------------------+
| ``benches/model_charge.sp``   | the charge from the end of a reset pulse to the trip point,   |
|                               | at codes 0, 4, 8 and so on to 28, and 31: a 10 nA ramp of the |
|                               | front end that follows the one-shot's pulse from the same     |
|                               | trip point                                                    |
+-------------------------------+---------------------------------------------------------------+
| ``benches/model_lag.sp``      | the lag from the trip point to the reset pulse at seven       |
|                               | slopes, from 0.08 to 13 nA on the node at mid code, and the   |
|                               | pulse and the refire at 10 nA                                 |
+-------------------------------+---------------------------------------------------------------+
| ``benches/noise.sp``          | the per-packet noise estimate, kTC of the node and the        |
|                               | comparator's ``.noise`` referred to the input                 |
+-------------------------------+---------------------------------------------------------------+
| ``benches/model_loop.sp``     | the transistor loop with the bench supplies and the 1 pF,     |
|                               | 50 GOhm detector at 10 nA, the trim DAC held at the code and  |
|                               | no controller; the mean of the second to fifth period         |
+-------------------------------+---------------------------------------------------------------+

Figures whose names begin with ``transistor_`` come from these simulations, and those that begin
with ``model_`` from the model. ``period_err_pct`` is the worst of the three codes of
\|model - transistors\| / transistors. ``model_trim`` and ``model_packet_e`` are the code and the
packet at 10 nA that the model finds when it calibrates on its own reference, and ``bench_cpu_s`` is
the CPU time of the simulations. The runs of ``make sweep`` below gave:

+--------------------------------------+--------------+--------------+--------------+
| figure                               | typ          | slow_cold    | fast_hot     |
+======================================+==============+==============+==============+
| period at code 4, model / transistors| 1156.57 /    | 1142.15 /    | 1145.72 /    |
| (ns)                                 | 1156.83      | 1142.07      | 1146.37      |
+--------------------------------------+--------------+--------------+--------------+
| period at code 16 (ns)               | 1029.18 /    | 1008.98 /    | 1023.13 /    |
|                                      | 1029.32      | 1008.88      | 1023.57      |
+--------------------------------------+--------------+--------------+--------------+
| period at code 27 (ns)               | 912.71 /     | 888.01 /     | 911.07 /     |
|                                      | 912.82       | 887.93       | 911.43       |
+--------------------------------------+--------------+--------------+--------------+
| ``period_err_pct``                   | 0.022        | 0.009        | 0.056        |
+--------------------------------------+--------------+--------------+--------------+
| ``model_trim``                       | 18           | 16           | 18           |
+--------------------------------------+--------------+--------------+--------------+
| ``model_packet_e``                   | 62901        | 62964        | 62572        |
+--------------------------------------+--------------+--------------+--------------+
| Q at codes 4, 16, 27 (e-)            | 71169, 63220,| 70229, 61919,| 70507, 62857,|
|                                      | 55952        | 54371        | 55865        |
+--------------------------------------+--------------+--------------+--------------+
| lag and pulse at 10 nA (ns)          | 11.24, 4.87  | 10.44, 6.34  | 11.46, 4.40  |
+--------------------------------------+--------------+--------------+--------------+
| blanking (ns)                        | 185.2        | 152.8        | 198.2        |
+--------------------------------------+--------------+--------------+--------------+
| pin at 0.1 and 10 nA (mV)            | 47.9, -87.5  | 36.4, -72.2  | 106.0, -53.2 |
+--------------------------------------+--------------+--------------+--------------+
| node leakage (pA)                    | -0.062       | -0.030       | -0.752       |
+--------------------------------------+--------------+--------------+--------------+
| noise estimate at the corner (e-)    | 72.1         | 63.5         | 77.1         |
+--------------------------------------+--------------+--------------+--------------+
| ``bench_cpu_s``                      | 252          | 250          | 237          |
+--------------------------------------+--------------+--------------+--------------+

The transistor loop takes about half of the CPU time. With the trim DAC's 169 devices in it a time
point costs two and a half times as much as with a tap from a source, so the other decks take their
threshold from a source behind the ladder's output resistance and decoupling. The planted fault
``tests/faults/cmim_half_area.patch`` draws the integration capacitor at half its area in the
schematic and the layout alike. The patched integrator passes DRC and LVS in its own configuration,
and the held codes still agree within 0.031 % at typ. The model's own calibration ends at code 0 with
packets of 56705, 54151 and 57647 e- (typ, slow_cold, fast_hot), so ``model_trim`` and
``model_packet_e`` fail at every corner. ``signoff run --only faults`` read ``model_trim`` 0 at all
three corners on its patched copy; its run of every row on the clean tree was stopped, because a whole
``signoff run`` makes it.

Sweep
-----

``make sweep`` runs the model bench at each corner through ``signoff sim`` and then the model alone
with the parameters that it left: a calibration and a 20 ms frame at 33 detector currents from 0.1 to
10 nA, log spaced. ``doc/sweep.csv`` holds the result with the date of the run, and
``python3 -m model.plot`` draws ``doc/sweep.png`` from it.

+---------------------------+--------------------------------------------------------------------+
| column                    | meaning                                                            |
+===========================+====================================================================+
| ``count``                 | counts latched over the 20 ms frame                                |
+---------------------------+--------------------------------------------------------------------+
| ``packet_e``              | detector current times 20 ms over the count                        |
+---------------------------+--------------------------------------------------------------------+
| ``line_deviation_fs_pct`` | count less the least-squares straight line of the corner, in       |
|                           | percent of the corner's largest count                              |
+---------------------------+--------------------------------------------------------------------+
| ``law_error_pct``         | Idet = N Q / (Tw - N Td) - V(det)/Rshunt, with Q of the code found |
|                           | and Td at 10 nA, against the detector current                      |
+---------------------------+--------------------------------------------------------------------+
| ``state``                 | ``ok``, or why the dwell failed                                    |
+---------------------------+--------------------------------------------------------------------+

.. image:: sweep.png

All 99 dwells finished. The counts lie within 0.34 % of full scale of a straight line at every
corner. The law reads the current within 0.29 % at typ and 0.51 % at slow_cold over the whole range,
and within 0.97 % at fast_hot, where the node's leakage of -0.75 pA is 0.75 % of 0.1 nA; above 1 nA
it stays within 0.21 %. One count is 0.5 % of a frame at 0.1 nA. The law's single dead time leaves
about -0.1 % at 1 nA, where the lag is about 8 ns longer than at 10 nA.
