* shorted dummies at both ends of a row, long lines continued
.subckt row a b vdd
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.015 pd=7.58 as=0 ps=0
+ w=3.5 l=1
X1 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5075 pd=3.79 as=0.5075 ps=3.79 w=3.5 l=1
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5075 pd=3.79 as=265.93 ps=1.98596k w=3.5 l=1
.ends row
