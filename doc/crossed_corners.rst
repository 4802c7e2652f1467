..
   ----------------------------------------------------------------------------
   crossed_corners.rst : blocks bench at the crossed corners
   ----------------------------------------------------------------------------

=============================
nairn-strobe crossed corners
=============================

The locked corners move process, supply and temperature together. The crossings that the specification's ranges also allow were run once with the blocks bench, outside CI, by ``make crossed``, first on commit 9e3920b and again on the tree of commit 544ddac after the Vernier bench began to measure every trim at five codes and the logic began to centre in delay; the table holds the second run, four runs side by side on 8 cores. Each run measures the Vernier line at every trim, the slicers with their mismatch loop, the phase detector, the edge responses and the strobe path on transistors, runs the model on those figures and trains the logic on the model. Every figure below is a schematic simulation, except the peak-distortion margins and the centring, which come from the model and the logic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res_scale, cap_scale
   * - slow_cold_high
     - ss
     - 0.735 V
     - −40 °C
     - 1.2
   * - fast_hot_low
     - ff
     - 0.665 V
     - 125 °C
     - 0.8
   * - slow_fast_passives
     - ss
     - 0.665 V
     - 125 °C
     - 0.8
   * - fast_slow_passives
     - ff
     - 0.735 V
     - −40 °C
     - 1.2

In both runs every bench completed, and every figure met the specification's limit at every crossing; nothing failed. In the first run the centring was at most 0.053 UI, in the second at most 0.061 UI (slow_fast_passives). The transmitter bench ran in the first run only, since the blocks bench no longer runs it. The table below is written by ``make crossed``.

.. include:: crossed_corners.inc

The transistor lane was not run at the crossings.
