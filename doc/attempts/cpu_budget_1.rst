..
   ----------------------------------------------------------------------------
   cpu_budget_1.rst : CPU of a sign-off run, first attempt
   ----------------------------------------------------------------------------

===================================================
CPU of a sign-off run within budget, first attempt
===================================================

Limit: the whole CI run within 12,000 CPU s (architecture, section 6), and a blocks run within the plan's share of it.

What changed
   The lane deck's costliest parts: the eight dummy StrongARMs on each slicer clock became gate loads of the same fins, each bench source drives one kit inverter where it drove two, the transient runs at a 1.5 ps step limit with Gear and KLU, and the three DAC tap trees pass one kind of switch a tap, 140 devices a tree where they held 264. The blocks bench no longer runs the transmitter bench, whose figures no row and no model input read, and the strobe-path bench drives the replica's reference from the VREF tap behind 30 kΩ in place of the VREF DAC (design notes, 6.2 and 7.7).

The run
   Blocks runs on the tree of commit 3353334 at the five corners, and the sign-off runs of commits 5b91526 (before) and d2b11cd (after), each a clean clone on 8 cores.

The figures
   A tt lane cost 1,156 CPU s against about 2,800 s for the first lane deck. A blocks run cost 416 to 441 CPU s against 559 to 611 s. The sign-off run of commit d2b11cd cost 9,922 CPU s against 12,175 s for that of 5b91526, with a blocks run at 367 to 478 s and a lane at 1,263 to 1,484 s.

What it shows
   The run came within the budget then, but the blocks runs stayed about twice the plan's 200 s, and the faults, the flow bench and the checks added since took the run over it again (cpu_budget_2).
