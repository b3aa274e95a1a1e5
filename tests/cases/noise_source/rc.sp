* trrandom source into a first-order low-pass
.param na=1m
.param nt=100p

vnoise in 0 dc 0 trrandom(2 {nt} 0 {na} 0)
r1 in out 1k
c1 out 0 1p

.option seed=1
.control
tran 100p 20.05u
meas tran out_rms rms v(out) from=50n to=20.05u
.endc
.end
