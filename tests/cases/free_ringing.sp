free_ringing: the startup bench's integration against a lone crystal

* The envelope must fall by exp(-4u/(2 Lm/Rm)), 1.565 %, from 6 to 10 us.
Vmot terminal m1 0
Rm m1 m2 25
Lm m2 m3 3.17m ic=200u
Cm m3 0 5f
C0 terminal 0 3p

.option method=trap
.control
set num_threads=1
save i(vmot)
tran 0.5n 10u 0 0.5n uic
meas tran motional_6us pp i(vmot) from=5.75u to=6u
meas tran motional_10us pp i(vmot) from=9.75u to=10u
let growth_pct = (motional_10us/motional_6us - 1)*100
let expected_pct = (exp(-4e-6*25/(2*3.17e-3)) - 1)*100
print growth_pct expected_pct
.endc
.end
