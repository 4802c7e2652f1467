..
   ----------------------------------------------------------------------------
   cpu_budget_3.rst : CPU of a sign-off run, third attempt
   ----------------------------------------------------------------------------

===================================================
CPU of a sign-off run within budget, third attempt
===================================================

Limit: the whole CI run within 12,000 CPU s and 30 minutes on 8 cores (architecture, section 6), and a blocks run within 400 CPU s with the DAC in the Vernier curve.

What changed
   The lane holds its DAC codes for the whole run, so it now runs each of its three tap trees cut to the selected path of its held code, with the off switch beside each node of the path: 13 or 14 of each tree's 140 devices (design notes, 6.9). The other levers named for this were examined: the lane's blocks part feeds the model and the training, which need every sub-bench it runs but the slicer's sensitivity (about 8 CPU s); the dummy slicer clock loads are already the clocked devices alone (design notes, 6.2). In the same change the Vernier curve came through rdac64 on both edges (design notes, 7.10), which costs more than the tree cut saves.

The run
   The clean-clone sign-off run of commit a5bda4b on 8 cores, beside a release run of the same commit, against that of commit 984639c; and a tt lane with the cut trees beside one with the whole trees on the same deck, on the tree of commit 984639c.

The figures
   Side by side, the tt lane deck cost 861 CPU s with the cut trees against 1,080 s with the whole ones, 20 % less. In the run of a5bda4b the lane transients cost 644 to 728 CPU s and the lane runs 1,350 to 1,479 s, against 1,514 to 1,683 s; the blocks runs cost 625 to 692 s, of which the Vernier part 405 to 464 s, against 421 to 443 s and 129 to 139 s; the whole run 15,075 CPU s in 65 minutes, against 14,644 s in 48 minutes.

What it shows
   The tree cut saves a fifth to a third of a lane transient (at tt 660 against 1,028 CPU s in the two sign-off runs), but the Vernier curve through the DAC, which runs in every blocks run and in the lanes' blocks parts, costs about 250 s each of fifteen runs. A blocks run needs the curve through the DAC, the strobe path, the slicer, the detector and the edges, which together cost more than 400 s; the run cannot come within 12,000 CPU s while five lanes each repeat the blocks that their training needs, which the bench cannot take from the blocks bench of the same run, since sign-off runs the benches apart. The limit stays open with this figure (pending list, cpu_budget).
