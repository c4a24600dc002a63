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

Every figure below comes from the schematic (no block is drawn yet) and was made by the whole
`signoff run signoff/gatlog.toml` in a clean clone (`bash .ci/run`), which ended SIGNOFF OPEN. The
same benches run one at a time with `signoff sim signoff/gatlog.toml BENCH --corner CORNER --samples 0`.
"tt", "slow" and "fast" are the corners of the specification (tt 1.2 V 27 C; ss 1.1 V 0 C with wcs
passives and ibias ×0.9; ff 1.3 V 70 C with bcs passives and ibias ×1.1).

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| f0 after trim, worse of band-pass peak and low-pass −90° (Hz) | trim | 982.4 | 947.5 | 1339.4 | 950 to 1050 |
| band-pass peak / low-pass −90° (Hz) | trim | 1010.8 / 982.4 | 972.7 / 947.5 | 1339.4 / 1288.0 | |
| q_bp | trim | 0.986 | 1.000 | 0.992 | |
| trim code | trim | 24 | 35 | 13 | |
| f0 at the fixed code 24 before trim (Hz) | trim, run C | 982.4 | 813.1 | 1522.7 | reported |
| clock cycles from reset release to frozen code | trim | 14.489 | 14.489 | 14.489 | at most 16 |
| supply current during and after the trim (uA) | trim | 7.60 | 6.75 | 8.66 | at most 20 at tt |
| f0 at the fixed code, 0 C / 70 C (Hz) | open_loop | 1077.1 / 1034.9 | 813.1 / 729.6 | 1358.9 / 1522.7 | reported |
| THD, 500 nA peak at 200 Hz, low-pass (%) | thd | 0.36 | 0.37 | 1.44 | at most 1 |
| dynamic range, 100 Hz to 10 kHz, .noise estimate (dB) | noise | 46.9 | | | at least 55 at tt |
| least phase margin, compressor and source-driver loops (deg) | stability | 32.2 | no figure | 71.4 | at least 45 |
| settling after the supply ramp from 0 V (ms) | startup | 2.63 | 2.90 | 2.13 | at most 5 |
| least drain voltage of the exponential devices (UT) | dc_table | 5.94 | 9.02 | 2.82 | at least 5 (own row) |
| comparator offset sigma, 20 samples (mV) | comparator | 0.280 | | | reported |

The tt trim is met. At slow the low-pass −90° point sits 0.25 % under the limit. The misses, with
their causes, are listed in signoff/pending, which `make test` prints: f0 at slow and fast, the
mismatch samples, THD at fast, the dynamic range (below the bound of this architecture), the
compressor loop's phase margin at 2 uA, the node-2 source driver at 0.05 uA at slow, and the drain
voltage of the vlg-sourced devices at fast.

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

Run times on this machine (8 cores): one whole-circuit trim run at the slow corner took 138 s of wall
time on one thread (`signoff sim signoff/gatlog.toml trim --corner slow --samples 0`), and the whole
`bash .ci/run` (`make test` with the whole `signoff run`) took 302 s, 328 s and 343 s in the last three runs.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level gatlog.spice |
| rtl/ | the trim logic and its d_cosim wrapper |
| benches/ | ngspice decks and command benches; fixed_code.inc holds the tt trim code |
| scripts/ | measure.py, the measurement code that benches use, and ngrun.py, which runs ngspice for the command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of measure.py and the trim-logic tests |
| doc/ | design review, failure notes, dynamic range and the recorded attempts |
