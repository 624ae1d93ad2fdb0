.. ===========================================================================
.. model_records.rst  -  SFDR, gain settling and wake-up of the model
.. ===========================================================================

Model records
=============

1 Runs
------

These records come from the real-number op-amp model (rtl/sikrail_model.sv)
in Icarus, alone or with the sequencer (rtl/sikrail_ctrl.sv) at its 8 MHz
clock. Each parameter file is written by the model bench
(``signoff sim signoff/sikrail.toml model``) from block runs at its corner.
In those block runs sikrail_input and sikrail_summing are their extracted
layouts, and the other cells are schematics. The records are make targets
outside sign-off. Each leaves a CSV in build/model/, prints its table, and
exits 0 when a figure misses a limit, with the figure marked MISS.

The targets, the parameter cases they use and their wall time on one core
are listed below. Every parameter file takes about 2.5 minutes, and the
targets share them. The times were taken from a clean build/model, with
model-wake run first and the other two reusing its parameter files.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Target
     - Cases
     - Wall time
   * - ``make model-sfdr``
     - tt
     - 8 min 15 s, with the thd bench (34 s)
   * - ``make model-settling``
     - tt, tt at 3.0 V, tt at 3.6 V, ff_hot
     - 45 s
   * - ``make model-wake``
     - tt, tt at 3.0 V, tt at 3.6 V, ff_hot
     - 10 min 23 s, with the four parameter files

No record exists at ss_hot. The model bench stops there at its fit of the
level at OUT = 2.85 V, where the loop crosses unity at 1.409 MHz, just above
gm/(2 pi Cm) = 1.400 MHz, and it writes no parameter file. At tt, 3.6 V and
at ff_hot the model bench's own row misses at VDD - 0.3 V (model against
transistors 2.40 against 3.06 MHz and 2.03 against 2.71 MHz, 21.5 % and
25.3 %). Those parameter files are used as they are. The records below sit
at or near VDD/2, where the same runs agree within 1.1 %.

2 SFDR against amplitude
------------------------

The bench (benches/model_sfdr.sv) holds the tap of the gain on and REF at
VSS, and drives INP with a 10 kHz sine centred at VDD/(2 gain), so OUT swings
about VDD/2. After the wake-up and 20 us more, OUT is sampled every 100 ns
over two whole periods. SFDR is the fundamental against the largest of
harmonics 2 to 10, and THD sums the same harmonics. The largest amplitude,
1.5 V at 3.3 V, takes OUT from 0.15 V to VDD - 0.15 V.

SFDR in dBc at tt, 3.3 V, against the output amplitude is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Amplitude (V)
     - Gain 1
     - Gain 2
     - Gain 4
     - Gain 8
   * - 0.1
     - 107.2
     - 122.6
     - 101.6
     - 103.0
   * - 0.2
     - 101.7
     - 116.4
     - 95.9
     - 97.2
   * - 0.4
     - 94.0
     - 112.1
     - 90.3
     - 92.0
   * - 0.7
     - 87.0
     - 102.6
     - 86.7
     - 88.5
   * - 1.0
     - 86.0
     - 92.9
     - 85.6
     - 87.8
   * - 1.3
     - 86.2
     - 83.9
     - 85.2
     - 79.4
   * - 1.5
     - 77.8
     - 72.9
     - 68.6
     - 62.8

At 1.5 V the 5th harmonic is the largest at gains 1, 4 and 8, and the 3rd at
gain 2. THD at 1.5 V is -75.0, -68.3, -63.8 and -57.9 dBc at gains 1, 2, 4
and 8. The static error near the ends of the output range is multiplied by
the noise gain, so the full swing loses most at gain 8. The specification
sets no SFDR limit, and its THD limit applies to the follower only.

The one point that the transistors' thd bench also covers, gain 1 at 1.5 V
and tt, is compared below. The transistors' SFDR comes from the thd bench's
own record, over its last four periods.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - THD (dBc)
     - SFDR (dBc)
     - Largest
   * - Transistors, thd bench (``thd_dbc``)
     - -77.62
     - 81.35
     - 5th
   * - Model
     - -75.04
     - 77.80
     - 5th

.. figure:: plots/model_sfdr.png

   SFDR against output amplitude at each gain, tt, 3.3 V, from the model.
   The star is the transistors' point.

3 Gain settling
---------------

The bench (benches/model_settling.sv) wakes the macro at gain 1 with INP at
0.35 V, so OUT is 0.35, 0.70, 1.40 and 2.80 V at gains 1, 2, 4 and 8. The
gain is then written in the order 2, 4, 8, 1, 8, 2, 1, 4, 2, 8, 4, 1, which
holds all twelve changes. Each write comes 37 ns after a rising clock edge
and is held for 12 us. The settling time runs from the write to OUT's last
exit from 0.1 % of its final value. A change misses when ready rises before
that. At every case ready fell 0.275 us after each write and rose 4.525 us
after it.

Settling times in us are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Change
     - tt
     - tt, 3.0 V
     - tt, 3.6 V
     - ff_hot
   * - 1 to 2
     - 0.885
     - 0.887
     - 0.886
     - 0.854
   * - 2 to 4
     - 1.340
     - 1.335
     - 1.340
     - 1.383
   * - 4 to 8
     - 2.233
     - 2.697
     - 2.205
     - 2.353
   * - 8 to 1
     - 2.015
     - 2.025
     - 2.053
     - 1.983
   * - 1 to 8
     - 2.574
     - 3.037
     - 2.544
     - 2.674
   * - 8 to 2
     - 1.960
     - 1.978
     - 1.990
     - 1.843
   * - 2 to 1
     - 0.716
     - 0.711
     - 0.723
     - 0.789
   * - 1 to 4
     - 1.454
     - 1.449
     - 1.454
     - 1.490
   * - 4 to 2
     - 1.091
     - 1.086
     - 1.100
     - 1.042
   * - 2 to 8
     - 2.454
     - 2.917
     - 2.424
     - 2.563
   * - 8 to 4
     - 1.840
     - 1.858
     - 1.861
     - 1.836
   * - 4 to 1
     - 1.143
     - 1.130
     - 1.161
     - 1.177

Every change settled before ready rose. The least margin is 1.49 us, for
gain 1 to 8 at 3.0 V, where OUT ends 50 mV inside its range.

4 Wake-up
---------

The bench (benches/model_wakeup.sv) holds gain 1 with INP at VDD/2, and en
rises at 1.03 us. While the macro sleeps, OUT follows the load to its
return, which is VSS in one run and VDD in the other, as in the
transistors' wakeup bench. The wake-up time runs from en to OUT's last exit
from 0.1 % of its final value, measured as in that bench.

Wake-up times in us are given below. The limit is 10 us.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Case
     - VDD (V)
     - Load to VSS
     - Load to VDD
     - Verdict
   * - tt
     - 3.3
     - 6.123
     - 6.728
     - met
   * - tt, 3.0 V
     - 3.0
     - 6.076
     - 6.606
     - met
   * - tt, 3.6 V
     - 3.6
     - 6.164
     - 6.954
     - met
   * - ff_hot
     - 3.6
     - 6.202
     - 6.939
     - met

The transistors' wakeup bench at tt
(``signoff sim signoff/sikrail.toml wakeup --corner tt``, with sikrail_input
and sikrail_summing extracted) gave 6.59 us with the load to VSS and 8.34 us
with the load to VDD. The model is faster by 0.46 us and 1.61 us. The gap is
largest when OUT starts at VDD, which points at the output stage's recovery
from the rail after release, which the model does not hold. That cause was
not run on its own. The model's wake-up figures are therefore no bound for
the transistors'.

.. figure:: plots/model_wake.png

   OUT against time at tt for the three supplies, load to VSS while asleep,
   from the model.
