* cinchclock ring core

* Its leaf netlists come from xschem and are listed beside this file
* wherever the core is simulated.

.subckt vco_core vbn vbp iref sum dump ref park parkb vdd vss

* ring, one crossed link into cell 1
x1 p6n p6p p1 n1 vbn vbp park parkb vdd vss delay_cell
x2 p1 n1 p2 n2 vbn vbp park parkb vdd vss delay_cell
x3 p2 n2 p3 n3 vbn vbp park parkb vdd vss delay_cell
x4 p3 n3 p4 n4 vbn vbp park parkb vdd vss delay_cell
x5 p4 n4 p5 n5 vbn vbp park parkb vdd vss delay_cell
x6 p5 n5 p6p p6n vbn vbp park parkb vdd vss delay_cell

* combining Gm cells on cells 1, 3 inverted and 5
xg1 p1 n1 sum dump vbn vbp iref parkb vdd vss gm_cell
xg3 n3 p3 sum dump vbn vbp iref parkb vdd vss gm_cell
xg5 p5 n5 sum dump vbn vbp iref parkb vdd vss gm_cell

* dummy Gm cells on cells 2, 4 inverted and 6, for the later quadrature outputs
* Their unit tails sit on VSS instead of IREF, so they steer no current. Their
* input stages run as in the combining cells, so every ring net carries the
* same input load.
xg2 p2 n2 vdd vdd vbn vbp vss parkb vdd vss gm_cell
xg4 n4 p4 vdd vdd vbn vbp vss parkb vdd vss gm_cell
xg6 p6p p6n vdd vdd vbn vbp vss parkb vdd vss gm_cell

* summing loads and the 1.5 I0 reference
xc sum dump ref iref parkb vdd vss combiner

.ends vco_core
