* two resistors in parallel on a capacitor, noise at their node
vin in 0 dc 0 ac 1
rin in out 1t
r1 out 0 1k
r2 out 0 3k
c1 out 0 1n
.control
noise v(out) vin dec 20 10 1meg
.endc
.end
