measure test circuits
* tests/test_measure.py runs ngspice -b rlc.sp in a temporary folder, where it writes rlc_ac.txt,
* rlc_noise.txt and rlc_tran.txt

* series rlc biquad (f0 = 1 kHz, Q = 1) whose loop current is the band-pass
vin in 0 dc 0 ac 1
rq in a 6283.185
l1 a b 1
c1 b bp 25.33030e-9
vbp bp 0 0

* low-pass current, inverted by the sense source's orientation
glp lp 0 b 0 1u
vlp lp 0 0

* two-pole loop gain, 100 with poles at 10 Hz and 1 kHz
eloop n1 0 in 0 100
rpole1 n1 n2 100k
cpole1 n2 0 159.1549n
ebuffer n3 0 n2 0 1
rpole2 n3 t 100k
cpole2 t 0 1.591549n

* supply load, 1.2 uA steady and 1 uA from 1 ms for 2 ms
vdd vdd 0 1.2
rload vdd 0 1meg
iload vdd 0 pulse(0 1u 1m 1u 1u 2m 20m)

* 500 nA at 200 Hz with a 1 % second harmonic
ifundamental 0 hd sin(0 500n 200)
isecond 0 hd sin(0 5n 400 0 0 30)
vhd hd 0 0

* trim timing, done 14.5 clock periods after reset release
vclk clk 0 pulse(0 1.2 0 1u 1u 329.9u 661.8u)
vrst rst_n 0 pwl(0 0 1m 0 1.001m 1.2)
vdone done 0 pwl(0 0 10.5961m 0 10.5971m 1.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 41 10 100k
wrdata rlc_ac.txt i(vbp) i(vlp) v(t)
noise v(b) vin dec 41 10 100k
setplot noise1
wrdata rlc_noise.txt onoise_spectrum inoise_spectrum
tran 10u 11m 0 50u
wrdata rlc_tran.txt i(vdd) i(vhd) v(clk) v(rst_n) v(done)
.endc
.end
