..
   ----------------------------------------------------------------------------
   logic_centring_3.rst : eye centre of the logic, third attempt
   ----------------------------------------------------------------------------

======================================
Eye centre of the logic, third attempt
======================================

Rows: logic_failures, cases "DR-2 R2-4 skew over one UI" at tt, ss_cold and ff_cold.

What changed
   Other step tables, tried on a copy of the eye-centre arithmetic that gives the logic's result in all 48 sweep runs and on bench runs that load the tables: each corner's own curve as its table; a table calibrated during training with line R as a ruler, from spans one UI apart; a table per trim; a table from trims 1 to 3 alone.

The run
   On the tree of commit 544ddac and its model sets, as recorded in design notes 10.1.

The figures
   With each corner's own curve as its table the sweeps still missed at ss_cold (1.25 codes). The calibrated table left shape errors 3 to 12 times too large. A table per trim did not help, since the shape follows temperature more than trim. The table from trims 1 to 3 left one miss at tt with ff_cold exactly at the bound, and was not kept.

What it shows
   Even a corner's own table leaves up to 1.25 codes: the model's eye-centre code is whole (up to half a code off), the offset is whole (up to half a code of rounding), and the sweep finds the eye's edges to half a code, which together use the whole bound. Closing the cases needs a table loaded per temperature by the controller and line S finer than one code; the two levers left after that, a guard on the trim limits and a linear mean step, are the fourth and fifth attempts (logic_trim_guard, logic_vernier_linear).

On the present curves
   The Vernier curves now come through rdac64 and the odd slicers ride the falling curve (design notes, 7.10). On the model sets made from the blocks bench of commit 2d1f96a, the logic bench of commit a5bda4b, with the logic as it stands after the attempts recorded here, ends the skew sweeps 1.00 (tt), 1.25 (ss_cold) and 1.47 (ff_cold) codes from the model's eye-centre code, so the ss_cold and ff_cold cases still miss the one-code bound (design notes, 10.14).
