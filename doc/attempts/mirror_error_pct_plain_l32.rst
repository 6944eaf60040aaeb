mirror_error_pct attempt plain_l32
==================================

This record covers one attempt at the primitives row mirror_error_pct (limit 3%, the error of Iout / Iin - 1 with the output 0.3 V above and below the input node). The attempt misses the row. The locked limits list this record in the out_of_reach list of the row, which stays on ``signoff/pending`` as unmet.

1 Design
--------

plain_l32 is a plain 1:1 nmos mirror with an input and an output device of sg13_lv_nmos, each W = 4 um, L = 32 um in 4 fingers. A channel four times as long as that of mirror_n1_l8 lowers the output conductance, so the change of 0.3 V on the output drain should move the output current less. The same gate voltage carries about a quarter of the current at this length, so the mirror is fed at 1.75 uA/um of the input width (7 uA). This density keeps V(IN) at or below 0.862 V at every corner, so both test outputs stay inside the supply.

2 Run and results
-----------------

The attempt was run with ``tools/mirror_attempts.py`` on e97a7fa, 2026-12-23 (``tools/mirror_attempts.py plain_l8 plain_l32 self_cascode`` from the project root, one ngspice thread per run). The tool writes one deck of bare kit devices for each of the nine locked corners, with the model lines that signoff writes (MOS, resistor and capacitor corner libraries, temperature, vdd = 1.2 V), into ``build/mirror_attempts/CORNER/``. The test is that of the prim_mirror bench. An ideal current from vdd feeds IN, OUT follows V(IN) through a unit-gain controlled source and a source of +0.3 V, then -0.3 V, and the error of each side is Iout / Iin - 1. A run whose test output would leave the supply is refused. The tool prints the worst corner and tt_27. The other corners were read from the same run logs with the arithmetic of ``tools/matching.py`` that the tool uses, without a further simulation.

The figures at the nine corners are given in the following table, with the headroom as the distance of the nearer test output from 0 V or vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - V(IN)
     - Above
     - Below
     - Headroom
     - Worse side
   * - tt_27
     - 0.756 V
     - +1.05%
     - -2.66%
     - 144 mV
     - 2.66%, met
   * - tt_m40
     - 0.691 V
     - +1.30%
     - -2.41%
     - 209 mV
     - 2.41%, met
   * - tt_85
     - 0.822 V
     - +0.86%
     - -3.06%
     - 79 mV
     - 3.06%, missed
   * - ss_m40
     - 0.729 V
     - +1.24%
     - -2.01%
     - 171 mV
     - 2.01%, met
   * - ss_27
     - 0.795 V
     - +1.03%
     - -2.00%
     - 105 mV
     - 2.00%, met
   * - ss_85
     - 0.862 V
     - +0.87%
     - -2.18%
     - 38 mV
     - 2.18%, met
   * - ff_m40
     - 0.653 V
     - +1.34%
     - -3.28%
     - 247 mV
     - 3.28%, missed
   * - ff_27
     - 0.717 V
     - +1.03%
     - -3.94%
     - 183 mV
     - 3.94%, missed
   * - ff_85
     - 0.780 V
     - +0.72%
     - -4.64%
     - 120 mV
     - 4.64%, missed

The worst figure is 4.64% below the input at ff_85, and the row is missed at four of the nine corners. The longer channel halves the side above the input at ff_85 compared with plain_l8, but the side below moves only from 4.72% to 4.64%. The output 0.3 V below V(IN) still sits at the edge of saturation, and the length does not move that edge (kit design document, Section 8.4). The worst figure and the range of V(IN) are the same as those the kit design document gives in Section 8.4 for its run on c329227.
