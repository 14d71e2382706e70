# VIRNA

VIRNA is a 20 nA current reference for always-on sensor chips on SKY130. It carries the subthreshold
reference of Ueno, Asai and Amemiya ("Current Reference Circuit for Subthreshold CMOS LSIs") to a 1.6 to
2.0 V supply that the sensor's logic shares, and it holds its current over 0 to 70 C with a threshold
difference between the lvt and standard nfets. Four cascoded sinks deliver the same current, scaled by a
4-bit trim from 7/15 to 22/15 of nominal. The circuit has no resistor, no amplifier and no clocked logic.

```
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
```

The design is described in doc/design.rst, the review of the plan in doc/design_review.rst, and the
failures met on the way in doc/design_notes.rst. doc/datasheet.rst is the reference for a chip that
integrates VIRNA.

VIRNA has no clocked logic. The trim pins are static inputs into transistor-level inverters, so the
logic checks of `signoff` print N/A with the reason given by `models.no_liberty` in the locked limits,
and there is no OpenROAD flow to run.

## Ports

| port | kind | function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| trim0 .. trim3 | static CMOS input | code k, trim3 the MSB, driven from the rails by the host |
| range | static CMOS input | low: 20 nA range; high: 100 nA range |
| isink0 .. isink3 | current sink | 20 nA x (7 + k) / 15 (100 nA x (7 + k) / 15 with range high), from 0.4 V to vdd - 0.4 V |

## Results

Every figure below comes from `signoff run signoff/virna.toml` on the circuit, benches and configuration
of commit 95dbcde, except the start-up rows, which come from `signoff sim signoff/virna.toml` of the
start-up benches at the three corners at 76960da. The core (virna_bias and virna_source) is simulated from its extracted layout, and
the start-up block, the DAC with its sinks and the filter from their schematics (transistor netlists
with junction areas and estimated wire loads). Each entry is the worst of the four sinks and of both
compliance ends. The rows up to the model are those of the specification, in the 20 nA range with the
range devices present.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical: error at mid trim, untrimmed | at most 5 % | 2.06 % | | | met |
| function_corners: sink current at mid trim | 14 to 28 nA | 19.59 nA | 18.88 nA | 20.73 nA | met |
| function_low_supply_hot: the same at 1.6 V, 70 C | 14 to 28 nA | 19.82 nA | 18.92 nA | 20.69 nA | met |
| tc: box method, 0 to 70 C | at most 500 ppm/C | 228 | 221 | 271 | met |
| tc_mismatch: 40 samples at tt | at most 500 ppm/C | 433 (worst sample) | | | met |
| tc_typical (stretch) | at most 300 ppm/C | 228 | | | met |
| trim: error at the chosen code | at most 5 % | 2.06 % | 0.60 % | 2.64 % | met |
| trim_mismatch: 40 samples, each after its own trim | at most 5 % | 3.87 % (worst sample) | | | met |
| line: 1.6 to 2.0 V | at most 1 %/V | 0.52 | 0.60 | 0.45 | met |
| psrr: 50 mV at 1 MHz through 20 ohms, every sink on a quiet DC source | at least 20 dB | 41.5 | 40.2 | 44.1 | met |
| startup: within 5 % after a 10 us ramp | at most 200 us | 58 us | 373 us | 191 us | pending |
| startup_current: start-up block once settled | at most 1 nA | 0.39 | 0.27 | 0.62 | met |
| supply: total at mid trim, sinks included | at most 400 nA | 348 nA | | | met |
| noise (stretch): 1 Hz to 10 kHz | at most 1 % rms | 0.157 % | 0.159 % | 0.153 % | met |
| model: model against transistors, 0 to 70 C | at most 3 % | 0.087 % | 0.093 % | 0.066 % | met |
| loop_return_ratio: bias loop at vb | at most 0.65 | 0.637 | 0.649 | 0.622 | met |
| startup_zero_bias: from the bias loop's zero state | at most 200 us | 190 us | 363 us | 229 us | pending |
| startup_zero_source: from the source loop's zero state | at most 200 us | 80 us | 94 us | 87 us | met |
| startup_zero_both: from both zero states | at most 200 us | 129 us | fails the 0.5 % drift rule | 196 us | pending |
| startup_dip: after 50 us at 0.8 V | at most 200 us | 226 us | 299 us | 133 us | pending |
| startup_return: after 20 us at 0 V | at most 200 us | 144 us | 106 us | 174 us | met |
| startup_return_short_off: after 1 us at 0 V | at most 200 us | 100 us | 151 us | 153 us | met |
| startup_return_slow_fall: after a 1 ms fall and 100 us at 0 V | at most 200 us | 136 us | | | met |
| startup_return_long_off: after 100 us at 0 V | at most 200 us | 58 us | 227 us | 78 us | pending |
| range_function: 100 nA range, mid trim | 70 to 140 nA | 97.8 nA | 94.2 nA | 103.4 nA | met |
| range_tc: 100 nA range | at most 500 ppm/C | 225 | 221 | 269 | met |
| range_line: 100 nA range | at most 1 %/V | 0.51 | 0.62 | 0.41 | met |
| range_up: settling after 20 to 100 nA, codes 8 and 0 | at most 200 us | 98 us | 94 us | 101 us | met |
| range_down: settling after 100 to 20 nA, codes 8 and 0 | at most 200 us | 72 us | 79 us | 57 us | met |

The range rows are the project's own. The same run prints the supply current in the 100 nA range (849,
811 and 905 nA), the settling time constant of ng (19 to 20 us in the 20 nA range, 6.3 to 6.4 us in the
100 nA range) and the leakage of the idle range stacks into a sink at 70 C (10 to 76 fA). The model is
fitted to the core and the mirror simulated alone at each corner and compared with the whole circuit
(doc/design.rst, section Model of errors and noise). Its planted fault, a dead detector in the start-up
block with its source on vss, is caught by the model row at ff_hot (24.7 %).

The drawn core passes `signoff run signoff/virna_core.toml` (run by `.ci/run`): DRC (KLayout deck and
Magic), LVS, extraction, its planted layout fault, and core_tc, the core's own current through one
finger of its pg mirror (extracted layout). The loop bench also prints the closed-loop time constant of
the bias loop, 71.6, 77.8 and 67.4 us at tt, ss_cold and ff_hot (design target 45 us), the pole of pb
with vb held, 21.1, 22.0 and 20.7 us (design target 10 us), and the sinks' gain on the loop's current
(2.51 to 2.81). The startup bench prints the peak sink current over the final current, 1.03 at tt, 1.00
at ss_cold and 2.84 at ff_hot against the design target of 2, and the flags' smallest distance from the
flag inverter's threshold, 0.19, 0.18 and 0.16 V against the design target of 0.3 V. The dip bench
counts 1, 1 and 2 kicks after the dip, and the rejection bench no kick during the ripple.

startup_return takes the supply to 0 V in 10 us, holds it there for 20 us and ramps it back in 10 us.
A supply-rise detector in the start-up block pulls pc to vss and fires the kicks while the supply
rises, because such a return leaves pc near the supply with every pfet cascode off while pb and pg read
as running. Its hold on the bias flag is a current that a running loop's pb replica outpulls, and a
9 fF capacitor on the flag delays the release on a loop that lost its charge, so the kick neither
drives a loop that kept its charge above its current nor lets a dead one go early. The row is met, and
so are startup_return_short_off (1 us at 0 V) and startup_return_slow_fall (a 1 ms fall and 100 us at
0 V, at tt). startup_return_long_off (100 us at 0 V) is met at tt and ff_hot and misses at ss_cold,
227.14 us (`signoff sim signoff/virna.toml startup_return` at 9263467, the same circuit as 76960da,
extracted core), and stands on the pending list. `make startup-return-offs` at 76960da (extracted core), off times of 0.3 us to 1 ms after a
10 us and a 1 ms fall at the three corners, settles within 189.71 us at tt and ff_hot in every case and
at ss_cold after 0.3 to 20 us off from a 10 us fall; at ss_cold it reads 227 to 278 us after 100 us or
more off and 291 to 298 us after a 1 ms fall, the listed start-up miss at ss_cold
(doc/design_notes.rst, sections Short off times and slow falls, and Hold by one diode copy and a flag
capacitor). The detector fires at every power-up too: with it, `signoff sim
crossings/virna_crossings.toml startup` at 76960da misses at seven of the nine crossings, 212 to 369
us, and has no settled value at sf, 1.6 V, 0 C; that row, crossing_startup, stands on the pending list.

The other start-up rows miss at ss_cold because the bias flag's low level follows vb to the threshold
of its inverter at 1.6 V, so the kick stops before the loop carries current. startup_zero_bias also
misses at ff_hot by 29 us, and startup_dip at tt and ss_cold, where pg comes back above its value with
the source flag high. doc/design.rst (section Start-up budget) derives from the loop's poles how close
to its final current a start-up block has to land the bias loop. A block with a pilot copy of the loop
met the ramp row at the three corners in scratch runs, but its latched flags gave the circuit operating
points with the kicks on, on which temperature sweeps of mismatch samples fell, so it was not kept
(doc/design_notes.rst, section Start-up with a pilot loop, not kept). These rows stand on the pending
list after three recorded attempts.

Where gmin and source stepping both fail on the whole circuit's operating point, signoff/virna.toml has
ngspice fall back on a 2 ms transient from a supply switched on at t = 0, with gear. In this run that
fallback served points of range_tc, range_line and range_ng, and signoff notes it for each. range_line
at ss_cold reads 0.62 %/V against 0.56 %/V before the supply-rise detector, and two of its five points
came from the fallback, whose currents were 0.009 and 0.024 % under those of the landed block in scratch
runs of the same decks.

`signoff run signoff/virna.toml` ends in SIGNOFF OPEN for virna, with every failing item on the pending
list, and SIGNOFF PASS for virna_core.

## Use

Two commands do all the work on a machine with the tools below:

- `make` runs every bench once at the typical corner through `signoff sim` and prints the rows they feed.
- `make test` runs the unit tests (pytest), draws the core (`make layout`) and then runs `signoff run`
  whole on each configuration in signoff/.

`make sizing` runs the sizing scripts (device sweeps, then the core's operating points, margins and
mismatch budget), and `python3 -m sizing.slope` prints the slope budget of the output under mismatch at
the three corners beside 40 samples. `make crossings` runs the function, tc, line, startup and psrr
benches at the crossings that CI leaves out (about 17 minutes) and writes build/crossings/table.md.
`make layout-plot` redraws doc/virna_core_layout.png, and `make datasheet-plots` reruns the tc, line,
trim and startup benches at the three corners and redraws the datasheet's figures with doc/plots.py
(about 6 minutes with the model report, not part of `make test`). `make model-report` runs the model's
mismatch samples (300 at each corner) and noise into build/model/. `make startup-return-offs` runs the
return from 0 V after off times of 0.3 us to 1 ms, from a 10 us and a 1 ms fall, at the three corners
(about 11 minutes, not part of `make test`). spice/virna_mirror.spice is typed out by
spice/virna_mirror.py.

## Tools

The project needs ngspice, Magic, Netgen and KLayout, the sky130A PDK under $PDK_ROOT, Python 3 with
numpy, pytest, gdstk and matplotlib (requirements.txt) and the sign-off command `signoff`. `signoff`
judges every row of the specification at the tt, ss_cold and ff_hot corners and with 40 fixed-seed
mismatch samples, and for the drawn core also runs DRC, LVS and the extraction. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list (signoff/pending), which `make test` and CI print.

CI (.ci/run) installs the Python packages, checks for the tools, and runs `make test`. On a clean clone
beside the shared documents, with an empty HOME, it took 1261 s on 8 cores at 1a55fed; its longest
simulation, range_function at ff_hot (313 s), started about 12 minutes into the run.
