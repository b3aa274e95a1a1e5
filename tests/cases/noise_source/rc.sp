* trnoise source into a first-order low-pass
.param na=1m
.param nt=100p

vnoise in 0 dc 0 trnoise({na} {nt} 0 0)
r1 in out 1k
c1 out 0 1p

.option seed=1
.control
tran 100p 20.05u
meas tran out_rms rms v(out) from=50n to=20.05u
meas tran in_rms rms v(in) from=50n to=20.05u
.endc
.end
