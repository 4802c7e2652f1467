* ----------------------------------------------------------------------------
* vernier_line.sp : ten Vernier cells in series
* ----------------------------------------------------------------------------
* A deck holding the line must start from zero (tran ... uic): the first
* Newton pass of an operating point meets a singular matrix on the
* switched capacitor nodes.
.subckt vernier_line in vctl trim1 trim0 out vdd vss
xc1  in  vctl trim1 trim0 n1  vdd vss vernier_cell
xc2  n1  vctl trim1 trim0 n2  vdd vss vernier_cell
xc3  n2  vctl trim1 trim0 n3  vdd vss vernier_cell
xc4  n3  vctl trim1 trim0 n4  vdd vss vernier_cell
xc5  n4  vctl trim1 trim0 n5  vdd vss vernier_cell
xc6  n5  vctl trim1 trim0 n6  vdd vss vernier_cell
xc7  n6  vctl trim1 trim0 n7  vdd vss vernier_cell
xc8  n7  vctl trim1 trim0 n8  vdd vss vernier_cell
xc9  n8  vctl trim1 trim0 n9  vdd vss vernier_cell
xc10 n9  vctl trim1 trim0 out vdd vss vernier_cell
.ends
