* Resistor and capacitor cells for the measurement tests. Y follows A through R1, so
* each cell has the function Y = A, and every figure follows from Ohm's law and Q = C V.

* Input capacitor C1 and a constant 70 nA from VDD to VSS through R3
.subckt RCBUF VSS VDD A Y
R1 A Y 1k
C1 A VSS 1f
R3 VDD VSS 10meg
.ends RCBUF

* R2 pulls Y towards VDD, so VDD delivers 699.3 nA more when A is low than when it is high
.subckt RCLEAK VSS VDD A Y
R1 A Y 1k
R2 VDD Y 1meg
R3 VDD VSS 10meg
.ends RCLEAK
