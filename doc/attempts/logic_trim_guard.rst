..
   ----------------------------------------------------------------------------
   logic_trim_guard.rst : trim choice of the logic, a guard on the trim limits
   ----------------------------------------------------------------------------

====================================================
Trim choice of the logic, a guard on the trim limits
====================================================

Rows: logic_failures, case "R2-2 UI measurement and trim choice, three sweeps".

What changed
   Register 29, the limit of trim 1, written from 25 to 26 for every job of the three skew sweeps (tt, ss_cold, ff_cold; 16 skews each), one code above the default that ``python3 -m nairn.logic.defaults`` writes, which is 32 times the smallest ratio of trim 1's range to the widest trim's over the five corner sets (0.783, ff_cold), rounded down. No RTL or model change.

The run
   The three sweeps alone in the logic bench, on the working tree after the per-word edge-flag clear and the VREF search of design notes 10.9 and 10.10, on the model sets of commit 11fbba0; same jobs, same seeds, the register write added.

The figures
   With the default limit of 25 the trim choice misses at two of 16 ss_cold skews (6/16 and 12/16 UI), where the logic measures the UI at the widest trim as 26 mean codes and takes trim 2, while ss_cold's own curve holds one UI in 30.8 codes at trim 1. With the limit at 26 those two ss_cold skews take trim 1, and all 16 tt skews take trim 1 where the rule gives trim 2: tt measures the same 26 mean codes at most of its skews, and its trim 1 holds one UI in 32.9 codes. The case then misses at 16 skews in place of 2.

What it shows
   The logic sees one UI at the widest trim in mean codes, and tt and ss_cold give the same count (26) where the rule wants trim 2 at tt and trim 1 at ss_cold, because the ratio of trim 1's range to the widest trim's is 0.802 at tt and 0.819 at ss_cold. No limit on that count serves both; a guard moves the miss from one corner to the other. What would serve is a measurement at the candidate trim itself where the count lies within the measurement's error of a limit, a second sweep of about 2.7 µs, not tried. The default limit stays, and the case stays a listed miss.

On the present curves
   The Vernier curves now come through rdac64 and the odd slicers ride the falling curve (design notes, 7.10). On the model sets made from the blocks bench of commit 2d1f96a, the logic bench of commit a5bda4b, without the guard, takes trim 2 where the bench rule gives 1 at the same two of 16 ss_cold skews, with a worst UI measurement error of 0.75 codes, so the case still misses (design notes, 10.14).
