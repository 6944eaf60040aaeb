mirror_error_pct attempt plain_l8
=================================

This record covers one attempt at the primitives row mirror_error_pct (limit 3%, the error of Iout / Iin - 1 with the output 0.3 V above and below the input node). The attempt misses the row. The locked limits list this record in the out_of_reach list of the row, which stays on ``signoff/pending`` as unmet.

1 Design
--------

plain_l8 is a plain 1:1 nmos mirror with an input and an output device of sg13_lv_nmos, each W = 4 um, L = 8 um in 4 fingers, with the W and L of mirror_n1_l8. It is fed at 6.5 uA/um of the input width (26 uA), which is the density of the prim_mirror bench. This density keeps V(IN) at or below 0.865 V at every corner, so both test outputs stay inside the supply. The attempt runs the drawn mirror's devices without extraction, to see whether the miss of mirror_n1_l8 comes from the devices or from the layout.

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
     - +1.67%
     - -3.12%
     - 143 mV
     - 3.12%, missed
   * - tt_m40
     - 0.697 V
     - +1.98%
     - -3.16%
     - 204 mV
     - 3.16%, missed
   * - tt_85
     - 0.818 V
     - +1.45%
     - -3.31%
     - 82 mV
     - 3.31%, missed
   * - ss_m40
     - 0.742 V
     - +1.87%
     - -2.77%
     - 158 mV
     - 2.77%, met
   * - ss_27
     - 0.803 V
     - +1.58%
     - -2.54%
     - 97 mV
     - 2.54%, met
   * - ss_85
     - 0.865 V
     - +1.37%
     - -2.52%
     - 35 mV
     - 2.52%, met
   * - ff_m40
     - 0.652 V
     - +2.11%
     - -3.93%
     - 248 mV
     - 3.93%, missed
   * - ff_27
     - 0.712 V
     - +1.77%
     - -4.28%
     - 188 mV
     - 4.28%, missed
   * - ff_85
     - 0.771 V
     - +1.53%
     - -4.72%
     - 129 mV
     - 4.72%, missed

The worst figure is 4.72% below the input at ff_85, and the row is missed at six of the nine corners. The side below the input is the worse one at every corner. The output 0.3 V below V(IN) sits at the edge of saturation, worst where the threshold is lowest (kit design document, Section 8.4). The worst figure and the range of V(IN) are the same as those the kit design document gives in Section 8.4 for its run on c329227. mirror_n1_l8 reads 4.75% at ff_85 on its extracted netlist in the same section, so the miss comes from the devices and the bias.
