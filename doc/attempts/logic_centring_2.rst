..
   ----------------------------------------------------------------------------
   logic_centring_2.rst : eye centre of the logic, second attempt
   ----------------------------------------------------------------------------

=======================================
Eye centre of the logic, second attempt
=======================================

Rows: logic_failures, cases "DR-2 R2-4 skew over one UI" at tt, ss_cold and ff_cold.

What changed
   The logic counts in delay through a table of the 64 code steps in 1/8 of a mean code, held in registers 37 to 52, whose defaults are the mean curve shape over the five corner sets (``python3 -m nairn.logic.defaults``). The eye centre is the middle of the error-free run in delay, interpolated to 1/16 of a code, and the offset is taken against the mean of C over 16 votes after the loop has locked again (commit 4f9c75b).

The run
   The logic bench of commit 4f9c75b on the model sets of commit 659fcd4, and the logic bench of commit 544ddac on the sets regenerated from the blocks bench on the tree of commit 3353334, whose other trims pass through measured points; recorded in design notes 10.1.

The figures
   On the sets of 659fcd4 the worst sweep errors fell to 0.88 (tt), 0.88 (ss_cold) and 1.00 (ff_cold) codes, all passing. On the sets of 3353334 they were 1.12 codes at tt and 1.75 at ff_cold, two listed misses; after the trim units changed (sets of commit 11fbba0, design notes 10.8) 1.50 at ss_cold and 1.62 at ff_cold.

What it shows
   One mean table cannot follow each corner's curve shape, which bows by about ±2.7 codes between cold and hot.

On the present curves
   The Vernier curves now come through rdac64 and the odd slicers ride the falling curve (design notes, 7.10). On the model sets made from the blocks bench of commit 2d1f96a, the logic bench of commit a5bda4b, with the logic as it stands after the attempts recorded here, ends the skew sweeps 1.00 (tt), 1.25 (ss_cold) and 1.47 (ff_cold) codes from the model's eye-centre code, so the ss_cold and ff_cold cases still miss the one-code bound (design notes, 10.14).
