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
the CPU time of the simulations. The ``.ci/run`` of commit 5d2d127 gave:

+--------------------------------------+--------------+--------------+--------------+
| figure                               | typ          | slow_cold    | fast_hot     |
+======================================+==============+==============+==============+
| period at code 4, model / transistors| 1136.22 /    | 1181.44 /    | 1074.39 /    |
| (ns)                                 | 1136.51      | 1181.35      | 1075.19      |
+--------------------------------------+--------------+--------------+--------------+
| period at code 16 (ns)               | 1014.46 /    | 1053.11 /    | 959.15 /     |
|                                      | 1014.62      | 1053.00      | 959.71       |
+--------------------------------------+--------------+--------------+--------------+
| period at code 27 (ns)               | 903.16 /     | 936.29 /     | 853.86 /     |
|                                      | 903.28       | 936.21       | 854.33       |
+--------------------------------------+--------------+--------------+--------------+
| ``period_err_pct``                   | 0.026        | 0.010        | 0.075        |
+--------------------------------------+--------------+--------------+--------------+
| ``model_trim``                       | 17           | 21           | 12           |
+--------------------------------------+--------------+--------------+--------------+
| ``model_packet_e``                   | 62673        | 62396        | 62249        |
+--------------------------------------+--------------+--------------+--------------+
| Q at codes 4, 16, 27 (e-)            | 69906, 62308,| 72750, 64742,| 66042, 58852,|
|                                      | 55362        | 57452        | 52281        |
+--------------------------------------+--------------+--------------+--------------+
| lag and pulse at 10 nA (ns)          | 11.15, 4.85  | 10.45, 5.24  | 11.29, 4.79  |
+--------------------------------------+--------------+--------------+--------------+
| blanking (ns)                        | 183.5        | 151.8        | 196.1        |
+--------------------------------------+--------------+--------------+--------------+
| pin at 0.1 and 10 nA (mV)            | 47.9, -87.5  | 36.4, -72.2  | 106.0, -53.2 |
+--------------------------------------+--------------+--------------+--------------+
| node leakage (pA)                    | -0.062       | -0.030       | -0.757       |
+--------------------------------------+--------------+--------------+--------------+
| noise estimate at the corner (e-)    | 69.4         | 61.9         | 73.7         |
+--------------------------------------+--------------+--------------+--------------+
| ``bench_cpu_s``                      | 136          | 135          | 119          |
+--------------------------------------+--------------+--------------+--------------+

In that run the transistor loop took 60 s of the 136 s at typ. The trim DAC's devices make each of
its time points dearer than with a tap from a source, so the other decks take their threshold from a
source behind the ladder's output resistance and decoupling. The planted fault
``tests/faults/cmim_half_area.patch`` draws the integration capacitor at half its area (1.9 um
square instead of 2.68 um) in the schematic and the layout alike. In the ``.ci/run`` of commit 5d2d127
its patched copy gave a node of 14.6, 15.2 and 14.0 fF (typ, slow_cold, fast_hot) and held codes that
still agreed within 0.10 %, while the model's own calibration ended at code 0 with packets of 52816,
53797 and 50808 e-, so ``model_trim`` and ``model_packet_e`` fail at every corner and signoff's fault
check read the catch on ``model_trim``.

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

All 99 dwells of the run in ``doc/sweep.csv`` finished, on the trim codes that the channel finds
(17, 21 and 12). The counts lie within 0.32 % of full scale of a straight line at every corner. The
law reads the current within 0.33 % at typ and 0.43 % at slow_cold over the whole range, and within
1.04 % at fast_hot, where the node's leakage of -0.76 pA is 0.76 % of 0.1 nA; from 1 nA up it stays
within 0.22 %. One count is 0.5 % of a frame at 0.1 nA, and the law's error at the lowest currents
moves by about that much from one current to the next.
