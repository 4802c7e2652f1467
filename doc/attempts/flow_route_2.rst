..
   ----------------------------------------------------------------------------
   flow_route_2.rst : detailed routing of the lane logic, second attempt
   ----------------------------------------------------------------------------

=========================================================
Detailed routing of the lane logic in CI, second attempt
=========================================================

Rows: flow_violations, and the flow bench's 900 CPU s of the plan.

What changed
   A looser floorplan, on the guess that the first iteration's cost came from congestion: a core utilisation of 30 % and a placement density of 0.40 in place of 50 % and 0.60, all else as in the first attempt.

The run
   A flow run on the tree of commit 0e29fa4, beside the first; its logs were not kept, and the figures below are those written into design note 12.8 at the time.

The figures
   Detailed routing took about 12 minutes of 4 threads for each of its first two iterations, as at 50 % and 0.60. Design note 12.8 gave 5,364 violations after the first iteration without naming the run; the kept log of the first attempt shows 6,434, so the 5,364 are taken to be this run's. The looser floorplan routed no faster and was dropped.

What it shows
   The cost is not congestion. It follows the number of instances and cell pins, which pin access and each routing iteration visit whatever the spacing.
