mirror_error_pct attempt self_cascode
=====================================

This record covers one attempt at the primitives row mirror_error_pct (limit 3%, the error of Iout / Iin - 1 with the output 0.3 V above and below the input node). The attempt misses the row. The locked limits list this record in the out_of_reach list of the row, which stays on ``signoff/pending`` as unmet.

1 Design
--------

self_cascode is a 1:1 nmos mirror in which each side is a stack of two sg13_lv_nmos devices with their gates joined at IN. The lower device is W = 4 um, L = 8 um in 4 fingers and the upper one W = 64 um, L = 0.5 um in 64 fingers. The wide, short upper device needs little gate voltage, so it holds the drain of the lower device near saturation while OUT moves, and the lower device sets the current. The mirror is fed at 6.25 uA/um of the 4 um input width (25 uA). This density keeps V(IN) at or below 0.864 V at every corner, so both test outputs stay inside the supply.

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
     - 0.757 V
     - +0.38%
     - -1.01%
     - 143 mV
     - 1.01%, met
   * - tt_m40
     - 0.699 V
     - +0.42%
     - -0.77%
     - 201 mV
     - 0.77%, met
   * - tt_85
     - 0.815 V
     - +0.35%
     - -1.53%
     - 85 mV
     - 1.53%, met
   * - ss_m40
     - 0.746 V
     - +0.48%
     - -0.83%
     - 154 mV
     - 0.83%, met
   * - ss_27
     - 0.805 V
     - +0.42%
     - -0.76%
     - 95 mV
     - 0.76%, met
   * - ss_85
     - 0.864 V
     - +0.38%
     - -0.85%
     - 36 mV
     - 0.85%, met
   * - ff_m40
     - 0.653 V
     - +0.37%
     - -1.19%
     - 247 mV
     - 1.19%, met
   * - ff_27
     - 0.710 V
     - +0.34%
     - -2.16%
     - 190 mV
     - 2.16%, met
   * - ff_85
     - 0.767 V
     - +0.31%
     - -3.14%
     - 133 mV
     - 3.14%, missed

The worst figure is 3.14% below the input at ff_85, the only corner of the nine where the row is missed. The upper device has its gate at V(IN) and its drain 0.3 V below on the side below the input, so it meets the same edge of saturation as a plain mirror, and the attempt gains 1.6 percentage points on plain_l8 (kit design document, Section 8.4). The worst figure and the range of V(IN) are the same as those the kit design document gives in Section 8.4 for its run on c329227.
