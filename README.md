# Satrel

Satrel is a microwatt photodiode receiver channel for wrist-worn PPG chips on IHP SG13G2. It is a fully differential shunt-feedback transimpedance amplifier with 120 dBOhm at its highest gain. The gain is set by switched rhigh feedback branches, and a production test mode injects a known current into either input. It runs from 1.08 to 1.32 V over -10 to 70 C and draws about 22 uW at 1.2 V.

The channel has no clocked logic. The gain and test pins drive transistor-level gates inside the drawn blocks, so there is no RTL bench, no OpenROAD flow and no logic fault.

The channel is built on sg13_lv devices, the kit's rhigh and cap_cmim. The top level places six leaves, none holding another: the input pair (satrel_pair), the loads, trim sources and tail mirror (satrel_amp), the common-mode loop (satrel_cmfb), the feedback network with its switches (satrel_fbnet), the reference and injector source (satrel_bias) and the injector switches (satrel_injsw). All six are drawn in Magic from the kit's device generators and signed off in their own configurations, and the channel's rows simulate each of them as extracted from its layout, with the straps between them as wire loads at the top level. layout/satrel.tcl places the six leaves as one macro, satrel, with a LEF abstract, and the flat macro is extracted whole and signed off in its own configuration (signoff/satrel_macro.toml).

## Block diagram

```
                 VDD
                  |                 GAIN0 GAIN1
   IBIAS --> satrel_bias            |     |
   TEST, TSEL --> (satrel_injsw) -- 0.1 uA to INP or INN, or to REF while TEST is low
                  | NBIAS     +---- satrel_fbnet ----+
                  v           | 1 M + 0.75 pF, 333 k |
   INP  ----+-----------------+ and 56 k switched    +---- OUTN
            |  satrel_amp                            |
            |  satrel_pair, rhigh loads,             |
            |  PMOS trim sources, NMOS tail          |
   INN  ----+-----------------+                      +---- OUTP
                  ^ TRIM      +----------------------+       |
                  |                                          |
              satrel_cmfb <-- averaged outputs --------------+
              replica REF, diode-loaded error amplifier
```

The INP device drives OUTN, and each side's network returns from the output to its input, so V(OUTP) - V(OUTN) = +I Zt for a current I sourced into INP.

## Results

Every row of the specification at its corners (tt, slow, fast and the two crossings fast_wcs and slow_bcs), then the rows of our own configuration, the closed-loop rows of the flat macro and the rows of each drawn block. "Where" is the corner (and gain code) of the worst figure. "Six leaves extracted" means that every leaf was simulated from its extracted layout, with the straps' capacitance from the macro's extraction as wire loads at the top level. "Flat macro extracted" means the whole macro extracted as one netlist (signoff/satrel_macro.toml).

<!-- results -->
Written by scripts/results.tcl from `signoff run` (signoff 1.6c) on each configuration, run by .ci/run on a clean clone of commit a827a39 on 2026-12-23 (CI wall time 1104 s).

| Row | Worst figure | Limit | Where | Netlist | Status |
|---|---|---|---|---|---|
| Transimpedance from a 100 nA photocurrent pulse, code 0, typical corner | 119.26 dBOhm | at least 114, at most 126 dBOhm | tt | six leaves extracted | met |
| Transimpedance from a 100 nA photocurrent pulse, code 0 | 115.61 dBOhm | at least 114, at most 126 dBOhm | fast | six leaves extracted | met |
| Transimpedance at 1 kHz, maximum gain code | 115.61 dBOhm | at least 114, at most 126 dBOhm | fast code=0 | six leaves extracted | met |
| -3 dB bandwidth with the 10 pF photodiode, every gain code | 85.578 kHz | at least 40 kHz | slow code=0 | six leaves extracted | met |
| -3 dB bandwidth, stretch | 85.578 kHz | at least 80 kHz | slow code=0 | six leaves extracted | met (stretch) |
| Minimum gain code below maximum | 28.475 dB | at least 20 dB | slow | six leaves extracted | met |
| Input-referred current noise, 10 Hz to 40 kHz, code 0, no ambient, noiseless photodiode | 55.502 pA | at most 80 pA | fast | six leaves extracted | met |
| Input-referred current noise, stretch | 55.502 pA | at most 50 pA | fast | six leaves extracted | missed (stretch) |
| Settling to 1% after a 2 uA ambient step, minimum gain code | 1.4961 us | at most 50 us | fast | six leaves extracted | met |
| Least Vds - Vdsat of any amplifier transistor, minimum gain code, with no ambient and with 2 uA | 31.27 mV | at least 0 mV | fast | six leaves extracted | met |
| Largest closed gain-switch resistance as a share of the smallest branch, minimum gain code, with no ambient and with 2 uA | 2.423 % | at most 5 % | slow_bcs | six leaves extracted | met |
| Phase margin of the transimpedance loop, every gain code | 81.613 deg | at least 45 deg | slow code=2 | six leaves extracted | met |
| Phase margin of the common-mode loop, every gain code | 63.296 deg | at least 45 deg | slow_bcs code=0 | six leaves extracted | met |
| Outputs settled after the supply ramp | 28.08 us | at most 100 us | slow | six leaves extracted | met |
| Test current against one tenth of the reference, under mismatch | -1.3655 % | at least -5, at most 5 % | slow sample 7 | six leaves extracted | met |
| Injector leakage into the input at 70 C, TEST low, no ambient | 0.68561 pA | at most 100 pA | fast temp=70 | six leaves extracted | met |
| Power at 1.2 V, reference branch included | 21.728 uW | at most 30 uW | tt | six leaves extracted | met |
| Model -3 dB bandwidth against the transistors, every gain code | 1.564 % | at most 15 % | slow | model, fitted on the six leaves extracted | met |
| Pulse amplitude after an ambient-light step against before, long synthetic PPG record on the model | 0.6008 % | at most 1 % | fast | model, fitted on the six leaves extracted | met (stretch) |
| Least Vds - Vdsat of any amplifier transistor through a 2 uA ambient step and back, minimum gain code | 31.27 mV | at least 0 mV | fast | six leaves extracted | met |
| Current of the weaker trim source with 2 uA of ambient, minimum gain code | 1.969 uA | at least 0 uA | fast | six leaves extracted | met |
| Least Vds - Vdsat of the INP devices at code 0 with TEST high and the dark current | 18.56 mV | at least 0 mV | fast_wcs | six leaves extracted | met |
| Injector leakage into INN at 70 C, TEST low, no ambient | 0.68567 pA | at most 100 pA | fast temp=70 | six leaves extracted | met |
| Test current into INN against one tenth of the reference, under mismatch, read through the channel | -1.3972 % | at least -5, at most 5 % | slow tsel=1 sample 7 | six leaves extracted | met |
| Test current into INP against one tenth of the reference, under mismatch, read where it leaves the bias block, in the channel's own sample | -1.3714 % | at least -5, at most 5 % | slow sample 7 | six leaves extracted | met |
| Test current into INN against one tenth of the reference, under mismatch, read where it leaves the bias block, in the channel's own sample | -1.3714 % | at least -5, at most 5 % | slow tsel=1 sample 7 | six leaves extracted | met |
| Test current against one tenth of the reference, under mismatch, read where it enters INP (tsel 0) or INN (tsel 1) | -1.4003 % | at least -5, at most 5 % | slow tsel=0 sample 14 | six leaves extracted | met |
| Model DC output at half of each code's ambient limit against the transistors, every gain code | 0.008955 % | at most 15 % | slow_bcs | model, fitted on the six leaves extracted | met |
| Model Zt at 1 kHz at half of each code's ambient limit against the transistors, every gain code | 0.01286 % | at most 15 % | slow_bcs | model, fitted on the six leaves extracted | met |
| Transimpedance at 1 kHz, gain code 0, the whole channel as extracted | 115.61 dBOhm | at least 114, at most 126 dBOhm | fast code=0 | flat macro extracted | met |
| -3 dB bandwidth with the 10 pF photodiode, every gain code, the whole channel as extracted | 85.6 kHz | at least 40 kHz | slow code=0 | flat macro extracted | met |
| Input-referred current noise, 10 Hz to 40 kHz, code 0, no ambient, noiseless photodiode, the whole channel as extracted | 55.503 pA | at most 80 pA | fast | flat macro extracted | met |
| Transconductance of the INP devices, OUTN drain current over their gate-source voltage at 1 kHz | 58.004 uS | at least 50 uS | fast | extracted satrel_pair | met |
| Tail current against twelve times the 1 uA forced into the diode, TAIL and the outputs at the channel's operating point | -8.4243 % | at least -10, at most 10 % | slow_bcs | extracted satrel_amp | met |
| Output common mode at which TRIM equals the side diode's gate, less REF, with 1.1 uA into REF and 200 mV differential on the outputs | -0.0092109 mV | at least -5, at most 5 mV | fast | extracted satrel_cmfb | met |
| Largest closed gain-switch resistance as a share of the 55.6 kOhm branch, code 3, input common mode of the corner | 1.3515 % | at most 5 % | slow_bcs | extracted satrel_fbnet | met |
| Injector current into 0.59 V against one tenth of the 1 uA drawn out of IBIAS, in percent | -0.113 % | at least -0.5, at most 0.5 % | fast_wcs | extracted satrel_bias | met |
| Tail or replica copy current against the 1 uA drawn out of IBIAS, the worse of the two, in percent | -0.113 % | at least -2, at most 2 % | fast_wcs | extracted satrel_bias | met |
| Current into INP from the injector switches at 70 C, TEST low | 0.56105 pA | at most 100 pA | fast temp=70 | extracted satrel_injsw | met |
| Current into INN from the injector switches at 70 C, TEST low | 0.5611 pA | at most 100 pA | fast temp=70 | extracted satrel_injsw | met |
<!-- /results -->

The test-current rows ran 30 mismatch samples at tt, slow and fast, and doc/mismatch.md holds the 300-sample record. The stretch rows gate nothing. The bandwidth and PPG record stretch rows are met at every corner, and the noise stretch at every corner but fast, where it is out of reach with a 1 MOhm Rf (signoff/pending, error budget). Rows that are not met, and parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Drawn blocks

Each leaf is drawn by its Magic Tcl script under layout/ and signed off in its own configuration, and layout/satrel.tcl places the six as one macro. Every figure below comes from the clean-clone CI run of a827a39.

| Block | Layout | Size | DRC | LVS | Wiring capacitance |
|---|---|---|---|---|---|
| satrel_pair | ABBA row of 3.6/3.3 um fingers with a dummy at each end, in a substrate ring | 28.8 x 14.5 um (416 um2) | no violation | match, dummies dropped | 27.7 fF |
| satrel_amp | loads as two interleaved chains of six network units in a 14-unit array with end dummies, trim sources in two n-well rows with their fingers interleaved, the tail diode in the middle of its twelve copies with an end dummy each side | 41.8 x 31.4 um (1314 um2) | no violation | match, dummies dropped | 90.8 fF |
| satrel_cmfb | the two 2 MOhm averaging resistors as eleven-unit chains interleaved in one array with two dummies at each end, the error amplifier's inputs in an ABBA row with end dummies, both bypass cmim alike | 49.6 x 69.5 um (3448 um2) | no violation | match, dummies dropped | 265 fF |
| satrel_fbnet | 50 rhigh units with P and N interleaved and two dummies at each end, both 0.75 pF cmim below, switches in 4 um fingers | 60.3 x 62.3 um (3755 um2) | no violation | match, dummies dropped | 266 fF |
| satrel_bias | the ten reference units and the injector unit in one column with the injector in the middle, the tail and replica copies as ten units each in a T R R T column beside it on the same centroid, dummies at every column end, the four cascodes in one row below | 39.2 x 48.3 um (1894 um2) | no violation | match, dummies dropped | 134 fF |
| satrel_injsw | the three steering switches in one n-well on IINJ, the TSEL inverter and two NAND gates below them | 5.8 x 6.2 um (36 um2) | no violation | match | 6.8 fF |
| satrel (macro) | the six leaves from their own GDS in two columns with a strap channel between them, INP and INN side by side between VSS shields, every pin on the west or south edge, LEF abstract in build/lef | 122.2 x 123.8 um (15144 um2) | no violation | match, flat | 932 fF, with the straps' share of each net in the datasheet |

Four faults are planted in copies of the project and must be caught. Each is a patch in tests/faults, and the design review keeps their figures (design review, planted faults).

| Fault | Patch | Caught by |
|---|---|---|
| One INP finger's gate on INN in the pair's layout script | pair_gate_on_inn | LVS of satrel_pair |
| The error amplifier's two inputs exchanged in satrel_cmfb's layout script and schematic alike (rebuilt by make layout in the fault's copy) | cmfb_inputs_swapped | row saturation |
| All but two of the twelve tail fingers' drains on VSS, in satrel_amp's layout script and schematic alike (rebuilt by make layout in the fault's copy) | tail_two_units | row saturation |
| The model's code-0 damping term multiplied by q0 where it must be divided (rebuilt by make osdi) | model_damping_inverted | row model_bw |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, VSS is the substrate |
| INP | input | photodiode input (anode), a virtual ground at the input common mode |
| INN | input | matching input, 10 pF to VSS on the bench |
| OUTP, OUTN | output | differential output, 1 pF each on the bench |
| GAIN0, GAIN1 | digital input | each high level adds its branch, code = 2 GAIN1 + GAIN0 |
| TEST | digital input | high steers one tenth of the reference current into an input |
| TSEL | digital input | picks that input: low for INP, high for INN |
| IBIAS | current input | 1 uA drawn out of the pin by the reference |

Every branch is a chain of one 55.6 kOhm rhigh unit (0.5/17.06 um), so the network's ratios are 18:6:1. The network resistance is the ratio's. Zt falls below it at the low-gain codes, because the network feeds signal current forward into the outputs and Zt is close to Rf - 1/gm there (design review, gain steps).

| Code | Branches | Network (nominal) | Network ratio |
|---|---|---|---|
| 0 | 1 MOhm (18 units) | 1 MOhm | 120.0 dBOhm |
| 1 | + 333 kOhm (6 units) | 250 kOhm | 108.0 dBOhm |
| 2 | + 55.6 kOhm (1 unit) | 52.6 kOhm | 94.4 dBOhm |
| 3 | both | 45.5 kOhm | 93.2 dBOhm |

## Getting started

Two commands do all the set-up on a fresh machine. Each checks for its tools first and installs Tcl, ngspice, Magic, netgen and KLayout from Debian where they are missing.

```
make sim CORNER=tt      # every bench at one corner, printed bench by bench
make test               # what CI runs: layout, the script tests, then signoff run on every configuration
```

| Target | What it does |
|---|---|
| `make layout` | draws the six leaves and the macro into build/gds/, the macro's LEF into build/lef/ and its LVS schematic into build/macro/ (never committed) |
| `make straps` | the straps' share of each top-level net, from the macro's extraction less the leaves' own, which sizes the top level's wire loads |
| `make lvs` | DRC and the LVS match of each drawn block, through signoff |
| `make pex` | the extracted netlists, build/extracted/CELL.spice, through signoff |
| `make mc` | the test-current ratio into INP and INN, read through the channel and where it enters the input, over 300 fixed-seed mismatch samples at tt, slow and fast, summarised in doc/mismatch.md |
| `make testmode CODE=n TSEL=t` | the differential output step that a tester reads when TEST rises at gain code n, with the test current into INP (t = 0, the default) or INN (t = 1, a step of the opposite sign) |
| `make tester` | the tester's windows for every code and input at 27 C and 1.2 V over the process and passive corners, written into doc/datasheet.md (needs make mc first) |
| `make defects` | the defect table: each patch in tests/defects on a copy of the project, judged by the tester's procedure, written into doc/defects.md (needs make tester first) |
| `make model CORNER=c` | compiles model/satrel.va with OpenVAF into build/model/, fits it from block simulations at corner c and compares its bandwidth with the transistors' |
| `make budget` | the noise error budget against .noise at tt, slow and fast (doc/error_budget.md) |
| `make datasheet` | every code at every corner, Zt over temperature and supply, the model, noise at every code, supply rejection, overload at every corner, offset under mismatch and the ambient limit, written into doc/datasheet.md |
| `make plots` | the datasheet's curves and layout pictures in doc/ (installs gnuplot-nox from Debian where it is missing) |

The project needs these tools:

- `signoff`, the sign-off command installed on the machine. It simulates the benches at every corner, runs DRC, LVS and extraction on the drawn blocks, and holds each figure to the limits in signoff/satrel.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice with OSDI (the kit's PSP and r3_cmc models), and Tcl 8.6 with tcltest.
- OpenVAF, installed on the machine, which compiles the Verilog-A model.
- Magic, netgen and KLayout with its Python module, which adds the layers that Magic leaves out of rhigh.
- The IHP SG13G2 PDK under PDK_ROOT.

## Files

| Folder | Contents |
|---|---|
| ip/ | one block per SPICE file |
| layout/ | one Magic Tcl script per drawn block, the macro's script, the shared drawing helpers and the rhigh layer fix |
| benches/ | ngspice decks, the bench fixture and photodiode |
| model/ | the Verilog-A model of the channel |
| scripts/ | the command benches (headroom, ambient limit, model fit, PPG record, error budget), the loop-gain arithmetic, the tester's procedure and defect table, and the writers of the mismatch summary, the results table, the datasheet tables and the plots |
| signoff/ | the channel's configuration, one analog configuration per drawn block and one for the macro, the locked limits and the pending list; signoff/datasheet/ holds the datasheet's and the tester's configurations, which CI does not run |
| tests/ | tests of scripts/, their inputs in tests/cases/, the planted faults in tests/faults/ and the tester's defect patches in tests/defects/ |
| doc/ | the datasheet with its plots, the error budget, the design review table, the mismatch record, the defect table and notes on design failures |
