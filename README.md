# Namtick

Namtick is a self-calibrating 16 MHz RC frequency reference for a low-power radio SoC on SKY130.
It clocks the radio for the first few hundred microseconds of each wake-up, before the crystal
settles. A frequency-locked loop holds a current-starved ring VCO at the frequency where a
switched capacitor C_R, clocked at f/16, draws the current that two poly resistors allow. The two
resistors (res_high_po and res_generic_po) have temperature coefficients of the same sign, and
their difference R_eq = x/(1-x)·R1 − R2 cancels the first-order term at the right tap of the
V_REF string. After reset a successive-approximation search sets the 7-bit code of C_R against a
1 MHz reference and freezes it.

```
 trim[2:0] ──► vref ─────────── V_REF ──► (+) ota ──┬── vc ──► S/H ─► vco ──┬──► clk_out
                                                    │                        │
 vdda ── R1 ──┬── V_F ─────────────────────► (−)   C_INT + R_z          clockgen ÷16
              │                                     │                   phi1, phi2, samp
              └─────────────────────────────────────┘                        │
              R2                                                             │
              └── V_A ── C_H (copy of C_R, same code)                        │
                   └── SCR (phi1: V_A to C_R, phi2: C_R to ground) ◄─────────┘
 ref_clk, reset_n ──► namtick_cal (SystemVerilog, vddd) ◄── clk_out, ready
                      namtick_cal ──► code[6:0] ──► C_R and C_H, lock
```

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdda | supply | | oscillator supply, 1.5 to 1.95 V, removed in sleep |
| vddd | supply | | always-on supply of the logic, same level as vdda when awake |
| vss | ground | | common ground |
| ref_clk | input | vddd | 1 MHz reference, present only at power-on |
| reset_n | input | vddd | power-on reset, starts one search, which waits for ready |
| trim[2:0] | input | vdda | static tap of the V_REF string |
| clk_out | output | vdda | 16 MHz clock, 100 fF load |
| lock | output | vddd | high SETTLE reference cycles after the search has frozen a code whose count lies within tolerance; low while ready is low, and high again at wake after 1024 clk_out cycles |
| code[6:0] | output | vddd | frozen frequency code, held while vddd is up |

The search starts only once the bias has raised ready, which crosses into vddd through an
isolation buffer with a keeper and a two-flop synchroniser, so reset_n may be released before
vdda is up. The product's search then waits 1024 reference cycles, so a slow supply ramp has
ended before the first trial. If ready falls during the search, the window closes, the code
returns to 64 and the search starts over once ready is back, so a brown-out with the reference
present costs only time. A wake from sleep starts no search: the code is kept, and lock rises
again once clk_out has run 1024 cycles after ready.

Two supply ramps are bounded. The power-on ramp of vdda must last at most 2 ms, which the
product's wait of 1024 reference cycles after ready covers. A wake ramp must last at most 10 us,
the ramp on which start-up is run: the release timer's ramp detector holds the presets only
while vdda rises faster than about 0.1 V/us, so on a slower ramp the loop is let go before the
ramp ends. The wake count also outlasts a 20 us ramp (testbench case "wake on a ramp"), but
start-up on such a ramp was not run.

At power-up the loop starts from two presets. vc comes from a replica of the VCO's V-to-I, which
puts the VCO below its lock frequency at every corner, and the hold node V_A of the converter from
its own switched divider. The OTA is biased at ready but held at its balance point, and a release
timer lets go of the OTA and both presets only once the OTA has settled and the supply ramp has
ended, so the loop pulls in from below without overshoot. The whole power-up sequence (both
presets, the release timer and the ready crossing into vddd) is one cell,
`cells/namtick_startup.spice`. Once release is high it is latched until ready falls: the ramp
detector reaches the timer capacitor only through a switch that release opens, and a weak pfet
holds the capacitor at vdda, so a supply step after lock cannot re-engage the presets.

A supply step after lock still moves clk_out, because the VCO's V-to-I and its hold capacitor are
referred to vdda while vc is held by C_INT against V_F. Following a step would need another
architecture (the integrating capacitor referred to vdda, or a regulated ring supply), so vdda
should come from a quiet supply. The start-up bench measures the steps after its settled window;
its figures are in the results below.

The converter core is drawn in Magic (`layout/namtick_converter.tcl`), and every bench that uses
it simulates its extracted netlist (capacitance only). R1 is res_high_po at 1.41 um, a width the
kit's generator draws.

The trim tap follows one rule, in `benches/trim.py`, which every bench that locks the loop uses:
the tap whose k = x/(1-x) lies nearest the first-order temperature null
k_null = (R2(85 C) - R2(-40 C)) / (R1(85 C) - R1(-40 C)) of the converter's own resistors. R1 and
R2 are each taken from their own voltage drop and branch current, with V_F held by a source at
two levels, so the V_REF string and the presets' leakage do not enter the null. The rule picks
tap 6 at ss_cold, tap 3 at tt and tap 3 at ff_hot, and the converter is centred so that 16 MHz
lies about 3.6% inside the locked range at both ends (code 0 at ss_cold, code 127 at ff_hot).

V_REF comes from one res_high_po string of w = 8 (about 96 kOhm, 19 uA at 1.8 V), so about
27 kOhm lies behind the mux at the typical tap, and the OTA's input pair of pfet_01v8_lvt has
6000 um2 a side. The pair's offset spread, about 0.2 mV, is what sets the supply sensitivity
under mismatch; the wide string lets V_REF follow a 1 us supply ramp across the pair's gate
capacitance.

## Results

The last clean-clone run of `.ci/run` whose figures are given here was of commit fbccbb9, on 8
cores with nothing else running. It took 1814 s (30.2 minutes). `namtick_converter` ended SIGNOFF
PASS (DRC zero, LVS matched, step and span met). `namtick` ended SIGNOFF FAIL on one row that was
not on the pending list, `supply_sensitivity_mismatch`: 7 of 30 samples lay above 1 %/V (tt 0.163
to 1.403, ff_hot 0.292 to 1.455, ss_cold 0.242 to 0.867 %/V). That row is now on the pending list
with those figures. Every other row that has a bench was met in that run:
- function 0.97%, 0.086% and 0.80% at ss_cold, tt and ff_hot (codes 4, 56 and 115);
- startup_settle 26.65, 20.62 and 17.10 us, and startup_overshoot at most 1.05%;
- supply_step_release 0 at every corner;
- integrator_phase_margin at least 75 deg;
- tuning and range rows at the true taps.

The whole bench took 23.1 to 27.5 CPU minutes a corner. The table below is still the one of the
CI run of aab1198 and has not been redone from the run of fbccbb9.

Every bench that uses the converter simulates its extracted netlist (capacitance only) with the
other blocks on schematic transistors. The whole and startup benches run at reltol 1e-4 with a
0.5 ns step (trap), the other benches at reltol 1e-4. Margin is the least distance from a limit
over the corners and samples shown, negative where the row is missed.

| Row | Limit | ss_cold | tt | ff_hot | Unit | Margin | Source |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 2.5 | – | 0.1743 | – | % | 2.33 | schematic, converter extracted |
| function | ≤ 2.5 | 1.194 | 0.1743 | 1.252 | % | 1.25 | schematic, converter extracted |
| code_vs_model | ≤ 4 | – | – | – | steps | – | – |
| model_agreement | ≤ 0.3 | – | – | – | % | – | – |
| power | ≤ 120 | – | 58.16 | – | uW | 61.8 | schematic, converter extracted |
| calibration | ≥ 0.99 | – | – | – |  | – | – |
| startup_settle | ≤ 30 | 22.15 | 18.70 | 16.52 | us | 7.85 | schematic, converter extracted |
| startup_overshoot | ≤ 2 | 0.0031 | 0.0953 | 0.4703 | % | 1.53 | schematic, converter extracted |
| bias_startup | ≤ 2 | 0.5688 | 0 | 0 | us | 1.43 | schematic |
| temperature_coefficient | ≤ 250 | 52.95 | 51.79 | 62.25 | ppm/C | 188 | schematic, converter extracted |
| temperature_coefficient_stretch | ≤ 100 (stretch) | 52.95 | 51.79 | 62.25 | ppm/C | – | schematic, converter extracted |
| supply_sensitivity | ≤ 1 | 0.3481 | 0.5476 | 0.613 | %/V | 0.387 | schematic, converter extracted |
| supply_sensitivity_stretch | ≤ 0.5 (stretch) | 0.3481 | 0.5476 | 0.613 | %/V | – | schematic, converter extracted |
| supply_sensitivity_mismatch | ≤ 1 | 0.1455 to 0.3863 (8 of 10) | 0.1778 to 0.7648 | 0.1712 to 0.8361 | %/V | – | schematic, converter extracted |
| tuning_step_mismatch | ≤ 0.7 | – | 0.671 to 0.6816 | – | % | 0.0184 | schematic, converter extracted |
| integrator_phase_margin | ≥ 55 | 87.31 | 79.19 | 70.61 | deg | 15.6 | schematic |
| tuning_span | ≥ 30 | 30.57 | 30.35 | 30.09 | % | 0.0893 | schematic, converter extracted |
| tuning_step | ≤ 0.7 | 0.6853 | 0.6811 | 0.6862 | % | 0.0138 | schematic, converter extracted |
| tap_span | ≥ 5 | 5.262 | 5.255 | 5.251 | % | 0.251 | schematic |
| resistor_null | ≥ 0.28 and ≤ 0.4 | 0.3473 | 0.3373 | 0.3359 |  | 0.0527 | schematic, converter extracted |
| logic_bench | ≤ 0 | – | – | – |  | – | – |
| logic_reset | ≤ 0 | – | 0 | – |  | 0 | RTL in Icarus |
| flow_routing | ≤ 0 | – | – | – |  | – | – |
| flow_setup_slow | ≥ 0 | – | – | – | ns | – | – |
| flow_hold_slow | ≥ 0 | – | – | – | ns | – | – |
| flow_setup_fast | ≥ 0 | – | – | – | ns | – | – |
| flow_hold_fast | ≥ 0 | – | – | – | ns | – | – |
| search_waits_for_ready | ≤ 0 | – | 0 | – |  | 0 | RTL in Icarus |
| lock_waits_for_wake | ≤ 0 | – | 0 | – |  | 0 | RTL in Icarus |
| range_margin | ≥ 1 | 1.883 | 27.36 | 11.58 | % | 0.883 | schematic, converter extracted |
| clk_out_period_ripple | ≤ 1 | 0.1285 | 0.2407 | 0.4798 | % | 0.520 | schematic, converter extracted |
| phi1_whole_cycles | ≥ 6.99 and ≤ 7.01 | 6.997 | 6.995 | 6.995 |  | 0.00512 | schematic |
| converter_step | ≤ 0.7 | 0.6831 | 0.6819 | 0.6785 | % | 0.0169 | extracted |
| converter_span | ≥ 30 | 30.62 | 30.42 | 30.17 | % | 0.173 | extracted |

At ss_cold the whole bench froze code 1, at tt code 52 and at ff_hot code 92, each at its own
best tap (6, 3 and 5), with lock 133 to 134 us after the ramp. Every mismatch sample of the supply
bench that gave a figure lies within 1 %/V, but two samples at ss_cold gave none, because vc left
the integrator's range at the first probe of the lock-point search, so
`supply_sensitivity_mismatch` is not met in that run. The cause, found later, was the supply ramp
of the lock-point decks, and with the fix every sample at ss_cold gives a figure (design notes).
Rows without a figure wait for parts that are not built yet: the real-number model (`calibration`, `code_vs_model`, `model_agreement`), the bench around
it (`logic_bench`) and the OpenROAD flow (`flow_*`). `range_margin`, `clk_out_period_ripple`,
`phi1_whole_cycles`, `search_waits_for_ready` and `lock_waits_for_wake` are the project's own
rows, and `converter_step` and `converter_span` judge the drawn converter alone, with V_F held at
V_REF. Plots drawn by `doc/plots.py` from the same run are in `doc/plots/` (tuning range and
start-up at the three corners), with the layout.

## Using it

The project needs the `signoff` command on the PATH, with ngspice 45 (with d_cosim), Icarus
Verilog 13 and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off; its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on `signoff/pending`.

    make sim     # whole circuit with the search at tt: frequency, code and lock
    make test    # pytest, then signoff run on signoff/namtick.toml, then the pending list

`make signoff` runs `signoff run` on every configuration in `signoff/`: `namtick.toml` (the
specification's rows, kind models) and `namtick_converter.toml` (the drawn converter: DRC, LVS,
extraction and its own step and span rows, kind analog). `.ci/run` installs what the project
uses and calls `make test`.

Longer runs are make targets whose results are recorded in `doc/results/`:

| Target | What it records |
|---|---|
| `make tolerance-study` | the loop held at one code under candidate ngspice tolerances against reltol 1e-5 and 0.1 ns (`tolerance_study.txt`; the study behind today's settings is `tolerance_study.rst`) |
| `make whole-tight` | the whole bench at tt at its own tolerance set and at reltol 3e-5 with 0.25 ns (`whole_tight_tt.txt`; the recorded pair of runs is `whole_tight_tt.rst`) |
| `make code-step` | the frequency error in 4 us windows after a code step of 64 to 32 and back at tt, on held code lines (`code_step.txt`; the recorded run and the attempts are `code_step.rst`) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges (`crossings.rst`) |
| `make wake` | start-up at the kept codes 0 and 127 at ss_cold and ff_hot, as at a wake (`wake.rst`) |
| `make vco-curve` | the VCO tuning curve at ss_cold and ff_hot |
| `make layout layout-png` | the converter GDS under build/layout and its picture in `doc/plots/layout.png` |

`python3 doc/plots.py RUN/spec` redraws `doc/plots/tuning.png` and `startup.png` from the run
folders of a sign-off run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and namtick_core.spice, which joins them |
| layout/ | the Magic script of the converter core and the script that draws its picture |
| rtl/ | namtick_cal.sv, the search logic |
| benches/ | ngspice decks, their posts and the command benches |
| namtick/ | measure.py (raw files and clock measurements), spice.py (command-bench runs) and roots.py (lock-point search) |
| tests/ | pytest, Icarus testbenches, cases/ and the planted faults |
| signoff/ | namtick.toml, namtick_converter.toml, the locked limits and the pending list |
| doc/ | design review, design notes and recorded results |
| mk/ | make fragments for the logic, the layout and the VCO curve |
