Design
======

VIRNA carries the subthreshold current reference of Ueno, Asai and Amemiya ("Current Reference Circuit
for Subthreshold CMOS LSIs", sections II.A and II.B) to SKY130. A bias loop sets the gate voltage vb of a
subthreshold output device from a triode MOS resistor and a diode-connected nfet, and a source loop sets
that device's source voltage vp from the gate-source difference of two more nfets. The output current of
equation (7) depends on the threshold difference Delta V_TH = V_TH4 - V_TH5 + V_TH6 - V_TH7 and on device
ratios, and its temperature coefficient (8) vanishes when condition (9) holds. A pfet DAC scales that
current by (7 + k)/15 for trim code k, and four cascoded nfet sinks copy the sum.

Operation
---------

The voltages and currents in this section are from the schematic (operating points of
``python3 -m sizing.circuit`` at tt, AC and transient runs in plain ngspice) and from the extracted
core (``signoff run signoff/virna.toml`` for the row figures).

Bias loop (virna_bias)
  M1 and M2 run near weak inversion with K2/K1 = 4 in one unit (w=10 l=20), so the triode resistor M3
  sees V_DS3 = eta V_T ln 4, about 45 mV. M3 (gate vb, K3 = 1/56) and the diode M4 (K4 = 1/180) carry
  the same current I_B, about 50 nA, which fixes vb about 0.3 V above the threshold of M4 (equation
  (4)). A three-branch pfet mirror (gate pb) feeds M1, M2 and M4. K3 = 3.2 K4 holds the DC return
  ratio of the loop at 0.62 to 0.64 (bench loop: an AC current into vb with the loop closed and with pb
  held), and the loop settles with a time constant of 67 to 77 us, set mostly by the pole at pb.

Source loop (virna_source)
  M5 (gate vb) sits on vp, which the diode M6 and the device M7 set to V_GS7 - V_GS6 (equation (6)) while
  they carry I_OUT and 2 I_OUT. A 1:1 pfet mirror of 19 unit fingers (gate pg) returns the M5 current to
  M6, about 1.4 nA in each finger.

Cascodes
  The drains of M2 and M5 would follow the supply through the pfet diodes, and the bias loop multiplies
  the resulting change of V_DS3. Both devices therefore sit under nfet cascodes with their gates on vb
  (nfet_01v8 for M2, whose extra threshold keeps the cascode in saturation at ss_cold, and a wide lvt
  device for M5), and every pfet of both mirrors sits under a pfet cascode whose gate pc comes from a
  pfet diode of one sixteenth the aspect ratio. pc is also the cascode bias of the DAC.

Trim DAC and sinks (virna_mirror)
  Each DAC unit is one finger of the source mirror (pfet w=1 l=20, about 2 nA) under its own cascode.
  Seven units always feed ng, and the groups of 1, 2, 4 and 8 units are steered by pfet pairs to ng or
  to vss, driven by CMOS inverters from trim0 to trim3. Steering keeps every unit running, so a code
  change does not disturb pg through the units' gate charge. The sum, 30 nA at k = 8, feeds a
  cascoded nfet diode of three stacks of w=1 l=5x20 (gate ng), and each sink has two such stacks, so a
  sink carries two thirds of the DAC current. The stack length sets how fast ng settles after start-up
  (about 34 us at l=10x20, and a third of that now). The sink cascodes
  (gate ncas) run in weak inversion and leave the main stacks about 0.2 V of V_DS, so a sink holds its
  current from 0.4 V up.

Filter (virna_filter)
  A MIM capacitor from pg to vdd holds the mirror V_SG against supply ripple, and a larger one from ng
  to vss takes the ripple current that the DAC drain junctions couple from the well. Both sit outside
  the bias loop, where they slow neither loop's start-up.

Start-up (virna_startup)
  Each loop has a flag node and a kick of its own. The bias flag is pulled up by a pb replica and pulled
  down by a long nfet whose gate is pb and whose source is vb: in the zero state (pb at vdd, vb at 0)
  that nfet conducts hundreds of nA without any loop current, and in the running state pb - vb stays
  below its threshold. While the bias flag is low, long pfets inject into the diodes nb and vb. The
  pull-up is strong and charges a 9 fF capacitor on the flag, so the flag rises within a microsecond of
  pb falling on a loop that kept its charge and later on a dead one. The source flag is pulled up by a
  pg replica and pulled down by a small copy of the M1 current, so it falls when the source loop is off
  while the bias loop runs, and only then an nfet stack pulls pg down. Starting the source loop from pg
  keeps the sinks from running away while the bias loop is still dead. A third detector answers a rise
  of the supply. A supply back from 0 V leaves pc near the supply with every pfet cascode off, while pb
  and pg keep enough charge for both flags to read their loops as running. The rise couples through a
  MIM capacitor into an lvt diode, and ten copies of the diode's current pull a flag node down while the
  supply rises. That flag pulls pc to vss. One more copy, about 40 nA during a 10 us ramp, holds the
  bias flag low against the pb replica of a dead loop but not of a running one, so the bias kick fires
  on a loop that lost its charge and, once the flags rise after the ramp, the source kick, as at
  power-up. The detector fires at every power-up too, where it made the ramp start-up 8 to 40 us slower
  at the crossings (design notes, section Supply back from 0 V). The detector carries only leakage at
  DC, and a ripple of tens of millivolts stays under the diode's threshold. Once both flags sit at the
  rails, the block draws 0.27 to 0.62 nA (row startup_current, ``signoff sim`` at 76960da). The start-up
  benches print the peak sink current over the final one, the number of kicks and releases of the bias
  flag, the bias loop's current at each release as a share of its final value (read through a buffered
  replica of the pfet mirror, which loads no node of the loop), pc at each release, and the flags'
  smallest distance from the threshold of a copy of the flag inverter, swept in the same run
  (flag_margin_v); the dip and return benches add the kicks after the supply falls, the return bench the
  end of the return that it times from (return_end_us), and the rejection bench counts the flags' kicks
  during the ripple.

Changes from the 0.35 um original
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Original (3 V, 0.35 um)
     - VIRNA (1.6 to 2.0 V, SKY130)
   * - Threshold difference
     - From bias voltage and sizing in one device type
     - From the lvt and standard nfets in both pairs: M4 nfet_01v8 against M5 nfet_01v8_lvt, M6
       nfet_01v8_lvt against M7 nfet_01v8. The steps cancel to a few mV, and their SS and FF shifts
       cancel too because M4 to M7 share the finger width of 1 um. The residual that meets condition (9)
       is set by the lengths of M5 and M7.
   * - Supply rejection of the loop
     - Cascode mirrors at 3 V
     - nfet cascodes on M2 and M5 with gates on vb, and wide-swing pfet cascodes, which fit at 1.6 V
   * - Long devices
     - Single devices
     - Series stacks of equal segments of at most 20 um, because the models stop at l = 20.2 um
   * - Junction leakage
     - Not treated
     - A grounded-gate nfet on nb matches the drain junction of M2, which keeps the output flat above
       50 C
   * - Output
     - One mirror output
     - A 4-bit DAC of unit fingers and four cascoded sinks
   * - Start-up
     - Not described
     - A flag for each loop, a dead detector that needs no loop current, a kick into the diodes nb and
       vb, and a pull-down on pg for the source loop

Condition (9) in its 0 K form uses a = V_TH(T0) - T0 dV_TH/dT of each device as used. The sizing script
(``python3 -m sizing``) fits V_TH(T) = a + b T from sweeps of every device at its width, length and
source-bulk voltage, extracts eta(T) and the mobility exponent m, and prints Delta a against the target
(2 - m) eta V_T. The first-order prediction of equation (8) does not hold here, because M4 is in moderate
inversion and M5 and M7 are close to it, so the final lengths of M5 and M7 were set on ``dc temp``
sweeps of the core at tt, ss and ff. ``python3 -m sizing.circuit`` prints the inversion indicator of
M1, M2, M5, M6 and M7, the V_DS margin of every device at ss_cold, and the mismatch budget.

Start-up budget
---------------

Once the kicks stop, the sinks settle with the bias loop's closed-loop time constant tau, and their
error is the loop's error times the sinks' gain G on the loop current. A start-up that lands the loop
t_land after the ramp with a relative error e_land is within 5 % at

    t = t_land + tau ln(G e_land / 0.05) + the tails of pc and ng,

where the pc tail is the time pc takes to reach its final value after its kick, and the ng tail the
time ng takes after the DAC current has settled. The loop bench prints tau, the three poles and G at
each corner (``signoff sim signoff/virna.toml loop`` at e743074, extracted core; tau and the poles at
tt again at 1684ba3, the same figures):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - tau, loop closed
     - 71.3 us
     - 77.5 us
     - 67.1 us
   * - pole of pb, vb held / of vb, pb held / of pc
     - 21.0 / 7.1 / 24.1 us
     - 21.9 / 7.3 / 25.1 us
     - 20.5 / 7.2 / 23.7 us
   * - return ratio L
     - 0.637
     - 0.649
     - 0.622
   * - G, sinks on the loop current
     - 2.65
     - 2.51
     - 2.81
   * - tau ln(G / 0.05), a loop landed at zero
     - 283 us
     - 304 us
     - 270 us
   * - largest e_land for 200 us with t_land = 25 us and no tails
     - 0.22
     - 0.19
     - 0.24

The budget decides the release: the bias kick must stop on the level of the loop's own current,
within about 10 % of its final value, which puts tau ln(G e_land / 0.05) at 119, 125 and 116 us and
leaves 75 to 84 us for t_land and the tails. A kick that stops before the loop carries current, as
the landed block's does, leaves e_land near 1 and the root term alone at 270 to 304 us. The root term
carries the row at ss_cold, where tau is longest and the landed block also stops early: startup reads
58, 373 and 191 us at tt, ss_cold and ff_hot (``signoff sim`` at 76960da, with the supply-rise
detector and the flag capacitor; 75, 339 and 175 us before the detector at 1684ba3), with
release_pct at most 0.4 % at its releases, that is the flag crosses its inverter's threshold while the loop replica carries nothing. The pilot block of the design notes (section Start-up with a pilot loop, not kept)
released at 109 % of the final current (e_land = 0.09) 25 us after the start at ff_hot from the bias
loop's zero state, which the budget puts at 25 + 112 us; it read 198 us, and the 61 us between the two
were the tails of ng and pg: ng's kick drove it to 0.83 V at 20 us against a final 0.59 V, and pg was
still 18 mV under its final value at 50 us. The pc and ng tails were not measured
on their own at every corner. Shorter mirror pfets, the last lever of the plan for tau, were not
tried, because the landing, not tau, is what the landed block lacks. The loop figures above were read
again, unchanged, in the clean-clone CI run at 9c5f50b, which took 975 s on 8 cores (``.ci/run`` with
an empty HOME, two crossing simulations sharing the machine).

Layout of the core
------------------

virna_bias and virna_source are drawn as one cell, virna_core, by ``layout/virna_core.py`` (gdstk), which
``make layout`` runs into build/gds/virna_core.gds. Each device group is one row of a table (flavour,
finger width, segment length, segments, count, nets), and the script places the groups in rows with one
metal-2 track a net along each row and metal-1 straps between them. The M1/M2 units, the three bias
mirror branches, the source mirror fingers and M3 to M7 sit in mirrored arrays with dummies at both
ends. One n-well holds the pfets with their taps on vdd, and a p-tap guard ring on vss surrounds the
cell. ``signoff run signoff/virna_core.toml`` checks the KLayout deck and Magic's rules, matches the
layout against the schematic and runs the core alone on its extraction (row core_tc). signoff/virna.toml
lists virna_core with that layout, so every row of the specification runs on the extracted core. The
cell is 26455 um2, and doc/virna_core_layout.png shows it.

.. image:: virna_core_layout.png

The 100 nA range
----------------

The pin range (a static CMOS input like the trim pins) selects a second range in which each sink
carries 100 nA x (7 + k)/15. The core and the start-up block are those of the 20 nA range, and the
ratio changes in virna_mirror alone, by exactly five and at the current density of the 20 nA devices
on both sides.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - Range fingers
     - four w=1 l=20 fingers on pgr for each DAC unit, in groups that follow the fixed units and the
       trim bits, each group under one cascode on pc and a steering pair
     - 4 x (7 + k) more units into ng in the 100 nA range; steered to vss while pgr is not joined
   * - Range stacks
     - one w=2 l=5x10 stack on ngr beside the three diode stacks, and two in each sink
     - the W/L of four unit stacks on a quarter of their gate area, so the diode to sink ratio stays
       two thirds and joining ngr moves a quarter of the charge (review case W2)
   * - Gate line switches
     - pgr to pg by a transmission gate and held at vdd otherwise; ngr to ng by an nfet and held at
       vss otherwise
     - idle range devices are cut at the gate and load neither pg nor ng (W1, W3)
   * - Pre-charge of pgr
     - a replica of four pgr fingers against four pg fingers drives a tapered kick on pgr, and a flag
       joins the lines once the pgr fingers carry four fifths of the reference
     - joining pgr at vdd at once lifted pg by 0.45 V and switched the sinks off
   * - Cascodes and steering
     - diode cascode w=30, sink cascodes w=20, steering pairs w=4 l=0.5
     - keep the cascodes and switches in saturation at five times the current

Every bench of the 20 nA range ties range to vss through 1 kOhm. The rows of the 100 nA range are the
project's own: range_function (70 to 140 nA at mid trim, both compliance ends), range_tc (at most
500 ppm/C), range_line (at most 1 %/V) and range_up and range_down, the time after a change of the
range pin (1 us edge through 1 kOhm) until every sink stays within 5 % of its final current, at mid
trim and at code 0, at most 200 us. The supply current in the 100 nA range, the settling time constant
of ng in each range and the leakage of the idle range devices at 70 C are printed without a bar.

The CI run at commit 3efe49d (``signoff run signoff/virna.toml``, extracted core, other blocks
schematic) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Sink current at mid trim, 100 nA range
     - 97.8 nA
     - 94.2 nA
     - 103.5 nA
   * - Temperature coefficient, 100 nA range
     - 225 ppm/C
     - 221 ppm/C
     - 268 ppm/C
   * - Line sensitivity, 100 nA range
     - 0.49 %/V
     - 0.56 %/V
     - 0.41 %/V
   * - Settling after 20 to 100 nA, worst of code 8 and code 0
     - 98 us
     - 94 us
     - 101 us
   * - Settling after 100 to 20 nA, worst of code 8 and code 0
     - 72 us
     - 79 us
     - 57 us
   * - Supply current, 100 nA range, sinks included
     - 849 nA
     - 811 nA
     - 905 nA
   * - Settling time constant of ng, 20 nA and 100 nA range
     - 19.5 and 6.3 us
     - 20.1 and 6.3 us
     - 19.2 and 6.4 us
   * - Idle range stacks into a sink at 70 C, 20 nA range
     - 30 fA
     - 10 fA
     - 76 fA
   * - Idle range diode stacks and the open ng switch at 70 C
     - 408 fA
     - 227 fA
     - 719 fA

The rows of the 20 nA range were run with the range devices present in the same CI run. All that were
met before stay met, but two figures moved. Supply rejection fell from 46.3 to 41.4 dB at tt and from
42.2 to 40.2 dB at ss_cold, and startup_zero_bias at ff_hot rose from 183 to 206 us, over its 200 us,
a row that already missed at ss_cold and stands on the pending list.

Model of errors and noise
-------------------------

The model (``model/``) follows equations (1) to (8) of "Current Reference Circuit for Subthreshold CMOS
LSIs" and takes every parameter from simulations of the blocks alone at the corner in question, never
from the whole circuit that it is compared with. The bench ``model`` of signoff/virna.toml is one
command (``python3 -m model.bench``) that runs these blocks through the sign-off header and netlist, so
the core is its extraction.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Block simulation
     - Equation
   * - Mobility exponent m
     - virna_core, 0 to 70 C, with a copy of the bias branch current I_B
     - (2) and (3) give I_B proportional to T^(2 - m)
   * - Slope factor eta(T) of M5
     - virna_core with vb forced 2 mV either side of its closed-loop value at every temperature
     - (1): eta = Delta V_GS5 / (V_T Delta ln I)
   * - V_B and V_P
     - virna_core, 0 to 70 C
     - (4) and (6), read as node voltages of the running loops
   * - Threshold of M5, V_TH5 = a5 + b5 T
     - virna_core, the current of one pg finger against temperature
     - (5) with I0 proportional to T^(2 - m), fitted for the prefactor, a5 and b5
   * - Mirror error of each sink
     - virna_mirror with pg and pc taken from the core, 0 to 70 C, code 8
     - sink = unit x (7 + k) x 2/3 x error, the error a straight line in temperature
   * - Line terms
     - virna_core, and virna_mirror with its gate lines following the supply, 1.6 to 2.0 V
     - the relative slopes of the two add
   * - Rejection at 1 MHz
     - virna_mirror and virna_filter with the gate lines held to the supply
     - relative ripple of the supply over that of a sink
   * - Noise from 1 Hz to 10 kHz
     - .noise of the core's pg finger and of the mirror with quiet gate lines
     - S_sink = r^2 (S_finger - S_unit) + S_mirror, fitted as K/f + W and integrated in closed form
   * - Mismatch
     - the slope budget of ``python3 -m sizing.slope`` (gains of every core group at 0, 27 and 70 C),
       and the operating point of a DAC unit and a sink in the mirror
     - ln I moves by g(T) dV for each group; DAC units and sinks draw from the kit's mismatch

The threshold slope b5 adds b5 q/(eta k) to ln I, which only the temperature dependence of eta tells
apart from the prefactor, so the fit refuses an eta that is flat over temperature. M5 is in moderate
inversion, so the eta of the model (about 3) is that of M5 at its own operating point and not the weak
inversion slope factor of the device. The Delta V_TH that the bench prints is what remains of the
exponent of (5) once the ratio terms of (7) with the drawn K ratios are taken out. With that eta it is
about -180 mV, not the 7 to 28 mV that condition (9) asks of the device thresholds, and it is printed
for reference only.

The bench fits the model, runs the whole circuit from 0 to 70 C (the tc bench's deck), and prints
err_pct, the worst difference between model and transistors over the four sinks, for the row model.
``signoff sim signoff/virna.toml model`` at commit 39e8ae3 read 0.09 % at tt, 0.09 % at ss_cold and
0.07 % at ff_hot (extracted core). The same run gave m = 1.86, 1.82 and 1.89 and V_TH5 = 495, 522 and
469 mV at 27 C.

The planted fault tests/faults/dead_detector_grounded.patch puts the source of the bias flag's dead
detector on vss. The core and the mirror alone do not contain it, so the model keeps its value, while
the whole circuit at ff_hot holds the flag near mid-supply and moves the sinks. The model row reads
24.7 % at ff_hot with the fault (``signoff sim`` of the patched tree at commit 39e8ae3).

``make model-report`` runs the slope budget, the model bench at the three corners, and
``python3 -m model.report``, which draws 300 mismatch samples (seed 7) and writes the TC and trim
distributions, the noise spectrum and a table to build/model/. These are model figures. The run at
commit 352d994 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - TC median
     - TC worst of 300
     - Trim worst of 300
     - Noise, 1 Hz to 10 kHz
     - Line
     - Rejection at 1 MHz
   * - tt
     - 269 ppm/C
     - 466 ppm/C
     - 4.26 %
     - 0.130 % rms
     - 0.46 %/V
     - 49 dB
   * - ss_cold
     - 265 ppm/C
     - 451 ppm/C
     - 4.23 %
     - 0.129 % rms
     - 0.52 %/V
     - 45 dB
   * - ff_hot
     - 288 ppm/C
     - 511 ppm/C
     - 4.29 %
     - 0.129 % rms
     - 0.39 %/V
     - 53 dB

One of the 300 samples at ff_hot exceeds 500 ppm/C in the model. The specification holds the mismatch
samples at typical, where none of the 300 does. The slope budget behind these figures comes from the
schematic of the core, and the mirror's sigmas from the kit's mismatch expression with the operating
point of the mirror alone (a DAC unit 2.0 to 2.5 %, a sink 0.4 to 0.6 %).
