.temp 27
.option seed=1
.include cells.spice

vsup vdd 0 1.8
vin in 0 pulse(0 1.8 1n 100p 100p 8n 16n)
vover over 0 pulse(0 3.96 1n 100p 100p 8n 16n)
vboost boost 0 2.7
von on_channel 0 1.8
voff off_channel 0 2.3
xdut in out over boost on_channel off_channel vdd 0 stress_cases

.control
tran 10p 17n
write stress.raw
set filetype=ascii
write stress_ascii.raw
.endc
.end
