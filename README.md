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
failures met on the way in doc/design_notes.rst.

## Ports

| port | kind | function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| trim0 .. trim3 | static CMOS input | code k, trim3 the MSB, driven from the rails by the host |
| isink0 .. isink3 | current sink | 20 nA x (7 + k) / 15 at 20 nA nominal, from 0.4 V to vdd - 0.4 V |

## Results

Every figure below comes from `signoff run signoff/virna.toml` on the schematic (transistor
netlists with junction areas and estimated wire loads, no layout), run on the commit that added this
table. Each entry is the worst of the four sinks and of both compliance ends.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical: error at mid trim, untrimmed | at most 5 % | 2.4 % | | | met |
| function_corners: sink current at mid trim | 14 to 28 nA | 19.52 nA | 18.89 nA | 20.48 nA | met |
| tc: box method, 0 to 70 C | at most 500 ppm/C | 223 | 256 | 177 | met |
| tc_typical (stretch) | at most 300 ppm/C | 223 | | | met |
| trim: error at the chosen code | at most 5 % | 2.4 % | 0.25 % | 1.09 % | met |
| trim_mismatch: 40 samples, each after its own trim | at most 5 % | 4.10 % (worst sample) | | | met |
| line: 1.6 to 2.0 V | at most 1 %/V | 0.79 | 0.88 | 0.70 | met |
| psrr: 50 mV at 1 MHz through 20 ohms | at least 20 dB | 61.8 | 54.1 | 54.1 | met |
| startup: within 5 % after a 10 us ramp | at most 200 us | 453 us to 5 %, fails the 0.5 % drift rule | 302 us | 452 us | pending |
| startup_current: mean of the last 200 us | at most 1 nA | 0.42 | 0.29 | 0.61 | met |
| supply: total at mid trim, sinks included | at most 400 nA | 237 nA | | | met |
| noise (stretch): 1 Hz to 10 kHz | at most 1 % rms | 0.24 % | 0.25 % | 0.23 % | met |
| model: model against transistors | at most 3 % | | | | not built |

The project's own rows hold the recovery from the zero state of each loop, of both, and from a supply
dip to 0.8 V to the same 200 us. All four recover at every corner but take 330 to 860 us, so they stand
on the pending list with the startup row. The start-up figures in the table are the times to come within
5 % of the value at 1.2 ms; the rows themselves read 1200 us, because the sinks still move by more than
0.5 % between 600 us and 1.2 ms.

The whole `signoff run` took 6 minutes 22 seconds on 8 cores, and ends in SIGNOFF OPEN: every item
that fails stands on the pending list.

## Use

Two commands do all the work on a machine with the tools below:

- `make` runs every bench once at the typical corner through `signoff sim` and prints the rows they feed.
- `make test` runs the unit tests (pytest) and then `signoff run` whole on each configuration in
  signoff/.

`make sizing` runs the sizing scripts (device sweeps, then the core's operating points, margins and
mismatch budget). spice/virna_mirror.spice is typed out by spice/virna_mirror.py.

## Tools

The project needs ngspice, the sky130A PDK under $PDK_ROOT, Python 3 with numpy and pytest
(requirements.txt) and the sign-off command `signoff`. `signoff` judges every row of the specification
at the tt, ss_cold and ff_hot corners and with 40 fixed-seed mismatch samples. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list (signoff/pending), which `make test` and CI print.

CI (.ci/run) installs the Python packages, checks for the tools, and runs `make test`. On a clean clone
beside the shared documents, with an empty HOME, it took 384 s on 8 cores.
