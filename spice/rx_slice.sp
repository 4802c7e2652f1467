* ----------------------------------------------------------------------------
* rx_slice.sp : even and odd slicers with their 1:4 demux trees
* ----------------------------------------------------------------------------
.subckt rx_slice pad vref clk_e clk_o div2 div2b div4 div4b
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* slicers
xsae pad vref clk_e sep sen vdd vss strongarm
xsao pad vref clk_o sop son vdd vss strongarm

* latches, high when pad is above vref
xlae sen sep de deb vdd vss sr_latch
xlao son sop do dob vdd vss sr_latch

* The even latch changes just after clk_e rises, where div2 and div4 have
* their edges too. It is retimed on the rising edge of clk_o (the q0 side of a
* demux2), so that both trees change about half a clk_e period before the
* demux samples them. The q1 side of the retimer is unused.
xret de clk_o re spare vdd vss demux2

* first stage, 3 GHz
* Clocked by div2b, so that its outputs change on div2 falling, half a div2
* period away from the div4 edges, which follow div2 rising in rx_clkgen.
xe1 re div2b e0 e1 vdd vss demux2
xo1 do div2b o0 o1 vdd vss demux2

* second stage, 1.5 GHz
* q0 to q7 are eight successive bits, q0 the oldest. They change just after
* div4 rises and hold for one div4 period. Counting clk_e rising edges with
* div4 rising at edge M:
*   q0  clk_e edge M-5         q1  clk_o edge after M-5
*   q2  clk_e edge M-4         q3  clk_o edge after M-4
*   q4  clk_e edge M-3         q5  clk_o edge after M-3
*   q6  clk_e edge M-2         q7  clk_o edge after M-2
xe20 e0 div4 q6 q2 vdd vss demux2
xe21 e1 div4 q4 q0 vdd vss demux2
xo20 o0 div4 q7 q3 vdd vss demux2
xo21 o1 div4 q5 q1 vdd vss demux2
.ends
