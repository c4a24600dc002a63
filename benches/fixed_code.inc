* tuning code that the whole-circuit trim finds at tt; open_loop, thd, noise, startup and run C use it
.param fixed_code = 25
