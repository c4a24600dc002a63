Real-number model
=================

model/gatlog.sv is the chip-level view of gatlog: a real-number SystemVerilog module with the macro's
ports, which runs in Icarus Verilog (``iverilog -g2012``) and in Verilator (``--binary --timing``)
beside the trim logic rtl/gatlog_trim.sv. It follows the equations of the architecture (Core, Trim
sequence, Temperature) and takes its numbers from block runs of the transistor circuit at each corner.
The model holds no copy of the logic: every testbench instantiates gatlog_trim beside it.

Equations
---------

The compressor, the dummy and both expanders are exponential devices that share one slope factor n
with the core pairs, so the gate voltages are

    Vin = n·UT·ln((Iin + Ibias)/Is),    Vdum = n·UT·ln(Ibias/Is)

with the class-A bias and the dummy current both equal to ibias. The ORA rails the compressor gate
once the input takes all of the class-A bias, so Iin + Ibias is held at 1e-6·Ibias or more. The two
state voltages obey the gate-driven state equations

    C·dV1/dt = Itun·[s1·(e^((Vin−V1)/nUT) + e^((Vdum−V1)/nUT) − e^((V2−V1)/nUT)) − 1]
    C·dV2/dt = Itun·s2·[e^((V1−V2)/nUT) − e^((Vdum−V2)/nUT)]

where s1 and s2 are 1 while each source driver can sink its group, and otherwise the share of the
group that its limit (driver_limit·Ibias) allows, reference device included. The outputs are the
expander currents less their bias,

    bp = Is·e^(V1/nUT) − Ibias,    lp = Is·e^(V2/nUT) − Ibias.

The states are integrated by the midpoint rule with a fixed step (time_step, 0.5 us). While precharge
is high, or while vdd is below supply_minimum, both states are held at Vdum. At rest both outputs are
zero, and for currents inside full scale the model is a linear biquad with f0 = Itun/(2π·n·UT·C) and
Q = 1. UT is k·T/q at the die temperature.

The DAC current follows iptat,

    idac = (iptat/1 uA)·(I_fixed + Σ code[k]·I_k + half·I_half),    Itun = core_ratio·idac

and the replica current is replica_ratio·idac. The ramp is written as the comparator sees it, after the
ramp follower and relative to vlo. ramp_reset or a low trim_en sets it to ramp_offset; while integrate
is high and ramp_reset low it rises at replica_ratio·idac/replica_capacitance, and otherwise it holds.
The ramp is advanced exactly at every change of these controls, so an integration lasts exactly as
long as the logic holds integrate. The target is

    vhi − vlo = target_slope_factor·UT·ln(target_ratio)

and cmp rises comparator_delay after the ramp passes the target plus comparator_offset, while trim_en
is high. After the freeze, the slope factor moves with the die temperature as
n(T) = slope_factor·(1 + slope_factor_drift·(T − temperature)). The variable die_temperature starts at
the parameter temperature, and a testbench may move it during a run together with its iptat.

Ports
-----

============================================================  ==============  ===========================================
Port                                                          Type            Meaning
============================================================  ==============  ===========================================
vdd                                                           input real      supply in V
ibias                                                         input real      bias current in A (class-A bias, dummy and
                                                                              expander bias, driver limit)
iptat                                                         input real      PTAT current in A, 1 uA at 27 C (DAC)
in                                                            input real      signal current in A, DC-free
bp, lp                                                        output real     output signal currents in A,
                                                                              with no idle DC current; the
                                                                              transistors' outputs carry one
                                                                              (gatlog datasheet, Ports)
code[5:0], half, integrate, ramp_reset, trim_en, precharge    input logic     from the trim logic
cmp                                                           output logic    high when the ramp is above the target
============================================================  ==============  ===========================================

Parameters
----------

Currents are in A, voltages in V, times in s and capacitances in F. The defaults are the values that
the model bench measured at tt (Results), rounded to four digits. Every run of the model bench writes its own set, for its
corner and sample, into model_parameters.svh in its run folder.

===================  =========================================================  ======================  ======================================
Parameter            Meaning                                                    tt value                Set by
===================  =========================================================  ======================  ======================================
slope_factor         n of the core, compressor and expanders, with C at 10 pF   1.397                   filter run
slope_factor_drift   relative change of n per kelvin after the freeze           1.97e-4                 filter runs at 0, 27 and 70 C (record)
state_capacitance    C1 and C2                                                  10e-12                  design value
core_ratio           Itun per unit of idac                                      1/16                    design value
driver_limit         sink of each source driver, share of ibias                 0.15                    design value (three 50 nA units)
temperature          die temperature of the run in C                            27                      corner
dac_fixed_current    the 40 fixed units at 1 uA of iptat                        22.15e-9                trim path run
dac_bitK_current     bit K of the code (K = 0 to 5) at 1 uA of iptat            0.5528e-9 to 17.72e-9   trim path run
dac_half_current     half cell at 1 uA of iptat                                 0.2771e-9               trim path run
replica_ratio        irep per unit of idac                                      1/16                    design value
replica_capacitance  Crep seen through the ramp follower                        11.96e-12               trim path run
ramp_offset          ramp above vlo at zero charge                              0.175e-3                trim path run
target_slope_factor  vhi − vlo over UT·ln64                                     1.164                   trim path run
target_ratio         current-density ratio of the target pair                   64                      design value
comparator_offset    trip of the comparator on a rising ramp, above vhi         0.251e-3                comparator run
comparator_delay     delay of the comparator at 0.5 mV overdrive, rising        16.4e-6                 comparator run
supply_minimum       supply below which the model holds states and outputs      1.0                     model choice
time_step            integration step of the core                               0.5e-6                  model choice
===================  =========================================================  ======================  ======================================

Split parameters such as slope_factor and state_capacitance, or replica_ratio and
replica_capacitance, appear only as ratios in f0 and in the ramp slope. The bench measures those ratios
and carries them in slope_factor and replica_capacitance, with the other member of each pair at its
design value. A testbench that needs another trim code can move target_slope_factor or
replica_capacitance: the code that the search finds rises with either.

Model bench
-----------

The command bench ``model`` (benches/model.py) runs at the corner and sample of signoff. Its trim path
and filter decks place the whole macro first, with every block as transistors, so that they draw the
same mismatch as runs A and B of the trim bench. The block runs are:

- **Trim path.** A transient with precharge held high and trim_en high, in which the code is set by
  static sources to 44, 12 and 28 in turn and integrate and ramp_reset follow the timing of the search
  (one period integrating from the same clock edge as b5 in run A, half a period held, half a period in
  reset). At the end of each hold, where the logic samples cmp, the bench reads the ramp follower's
  output rampf and vhi, both against vlo, and the current of every DAC cell from the cascode device of
  that cell, which carries it whether the cell is steered to idac or away. The DAC cells give the
  dac_*_current parameters after division by iptat. vhi − vlo gives target_slope_factor. A straight
  line through the three ramps against idac gives replica_capacitance (from its slope) and ramp_offset
  (its value at zero current), so charge injection, the droop during the hold and the follower's gain
  and offset are all in the model's ramp.
- **Comparator.** The comparator bench's own deck (benches/comparator.sp), whose offset and hysteresis
  at its three thresholds (0.40, 0.55 and 0.75 V) give the trip on a rising input, offset plus half the
  hysteresis. The trip is interpolated at the level of vhi from the trim path run, and taken at the
  nearest threshold outside that span. Its rising delay at 0.5 mV overdrive is comparator_delay. This
  deck holds only the comparator, so under mismatch its draw is not that of the macro.
- **Filter.** From the end state of run A, the macro settles at code 32 with half high for 5 ms and is
  then swept in .ac, as run C of the trim bench does at the fixed code. The geometric mean of the
  band-pass peak and the low-pass −90 degree point, with idac at that code from the trim path run, gives
  slope_factor = core_ratio·idac/(2π·UT·C·f0). Code 32 is the first trial of the search and lies away
  from the trim code at every corner, so the model's f0 at the trim code rests on the scaling of f0 with
  idac, not on a run at that code.

The bench then compiles the model with these parameters, with rtl/gatlog_trim.sv and the testbench
benches/model_bench.sv in Icarus, and runs it at the corner's supply, ibias and iptat: reset released at
1 ms, the search on the 1.511 kHz clock, 5 ms of settling after done, and a raised-cosine pulse of
0.1 uA peak and 20 us on in. The transfer to bp and lp is the ratio of the Fourier integrals of the
recorded outputs and input, and the model's f0 is the worse of its band-pass peak and low-pass −90
degree point, as in the trim bench (scripts/model_measure.py). Runs A and B of the trim bench give the
transistors' code and f0. The bench prints f0_model_hz, f0_hz, code_model, code and f0_error_pct, the
magnitude of the difference in % of f0_hz, which row model_f0 holds to 3 %, and also every parameter
and the figures of the block runs. It exits non-zero when any run fails.

Results
-------

The three corners were run by ``make model-corners``, that is::

    signoff sim signoff/gatlog.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/records/corners

as the first step of ``make model-records`` on commit 1275ebc (the working tree differed from it in
this page only), with the core extracted from its drawn layout (capacitance only) and every other
block from its schematic. Code and f0_hz are the transistors' (runs A and B), code_model and
f0_model_hz the model's.

======  ====  ==========  ===========  ===========  ============
Corner  Code  Code model  f0_hz (Hz)   f0_model_hz  f0_error_pct
======  ====  ==========  ===========  ===========  ============
tt      25    25          997.77       998.52       0.075
slow    39    39          1001.86      1001.28      0.058
fast    13    13          993.78       984.66       0.918
======  ====  ==========  ===========  ===========  ============

Row model_f0 (at most 3 %) is met at every corner. The model finds the transistors' code at every
corner. At the fast corner the model's f0 lies 1.1 % below the geometric mean of the transistors'
band-pass peak and low-pass −90 degree point at code 13 (998.0 and 993.8 Hz), because f0 per unit of
idac on the transistors is 1.1 % higher at code 13 than at code 32, where the filter run measures it,
and the model is proportional in idac. At tt and slow the same comparison is within 0.2 %.

The block runs gave the following figures. The trip is the comparator's trip on a rising input above
vhi, at the level of vhi in the next column.

======  ===========  ===========  =============  =========  ==========  ===============  ===============
Corner  vhi − vlo    ramp_offset  Fit residual   Trip       vhi level   f0, code 32      idac, code 32
======  ===========  ===========  =============  =========  ==========  ===============  ===============
tt      125.19 mV    0.175 mV     0.046 mV       0.251 mV   0.459 V     1105.3 Hz        40.15 nA
slow    114.25 mV    0.431 mV     0.018 mV       0.248 mV   0.551 V     912.8 Hz         32.86 nA
fast    142.51 mV    1.677 mV     0.111 mV       0.296 mV   0.353 V     1334.4 Hz        50.69 nA
======  ===========  ===========  =============  =========  ==========  ===============  ===============

At the fast corner vhi sits below the comparator bench's lowest threshold (0.40 V), so the trip there
is the one at 0.40 V. The residual is the largest distance of the three ramps from their straight line.

One corner of the bench took 2 minutes 23 seconds at tt, with two corners side by side on an
otherwise idle machine: run A 91 s, run B 2 s, the trim path run 38 s, the comparator run 4 s, the
filter run 6 s and the model in Icarus 2 s. On commit 8c8cce1 the three corners used 6 minutes
45 seconds of CPU in all.

The model gives the same code and the same response in Verilator 5.046 as in Icarus. The testbench
compiled with ``verilator --binary --timing`` and an empty parameter file (tt defaults) on commit
1275ebc wrote a response record identical, byte for byte, to that of Icarus.


Records
-------

The records are make targets outside CI. ``make model-records`` runs the model bench at the three
corners (``make model-corners``), the model bench's block runs alone (``benches/model.py blocks``,
configuration signoff/model_records.toml) over 20 mismatch samples and at three temperatures at tt
(``make model-blocks``), and then ``scripts/model_records.py all``, which writes its data into
build/records/ as CSV files. The model runs two at a time.

The records below were made by ``make model-records`` on commit 1275ebc (the working tree differed
from it in this page only), in 40 minutes at two runs at a time. Its last step,
``scripts/model_records.py all``, uses the parameter files of the corner runs above and of the block
runs below, in which the core is extracted and every other block is its schematic. An earlier run of
the same steps on commits 1aa0676 to 2fccccf gave the same records. Failures are listed with each
record.

f0 against code
~~~~~~~~~~~~~~~

build/records/model_f0_code.csv holds the model's f0 at every code with half high, at each corner's
parameters and temperature. From code 0 to 63 it runs from 617.4 to 1579.0 Hz at tt, from 509.9 to
1303.7 Hz at slow and from 745.5 to 1906.6 Hz at fast, a ratio of 2.56 between the ends, as the DAC's
40.5 and 103.5 units give. A step of one code is 2.47 % at code 0 and 0.98 % at code 63 at every corner.
No run failed.

The transistors' f0 at the fixed code 25 comes from the open_loop bench at slow (0 C) and fast (70 C)
(``signoff sim signoff/gatlog.toml open_loop --corner slow,fast --samples 0``, commit 2fccccf) and
from run B of the corner run at tt, where 25 is the trim code.

======  ================  ==========================  =============================
Corner  Model, BP / LP    Transistors, BP / LP (Hz)   Geometric means
======  ================  ==========================  =============================
tt      998.5 / 999.0     997.8 / 998.6               +0.06 %
slow    824.6 / 824.9     822.3 / 827.9               −0.05 %
fast    1205.5 / 1206.2   1214.1 / 1203.7             −0.25 %
======  ================  ==========================  =============================

Trim over mismatch
~~~~~~~~~~~~~~~~~~

The spreads were measured, not assumed: ``benches/model.py blocks`` ran at tt over signoff's 20
mismatch samples (seeds 1 to 20, ``make model-blocks``, about 11.5 minutes at two runs at a time). Each
sample draws the same mismatch in its trim path and filter runs, because the macro comes first in
both, so the parameters keep their correlation (0.79 between replica_capacitance and slope_factor,
which share the tuning master). The comparator's figures come from the comparator bench's deck in the
same runs, with the comparator's own draw. Samples 7, 8, 16 and 17 stopped in the filter run at the
10 % check of the expander biases (1.125, 0.890, 1.114 and 1.172 uA), the offsets that signoff/pending
lists under f0_mismatch, so the record uses the other 16. build/records/model_spreads.csv holds every
sample.

======================  =============  ========================
Parameter               Sigma over 16  Note
======================  =============  ========================
dac cells               1.2 to 1.4 %   correlation 0.73 or more
target_slope_factor     0.26 %         0.32 mV of vhi − vlo
replica_capacitance     1.52 %
slope_factor            1.41 %
ratio of the two above  0.95 %         not removed by the trim
ramp_offset             1.38 mV        1.1 % of the target
comparator_offset       0.28 mV        mean 0.38 mV
comparator_delay        1.6 %
======================  =============  ========================

The ramp_offset spread lies in the ramp's level after a reset against vlo (ramp_start_mv in the
bench's output: 1.36 mV sigma, correlation 0.99 with ramp_offset), that is in the offset between the
ramp follower and the follower of the low target leg, whose outputs the comparator compares. It is the largest single term, nearly four times the 0.3 %
that the f0 budget gives each term (architecture, Budgets). The sigma of the comparator's trip over
these 16 samples, 0.28 mV, is close to the comparator bench's offset sigma over all 20 seeds
(0.280 mV, gatlog README, Results).

1000 parameter sets were drawn from a normal distribution with the mean and covariance of the 16
samples (seed 1) and trimmed one by one in Icarus at tt. All 1000 trimmed, to codes 20 to 29. f0 had
a mean of 994.3 Hz and a sigma of 17.7 Hz (1.78 %), from 934.0 to 1036.9 Hz, and 6 of the 1000 lie
outside 950 to 1050 Hz (build/records/model_mismatch.csv). Without quantisation the spread would be
1.68 %: 0.95 % from the replica-to-core ratio and 1.07 % from the trip level (target plus comparator
trip less ramp_offset). The trim bench's six mismatch samples at tt gave 969.4 to 1018.8 Hz on
transistors (gatlog README, Results).

The same 1000 parameter sets were also run at the fixed code 25 without the search (column
f0_untrimmed_hz, ``MODEL_RECORD_JOBS=8 scripts/model_records.py mismatch`` on commit e943174 with
the parameter files above, 11 minutes at eight runs at a time; the trimmed column came out as
before). At code 25 f0 had a mean of 996.3 Hz and a sigma of 18.3 Hz (1.84 %), from 938.6 to
1054.8 Hz, and no run failed. At one corner the trim therefore hardly narrows the spread: the
slope factor and the DAC cells that it removes are about as large as the replica-to-core ratio
and the trip level that it adds. The trim bench's samples at tt on transistors lay at 975.6 to
1027.1 Hz at code 25 (1.8 % sigma over 6).

THD against amplitude
~~~~~~~~~~~~~~~~~~~~~

A 200 Hz tone at the input after the trim, at each corner's parameters, with THD over the last two of
five periods at the low-pass output (build/records/model_thd.csv). Full scale is the class-A bias,
ibias: 1.0, 0.9 and 1.1 uA at tt, slow and fast.

========================  ==========  ==========  ==========
Peak, share of ibias      tt          slow        fast
========================  ==========  ==========  ==========
0.1 to 0.9                < 4e-6 %    < 4e-6 %    < 4e-6 %
0.95                      3e-6 %      0.001 %     3e-6 %
1.0                       1.08 %      1.14 %      1.07 %
1.05                      2.85 %      2.90 %      2.86 %
1.1                       4.48 %      4.52 %      4.50 %
========================  ==========  ==========  ==========

The knee lies at the class-A bias at every corner, so full scale tracks ibias. Below it the model's
exponentials are ideal and share one slope factor, so its THD is the numerical floor of the run
(1.6e-6 % at 500 nA at tt). The transistors give 0.41 to 0.66 % at 500 nA (thd bench, gatlog README,
Results), so the model's THD below full scale stands for no figure of the circuit. At slow and 0.95
of full scale the source driver of node 2 reaches its limit, because Itun is a larger share of ibias
there (code 39).

f0 against temperature
~~~~~~~~~~~~~~~~~~~~~~

The drift of the slope factor comes from the filter run at code 32 at tt and 0, 27 and 70 C
(``signoff sim signoff/model_records.toml model_blocks --corner tt --samples 0 --at temp=0,27,70``):
1110.91, 1105.29 and 1095.80 Hz, which a straight line fits with
slope_factor_drift = 1.97e-4 per kelvin, the model's tt default. The model trimmed at 27 C (code 25),
then moved with iptat to each temperature (build/records/model_temperature.csv).

===========  ==============================  ===========================
Temperature  Model, f0 / BP / LP (Hz)         Transistors, f0 / BP / LP
===========  ==============================  ===========================
0 C          1004.35 / 1003.87 / 1004.35     1006.1 / 1002.3 / 1006.1
10 C         1002.36 / 1001.88 / 1002.36
20 C         1000.37 / 999.90 / 1000.37
27 C         998.52 / 998.52 / 998.99        997.8 / 997.8 / 998.6
30 C         997.93 / 997.93 / 998.40
40 C         995.96 / 995.96 / 996.43
50 C         994.00 / 994.00 / 994.47
60 C         992.05 / 992.05 / 992.52
70 C         990.11 / 990.11 / 990.58        988.8 / 992.9 / 988.8
===========  ==============================  ===========================

f0 is the worse of the band-pass peak (BP) and the low-pass −90 degree point (LP). The transistors'
figures come from the open_loop bench at tt (``signoff sim signoff/gatlog.toml open_loop --corner tt
--samples 0``, commit 2fccccf) and from run B at 27 C. From 0 to 70 C the model's f0 moves by −1.4 %
and the transistors' by −1.7 %, and the model stays within 0.3 % of the transistors at both ends.
