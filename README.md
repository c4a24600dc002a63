# gatlog

gatlog is a self-calibrating second-order log-domain filter for a hearing-aid SoC on IHP SG13G2. It takes a
DC-free signal current and delivers band-pass and low-pass output currents around a 1 kHz centre at Q = 1,
from a 1.2 V supply. The input current is compressed by a weak-inversion nMOS held at low impedance by an
operational transresistance amplifier (ORA), filtered by a gate-driven state-space core with two 10 pF
capacitors, and expanded at each output by a class-A expander biased at 1 uA. At start-up a successive
approximation sets the tuning current so that a replica integrator, charged for one period of the
1.511 kHz bench clock, reaches the gate difference n·UT·ln64 of a weak-inversion pair, which puts the
centre at ln64/(2πT) independently of capacitance, slope factor and temperature. Its datasheet is
doc/datasheet.rst, and its chip-level view is the real-number model model/gatlog.sv.

Every block is a hand-written SPICE subcircuit at transistor level on the kit's thin-oxide sg13_lv
devices, with thick-oxide sg13_hv nMOS where a weak-inversion diode must keep its drain voltage at
the fast corner (the tuning master and the constant-term cascodes), and on cap_cmim. The core is drawn in KLayout from the kit's PCells (layout/gatlog_core.py), and every bench
simulates its extraction. The trim logic is SystemVerilog and runs in ngspice through d_cosim, with kit
standard cells at transistor level between the logic and the analog pins. The tuning current is
mirrored from iptat, a current proportional to absolute temperature, so that Itun/(n·UT) and f0 hold
after the freeze; the rest of the circuit runs on ibias.

```
 ibias ─► bias ─► vbp, vbnl, vcg lines and vlg (log-domain ground, about 0.15 V)
 iptat ─► bias ─► vbpd (DAC reference)
 in ──► compressor + ORA ── vin ─┐
        dummy ── vdum ───────────┼─► core: C1, C2, followers, cascoded pairs ── v1f ─► expander ─► bp
                                 │                                          └─ v2f ─► expander ─► lp
 code[5:0], half ─► dac ─► idac ─► tuning copies ─► irep
                                                     ▼
                  replica: Crep, pMOS T-switches ── ramp ─► follower ─► comparator ─► cmp ─► trim logic
                  target pair ── vlohi (ramp start), vhi (threshold) ──────┘              │
                  code, half, integrate, ramp_reset, trim_en, precharge ◄─────────────────┘
```

## Results

The datasheet (doc/datasheet.rst) describes gatlog for its users: ports, operating conditions, the
trim sequence, every figure at each corner and the main curves. Every figure below was made by the
whole `bash .ci/run` in a fresh clone of commit e943174 (both configurations of `make signoff`, side
by side, on 8 cores). In both configurations the core is simulated from its extracted layout
(capacitance only) and every other block from its schematic; the model row compares the real-number
model with that circuit, and the logic rows come from the RTL and its routed netlist.
signoff/gatlog_core.toml ended SIGNOFF PASS, and signoff/gatlog.toml ended SIGNOFF OPEN with every
failing row on signoff/pending; each planted fault was caught. "tt", "slow" and "fast" are the corners
of the specification (tt 1.2 V 27 C; ss 1.1 V 0 C with wcs passives and ibias x0.9; ff 1.3 V 70 C
with bcs passives and ibias x1.1). The same benches run one at a time with
`signoff sim signoff/gatlog.toml BENCH --corner CORNER`.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| f0 after trim, worse of band-pass peak and low-pass -90 degrees (Hz) | trim | 997.8 | 1001.9 | 993.8 | 950 to 1050 |
| band-pass peak / low-pass -90 degrees (Hz) | trim | 997.8 / 998.6 | 998.7 / 1001.9 | 998.0 / 993.8 | |
| q_bp | trim | 0.928 | 0.921 | 1.003 | |
| trim code | trim | 25 | 39 | 13 | |
| f0 after trim, drawn core configuration (Hz) | trim (gatlog_core) | 997.8 | 1001.9 | 993.8 | 950 to 1050 |
| f0 after trim, 6 mismatch samples (Hz) | trim | 969.4 to 1018.8 | 976.9 to 1034.3, sample 3 stops at the bias check | 976.4 to 1016.1 | 950 to 1050 |
| clock cycles from reset release to frozen code | trim | 14.489 | 14.489 | 14.489 | at most 16 |
| supply current during and after the trim (uA) | trim | 8.88 | 7.65 | 10.17 | at most 20 at tt |
| f0 at the fixed code 25, 0 C / 70 C (Hz) | open_loop | 1006.1 / 988.8 | 822.3 / 813.0 | 1206.2 / 1214.1 | reported |
| THD, 500 nA peak at 200 Hz, low-pass (%) | thd | 0.53 | 0.66 | 0.41 | at most 1 (stretch 0.5) |
| dynamic range, 100 Hz to 10 kHz, .noise estimate (dB) | noise | 46.9 | | | at least 55 at tt |
| least phase margin of all loops (deg) | stability | 67.1 | 67.9 | 63.6 | at least 45 |
| settling after the supply ramp from 0 V (ms) | startup | 2.05 | 2.66 | 2.45 | at most 5 |
| recovery after 1.1 uA peak tones at 0.71 f0 and f0 (ms) | recovery | 0.69 | 0.84 | 0.58 | at most 5 (own row) |
| f0 trimmed at one end of 0 to 70 C and kept at the other, worse direction (Hz) | drift | 988.9 | 984.7 | 1015.9 | 950 to 1050 (own row) |
| the same, 6 mismatch samples at tt (Hz) | drift | 958.7 to 1027.0 | | | 950 to 1050 (own row) |
| least drain voltage of the exponential devices (UT) | dc_table | 9.25 | 12.93 | 5.15 | at least 5 (own row) |
| largest leakage into an Itun node (pA) | dc_table | 4.8 | 2.1 | 17.8 | at most 20 (own row) |
| largest leakage into the DAC output or a target leg (% of its current) | dc_table | 0.04 | 0.02 | 0.19 | at most 1 (own row) |
| comparator offset sigma, 20 samples (mV) | comparator | 0.280 | | | reported |
| f0 of the real-number model against the transistors, magnitude (%) | model | 0.075 | 0.058 | 0.918 | at most 3 |
| trim code of the model / of the transistors | model | 25 / 25 | 39 / 39 | 13 / 13 | |
| failed checks of the logic bench / unknown outputs of the reset test | logic | 0 / 0 | | | none |
| routing violations / worst slack at the slow and fast Liberty with a 5 % derate (ns) | flow | 0 / 0.304 / 0.128 | | | none / at least 0 |

The core as drawn passes DRC with the kit's KLayout deck and matches its schematic in LVS (Magic and
netgen). Its configuration signoff/gatlog_core.toml holds the drawn core to f0 after trim at every
corner, with the other blocks from their schematics. The picture of the layout is
doc/gatlog_core_layout.png, made by `make doc/gatlog_core_layout.png`.

f0 after trim is met at every corner, and so are the stability, start-up, THD, supply, saturation,
leakage, drift, recovery, model, logic and flow rows, the drift on every mismatch sample too. Under
mismatch 17 of 18 samples lie inside the window, and slow sample 3 stops at the 10 % check on the
expander biases, whose low-pass figure is 7.6 % high at the fast corner even without mismatch (f0
under mismatch, attempts 1 to 3). The dynamic range misses its limit by 8.1 dB. The limit sits at the
floor of this form, and three recorded attempts reached at best 51.0 dB (Dynamic range, attempt 3,
withdrawn because two of six drift samples then stopped at the bias check), so the row stays printed
as unmet with its figure. The THD stretch of 0.5 % is missed at tt and slow. The crossings of the
specification's ranges are in Crossings of the ranges. The misses, with their causes, are listed in
signoff/pending, which `make test` prints.

The real-number model (model/gatlog.sv, Real-number model) takes its parameters from block runs of
the transistor circuit at each corner and finds the transistors' trim code at every corner. The trim
logic (Trim logic) passes its self-checking bench around the model at every ideal code and after clock
stops and resets mid-trim, and the kit's stock OpenROAD flow routes it with 97 cells and no violation.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
every row of the specification at each corner in two configurations: signoff/gatlog.toml (kind models,
the whole circuit with the drawn core extracted) and signoff/gatlog_core.toml (kind analog, DRC, LVS and
f0 after trim of the drawn core). Only a last line of SIGNOFF PASS means signed off. Until every row is
met a run ends SIGNOFF OPEN, with the misses listed in signoff/pending.

## Use

On a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys and OpenROAD) and `signoff`, two commands do all
set-up:

| Command | What it does |
|---|---|
| `make` | builds the trim logic and the core's GDS, runs the whole-circuit trim at tt, then prints the code and f0 |
| `make test` | unit tests of the measurement code, the trim-logic tests in Icarus and ngspice, the lock check and the whole `signoff run` of both configurations, then prints signoff/pending |
| `make crossings` | the trim, dc_table and comparator benches at the six crossings of the specification's ranges (Crossings of the ranges), about 15 minutes on 5 cores; not part of CI, which only checks that signoff/crossings.toml still reads |
| `make flow` | the kit's stock OpenROAD flow on the trim logic, routed and timed at the slow and fast Liberty (Trim logic, Flow), about a minute |
| `make logic` | the self-checking bench of the trim logic around the model and the reset test (Trim logic, Logic bench), about 15 s |
| `make mismatch` | the design-time study of each device group's share of the f0 spread (Mismatch share of f0), about 100 minutes on 2 cores; not part of CI |
| `make model-records` | the model bench at the three corners, its block runs over 20 mismatch samples and three temperatures, then the model's records (f0 against code, a 1000-sample trim, THD against amplitude, f0 against temperature) into build/records; outside CI |
| `make plot-data plots` | the trim, thd and noise benches into build/plots, then the datasheet's curves doc/datasheet_*.png from those runs and the model's records; outside CI |

`.ci/run` checks the tools (OpenROAD-flow-scripts with its ihp-sg13g2 platform, Yosys and OpenROAD among
them), installs numpy and matplotlib with pip where they are missing, and runs `make test`.

Run times on this machine: one whole-circuit trim with the extracted core takes about 1.5 minutes
on one thread on an otherwise idle machine (run A took 74 s of the 85 s of
`signoff sim signoff/gatlog.toml trim --corner tt --samples 0` on commit 08154dc). The whole `bash .ci/run` in a fresh
clone of commit e943174 took 19.0 minutes on 8 cores, 18.2 of them in the sign-off step, with both
configurations running side by side. signoff/gatlog.toml runs 21 whole-circuit trims, 18 drift runs
of one trim each and three model benches of one trim and three block runs each, and its planted
faults add one trim and one logic bench (Design failures, CI run time). Earlier clean-clone runs of
the same trim and drift benches took 24.9 to 29.4 minutes, when one trim took about 3.5 minutes, so
the run time follows the speed of the machine closely.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level gatlog.spice |
| layout/ | the KLayout script of the drawn core and the script of its picture |
| rtl/ | the trim logic and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the flow script of the trim logic, its OpenROAD-flow-scripts configuration, constraints and timing script |
| benches/ | ngspice decks, command benches and the SystemVerilog testbenches of the model and the logic; fixed_code.inc holds the tt trim code, 25 |
| scripts/ | the measurement code that benches use (measure.py, optable.py, recovery.py, model_measure.py, flow_report.py), ngrun.py, which runs ngspice for the command benches, the model's records, the datasheet's plots, the noise split and the design-time mismatch study |
| signoff/ | the sign-off configurations, the locked limits, the pending list and the configurations of the crossing runs and the model's records |
| tests/ | unit tests of the measurement code, the benches' decisions, the model and the plots, the trim-logic tests, and the planted faults |
| doc/ | the datasheet and its curves, the real-number model, the trim logic, design review, failure notes, dynamic range, mismatch shares, the crossing runs, the recorded attempts and the layout picture |
