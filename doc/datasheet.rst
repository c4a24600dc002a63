gatlog datasheet
================

gatlog is a self-calibrating second-order log-domain filter macro for hearing-aid signal processing
on IHP SG13G2. It takes a DC-free signal current and delivers band-pass and low-pass output currents
around a 1 kHz centre at Q = 1, from a 1.1 to 1.3 V supply drawing about 9 uA. The filter is a
gate-driven state-space core in weak-inversion MOS with two 10 pF MIM capacitors. Its centre
frequency f0 = Itun/(2π·n·UT·C) is set at start-up by a successive-approximation trim that makes a
replica integrator, charged for one period T of the 1.511 kHz clock, reach the gate difference
n·UT·ln64 of a weak-inversion pair. This puts f0 at ln64/(2πT) = 1000.2 Hz whatever the capacitance,
slope factor and temperature. After the trim the code is frozen and the tuning current follows a
current proportional to absolute temperature, so f0 holds as the die warms.

Block diagram
-------------

::

   ibias ─► bias ─► vbp, vbnl, vcg lines, vlg (log-domain ground)
   iptat ─► bias ─► vbpd (DAC reference)
   in ──► compressor + ORA ── vin ─┐
          dummy ── vdum ───────────┼─► core: C1, C2, followers, pairs ── v1f ─► expander ─► bp
                                   │                                └─ v2f ─► expander ─► lp
   code[5:0], half ─► dac ─► idac ─► tuning copies ─► irep
                                                       ▼
                    replica: Crep, T-switches ── ramp ─► follower ─► comparator ─► cmp
                    target pair ── vlo (ramp start), vhi (threshold) ─┘

The input current is compressed by a weak-inversion nMOS held at low impedance by a two-stage
operational transresistance amplifier, filtered by the core and expanded at each output by a class-A
expander biased at ibias. The trim logic (Trim logic) drives code, half, integrate, ramp_reset,
trim_en and precharge from clk, rst_n and cmp.

Ports
-----

==========  =========  ============================================================================
Port        Direction  Function
==========  =========  ============================================================================
vdd, vss    supply     1.1 to 1.3 V
ibias       input      1 uA sunk by the macro, constant over temperature; sets the class-A biases,
                       the dummy and the expander biases, and so the full scale
iptat       input      1 uA at 27 C sunk by the macro, proportional to absolute temperature; feeds
                       only the DAC reference
in          input      signal current, DC-free; the node sits near 0.55 V
bp, lp      output     band-pass and low-pass signal currents on an idle DC current that mismatch
                       and the corner set; no run of the project measures that current, so the
                       next stage must tolerate or remove it; compliance 0.4 to 0.9 V
code[5:0]   input      tuning code from the trim logic
half        input      adds half an LSB to the tuning current once the code is frozen
integrate   input      high: the replica current charges Crep
ramp_reset  input      high: Crep is held at vlo
trim_en     input      powers the target pair, the replica and the comparator
precharge   input      high while the trim logic is in reset: C1 and C2 are held at the dummy level
cmp         output     high when the ramp is above vhi
==========  =========  ============================================================================

Operating conditions
--------------------

=====================  ===========================================================================
Condition              Range
=====================  ===========================================================================
Supply                 1.1 to 1.3 V
Temperature            0 to 70 C
ibias                  1 uA ± 10 %
iptat                  1 uA ± 10 % at 27 C, proportional to absolute temperature within ± 1 % over
                       0 to 70 C (section Temperature)
Clock                  1.511 kHz during the trim; f0 = ln64/(2π·T), so f0 scales with the clock
rst_n                  low through power-up, released once the supply and ibias have settled
Input                  DC-free current from a source of 100 MOhm or more; full scale is a peak equal
                       to ibias (1 uA at nominal)
Outputs                held between 0.4 and 0.9 V by the next stage
=====================  ===========================================================================

The benches drive ibias and iptat as Norton sources (100 MOhm and 1 pF in shunt), the input as a
current with 1 GOhm and 2 pF in shunt, and hold both outputs at 0.6 V. An AC-coupled source settles
with its own time constant, which adds to the start-up time.

Operation
---------

While rst_n is low the trim logic holds precharge high, so C1 and C2 sit at the dummy level, and the
code at 100000 with Crep held at vlo. After the release a two-stage synchroniser takes two clock
edges, and each bit from b5 to b0 then takes two periods:

==================================  =========  ==========  ====================================================
Clock interval                      integrate  ramp_reset  Action
==================================  =========  ==========  ====================================================
rising edge k to k+1                1          0           Crep charges for exactly T
rising edge k+1 to falling edge     0          0           ramp held, comparator settles
falling edge                        0          1           cmp sampled: high clears the bit; next bit set as trial
falling edge to rising edge k+2     0          1           Crep reset to vlo, DAC settles
==================================  =========  ==========  ====================================================

The search keeps the largest code whose ramp stays below vhi. After b0 the code is frozen, half rises,
which centres the error at ± half an LSB, trim_en falls and the trim blocks are switched off. done
rises 14.5 clock cycles after the release. The code steps are 1.5 % of the tuning current at mid-code
and the span is 0.6 to 1.55 times the nominal 2.14 nA. From then on the tuning current is a fixed
multiple of iptat.

.. figure:: datasheet_trim.png

   Trim at tt on the whole circuit: the ramp after its follower against vhi, and the code (run A of
   the trim bench, extracted core; ``make plot-data plots``).

Electrical characteristics
--------------------------

Figures are from the whole sign-off run (``make test``) of commit e943174, except where a row names
another run. "Extracted" means the core simulated from its drawn layout (capacitance only) with
every other block from its schematic, the logic in d_cosim and kit standard cells at transistor level
between the logic and the analog pins. The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, 0 C, wcs
passives, ibias 0.9 uA) and fast (ff, 1.3 V, 70 C, bcs passives, ibias 1.1 uA).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14 10

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - View
   * - f0 after trim, worse of band-pass peak and low-pass −90 degree point (Hz)
     - 997.8
     - 1001.9
     - 993.8
     - 950 to 1050
     - extracted
   * - band-pass peak / low-pass −90 degree point (Hz)
     - 997.8 / 998.6
     - 998.7 / 1001.9
     - 998.0 / 993.8
     -
     - extracted
   * - Q of the band-pass peak
     - 0.93
     - 0.92
     - 1.00
     -
     - extracted
   * - trim code
     - 25
     - 39
     - 13
     -
     - extracted
   * - f0 after trim, 6 mismatch samples a corner (Hz)
     - 969.4 to 1018.8
     - 976.9 to 1034.3 on 5 samples, the sixth stops (Limits not met)
     - 976.4 to 1016.1
     - 950 to 1050
     - extracted
   * - clock cycles from reset release to the frozen code
     - 14.489
     - 14.489
     - 14.489
     - at most 16
     - extracted
   * - supply current during and after the trim (uA)
     - 8.88
     - 7.65
     - 10.17
     - at most 20 at tt
     - extracted
   * - THD, 500 nA peak at 200 Hz, low-pass output (%)
     - 0.53
     - 0.66
     - 0.41
     - at most 1
     - extracted
   * - dynamic range, 100 Hz to 10 kHz, against a 1 uA peak (dB)
     - 46.9
     -
     -
     - at least 55 at tt
     - extracted
   * - least phase margin of every loop (degrees)
     - 67.1
     - 67.9
     - 63.6
     - at least 45
     - extracted
   * - start-up from a 10 us supply ramp (ms)
     - 2.05
     - 2.66
     - 2.45
     - at most 5
     - extracted
   * - recovery after 1.1 uA peak tones at 0.71·f0 and at f0 (ms)
     - 0.69
     - 0.84
     - 0.58
     - at most 5
     - extracted
   * - f0 trimmed at one end of 0 to 70 C and kept at the other, worse direction (Hz)
     - 988.9
     - 984.7
     - 1015.9
     - 950 to 1050
     - extracted
   * - least drain voltage of an exponential device (UT)
     - 9.25
     - 12.93
     - 5.15
     - at least 5
     - extracted
   * - largest leakage into a node that carries Itun (pA)
     - 4.8
     - 2.1
     - 17.8
     - at most 20
     - extracted
   * - f0 of the real-number model against the transistors (%)
     - 0.075
     - 0.058
     - 0.918
     - at most 3
     - model

The drift row holds on all six mismatch samples at tt (958.7 to 1027.0 Hz). The supply current
contains every block, the trim blocks during the search, and the kit buffers of the logic's outputs.
The dynamic range is estimated from .noise at the frozen code, because ngspice has no periodic noise
analysis. Full scale is a 1 uA peak at the low-pass output, as the specification sets it.

The trim logic, synthesised and routed by the kit's stock OpenROAD flow, has 97 cells on 1383 um2, no
routing or design-rule violation, and a worst slack of 0.304 ns at the kit's slow Liberty corner and
0.128 ns at its fast corner with a 5 % derate (hold, in the reset synchroniser). Its self-checking
bench around the real-number model freezes the right code for every ideal code from 0 to 63 and after
clock stops and resets mid-trim, and the reset test finds no unknown output (Trim logic).

Typical curves
--------------

.. figure:: datasheet_response.png

   Band-pass and low-pass gain after the trim at the three corners (run B of the trim bench,
   extracted core, ``make plot-data plots``).

.. figure:: datasheet_noise.png

   Low-pass output current noise at tt and the fixed code 25; the shaded band is the 100 Hz to 10 kHz
   of the dynamic range (noise bench, extracted core).

.. figure:: datasheet_thd.png

   THD at the low-pass output against the input peak as a share of ibias, a 200 Hz tone. The lines are
   the real-number model (``make model-records``), whose exponentials are ideal, so below full scale
   they show only its numerical floor; the diamonds are the transistors at 500 nA (thd bench,
   extracted core). Full scale is the class-A bias, so it tracks ibias: at the slow corner, where
   ibias is 0.9 uA, a 1 uA peak lies past full scale.

.. figure:: datasheet_temperature.png

   f0 of the real-number model trimmed at 27 C and moved with iptat from 0 to 70 C
   (``make model-records``).

.. figure:: datasheet_mismatch.png

   f0 of the real-number model at the fixed code 25 and after its trim, over 1000 parameter sets drawn
   from the spreads that 16 mismatch samples of its block runs gave at tt (``make model-records``).
   The record holds one corner, so the shifts of the corners before trim are not in it.

.. figure:: gatlog_core_layout.png

   The drawn core (``make doc/gatlog_core_layout.png``).

f0 before trim and comparator offset
------------------------------------

Before the trim f0 depends on the capacitors, the slope factor, the node parasitics, ibias and the
core's mismatch. At the fixed code 25 the open_loop bench gives 1006.1 Hz at 0 C and 988.8 Hz at
70 C at tt, 822.3 and 813.0 Hz at slow, and 1206.2 and 1214.1 Hz at fast (extracted), −19 % to
+21 % of the trimmed value. Over the mismatch samples of the sign-off run the trim bench's f0 at
code 25 lay at 975.6 to 1027.1 Hz at tt (1.8 % sigma over 6 samples), 813.2 to 848.1 Hz at slow
(5 samples) and 1192.6 to 1245.0 Hz at fast (6 samples). Over 1000 parameter sets drawn from the
spreads of its block runs at tt, the real-number model gives 996.3 Hz with 1.84 % sigma at code 25
and 994.3 Hz with 1.78 % sigma after its trim (Real-number model, Trim over mismatch). The trim
removes the shifts of the corners, which come from the capacitors, the slope factor and ibias, but
at one corner it leaves the mismatch spread nearly as it was, because the replica-to-core ratio and
the trip level (mostly the offset of the level followers) add back about what it removes of the
core's own spread.

The comparator's input offset has a sigma of 0.280 mV over 20 mismatch samples at tt (comparator
bench, schematic), 0.22 % of the 125 mV target at 27 C. The largest random term of the trim threshold
is the offset between the ramp follower and the follower of the low target leg, 1.38 mV sigma
(Real-number model, Trim over mismatch).

Temperature
-----------

The trim holds at the temperature at which it ran. Afterwards f0 = Itun/(2π·n·UT·C) with a frozen
code and Itun proportional to iptat, so the absolute temperature cancels and only n and C move. The
drift bench trims at one end of 0 to 70 C and keeps the code at the other: the worse direction gives
988.9, 984.7 and 1015.9 Hz at tt, slow and fast (extracted). The model moves by −1.4 % from 0 to
70 C after a 27 C trim, the transistors at code 25 by −1.7 % (Real-number model, f0 against
temperature).

iptat must stay proportional to absolute temperature. Any departure moves f0 by the same share, so a
1 % departure of iptat from PTAT between the trim temperature and the operating temperature gives 1 %
of f0 drift, on top of that of n and C. The least drift figure over the mismatch samples, 958.7 Hz,
leaves 0.9 % to the window, so iptat must hold PTAT within ± 0.5 % over 0 to 70 C to keep a margin at
such a sample. Its absolute value at 27 C only moves the trim code.

Views
-----

=========================  ======================================================================
View                       Where
=========================  ======================================================================
Transistor netlists        circuits/, one subcircuit a block, top circuits/gatlog.spice
Drawn core                 layout/gatlog_core.py, KLayout from the kit's PCells; DRC and LVS clean
Real-number model          model/gatlog.sv, Icarus and Verilator (Real-number model)
Trim logic                 rtl/gatlog_trim.sv, with its flow in flow/ (Trim logic)
=========================  ======================================================================

Limits not met
--------------

The dynamic range is 46.9 dB against 55 dB at tt. The limit sits at the floor of this form with 10 pF
capacitors, and three recorded attempts reached at best 51.0 dB (Dynamic range). f0 after trim under
mismatch holds on 17 of the 18 samples of the sign-off run; slow sample 3 stops at the trim bench's
check of the expander biases (the low-pass expander at 0.804 uA of its 0.9 uA), whose spread is the
open cause (f0 under mismatch, attempts 1 to 3). The THD stretch goal of 0.5 % is missed at tt and
slow. Both rows stay listed in signoff/pending with their figures.
