..
   ----------------------------------------------------------------------------
   cpu_budget_2.rst : CPU of a sign-off run, second attempt
   ----------------------------------------------------------------------------

====================================================
CPU of a sign-off run within budget, second attempt
====================================================

Limit: the whole CI run within 12,000 CPU s (architecture, section 6), and a blocks run within the plan's share of it.

What changed
   The short strobe-gate check of three ``en`` offsets, 83 to 122 CPU s a corner, left the blocks bench for the lane bench, whose rows gate_phase and gate_offsets read it, so that the doubled-load blocks runs and a fault that reruns the blocks bench no longer pay for it (design notes, 11.6). The model keeps the eye at a phase cached apart from VREF, which the VREF search's settling had put out of the cache every word.

The run
   The clean-clone sign-off run of commit 984639c on 8 cores, beside one to three other ngspice runs for most of its time, against clean-clone runs of earlier states of the same change.

The figures
   14,644 CPU s in 48 minutes, 2,644 s over the budget: blocks runs 421 to 443 s, doubled-load blocks runs 395 to 412 s, lanes 1,514 to 1,683 s with the gate check's 90 to 103 s, the flow bench 1,995 s, the logic bench 200 s and its fault's rerun 276 s, and the slicer fault's two blocks reruns 439 and 464 s. The logic bench alone cost 240 CPU s with the model's cache against 358 s without it.

What it shows
   The gate check costs the same in the lanes, and the slicer fault's reruns, the VREF settling sub-bench and the longer training took more than the move saved. The lanes and the flow bench are three quarters of the run (cpu_budget_3).
