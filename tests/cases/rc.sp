rc stage for the session tests
vin in 0 dc 0
r1 in out 1k
c1 out 0 1p
.tran 10p 20n
.end
