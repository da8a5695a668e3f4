* Stand-in for iris_long in the tests of the path deck: 1 fF at CLK, and QN a copy of CLK (D low)
* or of its complement (D high) through 10 kohm into the deck's load
.subckt iris_long CLK SETN D CLK2 RESETN QN QN2 VDD VSS
C1 CLK VSS 1f
B1 copy VSS V = v(D,VSS) + v(CLK,VSS) - 2 * v(D,VSS) * v(CLK,VSS) / v(VDD,VSS)
R1 copy QN 10k
R2 QN2 VSS 1meg
.ends
