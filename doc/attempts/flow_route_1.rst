..
   ----------------------------------------------------------------------------
   flow_route_1.rst : detailed routing of the lane logic, first attempt
   ----------------------------------------------------------------------------

========================================================
Detailed routing of the lane logic in CI, first attempt
========================================================

Rows: flow_violations, and the flow bench's 900 CPU s of the plan.

What changed
   The lane logic with its data path, every flop with an asynchronous reset, through the whole stock OpenROAD flow on asap7 with the settings of ``flow/config.mk``: super-low-threshold cells, a core utilisation of 50 % and a placement density of 0.60, 4 threads.

The run
   A flow run on the tree of commit 0e29fa4, made while the data path was built, with the repair after global routing still in; its logs were kept in the run's work folder.

The figures
   About 28,300 instances after the clock tree (84,774 cell pins, 234 unique instance patterns). Pin access before detailed routing took 996 CPU s (16 min 36 s of CPU, 4 min 11 s of 4 threads), and the first detailed-route iteration 3,456 CPU s (57 min 36 s of CPU, 15 min of 4 threads, 7.7 GB at its peak), leaving 6,434 violations. The run was stopped in the second iteration. The flow bench's budget of 900 CPU s for the whole flow is spent four times over before the first iteration ends.

What it shows
   Detailed routing of this logic does not fit the flow bench's 900 CPU s, nor the 12,000 CPU s of a whole CI run beside the lanes. The flow bench in CI stops after global routing (design notes, 12.8).
