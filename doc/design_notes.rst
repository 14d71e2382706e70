Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures are
from ngspice runs of the schematic with the sky130 models, named in each entry.

Bias loop settled at 157 pA
---------------------------

The first sizing of M3 and M4 (both w=1, l about 90 um) settled with vb at 0.42 V and 157 pA in each
branch, in a ``.op`` of the core alone at tt. In weak inversion the triode M3 and the diode M4 follow the
same exponential, so their currents stand in the ratio (K3/K4)(1 - exp(-V_DS3/V_T)). That ratio was close
to one, so the loop had no crossing in strong inversion and drifted into the subthreshold region. K3 is
now twice K4, which puts the crossing at about 0.12 V of overdrive.

Line sensitivity of 98 %/V
--------------------------

The first cut without cascodes changed its output by 98 %/V between 1.6 and 2.0 V (``.op`` at three
supplies, tt). The drains of M2 and M5 follow the supply through the pfet diodes, and the bias loop
multiplies the resulting V_DS3 change by about five. The fixes, each measured the same way at tt:

1. An nfet cascode on M2 and on M5, gates at vb: 5.1 %/V.
2. pfet cascodes in both mirrors with a generated bias pc: 2.6 %/V.
3. Wider source mirror and cascodes, M5 cascode 80 um wide so that M5 keeps about 100 mV of V_DS:
   1.6 %/V.
4. Longer M2 cascode (l=10), a pc diode of one sixteenth aspect ratio so that the mirror pfets keep
   0.2 V of V_SD, w=6 cascodes: 1.2 %/V for the core alone.

The remaining sensitivity comes mostly from the DIBL of M2 (about 8.5 mV/V for nfet_01v8_lvt at l=10),
which moves V_DS3 by 20 uV over the supply range because the M2 cascode itself passes 2 mV of the 0.4 V
swing of pb. nfet_01v8 for M1 and M2 halves the DIBL and gives 0.7 %/V, but its larger slope factor
raises V_DS3, and the output moved to 29 nA with +1580 ppm/C. That was not pursued.

5. The steeper M3/M4 crossing below lowered the loop gain and gave 0.80 %/V for the core alone, but the
   whole circuit read 1.10 %/V at ss_cold (``signoff run``), where the higher vb left the lvt M2
   cascode 88 mV of V_DS, 51 mV above saturation.
6. An nfet_01v8 cascode on M2 (one more threshold under vb) restores the margin and gives 0.65 %/V
   for the core alone at the three corners; M5 and M7 were shortened again to re-centre the current
   and the temperature coefficient.

Temperature coefficient spread across corners
---------------------------------------------

The first cut read 332 ppm/C at tt but 1154 ppm/C at ss and 1.6 V (``dc temp`` of the core at each
corner). The spread came from the supply, not the process: at ss and 1.8 V it read 419 ppm/C. It went
away with the cascodes above.

M5 out of weak inversion
------------------------

With the threshold step in both pairs, V_GS5 - V_TH5 equals Delta V_TH + (V_B - V_TH4) - eta V_T
ln(2 K6/K7) for any choice of flavours. Condition (9) fixes Delta V_TH at about 15 mV and the bias loop
needs about 0.12 V of overdrive on M4, so weak inversion of M5 needs 2 K6/K7 of several hundred. At
I_OUT near 15 nA with K5 = 1/4 the temperature coefficient read 1000 to 2700 ppm/C, because M5 and M7
drifted towards moderate inversion. M5, M6 and M7 were scaled up together (K6 = 96, K7 = 1/3, K5 = 3/4),
which gave 90 to 150 ppm/C at the three corners on the core alone. The inversion indicator of M5 and M7
still reads 0.83 to 0.89 against the plan's 0.9.

Junction leakage above 50 C
---------------------------

With the junction areas in place, I_OUT rose by 2 % between 50 and 70 C (``dc temp`` of the core at tt,
243 ppm/C). With the areas of M1 and M2 set to zero the rise went away. M2 has four times the drain
junction of M1, so at 70 C the two branches lose unequal current to the substrate, and the loop amplifies
the difference. A grounded-gate nfet on nb gives that node the drain junction of M2, and the
temperature coefficient of the core fell to 142 to 281 ppm/C.

DAC units against the source mirror
-----------------------------------

A DAC unit of w=0.97 l=20 against the source mirror of w=8 l=20 gave four times the intended sink
current (``.op`` of core and mirror at tt). A narrow pfet_01v8 has a threshold about 90 mV lower than a
wide one. The source mirror is now eight fingers of w=1 l=20, and each DAC unit is one such finger.

Triode resistor in the ng filter
--------------------------------

The plan's filter, a MIM on ng behind a long triode nfet with its gate at vdd, gave 18 dB of rejection,
and 7 dB with five segments (transient with 50 mV at 1 MHz, tt). The gate of the triode nfet couples the
supply ripple straight into the filtered node. A MIM from ng to vss with no resistor gives 36 dB, because
the ripple that reaches ng is the divider of the DAC drain junctions against that capacitor.

Slow relaxation of the bias loop
--------------------------------

After every kick the sink currents overshot (115 nA at 60 us) and took 400 to 600 us to come within
5 % (``signoff sim`` of the startup bench at tt). An AC current into vb showed why: the loop raises the
node impedance of vb from 6 MOhm (1/g_m of M4) to 54 MOhm, a loop gain of 0.88, and with about 6 pF on
vb the loop settles with a time constant of 320 us. With K3 = 2 K4 the currents of M3 and M4 cross at a
shallow angle. Three changes were tried:

1. Smaller cascodes on vb (one M5 cascode finger instead of four): 9 % faster, not kept.
2. K2/K1 = 2 with K3 = 3.3 K4: the same relaxation, with 1200 ppm/C.
3. K3 = 2.5 K4 (M3 of four segments): the loop gain fell, vb rose by 85 mV, and the time constant
   dropped to 100 us. M5 (one finger, l=12), M7 (l=3) and a source mirror of 13 unit fingers re-centred
   the output current and the temperature coefficient. Kept.

The kick strength cannot fix the rest. A weak kick (w=0.5 l=10x20 or more) starts the loops only after
150 to 400 us, and a strong one (l=2x20) overshoots fivefold. The chosen l=4x20 reaches 5 % within
225 us at ss_cold and within about 400 us at tt and ff_hot. The startup rows stay on the pending list,
because a start-up within 200 us needs a bias loop that settles several times faster.

Start-up current read from one sample
-------------------------------------

The startup bench first read the start-up block's current from the last sample of the transient. With
trapezoidal integration that current rings from sample to sample; in a plain ngspice run of the bench
at ff_hot consecutive samples alternated between 1.31 and -0.09 nA around a mean of 0.61 nA. The figure is now the mean over the last
200 us.

Repeated kicks from the forced zero state
-----------------------------------------

From the forced zero state of the bias loop, the start-up block fires 11 to 16 times before the loops
hold (single-copy transient of the block with the core). The bias flag rises as soon as pb falls below
vb plus one threshold, so each kick is released early and the loop falls back. This is the repeated
firing that the plan warns about. It recovers, but slowly, and it is one reason why the start-up rows
are still missed. A release tied to the level of the loop current, not only to its presence, is the
fix still to be made.

Bias loop too slow for the start-up row
---------------------------------------

The first cut settled from every start-up case in 300 to 860 us. An AC current into vb, with the loop
closed and with pb held by a large capacitor (bench loop, plain ngspice at tt), gave a return ratio of
0.71 and a closed-loop time constant of 126 us, against 12.6 us for the node alone. A second pole at pb
(about 10 us, from the three mirror pfets) lies inside the loop, so the slow root is set by both poles
and the return ratio together. Three changes were measured, each with the same bench:

1. Cascode gates of M2 and M5 moved from vb to a node vc of their own, fed by a pfet from pc into an
   nfet diode. The vb pole fell to 1.9 us, but the closed loop only went from 75 to 71 us, because pb
   dominates, and vc added 18 nA and recovered from a kick only after 150 to 300 us. Not kept.
2. I_B doubled from 21 to 48 nA by halving the lengths of M3, M4 and the mirror pfets: 40 us. The
   mirror pfets at w=2 l=2x20 then led the slope budget (below), so they went back to l=4x20: 71 us.
3. K3 = 3.2 K4 with M4 at l=10x18: return ratio 0.634 to 0.643 over the three corners and 67 to 84 us.
   Kept, with M5 (l=3x15.8), M7 (l=1.8) and a 19-finger source mirror to re-centre the current and
   the zero of the slope. The supply current at tt rose to about 350 nA with the sinks, under the
   specification's 400 nA and over the 330 nA design target.

Slow ng behind a settled core
-----------------------------

With the faster core, a ramp start-up at tt settled the core within 40 us while the sinks stayed at
zero until 80 us and came within 5 % only at 200 us. The ng line carries the 3.2 pF MIM and 2200 um2
of strong-inversion gate (about 16 pF), charged by the 30 nA of the DAC, and its diode settles it with a
time constant near 34 us. The diode and sink stacks are now l=5x20 instead of l=10x20, which cuts the
gate area and raises the diode's g_m, at about 0.5 % sigma between sinks instead of 0.25 %.

Start-up kick released too late
-------------------------------

The first cut released the kick into nb, vb and ns when both flags rose. The flags charge on fractions
of a nanoampere, so the kick stayed on for 20 to 40 us after the loops had started, drove vb to 1.05 V
against 0.83 V and left the bias loop to relax from there with its 70 us time constant. Four designs
were run (transients of the whole circuit in plain ngspice, the startup bench's load):

1. Kick strength alone (vb kick l=12x20, nb kick l=2x20): 378 to 438 us at tt.
2. A taper into vb: the kick current less a replica of I_B from nb, through a diode into vb. With
   the kick current set by the supply, the release moved with it: 426 to 738 us over the corners.
3. A replica of the M2 and M3 branch from nb and vb, whose excess current over a replica of I_B was
   mirrored four times onto pb. It was gated by the same slow flags, so the overshoot stayed: 347 to
   437 us at tt.
4. Split kicks. The bias kick (nb and vb) runs only on the bias flag, which now has a strong pb
   replica as pull-up, so it falls within microseconds of pb falling. The source loop gets no ns kick.
   A pull-down on pg starts it, enabled only while the bias flag is high and the source flag low,
   because a source kick with the bias loop still dead drove the sinks to 30 times their current. At
   tt: 89 us from the ramp, 74 us from the source loop's zero state, 107 us from both and 134 us from
   the bias loop's zero state. Kept. The figures at the other corners are in the README.

Slope of the output under mismatch
----------------------------------

The 40 samples of tc_mismatch read up to 1091 ppm/C on the first cut. ``python3 -m sizing.slope``
(threshold steps of the whole circuit at 0 and 70 C) put the first-order sigma of the slope at 337
ppm/C, led by M1 (207), MP2 (174) and M2 (105). The M1 and M2 unit went from w=5 l=10 to w=10 l=20
(400 and 1600 um2), and M5 from 9 to 47 um2. Halving the mirror pfets for speed raised MP2 to 173
ppm/C, so they keep l=4x20. The budget at tt is now about 130 to 143 ppm/C (MP2 82, M1 69, MP4 44, M7
42), over the 120 ppm/C target. The 40 samples of the schematic read a worst of 503 ppm/C (2 of 160
sink readings over 500), and those of the extracted core 424 ppm/C in the last CI run (commit
12e4186), which meets the row. MP2 is a pfet
ratio error, which moves the slope by about 160 ppm/C per mV: a ratio error sets an offset of V_DS3 in
units of eta V_T, and the loop's multiplication of it falls with temperature.

Bias flag at ss_cold
--------------------

With the split kicks, start-up still misses at ss_cold. The dead detector pulls the bias flag down only
to vb, because its source is vb. The kick raises vb to about 0.65 V, which at 1.6 V is close to the
threshold of the flag inverter, so the kick turns itself off and on (15 releases from the forced zero
state of both loops) and the bias loop starts from its own slow growth after about 80 us. A weaker
pull-down in the flag inverter (w=0.42 l=4) moved the threshold up but gave 117 us at tt and 211 us at
ff_hot from the ramp, against 89 and 181 us, and 356 us at ss_cold. Not kept. A detector whose output
reaches vss was tried next: the pb-against-vb nfet fed a pfet mirror and an nfet that pulled the flag to
vss. It gave 134, 330 and 194 us from the ramp at tt, ss_cold and ff_hot, and 213 to 247 us from the
bias loop's zero state (plain ngspice, schematic), so it was not kept either. At tt the flag's low
level near the inverter threshold acts as a taper that holds vb close to its final value, which is why
the full-swing detector started later there. The start-up rows at ss_cold and the dip stay listed.

Crossings
---------

``make crossings`` ran on commit 3c40cbe with the extracted core (17 minutes, two simulations at a
time) and its table is in build/crossings/table.md. Function, tc and psrr meet their rows at every
crossing (tc 239 to 354 ppm/C, psrr 37 to 51 dB). The startup row misses at seven of the nine crossings,
with 208 to 363 us where it recovers, and is listed. Line sensitivity read 2.15 %/V at sf, 1.6 V, 0 C,
which the narrower M2 cascode below mended (0.82 %/V); the other crossings were not rerun after it. The four supply ramps ran on the next commit (``signoff sim crossings/virna_crossings.toml
startup_ramp``): after a 10 ms ramp the sinks are within 5 % when the ramp ends at tt and ss_cold, and
after a 1 ms ramp they settle 152 us (tt) and 314 us (ss_cold) after its end. The specification sets
no row on slow ramps. An earlier run on the resized schematic found the core at zero current in the
operating point of the tc, line and psrr benches at fs, 1.6 V, 0 C; with the split start-up and the
extracted core those benches start there.

``make crossings`` ran again on commit 9c5f50b (the landed start-up block, extracted core), and its
table is in build/crossings/table.md. Function, tc (213 to 271 ppm/C), line (0.43 to 0.80 %/V) and
psrr (39.0 to 46.0 dB) meet their rows at every crossing. The startup row reads 118 to 398 us: it is met
at ff, 2.0 V, 0 C (199.7 us), sf, 2.0 V, 70 C (118 us) and ff with high passives (177 us), and misses at
the other six, worst at sf, 1.6 V, 0 C (398 us), and stays listed. The four slow ramps of that run gave
no value, because their deck did not yet sweep the flag inverter that the start-up measurement reads;
with the deck mended, ``signoff sim crossings/virna_crossings.toml startup_ramp`` at bdb31b5 (the same
circuit) read 127 us (tt) and 269 us (ss_cold) after the end of a 1 ms ramp, and 0 us after a 10 ms
ramp at both, with 0.25 to 0.36 nA of start-up current.

With the supply-rise detector, the startup bench ran again at the nine crossings and startup_ramp at its
four ramps (``signoff sim crossings/virna_crossings.toml startup`` and ``startup_ramp`` with
``--samples 0`` at e69fd36, extracted core). The startup row is met at sf, 2.0 V, 70 C (139 us) and ff
with high passives (187 us), and misses at the other seven: 209 us at ff, 2.0 V, 0 C, 216 to 374 us at
five more, and no settled value at sf, 1.6 V, 0 C. The same command on the block before the detector
(3f4f6b9) gave the figures of 9c5f50b again, so the detector added 8 to 40 us at every crossing (section
Supply back from 0 V). The start-up current reads 0.27 to 0.61 nA. After a 1 ms ramp the sinks settle
144 us (tt) and 288 us (ss_cold) after its end, and after a 10 ms ramp they are within 5 % at its end.

Operating points after the resize
---------------------------------

``python3 -m sizing.circuit`` on the resized schematic (tt, ss_cold, ff_hot) first showed the M2
cascode (w=10 l=10) with 51 mV of V_DS at ss_cold, 10 mV above its V_DSsat, because the doubled I_B
raised the V_SG of the mirror pfets and pb sits at 0.33 V there. Line sensitivity read 2.15 %/V at sf,
1.6 V, 0 C (``make crossings``). A narrower cascode (w=2 l=10) takes m2_d lower: 115 mV of V_DS and a
60 mV margin at ss_cold, still under the 100 mV rule, and line sensitivity of 0.82 %/V at that crossing
and 0.62 %/V at ss_cold (``signoff sim``). The inversion indicator reads 0.76 to 0.81 for M1, 0.84 to
0.90 for M2, 0.28 to 0.31 for M5 and 0.85 to 0.92 for M7, against 0.9: the longer M5 and the higher vb
put M5 into moderate inversion. The temperature coefficient was set on sweeps of the whole circuit and
meets its rows, but the first-order form of equation (8) does not describe this operating point. The
first-order sigma of I_OUT from core mismatch is 5.8 %, under the 8 % target, led by MP2 (3.2 %).

Fitting the model
-----------------

A first fit of (7) to the core's current left m, Delta V_TH and the prefactor free with one eta. Over
0 to 70 C ln T and 1/T are nearly collinear, so it matched the core within 0.03 % with m = -0.26, which
is no mobility exponent (``signoff sim`` of the model bench at tt). Taking m from the bias current
instead, which (2) and (3) make proportional to T^(2 - m), gave m = 1.86, but with one eta the fit then
missed the transistors by 0.86 % and read a box TC of 37 ppm/C against their 228, because the bow of
I(T) comes from M5 in moderate inversion. The model now reads V_B - V_P from the core's nodes and eta(T)
of M5 from a gate step at every temperature, and fits only the prefactor and the threshold line of M5
in (5). It meets the transistors within 0.1 % at the three corners and follows their TC within 15 ppm/C.

The 100 nA range
----------------

Joining pgr to pg while pgr sat at vdd lifted pg by 0.45 V and switched the sinks off, so pgr is
first pulled down by a tapered kick and joined once a replica of its fingers carries four fifths of
the reference. Steering the range fingers into ng before the join lifted the sinks to more than twice
their current after a change back, because the channel charge of the fingers was released into ng,
so they are steered to vss until the join. Both came from transients of a range change while the
range was designed, and those runs are not recorded. With the range devices present, the CI run at 3efe49d read startup_zero_bias at ff_hot at
206 us, against 183 us without them (CI at 6d9daaa), and supply rejection at tt at 41.4 dB against
46.3 dB. The recovery from the bias loop's zero state at ff_hot was not mended, and the row stays
listed with the ss_cold miss.

Poles of the bias loop
----------------------

The plan put the loop's slow pole on pb and blamed about 1.1 pF of start-up devices on that node. The
loop bench, which now also opens the loop at pb and at vb and drives pc, read the pole of pb with vb
held at 21.0, 21.9 and 20.5 us, of vb with pb held at 7.1, 7.3 and 7.2 us, and of pc at 24.1, 25.1
and 23.7 us (tt, ss_cold, ff_hot; ``signoff sim`` of the loop bench at e743074, extracted core). The
landed start-up block hangs only about 0.32 pF on pb. With nothing on pb but a small replica, the pole
of pb stayed at 20 us and the loop moved from 71 to 69 us (the loop bench at tt, run with the other
start-up devices taken off pb). pb is slow because of nb: nb carries 6.1 pF, the gates of M2 3.85 pF,
and the inner loop from pb through M2 and back through nb returns 0.42, which leaves a floor near
9.8 us under the pole of pb. The design target of 10 us for that pole cannot be had from pb's load
outside the mirror. Of pc's 2.08 pF, 0.59 pF are the idle range cascodes.

Start-up with a pilot loop, not kept
------------------------------------

The start-up budget (doc/design.rst, section Start-up budget) needs the bias loop landed within about
20 % of its final current. First tried in scratch runs (plain ngspice, ideal switches, the extracted
core): a bias kick released at a fraction of a kick current drawn from the supply landed at a level
that moved with the supply, and settled in 240 to 360 us. A kick that pulled pb down, in place of
injecting into nb and vb, did not land the loop either. Those runs also found two slow nodes that the
plan does not list: ng, and ncas, which charges from a single 2 nA DAC unit.

The block then built has 208 devices: a pilot copy of the bias loop at a third of the lengths, which
settles in tens of microseconds at three times the current and sets the level on which nb, vb and pb
are pinned while the bias kick is on; a bias flag that compares a cascoded pb replica with the same
replica on the pilot and releases near 0.95 of its level; a pc kick released on a pc-diode replica
against 70 % of a copy of mq; a source kick that follows the loop's own current through a copy of M4;
ng and ncas kicks from pg; a dead detector (pc high with nb low), a source dead detector (vb high with
ns low) and a dip detector that all draw nothing while the loops run; and a flag for each kick that
latches, with a keeper, once its level is reached. In runs of the start-up benches with signoff's
ngspice settings (scratch decks, extracted core) it settled after the ramp in 135, 193 and 193 us at
tt, ss_cold and ff_hot, from the source loop's zero state in 177, 179 and 171 us, from the bias loop's
in 183, 171 and 208 us, from both in 103, 158 and 206 us, and after the dip in 162, 256 and 170 us,
with 0.18, 0.15 and 0.39 nA of settled start-up current. ``signoff sim`` of startup_zero_bias at
ff_hot on this block read 198 us, a release at 109 % of the final bias current and every flag at its
running level by 29 us; the rest of the time is the tails of ng and pg: ng's kick drove it to 0.83 V
at 20 us against a final 0.59 V, and pg was still 18 mV under its final value at 50 us.

Cause of the failure: the latched flags give the whole circuit operating points with the kicks on and
the sinks near zero. In ``signoff sim`` of the tc bench at tt, 28 of the 160 sink values of the 40
mismatch samples came from such a point at one temperature step (sample 31 at 20 C carried 9 pA). A
transient started from that point was within 12 % of the running current at 200 us and within 0.3 %
at 500 us, so the point is not stable, but the temperature sweeps fall on it when Newton's method fails at a step and gmin stepping
takes over. Hints on the flags and on the loop nodes took it down to 4 values, all from one sample at
0 C, where no solution was found from the hint and the transient operating point ended with the loops
off; a sweep from 70 C down gave 16, and range_tc read 19142 ppm/C at tt with the hints. No fix was
found in the time, so the block was not kept and the landed block stays, with its start-up rows on the
pending list. The next step is a block whose flags hold no state, each a level comparison, so that no
operating point with the kicks on exists, keeping the pilot landing and a kick for each slow node. The
block and its benches are not kept in the project; this section is their record.

With this, the startup, startup_zero_bias, startup_zero_both and startup_dip rows have three recorded
attempts (the weaker pull-down in the flag inverter and the full-swing detector of the section Bias
flag at ss_cold, and the pilot loop) and stay on the pending list with the landed block's figures.

Supply back from 0 V
--------------------

The start-up benches began from 0 V with every node discharged, dipped the supply only to 0.8 V, or
forced pb or pg to vdd, which the dead detectors see. None brought the supply back from 0 V after the
circuit had run. The startup_return bench does: it powers the circuit, takes the supply to 0 V in 10 us
from 400 us, holds it there for 20 us and ramps it back in 10 us, and times the sinks from the end of
that ramp. On the landed block the row had no settled value at tt, ss_cold or ff_hot (``signoff sim`` of
startup_return at e9144f0, extracted core). With the inner nodes saved at tt, the sinks sat at 0.72 nA
at the end of the ramp with pb at 0.65 V, vb at 0.79 V, pc at 1.58 V and pg at 1.06 V, and at 0.15 nA
1.2 ms later. vb and nb keep part of their charge while the supply is off, and pc comes back near the
supply, so every pfet cascode of the core and the DAC is off. pb and pg sit low enough that both flag
pull-ups read their loops as running, and the bias dead detector (gate pb, source vb) conducts only with
pb a threshold above vb. Neither flag fired, and the loop nodes leaked towards their operating point
over milliseconds.

Six changes were run on startup_return at the three corners (``signoff sim`` on e9144f0 with the changed
start-up block, extracted core):

1. The start-up window with a pilot core, the block of the plan's section on the pilot attempt (window
   capacitor opened by the supply's rise and by a pc-over-vb detector, a pilot at 20 times the core's
   bias aspect ratios tied to the core, ng and ncas landed from a coded DAC copy, a netlist of 740 lines
   typed out by a script). It returned in 78, 58 and 125 us, and met every other start-up row in
   transients at tt, ss_cold and ff_hot (startup 84 to 90 us, the zero states 24 to 96 us, the dip 72 to
   85 us, 0.12 to 0.31 nA settled). It was not kept, because ngspice finds no operating point of the
   whole circuit: gmin and source stepping fail at 0 C and 27 C at tt, and the transient operating point
   then stops 10 us into the start-up, with the window open and the sinks at 0.1 nA. A tc run at tt was
   still running after 8 minutes, falling back on that transient at its temperature steps. A full
   nodeset of the settled state converged at once, so the running state is a solution, but Newton's
   homotopies do not reach it. With the window's closing current switched off, gmin stepping converged
   again, so the path that they cannot follow runs through the window's close. A transient operating
   point long enough to settle costs about 30 s a temperature step, which the tc sweeps of 40 samples
   cannot carry.
2. Cascodes on pc in both flag pull-ups, and a detector that holds the bias flag at vss while pc is an
   lvt threshold above vb: 308, 376 and 275 us. The bias kick ran until pc fell enough for the cascoded
   replica to conduct, so at tt the bias loop stood at 2.6 times its final current at the release and
   the sinks peaked at 10.9 times theirs. The startup row had no settled value at ss_cold.
3. The same detector pulling pc to vss, flags as landed: 286, 293 and 314 us. At tt the bias loop came
   back from its kept charge at 64 % of its current and relaxed with its 71 us time constant, and the
   source loop waited for ns, which the fall had pulled to -0.14 V, until about 55 us after the ramp.
4. The pc pull-down and the detector also holding the bias flag at vss, so that the bias kick and then
   the source kick fire: 221, 202 and 183 us. The detector's output fell through a w=0.42 l=20 nfet on
   nb, so at tt the bias kick ran on for 3 us after the ramp, the loop overshot to 1.46 times its
   current and the sinks to 1.94 times theirs.
5. That output sink at l=4: 101 us at tt and 146 us at ff_hot, no settled value at ss_cold. There the
   return leaves pc only 0.55 V above vb, about the lvt threshold at 0 C, and the w=0.42 l=4 detector
   lost to the stronger sink, so pc was never pulled down.
6. The fifth change with the detector widened to w=2 l=1: 122, 124 and 59 us. In a full ``signoff run``
   of that block, three DC rows broke: tc_mismatch read 1368 ppm/C in sample 33, range_tc 1067 ppm/C and
   range_line 1.07 %/V at ss_cold. At each broken point gmin and source stepping had failed and ngspice
   had fallen back on a transient operating point, there set to 2 ms with trapezoidal steps, which read
   up to 8 % off. With the default fallback, which stops 10 us into the start-up, the tc sweep at
   ss_cold had read -2.8 nA at 40 C. The same decks with the landed block converged without any
   fallback, and the same block with its devices in another order in the netlist passed that tc sweep.
   The detector is a DC loop of high gain (pc turns it on, and its output pulls pc down), and the
   homotopies pass through states where it regulates.

Kept: a detector that answers the supply's rise and carries only leakage at DC. The rise couples through a MIM
capacitor into an lvt diode whose current, mirrored ten times, pulls a flag node down while the supply
rises; the flag pulls pc to vss and holds the bias flag low, as in the sixth change. It responds to the
size of the rise, not its slew: the rejection bench's ripple fires nothing. startup_return reads 169,
112 and 187 us at tt, ss_cold and ff_hot, and the dip, which the detector now answers, 217, 290 and 164
us against 377 us, a drift and 346 us (``signoff run`` at 95dbcde). ``make startup-return-offs`` at
95dbcde reads 200.11 us after 1 us off at tt, 198.03 us after 200 us and 63.37 us after 1 ms. Shorter
off times and slow falls have rows and a section of their own (Short off times and slow falls).

The detector also fires at every power-up, and it made the ramp start-up slower: startup at ss_cold went
from 339 to 378 us, and at every one of the nine crossings the sinks settled 8 to 40 us later than with
the block before it (section Crossings). At ff, 2.0 V, 0 C that took the row from 199.7 us, met, to
209 us, and at sf, 1.6 V, 0 C the run lost its settled value. The inner nodes at sf, 1.6 V, 0 C were
read for both blocks. During the ramp the rise flag held the bias flag at 0 V and pc at 4 mV, where the
block before it had them at 0.26 V and 1.58 V, and vb reached 0.46 V at 20 us against 0.60 V. From 30
us to about 120 us both blocks left the bias flag at 0.58 to 0.59 V, just over its inverter's 0.565 V
threshold, with the loop off, and then the sinks followed the same slow tail of ng and ncas. In the new
block the sinks entered the 5 % band 418 us after the ramp against 398 us, and were 0.1 % lower at
600 us, so they moved 0.62 % up to 1.2 ms against 0.485 %, over the 0.5 % of the settling rule. Not
mended: the early release of the bias flag is the fault of the pending start-up rows, and the
crossing_startup row on the pending list carries these figures.

Even with this block, gmin and source stepping fail at a few points of the DC sweeps (in the run at
95dbcde, one to three points of range_tc at every corner, of range_line at tt and ss_cold and of
range_ng at ss_cold). In the decks compared, range_tc and range_line at ss_cold, the landed block
converged without the fallback, so convergence here turns on small changes of
the netlist. signoff/virna.toml therefore sets ngspice's transient operating point to 2 ms from a supply
switched on at t = 0, with gear integration, so that the circuit starts and settles as a chip would.
With a 10 us supply ramp in that setting, every later point of a temperature sweep came out with the
supply at 0 V. At the two fallback points of range_line at ss_cold the currents are 0.024 and 0.009 %
under the landed block's, and a 20 ms fallback moved them by 0.002 %, so the transient settles there and
the difference is not a slow tail. It lifts range_line at ss_cold from 0.56 to 0.62 %/V.

Short off times and slow falls
------------------------------

startup_return ran only with 20 us at 0 V after a 10 us fall. The bench now takes the fall time as a
parameter too, and two rows hold the return to 200 us after 1 us at 0 V (startup_return_short_off, at
the three corners) and after a 1 ms fall and 100 us at 0 V (startup_return_slow_fall, at tt).
``signoff sim`` of startup_return at 22c5c0c with that bench (extracted core) read 200.11, 125.56 and
218.67 us after 1 us off at tt, ss_cold and ff_hot, and 208.14, 324.07 and 64.45 us after a 1 ms fall
and 1 us off. The startup row at ff, 2.0 V, 0 C read 208.9 us (``signoff sim`` of the crossing
configuration at the same commit).
``make startup-return-offs`` at b4bfd6c (off times of 0.3 us to 1 ms after a 10 us and
a 1 ms fall, at the three corners) read over 200 us in 23 of its 48 runs: at ss_cold after a 1 ms fall
at every off time (311.70 to 325.72 us) and after a 10 us fall with 200 us and 1 ms off (266.52 and
308.56 us), at ff_hot after 0.3 to 5 us off (211.32 to 220.20 us) and 200 us off (213.28 us), and at tt
after 0.3 and 1 us off (200.33 and 200.11 us) and after a 1 ms fall with up to 100 us off (205.67 to
208.14 us).

Causes, read from the inner nodes of those runs:

- After 1 us off at ff_hot the loop keeps its charge: pb is at 0.83 V at the end of the return, its
  final value. The rise flag's hold, a switch that outpulls the flag's pb replica, keeps the bias kick
  on to the end of the ramp, so vb reaches 0.97 V against 0.81 V and nb 0.39 V against 0.30 V. The loop
  comes back at 1.5 times its current and relaxes with its own time constant, and the sinks move as
  about the cube of the loop's current. With nb high the source flag reads its loop as dead and kicks
  pg to 1.04 V against 1.20 V, so the sinks peak at 3.1 times their current. pc at vss is not the
  cause: with pc pulled down only to a pfet threshold it fell from 0.94 to 0.54 V in the 40 us after
  the return, and the loop overshot the same (222 us).
- After 1 us off at tt, pg keeps enough charge for the source flag to read running while ns comes back
  from below vss, so the sinks sit at 0.15 to 0.18 of their current for 35 us. Then the source kick
  takes pg 70 mV under its final value and the sinks to 2.6 times their current, on a bias loop that
  came back at 1.36 times its own.
- After a 1 ms fall the nodes are pulled below vss while the supply is off, and pb comes back at
  0.87 V at tt with the loop at 1 % of its current. The dead detector (pb against vb) is off there, so
  the bias flag rises 9 us after the return with the loop at 2 %, the loop lands at 0.85 of its
  current and climbs with a time constant of about 85 us. At ss_cold the flag rises at 0.4 % and the
  loop lands at 0.57.
- At power-up at ff, 2.0 V, 0 C the bias flag sits at its inverter's threshold (0.80 V) with vb for
  15 us, so the kick runs half on, takes vb to 1.03 V and nb to 0.45 V, and xmq, on nb, pulls pc to
  0.02 V. The loop lands at 1.25 times its current, and its excess follows pc back (0.29 V at 40 us,
  0.53 V final).

Each change was run on copies of the decks that those ``signoff sim`` runs wrote, with virna_startup
replaced and signoff's ngspice settings (plain ngspice, extracted core); the copies gave the
signoff figures again to the hundredth of a microsecond. Figures are us after the end of the return or
the ramp:

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 10 9 9 20

   * - Change to virna_startup
     - ff_hot, 1 us off
     - tt, 1 us off
     - tt, 1 ms fall, 100 us off
     - ff, 2.0 V, 0 C ramp
     - ss_cold ramp
     - Left out because
   * - none (the block as kept)
     - 218.7
     - 200.1
     - 205.7
     - 208.9
     - 377.7
     -
   * - hold by one more copy of the rise diode, about 40 nA in a 10 us ramp, in place of the switch
     - 123.7
     - 105.5
     - 190.2
     - 205.5
     - 372.9
     - startup_dip 255.7 and 322.7 us at tt and ss_cold (``signoff sim``), against 216.8 and 289.9
   * - the same hold at 1.5 copies
     - 168.7
     - 148.7
     - 189.9
     - 206.1
     - 376.4
     - startup_dip 249.2 us at tt (247.3 us at 1.75 copies)
   * - the hold, and pg pulled to vdd while the supply rises
     - 121.8
     - 140.0
     - 200.3
     - 207.5
     - 372.6
     - startup_dip 256.9 us at tt
   * - pb pulled up through a pfet diode while the supply rises
     - 87.1
     - 65.4
     - 180.2
     - 208.5
     - 377.6
     - ss_cold after 1 us off 265.9 and 267.7 us (run only with the pc floors below), against 125.6
   * - pb pulled to vdd while the supply rises
     - 179.7
     - 106.2
     - 103.8
     - 213.4
     - no settled value
     - the ramp at ss_cold
   * - bias kicks at two thirds of their current (nb 3x20, vb 6x20)
     - 165.8
     - 113.5
     - 310.2
     - 88.1
     -
     - the slow fall; at half the current the ramp at ss_cold had no settled value
   * - no hold, pc pulled down alone
     - 237.8
     - 237.4
     - 284.0
     - 205.9
     -
     - every return
   * - flag inverter and buffer with their nfets on vb
     - 217.1
     - 362.8
     - no settled value
     - no settled value
     - no settled value
     - every case

Three more were run at fewer cases: the source kick at a quarter of its current (206.8 us at ff, 2.0
V, 0 C, the returns within 1 us of the block as kept), kicks gated by the flag's own level in place of
its buffer (74.8 us after the slow fall, 246.1 us at ff_hot after 1 us off, and 3.45 nA of settled
start-up current at ss_cold), and a floor on pc of three or four pfet diodes from vdd (208.0 and 208.4
us at ff, 2.0 V, 0 C with the pb diode). The one-copy hold met the returns after 1 us off at the three
corners and after the slow fall at tt, but at the dip's return, a rise of 1 V in 1 us, it let the bias
flag go about a microsecond before the switch did, with the loop still off, and it was first left out
because it lengthened startup_dip, a row of the pending list, by more than a tenth. The cause common to
every case is the one of the pending start-up rows: the bias kick stops on the flag's comparison of pb
against vb, not on the loop's current, so the loop lands anywhere from 0.57 to 1.5 times its current,
and the sinks follow the loop's 70 to 100 us relaxation. The next section keeps the one-copy hold.

Hold by one diode copy and a flag capacitor
-------------------------------------------

The dip to 0.8 V lies below the specified supply of 1.6 to 2.0 V and comes back in 1 us, not by a 10 us
ramp, so the 200 us of startup_dip is the project's own limit, while the return rows hold the
specification's start-up row for a 10 us ramp from 0 V. The one-copy hold of the section above is
therefore kept, and startup_dip stands on the pending list with the figures that it now gives.

``make startup-return-offs`` with the one-copy hold alone met every off time and fall at ff_hot, but
read 213.47 us at tt after 200 us off from a 10 us fall (198.03 us with the switch, in a scratch copy of
the same deck), and at ss_cold 200.54 us after 5 us off and 251.49 us after 100 us off, both under
200 us with the switch. In the tt run pb came back at 0.74 V with the loop at 3 % of its current; the
kick took vb to 0.88 V, which turned the dead detector off, so the flag rose once the hold's current
fell with cpl, 2 us after the ramp. The loop stood at 0.27 of its current at 5 us and 0.85 at 20 us and
then crept up with its own relaxation, and the sinks fell to 0.85 of their current at 80 us. After
1 ms off pb came back at 1.21 V, the replica stayed off, the kick ran for 10 us and the loop landed at
0.94 (63.74 us).

A capacitor from the bias flag to vss makes the flag rise once the pb replica has delivered a set
charge, within a microsecond on a loop that kept its charge and later on a dead one. Scratch decks of
the ``signoff sim`` runs (signoff's ngspice settings, extracted core) set its size. Figures are us after
the end of the return or the ramp; "added" is the capacitance on the flag beside its 5 fF wire load:

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 10 10 10 10

   * - Hold and flag capacitor
     - tt, 200 us off
     - tt, 1 ms fall, 100 us off
     - ff_hot, 5 us off
     - ss_cold, 5 us off
     - ff_hot ramp
     - tt ramp
   * - one copy, nothing added
     - 213.47
     - 190.15
     - 171.99
     - 200.54
     - 181.86
     - 62.45
   * - 1.5 copies, nothing added
     - 203.93
     - 189.27
     - 188.70
     - 196.43
     - 184.41
     - 60.09
   * - one copy, 5 fF added
     - 186.34
     - 166.00
     - 185.87
     - 197.04
     - 189.76
     - 60.31
   * - one copy, MIM w=1.6 l=1.6
     - 177.04
     - 159.15
     - 184.92
     - 195.15
     - 187.38
     - 58.52
   * - one copy, MIM w=2 l=2 (about 9 fF), kept
     - 156.53
     - 136.18
     - 189.71
     - 192.52
     - 190.95
     - 58.49
   * - one copy, 15 fF added
     - 55.75
     - 65.80
     - 197.89
     - 190.58
     - 195.67
     - 95.76
   * - one copy, 35 fF added
     - 116.16
     - 104.72
     - 210.36
     - 180.40
     - 197.43
     - 106.55

A larger capacitor lets the kick run longer at ff_hot, where the loop already lands above its current,
so the kept size leaves 9 us of margin on the ramp at ff_hot (4 us on startup_zero_both there) and
36 us on the returns at tt. ``make startup-return-offs`` at 76960da reads at most 189.71 us at tt and ff_hot over every off time and both falls (ff_hot, 5 us off
from a 10 us fall), and at ss_cold 140.66 to 192.52 us after 0.3 to 20 us off from a 10 us fall. At
ss_cold it misses after 100 us, 200 us and 1 ms off from a 10 us fall (227.14, 271.27 and 278.23 us)
and after a 1 ms fall at every off time (290.57 to 298.25 us); 100 us off met the limit before. In its
run the bias flag rose 2 us after the ramp with the loop at a third of its current; the loop stood at
0.88 at 20 us and crept up to 0.97 at 200 us, and the sinks followed at 0.85 to 0.93, so these cases
are the early release of the listed start-up miss at ss_cold. ``signoff sim`` of the start-up benches and psrr
at the three corners at 76960da:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - block before
   * - startup
     - 58.49
     - 373.33
     - 190.95
     - 71, 378, 184
   * - startup_zero_bias
     - 190.20
     - 363.39
     - 228.77
     - 173, 367, 224
   * - startup_zero_source
     - 80.28
     - 93.92
     - 86.84
     - 79, 94, 87
   * - startup_zero_both
     - 128.68
     - no settled value
     - 196.01
     - 117, none, 189
   * - startup_dip
     - 226.03
     - 298.59
     - 132.70
     - 217, 290, 164
   * - startup_return
     - 144.11
     - 106.46
     - 174.26
     - 169, 112, 187
   * - startup_return_short_off
     - 100.27
     - 151.39
     - 152.93
     - 200.11, 125.56, 218.67
   * - startup_return_slow_fall (row at tt)
     - 136.18
     - 295.63
     - 134.39
     - 205.67, 322.50, 93.80

psrr reads 40.19 to 50.8 dB with no kick during the ripple, and the start-up current is unchanged (0.27
to 0.62 nA). ``signoff sim crossings/virna_crossings.toml startup`` at 76960da misses at the same seven
crossings as before, 211.6 us at ff, 2.0 V, 0 C and 225.04 to 368.79 us at the other six, with no
settled value at sf, 1.6 V, 0 C, and meets at sf, 2.0 V, 70 C (161.14 us) and ff with high passives
(195.84 us). ``startup_ramp`` of the same configuration reads 135.75 us (tt) and 276.49 us (ss_cold)
after the end of a 1 ms ramp, and 0 us after a 10 ms ramp at both.

Return after 100 us off at ss_cold
----------------------------------

The row startup_return_long_off holds the return after 100 us at 0 V from a 10 us fall to the start-up
row's 200 us at the three corners. ``signoff sim`` of startup_return with the block kept (extracted
core) reads 58.00, 227.14 and 78.13 us at tt, ss_cold and ff_hot, so the row stands on the pending list.
In the ss_cold run the loop has lost its charge: the bias flag rises 1.7 us after the return with the
pb replica at 0.3 of its final current, the loop stands at 0.88 of it at 20 us and the sinks at 0.86 at
100 us, and both creep up with the loop's own relaxation. The bias kick had raised vb and turned the
dead detector off, so only the hold and the flag capacitor set the release.

Each change was run on scratch copies of the ``signoff sim`` decks with virna_startup replaced
(signoff's ngspice settings, extracted core). Figures are us after the end of the return or the ramp:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Change to virna_startup
     - ss_cold, 100 us off
     - ff_hot, 2 us off
     - ff_hot, 5 us off
     - ss_cold, 5 us off
     - ff_hot ramp
     - tt, bias loop zero state
   * - none (the block as kept)
     - 227.14
     - 170.80
     - 189.71
     - 192.52
     - 190.95
     - 190.20
   * - flag capacitor w=2.7 l=2.7
     - 208.99
     - 179.74
     - 195.69
     - 187.59
     - 195.11
     - 192.43
   * - a second hold copy
     - 186.15
     - 216.69
     - 212.62
     - 181.34
     - 192.57
     - 190.41
   * - a second hold copy in series with a switch on rise
     - 192.21
     - 214.87
     - 211.59
     - 181.54
     - 193.03
     - 189.85
   * - the flag's pb replica at l=3x20
     - 196.39
     - 217.95
     - 213.82
     - 181.17
     - 243.24
     - 259.93
   * - vb kick l=5x20
     - 245.67
     - 144.84
     - 168.23
     - 201.94
     - 126.41
     - 104.66
   * - vb kick l=5x20, two hold copies, capacitor w=2.7
     - 198.43
     - 206.81
     - 200.87
     - 148.96
     - 137.84
     - 108.36
   * - a MIM w=11 l=11 from cpl to vss
     - 201.33
     - 152.44
     - 193.13
     - 270.39
     - 191.41
     - 189.52
   * - vb kick l=5x20, five hold copies, capacitor w=2.7, cpl drain w=6
     - 198.74
     - 188.81
     - 183.03
     - 151.05
     - 161.19
     - 112.49

The hold copies and the capacitor trade this case against the ff_hot returns, where the kick drives
the loop above its current; a weaker vb kick trades them back. The cpl drain, a copy of m1 on nb,
lets the hold go sooner the further the kick has driven nb, about 90 mV over its value at ff_hot and 20
to 40 mV at ss_cold, and so told the two cases apart: the last row met the five return cases. Its
``make startup-return-offs`` met every case at tt and ff_hot and at ss_cold after 0.3 to 100 us off
from a 10 us fall, but within 2 us of the limit at tt after a 1 ms fall (197.27 to 198.78 us), at
ff_hot after 200 us off (197.95 us) and on the new row (198.74 us), and read 304.92 to 310.57 us at
ss_cold after a 1 ms fall and 293.95 us after 1 ms off. ``signoff sim`` of the start-up benches then
read startup 176.49 us at tt (58.49 before) and no settled value at ss_cold (373.33 before), and the
same for startup_zero_bias and startup_zero_both at ss_cold; startup_dip improved to 159.07 and 265.96
us at tt and ss_cold. The specification's start-up row met at tt with 142 us to spare, and every
return met at tt and ff_hot, so the change would have traded margin on met rows and a listed miss for
this one case. The block is kept as it was, and startup_return_long_off stands on the pending list at
227.14 us at ss_cold.
