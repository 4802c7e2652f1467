..
   ----------------------------------------------------------------------------
   wire_loads.rst : blocks and margins with the wire loads doubled
   ----------------------------------------------------------------------------

================================
nairn-strobe doubled wire loads
================================

ASAP7 has no layout here, so the wire load of every local net stands in for it: 0.15 fF scaled by cap_scale, and in the phase detector, the Vernier lines, the slicers, the SR latch and demux behind each slicer, the DAC tap trees and their muxes also by wire_scale (Architecture, section 2). The SR latch, the demux and the tap trees took wire_scale from commit 1efdd97 on (design review, RR-8); the table below was made before that, and the doubled-load rows of the sign-off runs after it include them: in the clean-clone sign-off run of commit 3b17e7e they read a Vernier range of at least 163.9 ps, a largest step of at most 3.63 ps, a slicer resolution of at most 21.2 ps, margins of at least 146.4 mV and 0.241 UI and a centring within 0.041 UI, within 0.04 ps, 0.12 ps, 0.02 mV and 0.001 UI of the run of commit 331f83b before the change. The rows ending in _wire2x run the blocks bench with wire_scale 2 at tt, ss_hot and ss_cold, where doubled loads bound the move; they are printed by every sign-off run and gate nothing. The lane itself is never run with doubled loads, so the centring there is the strobe path's sampling instant at the codes that the logic trains on the model made from the doubled-load blocks, against that model's eye centre.

The table below was made by ``python3 -m nairn.wire2x`` from the six blocks runs at those corners in the sign-off run of commit 080ad7b (``.ci/run`` on a clean clone, 8 cores); ``make wire2x`` makes the same table from six runs of its own. An earlier set of the six runs, on commit 11fbba0 before the logic's register defaults were made again from the new model sets, gave the same figures but for the centring, which moved with the defaults by up to 0.062 UI (tt with doubled loads, +0.031 then, -0.031 now). Every figure is a schematic simulation except the voltage and timing margins, which are the peak-distortion model's on those figures, and the centring error, which is the logic's training on that model against the strobe path's measured delays. Each run measured one slicer pair's mismatch over its fixed seeds and trained once, with seed 1.

.. include:: wire2x.inc

.. image:: plots/wire2x_margins.png

What the runs show:

- The voltage margin does not move: it is set by the channel, the driver, the slicer offset and one VREF step, and the slicer's offset and sensitivity barely move with its wire load. Doubled loads slow the slicer's resolution by 1.6 to 2.6 ps, far inside 70 ps.
- The timing margin is what shrinks, by 0.004 UI at tt, 0.009 UI at ss_hot and 0.026 UI at ss_cold, on the derived dead zone at both scales. The item that grows most is the drift of the unmatched paths (Architecture, section 6), because the edge receiver, the half-UI chain and the aperture slow with their loads: the unmatched delay grows from 64 to 83 ps at ss_cold, and the item from 3.2 to 4.2 ps, above the 3.5 ps the architecture budgets for it. The duty-cycle error of the split grows next (0.75 ps at ss_cold).
- At ss_hot the sign-off rows budget the transistor dead-zone scan at wire_scale 1 (4.08 ps, tests/cases/dead_zone.json) and the model's derived figure at wire_scale 2, where no scan is recorded, so margin_timing_wire2x reads 0.239 UI against 0.220 UI; on the derived figure at both scales it falls from 0.248 to 0.239 UI. A dead-zone scan with doubled loads stands on the pending list (dead_zone).
- The timing margin runs out first at every corner. Drawn straight through the two scales, it would reach 0.15 UI at a wire scale of about 6 at ss_cold, 12 at ss_hot and 39 at tt; the voltage margin does not shrink at all.
- Doubled loads lengthen every trim's range, so at tt the trim rule picks the next narrower trim (2 to 1); the range in use is 169 to 192 ps with doubled loads and the largest step at most 3.59 ps against 5 ps. The centring error stays within 0.035 UI.
