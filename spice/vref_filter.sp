* ----------------------------------------------------------------------------
* vref_filter.sp : per-bit VREF low-pass with local decoupling
* ----------------------------------------------------------------------------
* The slicer pair and the edge receiver each have their own branch from the
* DAC, so the pad-driven kick of the edge receiver stays off the slicers.
* The DAC's own 13 to 55 kohm output resistance is in series with both
* branches and sets most of the settling time of a code step.
.subckt vref_filter dac slicers edge vss

* slicer branch
Rs  dac     slicers  '10k*res_scale'   ; keeps the replica slicer's +-100 mV kick on the DAC node off the slicers
Cs  slicers vss      '120f*cap_scale'  ; both slicers' kick under 4 mV at ff, where cap_scale is 0.8

* edge receiver branch
Re  dac     edge     '10k*res_scale'   ; as Rs, and keeps the two branches apart
Ce  edge    vss      '20f*cap_scale'   ; edge threshold within 15 mV of its mean as the pad swings

* The lane deck starts the DAC node and both branches at the code's tap.
.ends
