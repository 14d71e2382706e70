# Sizing scripts

The sizing package simulates every transistor of the VIRNA core alone, as it is used in the circuit, and extracts the device facts that the Ueno, Asai and Amemiya reference ("Current Reference Circuit for Subthreshold CMOS LSIs", sections II.A and II.B) depends on. Each device is swept in V_GS from 0 to 1.8 V in 5 mV steps at 0, 10, 20, 27, 30, 40, 50, 60 and 70 C with ngspice and the sky130 models, at its own width, segment length, segment count, V_SB and V_DS. The figures are model-level device figures, not results of the schematic or the layout.

## Running

```
python3 -m sizing                      # sweeps at tt, ss and ff, then the report
python3 -m sizing --no-sweep           # report from the tables of the last run
python3 -m sizing --corners tt sf fs   # other corners, tt first
python3 -m pytest tests/test_sizing.py
```

PDK_ROOT must point at the PDK that holds sky130A. The run uses at most two ngspice processes, each on one thread, and takes a few seconds. Decks, logs and tables are written to build/sizing/, which is not committed. `--no-sweep` refuses tables that were made for other values in the device table.

## Device table

The devices are listed in `TABLE` in devices.py, and every sweep and report line follows that list. A longer device is a stack of equal segments with all gates on one net.

| column | unit | meaning |
|---|---|---|
| name | | M1 to M7 as in the reference, MP for the bias mirror |
| flavour | | nfet_01v8, nfet_01v8_lvt or pfet_01v8 |
| width | um | finger width |
| length | um | segment length, at most 20.2 |
| segments | | number of series segments |
| vsb | V | source-bulk voltage (magnitude for a pfet) |
| vds | V | drain-source voltage, or "gate" for a diode |
| current | nA | drain current in the circuit, where V_TH and the operating point are read |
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

The V_DS of each row is the listed value, not the node voltage of the circuit at ss_cold, so the saturation margin must be read again once the schematic gives the real drain voltages.
