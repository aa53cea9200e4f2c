* ---------------------------------------------------------------------------
* column_line.spice  30 mm column line, 1500 rows
* ---------------------------------------------------------------------------
* Wire-load estimate of the column line: 6 kOhm and 3 pF in five pi sections.
* Node a is the far end with the pixel that is read, node b the channel end.

.subckt column_line a b vss
r1 a  n1 1.2k
r2 n1 n2 1.2k
r3 n2 n3 1.2k
r4 n3 n4 1.2k
r5 n4 b  1.2k
ca a  vss 0.3p
c1 n1 vss 0.6p
c2 n2 vss 0.6p
c3 n3 vss 0.6p
c4 n4 vss 0.6p
cb b  vss 0.3p
.ends column_line
