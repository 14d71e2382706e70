VIRNA datasheet
===============

VIRNA is a 20 nA current reference for SKY130 with four sinks that carry the same trimmed current. It
carries the subthreshold reference of Ueno, Asai and Amemiya ("Current Reference Circuit for Subthreshold
CMOS LSIs", sections II.A and II.B) to a 1.6 to 2.0 V supply. A triode MOS resistor, biased by a
diode-connected nfet in strong inversion, sets the current of a subthreshold output device, and the
threshold difference between the lvt and standard nfets cancels the temperature coefficient over 0 to
70 C. A 4-bit trim scales the four sinks together from 7/15 to 22/15 of nominal. The block contains no
resistor and no amplifier.

Block diagram
-------------

::

          vdd ─┬────────────────┬─────────────────────┬──────────────────────┐
               │                │                     │                      │
        ┌──────┴──────┐  vb  ┌──┴───────────┐ pg, pc  ┌┴─────────────────────┐
        │ virna_bias  ├─────►│ virna_source ├────────►│ virna_mirror         ├─► isink0..3
        └──┬──────────┘      └──────────────┘         │ DAC: 7 + k of 15     │
   pb, pc  │ nb                 │ pg, ns              │ units, ng to sinks   │
        ┌──┴────────────────────┴──┐   ┌──────────────┤                      │
        │ virna_startup            │   │ virna_filter ├─ pg, ng (MIM)        │
        └──────────────────────────┘   └──────────────┘└──────▲──────────────┘
 virna_core = virna_bias + virna_source                       │ trim0..3

virna_bias and virna_source form the reference and are drawn as one cell, virna_core. virna_startup
starts both loops, virna_mirror holds the trim DAC and the four cascoded sinks, and virna_filter places
MIM capacitors on the output gate lines pg and ng.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 42 26

   * - Pin
     - Kind
     - Function
     - Levels
   * - vdd
     - supply
     - Positive supply, which may be shared with the sensor's logic
     - 1.6 to 2.0 V
   * - vss
     - ground
     - Ground and substrate
     - 0 V
   * - trim0 .. trim3
     - static CMOS input
     - Trim code k, trim3 the MSB. Each sink carries 20 nA x (7 + k)/15 at nominal
     - vss or vdd, no internal pull
   * - range
     - static CMOS input
     - Low selects the 20 nA range, high the 100 nA range, in which each sink carries
       100 nA x (7 + k)/15
     - vss or vdd, no internal pull
   * - isink0 .. isink3
     - current sink
     - Output current drawn into the pin, nominal 20 nA at k = 8
     - 0.4 V to vdd - 0.4 V

VIRNA has no clocked logic. The trim pins are static inputs into transistor-level inverters, so the
logic checks of ``signoff`` do not apply to it and there is no OpenROAD flow to run. Its report prints
logic, liberty and arcs as N/A with the reason that the no_liberty key of the included limits gives:
"VIRNA is an analog current reference: its views are SPICE netlists and a Python model of its errors,
not Liberty timing" (printed by ``signoff run signoff/virna.toml --only logic,liberty,arcs`` at commit
53680d1).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Parameter
     - Min
     - Max
     - Note
   * - Supply vdd
     - 1.6 V
     - 2.0 V
     - fed through the 20 ohm grid in every testbench
   * - Temperature
     - 0 C
     - 70 C
     -
   * - Sink pin voltage, isink0 .. isink3
     - 0.4 V
     - vdd - 0.4 V
     - referred to vss
   * - Trim pin level, trim0 .. trim3
     - vss
     - vdd
     - static CMOS, each pin held at one rail

Electrical characteristics
--------------------------

Every figure is taken at code 8 with the sinks at both compliance ends, unless its row says otherwise.
Min and Max span the three corners tt (1.8 V, 27 C), ss_cold (1.6 V, 0 C, high resistance and
capacitance) and ff_hot (2.0 V, 70 C, low resistance and capacitance), and Typ is tt. The current rows
span every sink, and the other rows take the worst sink at each corner, as the specification's rows do.
A sweep of temperature or supply runs at its corner's process. The Crossings column gives the range
recorded at the nine crossings that CI does not run (SS at 1.6 V and 70 C, FF at 1.6 V and 70 C and at
2.0 V and 0 C, SF and FS at 1.6 V and 0 C and at 2.0 V and 70 C, SS with low passives at 1.6 V and 0 C,
and FF with high passives at 2.0 V and 70 C). The Run column names a run in the table of runs below.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 14 8 13 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Unit
     - Limit
     - Run
   * - Sink current, untrimmed
     - 18.88
     - 19.58 to 19.60
     - 20.73
     - in band, figures not recorded
     - nA
     - 14 to 28
     - corners (function)
   * - Sink current, untrimmed, at 1.6 V and 70 C
     - 18.92
     - 19.82
     - 20.70
     -
     - nA
     - 14 to 28
     - corners (function)
   * - Error against 20 nA, untrimmed
     -
     - 2.08
     -
     -
     - %
     - at most 5 (tt)
     - corners (function)
   * - Error against 20 nA at the chosen code, 27 C
     - 0.62
     - 2.08
     - 2.65
     -
     - %
     - at most 5
     - plots (trim)
   * - Error at the chosen code, 40 mismatch samples at tt
     -
     -
     - 3.54
     -
     - %
     - at most 5
     - mismatch (trim)
   * - Temperature coefficient, box method, 0 to 70 C
     - 220
     - 228
     - 271
     - 239 to 354
     - ppm/C
     - at most 500 (300 at tt, stretch)
     - plots (tc)
   * - Temperature coefficient, 40 mismatch samples at tt
     -
     -
     - 424
     -
     - ppm/C
     - at most 500
     - mismatch (tc)
   * - Line sensitivity, 1.6 to 2.0 V
     - 0.46
     - 0.54
     - 0.62
     - 0.82 at sf, 1.6 V, 0 C
     - %/V
     - at most 1
     - plots (line), line crossing
   * - Supply rejection, 50 mV at 1 MHz through 20 ohms, every sink on a quiet DC source
     - 42.2
     - 46.3
     - 50.0
     - 37 to 51
     - dB
     - at least 20
     - corners (psrr)
   * - Start-up, within 5 % after a 10 us ramp
     - 58
     - 58
     - 373
     - 161 to 369, and no settled value at sf, 1.6 V, 0 C (run crossing start-up)
     - us
     - at most 200 (unmet)
     - start-up
   * - Start-up circuit current, settled
     - 0.27
     - 0.39
     - 0.62
     -
     - nA
     - at most 1
     - start-up
   * - Total supply current, sinks included, 1.8 V, 27 C
     -
     - 347
     -
     -
     - nA
     - at most 400
     - corners (supply)
   * - Output noise, 1 Hz to 10 kHz, estimated from .noise
     - 0.153
     - 0.158
     - 0.159
     -
     - % rms
     - at most 1 (stretch)
     - corners (noise)
   * - Return ratio of the bias loop at vb
     - 0.622
     - 0.637
     - 0.649
     -
     -
     - at most 0.65
     - corners (loop)
   * - Model against transistors, 0 to 70 C
     - 0.066
     - 0.087
     - 0.093
     -
     - %
     - at most 3
     - CI at 3efe49d

The chosen code is 8 at tt and ff_hot and 9
at ss_cold, and the 40 mismatch samples chose codes 6 to 11. The 40 samples of the temperature
coefficient have a sigma of 60 ppm/C. The loop bench also prints the settling time constant of the bias
loop, 67 to 77 us, and the poles of pb with vb held (20.5 to 21.9 us), of vb with pb held (7.1 to
7.3 us) and of pc (23.7 to 25.1 us), at e743074 (design document, section Start-up budget).

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 14 48 12 26

   * - Run
     - Command
     - Commit
     - Netlist
   * - corners
     - ``signoff sim signoff/virna.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 2``, one run for
       each bench named in the row (supply with ``--corner tt``)
     - b684944
     - extracted core, other blocks schematic
   * - plots
     - ``make datasheet-plots``, which runs the same command for tc, line, trim and startup; the startup
       figure was redrawn at 76960da by that script's startup run and plot alone
     - 53680d1, startup 76960da
     - extracted core, other blocks schematic
   * - start-up
     - ``signoff sim signoff/virna.toml BENCH --corner tt,ss_cold,ff_hot -j 8`` for the six start-up
       benches and psrr in one run
     - 76960da
     - extracted core, other blocks schematic
   * - start-up offs
     - ``make startup-return-offs``: startup_return after off times of 0.3, 1, 2, 5, 20, 100, 200 and
       1000 us, from a 10 us and a 1 ms fall, at the three corners
     - 76960da
     - extracted core, other blocks schematic
   * - mismatch
     - ``signoff sim signoff/virna.toml BENCH --corner tt -j 2 --out build/signoff/virna.sim.BENCH_mismatch``
       for tc and trim, 40 fixed-seed samples
     - b684944
     - extracted core, other blocks schematic
   * - crossing start-up
     - ``signoff sim crossings/virna_crossings.toml startup --samples 0`` at the nine crossings and
       ``startup_ramp`` at its four ramps
     - 76960da
     - extracted core, other blocks schematic
   * - crossings
     - ``make crossings``, recorded in the design notes (section Crossings)
     - 3c40cbe
     - extracted core, before the narrower M2 cascode
   * - line crossing
     - ``signoff sim crossings/virna_crossings.toml line --corner sf_1v6_0c``, recorded in the design
       notes (section Operating points after the resize)
     - the circuit of 12e4186
     - extracted core

Commits b684944 and 53680d1 hold the same circuit, benches and configuration. "Extracted core" means
that virna_core is simulated from the capacitance extraction of its layout, while virna_startup,
virna_mirror and virna_filter are transistor schematics with junction areas and estimated wire loads.
The crossings ran before the M2 cascode was narrowed and before the supply-rise detector. Since then
the line bench ran again at sf, 1.6 V, 0 C (run line crossing) and the start-up benches at every
crossing (run crossing start-up); the other crossing figures were not run again.

.. figure:: datasheet_tc.png

   Sink current against temperature at code 8. Run plots (tc), extracted core.

.. figure:: datasheet_line.png

   Sink current against supply at code 8, with the upper sinks held 0.4 V below the swept supply. Run
   plots (line), extracted core.

Trim
----

The trim code k steers 1, 2, 4 and 8 DAC units to the output, added to 7 fixed units, so each sink
carries (7 + k)/15 of its current at k = 8. One code serves all four sinks. The table comes from the
trim testbench at tt and 27 C (run plots), which powers up once and steps the 16 codes in one transient,
200 us a code, and reads every sink just before the next step. The last column is the mean of the four
sinks against its value at code 8, to be compared with (7 + k)/15.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 22 26

   * - Code k
     - (7 + k)/15
     - Lowest sink (nA)
     - Highest sink (nA)
     - Mean against code 8
   * - 0
     - 0.4667
     - 9.14
     - 9.15
     - 0.4668
   * - 1
     - 0.5333
     - 10.45
     - 10.45
     - 0.5334
   * - 2
     - 0.6000
     - 11.75
     - 11.76
     - 0.6001
   * - 3
     - 0.6667
     - 13.06
     - 13.07
     - 0.6668
   * - 4
     - 0.7333
     - 14.36
     - 14.37
     - 0.7334
   * - 5
     - 0.8000
     - 15.67
     - 15.68
     - 0.8001
   * - 6
     - 0.8667
     - 16.97
     - 16.98
     - 0.8668
   * - 7
     - 0.9333
     - 18.28
     - 18.29
     - 0.9335
   * - 8
     - 1.0000
     - 19.58
     - 19.60
     - 1.0000
   * - 9
     - 1.0667
     - 20.89
     - 20.90
     - 1.0667
   * - 10
     - 1.1333
     - 22.19
     - 22.21
     - 1.1334
   * - 11
     - 1.2000
     - 23.50
     - 23.52
     - 1.2001
   * - 12
     - 1.2667
     - 24.80
     - 24.82
     - 1.2666
   * - 13
     - 1.3333
     - 26.11
     - 26.13
     - 1.3333
   * - 14
     - 1.4000
     - 27.41
     - 27.44
     - 1.4000
   * - 15
     - 1.4667
     - 28.72
     - 28.75
     - 1.4667

The chosen code at tt is 8, where the worst sink reads 2.08 % under 20 nA.

.. figure:: datasheet_trim.png

   Sink current against trim code at tt and 27 C, with the band of 5 % around 20 nA. Run plots (trim),
   extracted core.

Start-up and mode behaviour
---------------------------

VIRNA has no enable pin and starts by itself when vdd rises, from 0 V or from a supply that has fallen
to 0 V and left charge on the loop nodes. virna_startup watches each loop with a flag of its own. The
bias flag is pulled down by an nfet whose gate is pb and whose source is vb, which conducts in the zero
state without any loop current. While that flag is low, long pfets inject into the diodes nb and vb, and
the flag rises once a pb replica has charged a 9 fF capacitor on it, which ends the kick: within a
microsecond on a loop that kept its charge, later on a dead one. The source loop is started by a
pull-down on pg, enabled only while the bias flag is high and the source flag is low. A third detector
answers the rise of the supply itself: while vdd rises it pulls pc, the gate of every pfet cascode, to
vss, and a current of about 40 nA, which a running loop's pb replica outpulls, holds the bias flag low,
so both kicks fire after a return from 0 V even where pg has kept enough charge to read as running, and
the bias kick stops on a loop that kept its charge. At DC it carries only leakage, and the 50 mV ripple
of the rejection bench fires nothing. Once both flags sit at the rails the block draws the start-up
circuit current of the electrical table. The start-up time after a 10 us ramp is given there, and the
figure below shows the waveforms.

.. figure:: datasheet_startup.png

   Sink current after the end of a 10 us supply ramp at the three corners, with the band of 5 % around
   the value at 600 us and the settling time of the startup row. Run plots (startup), extracted core.

The start-up benches also print the peak current, the kicks and the recovery from forced states and
supply events. A recovery case either forces the zero state of a loop through the operating point with
the flags left high and is timed from the start, or dips the supply to 0.8 V for 50 us, or takes it to
0 V in 10 us, holds it there for 20 us and ramps it back in 10 us, and is timed from the end of the
supply event. A run has no settled value when the current at 600 us lies outside 14 to 28 nA or moves by
more than 0.5 % up to 1.2 ms.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 12 20

   * - Case
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Peak sink current over final, after the ramp
     - 1.03
     - 1.00
     - 2.84
     - 2 (design target)
   * - Bias loop current at each release, share of final
     - 0 to 0.4 %
     - 0 %
     - 0 %
     -
   * - Recovery from the bias loop's zero state
     - 190 us
     - 363 us
     - 229 us
     - at most 200 us
   * - Recovery from the source loop's zero state
     - 80 us
     - 94 us
     - 87 us
     - at most 200 us
   * - Recovery from the zero state of both loops
     - 129 us
     - no settled value
     - 196 us
     - at most 200 us
   * - Recovery after 50 us at 0.8 V
     - 226 us
     - 299 us
     - 133 us
     - at most 200 us
   * - Recovery after 20 us at 0 V
     - 144 us
     - 106 us
     - 174 us
     - at most 200 us (met)
   * - Recovery after 1 us at 0 V
     - 100.27 us
     - 151.39 us
     - 152.93 us
     - at most 200 us (met)
   * - Recovery after 100 us at 0 V
     - 58.00 us
     - 227.14 us
     - 78.13 us
     - at most 200 us
   * - Recovery after a 1 ms fall and 100 us at 0 V
     - 136.18 us
     - 295.63 us
     - 134.39 us
     - at most 200 us, held at tt (met)

Every row comes from run start-up, with the extracted core, except the recovery after 100 us at 0 V,
which comes from ``signoff sim signoff/virna.toml startup_return`` at 9263467 (the same circuit,
extracted core). The peak sink current from the bias loop's
zero state reads 17 at tt and 70 at ff_hot. The loop's current is read through a buffered replica of
its pfet mirror, and at every release after the ramp it reads 0.4 % or less: the flag crosses its
inverter's threshold before the loop carries current. Run start-up offs returns the supply after off
times of 0.3 us to 1 ms, from a 10 us and from a 1 ms fall, at the three corners. At tt and ff_hot the
sinks settle within 58.00 to 189.71 us after the return in all 32 cases, and at ss_cold within 106.46 to
192.52 us after 0.3 to 20 us off from a 10 us fall. They take longer than 200 us at ss_cold after 100
us, 200 us and 1 ms off from a 10 us fall (227.14, 271.27 and 278.23 us) and after a 1 ms fall at every
off time (290.57 to 298.25 us), where the loop lands below its current as at power-up (design notes,
sections Short off times and slow falls, and Hold by one diode copy and a flag capacitor). The figure
above is from run plots. In run crossing start-up, after a 10 ms ramp the sinks are within 5 % when the
ramp ends at tt and ss_cold, and after a 1 ms ramp they settle 136 us (tt) and 276 us (ss_cold) after
its end. The supply-rise detector fires at every power-up too, and it made the ramp start-up 8 to 40 us
slower at every crossing (design notes, section Supply back from 0 V).

Start-up does not yet meet the specification's 200 us everywhere, and these rows stand open on the
project's pending list:

- startup at ss_cold, 373 us. The bias flag's low level follows vb up to the threshold of the flag
  inverter at 1.6 V, so the kick throttles itself.
- startup_zero_bias at ss_cold (363 us) and ff_hot (229 us), and startup_zero_both at ss_cold, no
  settled value, for the same reason.
- startup_dip at tt (226 us) and ss_cold (299 us). The supply-rise detector restarts the bias loop at
  the dip's return, but pg comes back above its value with the source flag high, so the source loop and
  ng recover slowly.
- startup_return_long_off at ss_cold, 227 us after 100 us at 0 V: the loop has lost its charge and
  the bias flag rises with the loop at 0.3 of its current.
- startup at seven of the nine crossings, 212 to 369 us, and no settled value at sf, 1.6 V, 0 C (run
  crossing start-up).

The returns at ss_cold after 100 us or more off or a 1 ms fall share the cause of the startup miss at
ss_cold; only the 100 us case has a row of its own (design notes, section Return after 100 us off at
ss_cold). The design notes record the attempts on the bias flag (sections Bias
flag at ss_cold and Start-up with a pilot loop, not kept) and on the return from 0 V (sections Supply
back from 0 V, Short off times and slow falls, and Hold by one diode copy and a flag capacitor), and the
design document the start-up budget that a new block has to meet (section Start-up budget).

A change of trim code is a mode change without a row. The DAC units are steered between the output and
vss and never switch off, so a code change does not disturb pg through their gate charge. The settling
after a code change was not measured on its own. In the trim testbench every code has 200 us to settle
and is read 4 us before the next code is applied.

100 nA range
------------

With range high, each sink carries 100 nA x (7 + k)/15. The core and the start-up block are the same in
both ranges, and the ratio changes by five in the mirror alone, where range fingers on a gate line of
their own (pgr) and range stacks on another (ngr) are joined to pg and ng by switches. pgr is first
pulled down to the level of pg, and the lines are joined once a replica of the range fingers carries
four fifths of the reference. In the 20 nA range pgr is held at vdd and ngr at vss, so the range devices
draw no current. A change of range is a mode change, and the sinks settle within 5 % of their new
current in the times below. The figures come from the CI run at 3efe49d (extracted core, other blocks
schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter, 100 nA range
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Sink current at code 8, untrimmed
     - 97.8 nA
     - 94.2 nA
     - 103.5 nA
     - 70 to 140 nA
   * - Temperature coefficient, box, 0 to 70 C
     - 225 ppm/C
     - 221 ppm/C
     - 268 ppm/C
     - at most 500 ppm/C
   * - Line sensitivity, 1.6 to 2.0 V
     - 0.49 %/V
     - 0.56 %/V
     - 0.41 %/V
     - at most 1 %/V
   * - Settling after a change to 100 nA, code 8 and code 0
     - 98 us
     - 94 us
     - 101 us
     - at most 200 us
   * - Settling after a change to 20 nA, code 8 and code 0
     - 72 us
     - 79 us
     - 57 us
     - at most 200 us
   * - Total supply current, sinks included
     - 849 nA
     - 811 nA
     - 905 nA
     -

The range devices are present in every figure of this datasheet that came from CI at 3efe49d. The
electrical table above and the plots were made before they were added (runs at b684944 and 53680d1).
In the CI run with them, supply rejection read 41.4 dB at tt and 40.2 dB at ss_cold (46.3 and 42.2 dB
before), and the recovery from the bias loop's zero state read 206 us at ff_hot (183 us before), over
its 200 us. README.md gives every row of that run.

Model figures
-------------

The Python model of the errors (doc/design.rst, section Model of errors and noise) follows equations (1)
to (8) of the reference and takes its parameters from the core and the mirror simulated alone at each
corner. The bench ``model`` compares it with the whole circuit from 0 to 70 C and holds it within 3 %.
The figures of this section were made by ``make model-report`` at commit 52f0203 (extracted core, other
blocks schematic) and are model figures, except the transistor curves of the first plot.

.. figure:: datasheet_model.png

   Sink current against temperature at code 8, transistors and model, and their difference. Model
   report at 52f0203.

The model draws 300 mismatch samples at each corner (seed 7). Each core group moves ln I by its gain,
measured by threshold steps of the whole circuit at 0, 27 and 70 C (``python3 -m sizing.slope``, schematic
of the core), times a normal draw of its threshold sigma. The DAC units and the sinks draw their own
offsets from the kit's mismatch expression, with gains from the operating point of the mirror. Each
sample's box TC is taken at code 8, and its error after trim at the code best for its worst sink.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - Box TC, median of 300 samples
     - 269 ppm/C
     - 265 ppm/C
     - 288 ppm/C
   * - Box TC, worst of 300 samples
     - 466 ppm/C
     - 451 ppm/C
     - 511 ppm/C
   * - Samples over 500 ppm/C
     - 0
     - 0
     - 1
   * - Error after trim, worst of 300 samples
     - 4.26 %
     - 4.23 %
     - 4.29 %
   * - Sigma of a DAC unit, of a sink
     - 2.26 %, 0.54 %
     - 2.46 %, 0.62 %
     - 2.04 %, 0.42 %
   * - Noise, 1 Hz to 10 kHz
     - 0.130 % rms
     - 0.129 % rms
     - 0.129 % rms
   * - Line sensitivity, 1.6 to 2.0 V
     - 0.46 %/V
     - 0.52 %/V
     - 0.39 %/V
   * - Rejection at 1 MHz
     - 49 dB
     - 45 dB
     - 53 dB

The specification holds the mismatch samples at typical only. The model's noise is flicker noise
almost entirely, and it reads about 20 % under the .noise of the whole circuit (0.153 to 0.159 % rms),
which also counts the start-up block and the filter.

.. figure:: datasheet_mismatch.png

   Box TC and error after trim over 300 mismatch samples of the model at each corner. Model report at
   52f0203.

Layout
------

virna_core holds every device of virna_bias and virna_source in common-centroid arrays with dummies, one
n-well for the pfets and a p-tap guard ring on vss. It measures 104.36 x 253.50 um (26455 um2), and its
bounding box runs from (-2.93, -2.93) to (101.43, 250.57) um in the cell's own coordinates. The pins are
labels on metal 1 at the positions below. These figures were read with gdstk from
build/gds/virna_core.gds, which ``make layout`` wrote at commit 53680d1, by ``make datasheet-plots``
(build/datasheet/tables.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Pin
     - Net
     - x (um)
     - y (um)
   * - vdd
     - supply
     - 97.90
     - 203.25
   * - vss
     - ground and guard ring
     - 88.30
     - 72.80
   * - nb
     - gate of M1 and M2
     - 90.10
     - 90.56
   * - vb
     - gate of M3 to M5 and of the nfet cascodes
     - 91.90
     - 116.72
   * - pb
     - gate of the bias mirror
     - 91.30
     - 131.15
   * - ns
     - gate of M6 and M7
     - 93.70
     - 132.25
   * - pc
     - gate of every pfet cascode
     - 90.70
     - 157.61
   * - pg
     - gate of the source mirror, exported to the DAC
     - 94.30
     - 174.96

virna_startup, virna_mirror and virna_filter are not drawn yet, so the top cell virna has no layout and
its pins are those of the schematic. Before each run above, ``signoff`` extracted the core and netgen
matched it against its schematic. DRC was not run for this datasheet. The last recorded run of
``signoff run signoff/virna_core.toml``, in CI at commit 12e4186, passed DRC (the KLayout deck and
Magic's rules) and LVS.

.. figure:: virna_core_layout.png

   virna_core, wells, devices and the first two metals, drawn by layout/plot.py from
   build/gds/virna_core.gds.

Using VIRNA
-----------

Each sink draws its current into its pin and must be held between 0.4 V and vdd - 0.4 V. Every testbench
holds the sinks from quiet DC sources referred to vss, two at 0.4 V and two at vdd - 0.4 V, and the
figures assume such loads. A load node that moves with vdd couples the ripple into its own sink
through the drain capacitance, about 0.31 nA for each fF at 50 mV and 1 MHz, and into the other sinks
through ng and ncas, which all four share. With two sinks on loads that follow vdd, a sink on a quiet
load falls below the 20 dB of the rejection row. An unused sink should be tied to a node inside the
compliance range. A floating sink was not simulated.

The trim pins are gates only, with 2.5 um2 of gate on each pin (the inverter and one steering pfet),
and VIRNA has no internal pull on them. The host must drive every trim pin to vss or vdd and keep it
there. A floating pin or a level between the rails leaves both devices of the inverter and of the
steering pair conducting, so the code is undefined and the inverter draws current. The code may be changed during operation, with the settling caveat of
the previous section.

The figures assume vdd fed through 20 ohms with no decoupling capacitor outside the block. Inside,
virna_filter places 0.8 pF of MIM from pg to vdd and 3.2 pF from ng to vss. Decoupling on vdd that keeps
the supply from dipping is worthwhile. A dip to 0.8 V for 50 us fires the supply-rise detector at its
return, but the sinks take 133 to 299 us to recover, over the start-up row's 200 us at tt and ss_cold.
A supply that falls to 0 V, in 10 us or in 1 ms, and comes back with a 10 us ramp recovers within
190 us at tt and ff_hot after any off time from 0.3 us to 1 ms. At ss_cold the sinks take longer than
200 us after 100 us or more off from a 10 us fall and after any off time from a 1 ms fall, up to 298 us
(see Start-up and mode behaviour). The total supply current counts the vdd pin and the four sink currents at
code 8, as if the loads hang on the same rail.
