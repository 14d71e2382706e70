Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete
cases by hand, with the reference papers and the PDK model cards, and ran no simulation. A second
reading of the plan added two start-up cases (S1 and S2), and the measured first cut a second round
(V1 to V9). Each case below was shown with a failing
example, and the plan was changed as stated. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Run that covers it
   * - R1
     - serious
     - The bias loop amplifies mismatch. vb sits where the M3 and M4 currents cross at a shallow angle,
       so a pfet ratio error e moves ln I_OUT by several times e, and a threshold offset of M1 to M4
       moves vb by two to three times the offset. With 20 um2 devices sigma(I_OUT) is 17 to 33 %.
     - Each device is sized with its closed-loop gain, found by simulation (a 1 mV threshold step of
       each group), and the budget is printed with the kit's own mismatch coefficients. The steeper
       M3/M4 crossing (K3 = 2.5 K4) lowered the gains. The budget is still above the 8 % target (11.4 %
       first order, 13.9 % over 10 seeds), but every one of the 40 samples trims into 5 % (worst
       4.1 %).
     - ``python3 -m sizing.circuit`` (budget and a 10-seed Monte Carlo of the core); row trim_mismatch
   * - R2
     - serious
     - The SS and FF threshold shift scales with each device's width, so a narrow M4 against a wide M7
       shifts the 0 K threshold difference by 7.7 mV at ss_cold (about 700 ppm/C). A flavour step in one
       pair alone moves it by about 140 mV, where condition (9) needs about 15 mV.
     - The flavour step is in both pairs (M4 nfet_01v8 against M5 nfet_01v8_lvt, M6 lvt against M7
       nfet_01v8), and M4 to M7 share the finger width of 1 um. The residual is set by length.
     - ``python3 -m sizing`` prints a, b and the shifts; row tc at ss_cold and ff_hot
   * - R3
     - serious
     - Supply rejection at 1 MHz is set by the output gate lines. pg and ng are capacitive dividers
       between their gate load to the supply and their femtofarads to ground, giving -8 to +12 dB.
     - virna_filter places MIM from pg to vdd and from ng to vss. The triode nfet of the plan was
       dropped, because its gate at vdd coupled the ripple into ng (see the design notes).
     - row psrr at every corner
   * - R4
     - serious
     - A MIM on vb breaks start-up, because after the kick only I3 - I4 charges it.
     - vb carries gate capacitance only. The filter is on pg and ng, outside the bias loop. The
       start-up injects until replicas of the loop currents are up.
     - row startup at ss_cold
   * - R5
     - serious
     - Sinks held from the rippling vdd node carry 0.31 nA per fF of drain at 1 MHz, which alone
       reads 1 to 8 dB.
     - Every bench holds the sinks from quiet DC sources referred to vss.
     - test ``test_one_femtofarad_reads_its_ripple`` (a bare 1 fF load reads 0.314 nA); row psrr
   * - R6
     - serious
     - One code serves four sinks. The best code misses 20 nA by up to r/30, so a 2 % spread between
       sinks fails the 40 samples.
     - Sinks sized for 0.5 % sigma between them, DAC units for 3 %.
     - row trim_mismatch, which reads every sink at the chosen code
   * - R7
     - serious
     - A startup bench that compares each sink with its own late value passes a circuit that never
       starts.
     - The run fails, and reads as its whole length, unless the value at 600 us lies in 14 to 28 nA
       and holds within 0.5 % to 1.2 ms. A planted fault removes the kick.
     - tests ``test_settle_fails_a_dead_or_drifting_reference``; fault ``no_startup_kick_function``
       (caught by function_typical); fault ``no_startup_kick`` on row startup, pending while that
       row fails
   * - R8
     - moderate
     - M5 only at threshold misplaces the temperature coefficient by about 220 ppm/C.
     - The indicator of M1, M2, M5, M6 and M7 is printed at every corner. Only M6 reaches 0.9. M5 (0.69 to
       0.76) is in moderate inversion, because the threshold difference that zeroes the temperature coefficient
       and the overdrive that the bias loop needs leave it little room (see the design notes). The
       temperature coefficient was therefore set on ``dc temp`` sweeps, not on equation (8).
     - ``python3 -m sizing.circuit``; row tc
   * - R9
     - moderate
     - A trim search that powers up for each code runs 688 transients.
     - One transient a run, stepping the 16 codes.
     - bench trim; CI wall time in the README
   * - R10
     - moderate
     - Long pfets need about 1.1 V of V_SG at ss_cold, which leaves little for cascodes at 1.6 V.
     - V_DS - V_DSsat of every device at ss_cold is printed, and every cascode pair has 100 mV or more
       with the nfet_01v8 cascode on M2.
     - ``python3 -m sizing.circuit``; rows function and line at ss_cold
   * - S1
     - serious
     - virna_source has its own zero state. With I_B correct and pg at vdd, M7 is off and nothing
       charges the M6/M7 gate, while a start-up that senses only I_B has turned off.
     - virna_startup senses a replica of the pg current as well as of I_B, and kicks both loops.
     - bench startup_zero_source and the project's row of that name (pending: it recovers, in 523 to
       623 us)
   * - S2
     - serious
     - A reference that stays dead after the forced zero state or a dip to 0.8 V passed sign-off,
       because no row read those figures.
     - Four more benches force the zero state of virna_bias, of virna_source and of both (through the
       operating point, with the start-up flags left high) and apply the dip. Each has a row of its own,
       held to the 200 us of the startup row, and a run that does not recover reads as its whole length.
     - rows startup_zero_bias, startup_zero_source, startup_zero_both, startup_dip (pending while the
       late relaxation fails the 0.5 % rule)

Second round: the first cut measured
------------------------------------

The first cut was run at crossings and with 300 mismatch samples (V1 to V4), and the revision of the
plan was read by one more reviewer who worked each case by hand (V5 to V9). The plan was changed as
stated, and no requirement was eased. The figures in the last two columns are from
``signoff run signoff/virna.toml`` with the extracted core unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 32 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Run that covers it
   * - V1
     - serious
     - The bias loop relaxed with a time constant near 120 us (return ratio 0.88), so every start-up
       case took 300 to 860 us.
     - I_B doubled to about 50 nA and K3 = 3.2 K4: return ratio 0.62 to 0.65, time constant 67 to 84 us,
       limited by the pole at pb (67 to 77 us on the extracted core). Split kicks (design notes). Still open at ss_cold and for the dip, and
       listed.
     - bench loop and row loop_return_ratio; rows startup, startup_zero_bias, startup_zero_source,
       startup_zero_both, startup_dip
   * - V2
     - serious
     - Under mismatch the slope of the output spread to 1091 ppm/C, 12 of the first 40 samples over
       500 ppm/C.
     - M1/M2 unit w=10 l=20, M5 47 um2, mirror pfets kept at l=4x20, nominal slope centred near 38 C.
       The budget reads about 130 to 143 ppm/C against the 120 ppm/C target; every sample meets the row.
     - row tc_mismatch; ``python3 -m sizing.slope``
   * - V3
     - serious
     - Trapezoidal integration read a ringing sample at ss, 1.6 V, 70 C.
     - Every transient bench integrates with gear; the crossing is a row (function at 1.6 V and 70 C).
     - row function_low_supply_hot
   * - V4
     - moderate
     - Line sensitivity had little margin at sf, 1.6 V, 0 C.
     - The resized core first read 2.15 %/V there, because the M2 cascode had lost its V_DS at low
       supply. A narrower M2 cascode gives 0.82 %/V at that crossing.
     - ``make crossings``; ``signoff sim crossings/virna_crossings.toml line --corner sf_1v6_0c``
   * - V5
     - serious
     - A cascode bias vc fed from a loop mirror is 0 V in the zero state and blocks the kick.
     - Wrong for the built circuit: vc was tried and dropped (no speed gained, 18 nA spent, slow
       recovery), so the cascodes keep their gates on vb and no node of the core starts at 0 V
       behind a cascode.
     - row startup_zero_both
   * - V6
     - serious
     - A flag-released kick overshoots, because the flag node switches on a fraction of a nanoampere.
     - The bias flag has a strong pull-up and releases within microseconds of pb falling; the source
       loop is started by a pull-down on pg that acts only while the bias flag is high. The peak
       ratio is printed: 1.25 at tt and 3.4 at ff_hot, over the design target of 2 there.
     - bench startup (peak_ratio, release_pct, kicks)
   * - V7
     - serious
     - A release level from a supply-biased device moves three times over the supply range.
     - Both flags compare loop replicas with detectors that need no supply-biased current: pb against
       vb for the bias loop, a pg replica against an nb replica for the source loop. At ss_cold the
       bias flag's low level follows vb, which is the remaining start-up fault.
     - bench startup at all corners (release_pct)
   * - V8
     - moderate
     - A return ratio of 0.7 with the measured C/g_m gives 48 us, and the plan left no supply current
       for a faster loop.
     - Return ratio held to 0.65 by a row; supply current 347 nA at tt with the sinks, over the
       330 nA design target and under the specification's 400 nA.
     - rows loop_return_ratio and supply
   * - V9
     - moderate
     - A gain taken from one corner's arithmetic misplaces the slope budget.
     - Every gain is a threshold step of the whole circuit at 0 and 70 C at each corner, and the budget
       is printed beside 40 samples (143 against 159 ppm/C at tt on the schematic).
     - ``python3 -m sizing.slope``; row tc_mismatch

The 100 nA range
----------------

The section of the plan on the 100 nA range was read by hand by one reviewer who had no part in it,
and the plan was changed as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Run that covers it
   * - W1
     - serious
     - Idle range stacks with their gates on ng add their channel capacitance, about 85 pF against
       15 pF, and a settling time constant near 170 us, so the 20 nA range misses the start-up row.
     - The range devices sit on gate lines of their own (pgr, ngr), held at vdd and vss in the 20 nA
       range and joined to pg and ng by switches in the 100 nA range. The ng time constant is printed
       for each range, about 20 us in the 20 nA range.
     - range_ng_tau_20 and range_ng_tau_100 (printed); startup in the 20 nA range
   * - W2
     - serious
     - A change from 100 nA to 20 nA moves 2.8 pC from ng and takes about 410 us to settle.
     - The added current of a sink comes from two w=2 l=5x10 stacks, the W/L of eight unit stacks on a
       quarter of their gate area, and the diode side has one such stack beside each unit stack. The
       range fingers are steered to vss until pgr is joined, and pgr is pre-charged to pg by a tapered
       kick before the join.
     - rows range_up and range_down at every corner, at code 8 and code 0
   * - W3
     - moderate
     - An idle branch cut at its lvt cascode gate leaks about 0.2 nA a cascode at 70 C, about
       500 ppm/C on the 20 nA range.
     - Idle range stacks are nfet_01v8 cut at their gates (ngr at vss), and the cascodes are shared
       with the 20 nA devices. The idle leakage into a sink at 70 C is printed, tens of fA.
     - range_leakage, range_ng_leakage and range_pg_leakage (printed); tc and tc_mismatch in the
       20 nA range with the range devices present

Third round: start-up on the drawn core
---------------------------------------

The start-up of the landed core was run with its inner nodes saved, and the plan's start-up section
was read by hand by one reviewer who had no part in it. X1 to X4 are that reviewer's serious faults
and X5 to X8 the moderate ones. The fixes below were built in the pilot block of the design notes
(section Start-up with a pilot loop, not kept); that block was not kept, because its latched flags
add operating points on which the temperature sweeps fall, so the landed start-up block stands and
each fault that only the new block mended is open again. Figures are from ``signoff sim`` of one bench
at one corner at 1684ba3 (extracted core) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 32 26

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Run that covers it
   * - X1
     - serious
     - The loop targets contradicted each other, and a pole of 30 us needs pb near 5 us.
     - The loop bench prints tau with the poles of pb, vb and pc and L at every corner, and the start-up
       budget in the design document is built from them. Speed from pb's load outside the mirror is not
       to be had: the start-up devices hang 0.32 pF on pb, and nb through M2 sets a floor near 9.8 us
       (design notes, section Poles of the bias loop). The core was not changed, so the slope is as
       before.
     - loop at every corner: tau 71.3, 77.5 and 67.1 us, pole of pb 21.0, 21.9 and 20.5 us, L 0.637,
       0.649 and 0.622 (e743074); tau and L are over the design targets of 45 us and 10 us
   * - X2
     - serious
     - A bare pb replica reads several times its final current while pc is high, and releases at once.
     - Built in the pilot block (a cascoded pb replica on pc, the bias kick held until the pc kick
       stops), not kept. The landed block still releases on presence.
     - startup: release_pct 0 % at both releases at every corner; at ss_cold pc 0.74 and 1.59 V at
       them, flag margin 0.18 V, 339 us; 75 and 175 us at tt and ff_hot, peak ratio 1.08 and 2.71
   * - X3
     - serious
     - A pc kick released on presence leaves the cascodes off, and pc recovers slowly.
     - Built in the pilot block (pc-diode replica against 70 % of a copy of mq), not kept; the pc tail
       is a term of the start-up budget but was not measured on its own at every corner.
     - startup at ss_cold, pc at each release (above); the pc pole, 25.1 us, from the loop bench
   * - X4
     - serious
     - Always-on level comparators would draw more than the 1 nA row.
     - The landed block has one current-comparing flag; the pilot block powered each comparator only
       while its kick was on (0.15 to 0.39 nA, scratch runs).
     - startup_current 0.36, 0.25 and 0.52 nA at tt, ss_cold and ff_hot, met
   * - X5
     - moderate
     - A slew detector fires on the ripple; a re-fire out of order ran the sinks away.
     - The pilot block's dip detector read the fall's size through a gate capacitor and re-fired in
       power-up order (162, 256 and 170 us after the dip, scratch runs), not kept. The landed block has
       no dip detector.
     - startup_dip: kicks_after_dip 0, 0 and 1, 377 us at tt, no settling at ss_cold, 346 us at
       ff_hot; psrr: kicks 0 during the ripple, 41.4 dB at tt
   * - X6
     - moderate
     - Zero-state benches forced only two flags.
     - The landed block has two flags, bias_up and source_up, and the zero-state benches force both to
       their running level with the loop nodes at zero; the pilot block's benches forced all seven.
     - startup_zero_bias 154, 373 and 213 us, startup_zero_both 116 us, no settling and 184 us,
       startup_zero_source 80, 94 and 88 us (tt, ss_cold, ff_hot)
   * - X7
     - moderate
     - A detector from pb to vss conducts at ff_hot, 2.0 V; a doubled M2 needs a doubled leakage match.
     - Not mended in the landed block: its dead detector has its source on vb, a kicked node, which is
       why its flag's low level follows vb at ss_cold. The pilot block's dead detector sat on nb and
       leaked tens of pA at ff_hot. The core was not changed, so the leakage match stands as drawn.
     - startup_current at ff_hot, 0.52 nA; tc at ff_hot in the CI run
   * - X8
     - moderate
     - ng has no detector, and its recovery after the dip is slow.
     - ng's tail is a term of the start-up budget; the pilot block kicked ng from pg, and ng's overshoot
       with pg's tail carried 61 us of the 198 us at ff_hot from the bias loop's zero state. The landed block does not
       kick ng.
     - startup_dip at every corner (above)

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 32 26

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Run that covers it
   * - U1
     - serious
     - Supply back from 0 V after 20 us: pc returns near vdd, both flags read running, sinks near 1 %.
     - A supply-rise detector pulls pc down and fires the kicks. It fires at power-up too, and slows
       the ramp start-up by 8 to 40 us at the crossings.
     - startup_return, every corner; startup at the nine crossings at e69fd36
   * - U2
     - moderate
     - Two sinks on loads that follow vdd couple the ripple through ng and ncas into a sink on a quiet
       load, which falls below 20 dB.
     - None in the circuit; the datasheet says so.
     - none; every bench holds quiet loads
   * - U3
     - serious
     - Short off times or 1 ms falls land the bias loop at 0.57 to 1.5 times its current.
     - Hold by one rise-diode copy, 9 fF on the bias flag; ss_cold misses remain.
     - make startup-return-offs, return rows
   * - U4
     - serious
     - At ss_cold a return after 100 us off lands the bias loop at 0.88 of its current (227 us).
     - None kept: the hold that met it left startup at ss_cold unsettled; row pending.
     - startup_return_long_off
