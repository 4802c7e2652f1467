..
   ----------------------------------------------------------------------------
   logic_centring_1.rst : eye centre of the logic, first attempt
   ----------------------------------------------------------------------------

======================================
Eye centre of the logic, first attempt
======================================

Rows: logic_failures, cases "DR-2 R2-4 skew over one UI" at tt, ss_cold and ff_cold, whose trained line S must end within one code of the model's eye-centre code.

What changed
   The logic took the eye centre as the middle, in codes, of the error-free run of step 4's line S sweep, and the offset from one value of C. Two changes were tried: a longer settling after each code change of the sweep, and the offset taken against the mean of C over eight votes.

The run
   The logic bench on the committed model sets before commit 4f9c75b, as recorded in design notes 10.1; no attempt file was kept at the time, and this record is written from that note.

The figures
   The skew sweeps ended up to 2.1 codes from the model's eye centre against one code. The longer settling helped; the mean of C over eight votes did not.

What it shows
   The Vernier step varies by about three to one over the codes, so the middle of a run in codes lies 1 to 2 codes from its middle in delay: the centre must be taken in delay (second attempt).

On the present curves
   The Vernier curves now come through rdac64 and the odd slicers ride the falling curve (design notes, 7.10). On the model sets made from the blocks bench of commit 2d1f96a, the logic bench of commit a5bda4b, with the logic as it stands after the attempts recorded here, ends the skew sweeps 1.00 (tt), 1.25 (ss_cold) and 1.47 (ff_cold) codes from the model's eye-centre code, so the ss_cold and ff_cold cases still miss the one-code bound (design notes, 10.14).
