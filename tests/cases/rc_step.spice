* an RC step for the bench runner's tests: no kit model, runs in milliseconds
.SUBCKT PECLRX a y 0
R1 a y 1k
C1 y 0 1p
.ENDS PECLRX
