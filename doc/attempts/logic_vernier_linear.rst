..
   ----------------------------------------------------------------------------
   logic_vernier_linear.rst : eye centre of the logic, a more nearly linear Vernier step
   ----------------------------------------------------------------------------

==========================================================
Eye centre of the logic, a more nearly linear Vernier step
==========================================================

Rows: logic_failures, cases "DR-2 R2-4 skew over one UI" at ss_cold and ff_cold, whose trained line S must end within one code of the model's eye-centre code.

What changed
   rdac64's string regraded, in a copy of the tree, from the Vernier sub-bench's curves at the five corners, by a small script that fits the line's delay against control voltage at each corner and places the taps so that the curve of the mean over the corners is linear in code. Three gradings were measured: A with the end taps kept (0.391 and 0.985 of vdd), B with the bottom tap raised to 0.420 of vdd, where the cold corners' delay barely moves with the control voltage, and C, B refitted from the three runs (taps within 0.11 mV per V of vdd of B). The notch at codes 25 to 31 came from six 106.8 Ω resistors between 147.2 Ω below and 139.5 Ω above (a tap step 27 % smaller), and a smaller one at codes 13 and 14 from 182 Ω followed by 150.4 Ω; the grading removes both. The sets and the step table were then made again from the blocks bench at the seven set corners on grading C, beside the same bench on the present string, and the logic bench was run on each.

The runs
   Vernier sub-bench alone at the five corners for the present string and for each grading (schematic, about 2,870 CPU s in all, with a check of the tap trees at ss_cold); blocks bench at tt, ss_hot, ss_cold, ff_hot, ff_cold, tt_cold and tt_hot on each string (about 3,500 CPU s each), on the working tree after the per-word edge-flag clear, the VREF search and the VREF settling sub-bench (design notes, 4.8, 10.9, 3.9); ``python3 -m nairn.logic.defaults --write`` on each set of sets; then the whole logic bench on each.

The figures
   Largest over smallest step at the trim in use, present string against grading C: tt 2.69 against 1.14, ss_hot 1.82 against 1.41, ss_cold 5.54 (0.60 to 3.34 ps) against 1.49 (2.02 to 3.01 ps), ff_hot 2.02 against 1.37, ff_cold 3.56 against 1.36; largest step 3.44 against 3.67 ps; no reversal; no corner changes trim; the ranges fall by 1.3 to 3.5 ps and ff_cold's widest trim spans 168.6 ps against 170.5 ps, 1.9 ps over two UI where it was 3.7 ps. The mean curve lies within 0.04 codes of a line against 3.61 codes, and the step table becomes flat. The spread of the curve shape between corners, the term behind the misses, falls only from 2.41 to 2.17 codes: at a given control voltage the hot corners run up to 2.2 codes ahead of the mean and the cold ones up to 2.4 behind, a bow that a string, which gives every corner the same fractions of vdd, cannot remove. In the logic bench the skew sweeps end 1.50 codes (ss_cold) and 1.09 codes (ff_cold) from the model's eye-centre code, against 1.72 and 1.38 on the present string, still over one code; the UI measurement's worst error grows from 0.78 to 1.07 codes, and the trim choice misses at 4 of 16 ss_cold skews against 2; the restart case is unchanged (2 codes); the ss_cold-to-ss_hot move case no longer reaches its guard, since its skew was chosen on the present curve. Five listed misses on either string.

What it shows
   A linear mean step does not close the centring misses, which come from the corners' different shapes, and it costs range at ff_cold and precision in the UI measurement. The present string stays. What is left is a step table loaded per temperature by the controller, with line S finer than one code, or a cell whose shape follows temperature less (design notes, 10.1).

On the present curves
   The Vernier curves now come through rdac64 and the odd slicers ride the falling curve (design notes, 7.10). On the model sets made from the blocks bench of commit 2d1f96a, the logic bench of commit a5bda4b, with the logic as it stands after the attempts recorded here, ends the skew sweeps 1.00 (tt), 1.25 (ss_cold) and 1.47 (ff_cold) codes from the model's eye-centre code, so the ss_cold and ff_cold cases still miss the one-code bound (design notes, 10.14).
