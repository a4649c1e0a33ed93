* vco, a small netlist in the form of the extracted ones
.subckt vco VDD VSS IBIAS INJENB INJP INJN INJDP INJDN IP IN QP QN
X0 IN__label9xt0 IP__label8xt0 tail_i VSS nodevice ad=0.31 pd=1.62 as=0.14 ps=1.28 w=1 l=0.15
X1 IP__label8xt1 IN__label9xt1 tail_i VSS nodevice ad=0.31 pd=1.62 as=0.14 ps=1.28 w=1 l=0.15
X2 QN__label11xt0 QP__label10xt0 tail_q VSS nodevice w=1 l=0.15
X3 QP__label10xt1 QN__label11xt1 tail_q VSS nodevice w=1 l=0.15
X4 tail_i IBIAS VSS VSS nodevice w=1.47 l=0.5
X5 tail_q IPBIAS VSS VSS nodevice w=1.47 l=0.5
Cw0 IP__label8xn0 VSS 4e-15
Cw1 VSS IP__label8xn1 2.5f
Cw2 IP__label8xn0 IP__label8xn1 7e-15
Cw3 IN__label9xn0 IP__label8xn0 7.5e-16
Cw4 IP__label8xn1 IPBIAS 0.5e-15
Cw5 IPBIAS VSS 9e-15
Cw6 IN__label9xn0 VSS 4.2e-15
Cw7 QP__label10xn0 VSS 4.1e-15
Cw8 QN__label11xn0 VSS 4.3e-15
Cw9 IP
+ QP__label10xn0 2.5e-16
Rw0 IP IP__label8xn0 0.7
Rw1 IP__label8xn0 IP__label8xn1 4.2
Rw2 IP__label8xn0 IP__label8xt0 280
Rw3 IP__label8xn1 IP__label8xt1 280
Rw4 IN IN__label9xn0 0.7
Rw5 IN__label9xn0 IN__label9xt0 280
Rw6 IN__label9xn0 IN__label9xt1 280
Rw7 QP QP__label10xn0 0.7
Rw8 QP__label10xn0 QP__label10xt0 280
Rw9 QP__label10xn0 QP__label10xt1 280
Rw10 QN QN__label11xn0 0.7
Rw11 QN__label11xn0 QN__label11xt0 280
Rw12 QN__label11xn0 QN__label11xt1 280
.ends vco
