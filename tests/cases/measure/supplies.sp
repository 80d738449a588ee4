* supply currents and an rc step
v1 vdd 0 dc 1.2
r1 vdd 0 1k
ibias 0 nb dc 1m
vb nb 0 dc 0.5
v3 vs 0 dc 1.0
isin vs 0 sin(2m 1m 1g)
vp in 0 pulse(0 1 100p 10p 10p 10n 20n)
rrc in out 1k
crc out 0 100f
.control
tran 10p 3n 0 20p
wrdata supplies.txt i(v1) i(vb) i(v3) v(out)
.endc
.end
