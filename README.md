# gatlog

gatlog is a self-calibrating second-order log-domain filter for a hearing-aid SoC on IHP SG13G2. It takes a
DC-free signal current and delivers band-pass and low-pass output currents around a 1 kHz centre at Q = 1,
from a 1.2 V supply. The input current is compressed by a weak-inversion nMOS held at low impedance by an
operational transresistance amplifier (ORA), filtered by a gate-driven state-space core with two 10 pF
capacitors, and expanded at each output by a class-A expander biased at 1 uA. At start-up a successive
approximation sets the tuning current so that a replica integrator, charged for one period of the
1.511 kHz bench clock, reaches the gate difference n·UT·ln64 of a weak-inversion pair, which puts the
centre at ln64/(2πT) independently of capacitance, slope factor and temperature.

Every block is a hand-written SPICE subcircuit at transistor level on the kit's sg13_lv devices, cap_cmim
and rhigh. The trim logic is SystemVerilog and runs in ngspice through d_cosim, with kit standard cells at
transistor level between the logic and the analog pins.

```
 ibias ─► bias ─► vbp, vbnl, vbpd, vcg lines and vlg (log-domain ground, about 0.14 V)
 in ──► compressor + ORA ── vin ─┐
        dummy ── vdum ───────────┼─► core: C1, C2, followers, cascoded pairs ── v1f ─► expander ─► bp
                                 │                                          └─ v2f ─► expander ─► lp
 code[5:0], half ─► dac ─► idac ─► tuning copies ─► irep
                                                     ▼
                  replica: Crep, T-switches ── ramp ─► follower ─► comparator ─► cmp ─► trim logic
                  target pair ── vlohi (ramp start), vhi (threshold) ──────┘              │
                  code, half, integrate, ramp_reset, trim_en, precharge ◄─────────────────┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it.
"tt", "slow" and "fast" are the corners of the specification (tt 1.2 V 27 C; ss 1.1 V 0 C with wcs
passives and ibias ×0.9; ff 1.3 V 70 C with bcs passives and ibias ×1.1).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| f0 after trim, worse of band-pass peak and low-pass −90° (Hz) | 980.0 | 945.2 | 1468.2 | 950 to 1050 | `signoff sim signoff/gatlog.toml trim --corner CORNER --samples 0` |
| band-pass peak / low-pass −90° (Hz) | 1008.5 / 980.0 | 970.5 / 945.2 | 1468.2 / 1409.2 | | same |
| q_bp | 0.988 | 1.001 | 0.989 | | same |
| trim code | 25 | 36 | 22 | | same |
| f0 at the fixed code 25, before trim (Hz) | 980.0 | 811.0 | 1518.5 | reported | same, run C |
| clock cycles from reset release to frozen code | 14.489 | 14.489 | 14.489 | at most 16 | same |
| supply current during and after the trim (uA) | 7.55 | 6.69 | 8.57 | at most 20 at tt | same |
| comparator offset sigma, 300 samples (mV) | 0.346 | | | reported | `signoff sim signoff/gatlog.toml comparator --corner tt --samples 300` |

f0 is met at tt only. At slow the low-pass −90° point sits 0.5 % under the limit. At fast the
replica loses about 0.8 nA to leakage (the thin-oxide gate of its follower among it), so the trim sets
Itun 32 % high; the notes on design failures give the details.

The rows that are not met, with their figures and reasons, are listed in signoff/pending, which
`make test` prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
every row of the specification at each corner; only a last line of SIGNOFF PASS means signed off. Until
every row is met its run ends SIGNOFF OPEN, with the misses listed in signoff/pending.

## Use

On a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog and `signoff`, two
commands do all set-up:

| Command | What it does |
|---|---|
| `make` | builds the trim logic and runs the whole-circuit trim at tt, then prints the code and f0 |
| `make test` | unit tests of the measurement code, the trim-logic tests in Icarus and ngspice, the lock check and the whole `signoff run`, then prints signoff/pending |

`.ci/run` checks the tools, installs numpy if it is missing, and runs `make test`.

Run times on this machine (8 cores): one whole-circuit trim run at the slow corner took 123 s of wall time
on one thread (`signoff sim signoff/gatlog.toml trim --corner slow --samples 0`). The time of a whole
`make test` is given under CI below.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level gatlog.spice |
| rtl/ | the trim logic and its d_cosim wrapper |
| benches/ | ngspice decks and command benches; fixed_code.inc holds the tt trim code |
| scripts/ | measure.py, the measurement code that benches use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of measure.py and the trim-logic tests |
| doc/ | design review, failure notes, dynamic range and the recorded attempts |
