..
   ----------------------------------------------------------------------------
   flow_route_3.rst : detailed routing of the lane logic, third attempt
   ----------------------------------------------------------------------------

========================================================
Detailed routing of the lane logic in CI, third attempt
========================================================

Rows: flow_violations, and the flow bench's 900 CPU s of the plan.

What changed
   Fewer instances and cell pins: the data path's pipeline registers without reset (design notes, 12.10), 1,336 of 4,096 flops, each of which had cost a tie cell, the set-reset flop and an inverter on its output. The floorplan of the first attempt (50 %, 0.60).

The run
   ``python3 -m nairn.flow --stage final --jobs 6`` (the command of ``make flow`` with 6 threads) on the tree of commit bdaa1f6, alone on the machine but for a logic bench run in its first minutes and a 1-thread flow bench run from its global routing on.

The figures
   26,332 instances after the clock tree (80,850 cell pins, 245 unique instance patterns), against 28,287 and 84,774. Pin access took 1,398 CPU s in global routing and again before detailed routing, and detailed routing 10,534 CPU s (32 minutes of 6 threads, 8.6 GB at its peak) over four iterations and a pass on the guides' tiles, with 5,973, 542, 372, 2 and 0 violations after them. The whole flow, with extraction and the timing of both library corners, cost 14,404 CPU s in 51 minutes. Route violations 0; on the extracted layout setup and hold slack +0.030 and +0.027 ns at the slow corner and +0.145 and +0.006 ns at the fast corner, period 1.333 ns, derate 5 %.

   The same command on commit d309620, after the eye centre's fallback was registered (design notes, 12.11), routed to 0 violations in the same steps (6,346, 535, 325, 7 and 0) with 10,015 CPU s of detailed routing and 13,337 CPU s in all, in 47 minutes; on the extracted layout setup and hold slack +0.054 and +0.029 ns at the slow corner and +0.158 and +0.007 ns at the fast corner.

What it shows
   The layout routes clean, but 7 % fewer instances do not bring detailed routing near the flow bench's 900 CPU s: it costs more than a whole CI run's 12,000 CPU s on its own. Fewer threads do not help either (design notes, 12.11). Row flow_violations is out of reach in CI with this logic on asap7 and stays on the pending list with its best figure, 0 violations from ``make flow`` on commit d309620.
