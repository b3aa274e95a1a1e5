* trrandom source with the sampled run's 2 ns steps, delayed 1 ns, into a first-order low-pass
.param na=1m
.param nt=2n

vnoise in 0 dc 0 trrandom(2 {nt} 1n {na} 0)
r1 in out 1k
c1 out 0 1p

.option seed=1
.control
tran 100p 40.05u
meas tran out_rms rms v(out) from=50n to=40.05u
.endc
.end
