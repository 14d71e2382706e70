# Sizing scripts

The sizing package simulates every transistor of the VIRNA core alone, as it is used in the circuit, and extracts the device facts that the Ueno, Asai and Amemiya reference ("Current Reference Circuit for Subthreshold CMOS LSIs", sections II.A and II.B) depends on. Each device is swept in V_GS from 0 to 1.8 V in 5 mV steps at 0, 10, 20, 27, 30, 40, 50, 60 and 70 C with ngspice and the sky130 models, at its own width, segment length, segment count, V_SB and V_DS. The figures are model-level device figures, not results of the schematic or the layout.

## Running

```
python3 -m sizing                      # sweeps at tt, ss and ff, then the report
python3 -m sizing --no-sweep           # report from the tables of the last run
python3 -m sizing --corners tt sf fs   # other corners, tt first
python3 -m sizing.circuit              # virna_core at tt, ss_cold and ff_hot, mismatch budget and samples
python3 -m sizing.circuit --no-sweep --seeds 0
python3 -m sizing.slope                # slope budget of the whole circuit at tt, ss_cold and ff_hot, 40 samples
python3 -m sizing.slope --seeds 0 --spice DIR
python3 -m pytest tests/test_sizing*.py
```

PDK_ROOT must point at the PDK that holds sky130A. The runs use at most two ngspice processes, each on one thread. The device sweeps take a few seconds and the circuit run about half a minute. Decks, logs and tables are written to build/sizing/, which is not committed. `--no-sweep` refuses tables that were made for other values in the device table.

## Device table

The devices are listed in `TABLE` in devices.py, and every sweep and report line follows that list. A longer device is a stack of equal segments with all gates on one net.

| column | unit | meaning |
|---|---|---|
| name | | M1 to M7 as in the reference, MP for the bias mirror, MP5 for the source mirror |
| flavour | | nfet_01v8, nfet_01v8_lvt or pfet_01v8 |
| width | um | finger width |
| length | um | segment length, at most 20.2 |
| segments | | number of series segments |
| vsb | V | source-bulk voltage (magnitude for a pfet) |
| vds | V | drain-source voltage, or "gate" for a diode |
| current | nA | drain current of one finger in the circuit, where V_TH and the operating point are read |
| region | | weak, triode or strong |
| role | | place in the circuit |

Condition (9) uses the names M4, M5, M6 and M7, so they must stay in the table.

## Extracted quantities

| quantity | method |
|---|---|
| slope factor eta(T) | 1 / (V_T max d ln I_D / d V_GS) over currents of 0.1 pA and more, with the weak-inversion drain factor 1 - exp(-V_DS / V_T) divided out |
| threshold V_TH(T) = a + b T | BSIM4 operating-point vth of the source segment at the listed current, fitted over 0 to 70 C with T in kelvin |
| SS and FF shift | V_TH of the fitted line at 27 C minus that of tt |
| mobility exponent m | slope of ln I_D against ln T at V_GS = V_TH(T) + 0.5 V |
| inversion indicator | g_m eta V_T / I_D, which is 1 in deep weak inversion |
| V_DS - V_DSsat | listed V_DS (V_GS for a diode) minus the BSIM4 vdsat of the source segment, at ss and 0 C |
| Delta a | a4 - a5 + a6 - a7, the exponent of equation (7) |
| condition (9) target | (2 - m) eta V_T of M5 at 27 C |
| predicted TC | (2 - m - Delta a / (eta V_T)) / T at 27 C |

Per device and corner, the gm/ID table is written as build/sizing/NAME_CORNER_gmid.csv with V_GS, I_D, I_D L / W, g_m / I_D and the inversion indicator.

The report checks two design rules from the VIRNA architecture ("Design rules the first cut must show numbers for"). M1, M2, M5, M6 and M7 need an inversion indicator of at least 0.9 at every corner and temperature, and the corner residual of Delta a must stay within 1.5 mV.

## Notes on the method

The drain current is read at the drain. Junction leakage then adds to the channel current and can only flatten the weak-inversion slope, so the maximum slope stays on the true weak-inversion plateau. Read at the source, the leakage of a source junction above its bulk subtracts and gives a false steep tail.

The decks lower gmin and abstol to 1e-18. With the defaults, the inner nodes of a stack leak through gmin and the sub-pA current of a stack falls far below that of a single device.

m is read at 0.5 V of overdrive to keep the moderate-inversion tail out of it. For the EKV-shaped current of the sizing tests with eta = 1.6, m comes out about 6 % low at 0.3 V of overdrive and about 0.5 % low at 0.5 V.

The V_DS of each row is the listed value, not the node voltage of the circuit at ss_cold. The circuit run below reads the margin at the real drain voltages.

## Circuit run

`python3 -m sizing.circuit` simulates the schematic of virna_core (spice/virna_core.spice with the bias and source blocks) in ngspice. The output gate pg drives a copy of the output current, a pfet w=8 l=20 with a pfet cascode w=2 l=4 on pc, into 0.5 V. A .nodeset on pb, pg, nb and vb starts both loops away from the zero-current state, and a run whose I_OUT ends below 2 nA fails.

| corner | process | vdd | temp |
|---|---|---|---|
| tt | tt | 1.8 V | 27 C |
| ss_cold | ss | 1.6 V | 0 C |
| ff_hot | ff | 2.0 V | 70 C |

Each transistor's BSIM4 operating point (id, gm, vds, vdsat, vth, vgs, delvto) is read through `@m.<path>.msky130_fd_pr__<flavour>[param]` and written to build/sizing/circuit/op_CORNER.csv. The netlist is read to group the transistors into devices. Segments in series with one gate form a stack, and stacks of equal size between the same nodes form one group, named after their instances (xm6_1 to xm6_96 give M6). A name that turns up in two blocks is prefixed with each block's instance name (BIAS.MP5 and SOURCE.MP5). Every kit transistor must carry w, l, ad, as, pd and ps and no m or mult.

| table | method |
|---|---|
| I_OUT | current of the load copy, with vb, vp, nb, pb, pc and pg |
| inversion indicator | g_m eta V_T / I_D of the lowest finger of M1, M2, M5, M6 and M7, eta from the device sweep at the corner's process and temperature, at least 0.9 |
| V_DS - V_DSsat | at ss_cold, the whole V_DS of a stack against the vdsat of its segment with the largest V_GS, worst stack of the group; both devices of a cascode pair need 100 mV |
| mismatch budget | see below, at tt, against a sigma(I_OUT) of 8 % |
| mismatch samples | ten seeds with the kit's mismatch, at tt |

A group in the device table with the region "weak" must be in the netlist, and each cascode of `CASCODES` in circuit.py must share a node with the device listed below it, otherwise the run stops.

### Mismatch budget

The gain of a group is d ln I_OUT / d|V_TH|. It is found by moving the delvto of the group's transistors by 1 mV in each direction with `alter` and taking the central difference, with reltol 1e-6 so that the small gains of the cascodes stay above the solver's noise. A pfet's threshold magnitude rises with a negative delvto. The delvto read back after each step must be the value written. In a stack every segment position is stepped on its own, because the segment at the source weighs more than the one at the drain.

The threshold sigma of one segment follows the kit's mismatch expression in models_fet.spice, with `mismatch_factor` and `mult` at 1 and W and L in um:

| flavour | sigma(V_TH) of one segment |
|---|---|
| nfet_01v8 | sw_mm_vth0 (0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999) / sqrt(W L) |
| nfet_01v8_lvt | sw_mm_vth0 / sqrt(W L) |
| pfet_01v8 | sw_mm_vth0 / sqrt(W L) |

sw_mm_vth0 is read from models_global.spice (3.356, 5.456 and 5.856 mV um), and the run stops if the kit's expression differs from the one above. A group of P parallel stacks of S segments contributes sqrt(sum over positions of G_k^2 / P) sigma, where G_k is the gain of segment position k of all P stacks together. With equal G_k this is the group gain times sigma / sqrt(P S), the sigma printed for the group. The contributions add as a root sum of squares. The load copy belongs to the sink budget and is left out.

### Mismatch samples

Each sample sets `.param MC_MM_SWITCH=1` and `.option seed=N` (N = 1 to 10), as the sign-off runs mismatch, and resets the load copy's delvto to its nominal value so that only the core varies. The sample sigma of ln I_OUT is printed beside the budget, with its own uncertainty sigma / sqrt(2 (N - 1)). Each sample is also compared with the first-order sum of its delvto draws times the budget's gains, and the draws of every flavour are checked against the sigma that the budget uses (rms ratio within 0.8 to 1.25).

## Slope budget

A threshold offset that does not scale with temperature moves the slope of ln I by dg/dT per volt, where g is its gain d ln I / d|V_TH|. `python3 -m sizing.slope` measures this for every group of the core in the whole circuit (virna with the start-up, the mirror and the filter) and adds the groups up as the mismatch budget does. The testbench follows the tc bench: mid trim (code 8), vdd through 20 ohms, isink0 and isink1 held at 0.4 V and isink2 and isink3 at vdd - 0.4 V. The output is the current of isink0.

| corner | process | vdd | temperatures of the steps |
|---|---|---|---|
| tt | tt | 1.8 V | 0, 27 and 70 C |
| ss_cold | ss | 1.6 V | 0, 27 and 70 C |
| ff_hot | ff | 2.0 V | 0, 27 and 70 C |

The netlists of spice/ are copied to build/sizing/slope/spice/ first, and every deck of the run includes the copy, so a run sees one version of the core even while spice/ is being edited. `--spice` takes the netlists from another folder. The core is the one virna_core instance of virna, and its groups are found as in the circuit run. Every name of the device table must match a group, in any block and with or without a trailing number (MP matches MP1, M5 matches M5_0), otherwise the run stops and lists the groups it found.

| table | method |
|---|---|
| gain g | d ln I / d\|V_TH\| of isink0 at 0, 27 and 70 C from delvto steps of +-1 mV, each segment position of a stack stepped on its own |
| slope gain | (g(70 C) - g(0 C)) / 70 K in ppm/C per mV, printed beside -g(27 C)/T, which is the slope gain of a g that scales as 1/T as in weak inversion |
| sigma of the slope | sqrt(sum over positions of S_k^2 / P) times the per-segment sigma(V_TH) of the mismatch budget, groups sorted largest first with their share of the variance |
| totals | root sum of squares at each corner with the largest three groups, beside the design target of 120 ppm/C at tt, which is printed and not checked |
| nominal slope | least-squares slope of ln I over 0 to 70 C in 5 C steps, the temperature where the slope of a quadratic fit of ln I crosses zero (target near 35 C), and the box TC of the tc bench |
| mismatch samples | 40 seeds at tt (`.param MC_MM_SWITCH=1`, `.option seed=N` with N = 1 to 40, `.dc temp 0 70 5`), each with its slope, its first-order prediction (the core's delvto draws times the slope gains) and its box TC |
| sample sigma | standard deviation of the sample slopes with its uncertainty sigma / sqrt(2 (N - 1)), beside the budget, and the worst box TC with its seed |

The samples draw mismatch in every device of the circuit, the mirror and the sinks included, while the budget counts the core only. The sigma of the difference between each sample's slope and its first-order prediction shows how much the rest and the second-order terms add.

Each corner first runs one deck at 27 C with a nodeset on four core nodes, which settles both loops, and writes all node voltages with `wrnodev`. The step decks start from these voltages as a full nodeset, which takes each operating point in a few Newton steps instead of a gmin ramp of about a second. The base point of each step deck must match the sink current of that first deck (within 1e-4), a step that moves the sink current by more than a factor of 1.5 stops the run, and the delvto read back after each step must be the value written. Two warnings are accepted: the negative Eta0 that BSIM4 notes in the ss bin of nfet_01v8 at w=0.5 l=1 (the trim inverters), and a failed dynamic gmin ramp, after which ngspice tries true gmin and source stepping and warns again if those fail. Any other warning stops the run.

Decks, logs, the tables budget_CORNER.csv (gains in 1/V, slope gains in 1/(V K), sigmas in V and 1/K), nominal.csv and samples.csv are written to build/sizing/slope/. The run uses at most two ngspice processes, each on one thread.

