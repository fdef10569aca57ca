# Namtick

Namtick is a self-calibrating 16 MHz RC frequency reference for a low-power radio SoC on SKY130.
It clocks the radio for the first few hundred microseconds of each wake-up, before the crystal
settles. A frequency-locked loop holds a current-starved ring VCO at the frequency where a
switched capacitor C_R, clocked at f/16, draws the current that two poly resistors allow. The two
resistors (res_high_po and res_generic_po) have temperature coefficients of the same sign, and
their difference R_eq = x/(1-x)·R1 − R2 cancels the first-order term at the right tap of the
V_REF string. After reset a successive-approximation search sets the 7-bit code of C_R against a
1 MHz reference and freezes it. The datasheet for SoC integrators is `doc/datasheet.rst`.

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

At power-up the loop starts from presets. vc is held at vdda less the drop of six lvt pfet diodes,
which follows vdda with a slope near one, and a ramp detector raises it by about 30 mV while vdda
rises, because the VCO's bias lags a rising supply and the ring then runs faster than at the same
vc on a settled supply. The hold node V_A of the converter comes from its own switched divider, and
C_INT's far plate is held at V_REF, so the charge that the ramp puts on C_INT leaves through the
string instead of through V_F. The OTA is biased at ready but held at its balance point, and a
release timer lets go of the OTA and every preset once the OTA has settled and the supply ramp has
ended. At the twelve crossings of process, supply and temperature the highest divider cycle
comes after release, the overshoot is at most 1.78% (tt, 85 C, 1.95 V) and settling takes at most
29.49 us (ss, -40 C, 1.5 V), in the `make startup-crossings` run of commit 5c5cef6 (schematic,
converter extracted, `doc/results/startup_crossings.rst`). The whole power-up sequence (the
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
lies inside the locked range at both ends, by 3.1% at code 0 at ss_cold and 4.0% at code 127 at
ff_hot (`range_margin` in the run below).

V_REF comes from one res_high_po string of w = 8 (about 96 kOhm, 19 uA at 1.8 V), so about
27 kOhm lies behind the mux at the typical tap, and the OTA's input pair of pfet_01v8_lvt has
6000 um2 a side. The pair's offset spread, about 0.2 mV, is what sets the supply sensitivity
under mismatch; the wide string lets V_REF follow a 1 us supply ramp across the pair's gate
capacitance.

## Real-number model

`model/namtick_model.sv` is the analog core in SystemVerilog reals, run in Icarus with the same
`rtl/namtick_cal.sv`. Once a divider cycle the converter's charge balance gives the charge that
C_R carries away from V_F: V_A charges from V_F through R2, by C_H and C_R together for the seven
cycles of phi1 (which starts by sharing C_H's charge with the empty C_R) and by C_H alone for the
other nine, and the periodic V_A at the end of phi1 times C_R is that charge. R1 feeds
(vdda - V_F)/R1 for sixteen periods, with V_F = x·vdda plus the OTA's offset. The difference moves
vc over C_INT, and the VCO takes the new vc for the next cycle, as its sample-and-hold does. The
frequency at a code is therefore where the charge balance holds, and the loop's speed follows from
C_INT, the converter's slope and the VCO's gain.

Every parameter comes from short transistor runs that the bench makes at its own corner
(`model/params.py`), never from another bench's folder. One ngspice session (`model/blocks.py`)
takes R1 from the converter's own supply current and R2 from the rest of V_F's current at a forced
V_F, the string's eight tap ratios from one operating point, the OTA's offset as a follower, C_R
and C_H at code 0 and at each bit alone from small-signal runs of the extracted converter at
1 kHz, and C_INT. A second run holds the VCO at five control levels for its tuning curve. The
charge balance with these figures alone lies below the transistors' lock points, more so at high
codes, because the OTA holds only the mean of V_F and V_F sags while C_R takes its
share. The model carries that sag during phi1 as two parameters, its share at C_R(0) and its
growth with C_R, and the whole bench fits them to lock points of the converter, OTA and
integrator at codes 0 and 127 (`benches/lockpoint.py`). With the parameters of a whole-bench run
at tt (`signoff sim ... whole --corner tt` on the tree of f2079a8), the unfitted charge balance
read 0.533% low at code 0 and 1.101% low at code 127 against the tuning bench's lock points of the
CI run of d7a5d0b, and the fitted model lies within 0.054% of them at all 16 codes that the bench
runs.

The whole bench runs the model's search with the transistor run's timing (4 us settling and
windows) beside the transistor run, prints `code_error_steps` against the transistors' frozen
code and `model_error_pct`, the model's frequency at that code against the transistors' frozen
frequency. The `model_cal` bench runs one mismatch sample: its own session of block runs, the tap
rule on that sample's R1 and R2, then the product's search (16 us settling, 64 us windows) and the
frequency over one 64 us window at the same condition. It prints `within` and `error_pct`. It runs
no lock points, so its sag is zero and its absolute frequency lies up to about 1% low, which moves
the code and not the calibrated error. The `model_ramp` bench runs the product's search on a 1 ms
supply ramp and on a settled supply at tt and ff_hot and prints the difference of the two codes.

`tests/logic/tb_namtick_model.sv` runs the search logic against the model with the product
timing and prints its failures (row `logic_bench`). It puts each target at a fractional code on
the model's own curve (3.95, 3.25, 0.3, 0.75, 126.7 and 126.25) and covers late ready, brown-outs,
reset during a search, a stopped reference, a VCO that stops inside a window, the later lock, a
1 ms ramp, and sleep and wake with the code kept. Its parameters are a tt block run, typed into
`tests/cases/model_tt.params`.

## Search logic through OpenROAD

`flow/run.py` takes `namtick_cal` with its product parameters through the stock
OpenROAD-flow-scripts flow on sky130hd (`flow/config.mk`, `flow/constraint.sdc`) and prints the
violations left after detailed routing, the worst setup and hold slack at each Liberty corner and
the logic's power. The slacks come from OpenSTA on the routed design with its parasitics, one
corner at a time, with a 5% derate early and late. The slow corner is ss_n40C_1v44, below the
1.5 V supply and slower there than the hot view, and the fast one ff_n40C_1v95, where hold is
tightest. vco_clk is constrained at 80 MHz, above the 64.5 MHz that the VCO reaches at ff_hot,
and ref_clk at 1 MHz. The crossings between them and the asynchronous reset_n and ready are each
bounded by one VCO period with their hold checks dropped. The logic draws about 32 uW at tt with
the search frozen and vco_clk at 16 MHz, almost all of it in vco_clk's tree and the VCO-domain
flops' clock pins; the power row measures vdda alone, so the datasheet adds it. The flow's own
`make lvs` fails as installed and is not used, so the routed GDS is not checked against its
netlist.

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 175393c, on 8 cores with
nothing else running but a sampler of /proc, which took 3489 s (58.2 minutes), over the 45 minutes
that CI must stay under (see CI time below). Both configurations ended SIGNOFF PASS: `namtick` with
all 36 of its spec items met and both faults caught, and `namtick_converter` with DRC zero, LVS
matched and its step and span met on the extracted layout. pytest passed 202 tests. The project's
own open items on `signoff/pending` carry no colon and are not checks of the sign-off.

The model's search froze a code two steps from the transistors' at ss_cold and at tt and one step
away at ff_hot, and its frequency at the transistors' code lay within 0.19% (ss_cold), 0.015% (tt)
and 0.012% (ff_hot) of theirs. All 400 calibration samples (200 at each of -40 and 85 C at
ss_cold) lay within 0.6%. The logic bench around the model counted no failure, and the routed logic
met both Liberty corners with 0.196 ns of least slack (hold at the fast corner).

The whole bench froze code 2 at ss_cold, 52 at tt and 114 at ff_hot, on taps 6, 3 and 3, with
lock 88.0, 87.0 and 87.0 us into the run. Power with the search frozen is 86.8 uW at tt. Start-up
settles in 29.49 us at ss_cold against a limit of 30, and the four start-up rows at the crossings
of supply and temperature settle by 23.07 us with at most 0.44% of overshoot. The rows nearest
their limits are `tuning_span` at ff_hot (30.01% against at least 30), `converter_step` at ss_cold
(0.6936% against at most 0.7) and `startup_settle` at ss_cold.
After lock, a step of vdda by 50 mV in 100 ns at tt moves the 16-period frequency by +9.75%
(up) and -8.30% (down), and it is back within 0.6% 5.23 and 5.58 us later; steps of 0.3 V in
1 us moved it by +70.6% and -49.4% at ss_cold, -56.0% and +60.0% at tt and -37.0% and +36.5% at
ff_hot, and release fell in none of them (`startup` bench). vdda should therefore come from a
quiet supply.

The table is printed by `python3 doc/results_table.py RUN/build/signoff` from the values that
signoff wrote in that run. Every bench that uses the converter simulates its extracted netlist
(capacitance only) with the other blocks on schematic transistors; signoff calls such a run
"schematic", "layout" is the drawn converter alone, and "configured" marks the project's own
command benches (the null deck and the logic testbenches). The whole and startup benches run at
reltol 1e-4 with a 0.5 ns step (trap), the others at reltol 1e-4. A range in a cell is over the
mismatch samples, whose count follows it. Margin is the least distance from a limit over all
values shown.

| Row | Limit | ss_cold | tt | ff_hot | Unit | Margin | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 2.5 | – | 1.619 | – | % | 0.8809 | schematic |
| function | ≤ 2.5 | 1.861 | 1.619 | 0.6992 | % | 0.639 | schematic |
| code_vs_model | ≤ 4 | 2 | 2 | 1 | steps | 2 | schematic |
| model_agreement | ≤ 0.3 | 0.1931 | 0.0145 | 0.0124 | % | 0.1069 | schematic |
| power | ≤ 120 | – | 86.76 | – | uW | 33.24 | schematic |
| calibration | ≥ 0.99 | 1 to 1 (2) | – | – |  | 0.01 | schematic |
| startup_settle | ≤ 30 | 29.49 | 18.99 | 19.17 | us | 0.5089 | schematic |
| startup_overshoot | ≤ 2 | 1.139 | 0.2959 | 1.296 | % | 0.7045 | schematic |
| bias_startup | ≤ 2 | 0.5691 | 0 | 0 | us | 1.431 | schematic |
| temperature_coefficient | ≤ 250 | 71.76 | 68.45 | 66.34 | ppm/C | 178.2 | schematic |
| temperature_coefficient_stretch | ≤ 100 (stretch) | 71.76 | 68.45 | 66.34 | ppm/C | – | schematic |
| supply_sensitivity | ≤ 1 | 0.4174 | 0.5036 | 0.5455 | %/V | 0.4545 | schematic |
| supply_sensitivity_stretch | ≤ 0.5 (stretch) | 0.4174 | 0.5036 | 0.5455 | %/V | – | schematic |
| supply_sensitivity_mismatch | ≤ 1 | 0.2984 to 0.8288 (10) | 0.3496 to 0.8335 (10) | 0.4483 to 0.8836 (10) | %/V | 0.1164 | schematic |
| tuning_step_mismatch | ≤ 0.7 | – | 0.6826 to 0.6826 (5) | – | % | 0.0174 | schematic |
| integrator_phase_margin | ≥ 55 | 101 | 88.88 | 78.54 | deg | 23.54 | schematic |
| tuning_span | ≥ 30 | 30.48 | 30.25 | 30.01 | % | 0.0103 | schematic |
| tuning_step | ≤ 0.7 | 0.6892 | 0.6826 | 0.677 | % | 0.0108 | schematic |
| tap_span | ≥ 5 | 5.31 | 5.302 | 5.299 | % | 0.2987 | schematic |
| resistor_null | ≥ 0.28 and ≤ 0.4 | 0.3472 | 0.3372 | 0.3358 |  | 0.05279 | configured |
| logic_bench | ≤ 0 | – | 0 | – |  | 0 | configured |
| logic_reset | ≤ 0 | – | 0 | – |  | 0 | configured |
| flow_routing | ≤ 0 | – | 0 | – |  | 0 | configured |
| flow_setup_slow | ≥ 0 | – | 0.6347 | – | ns | 0.6347 | configured |
| flow_hold_slow | ≥ 0 | – | 0.6233 | – | ns | 0.6233 | configured |
| flow_setup_fast | ≥ 0 | – | 10.29 | – | ns | 10.29 | configured |
| flow_hold_fast | ≥ 0 | – | 0.1964 | – | ns | 0.1964 | configured |
| search_waits_for_ready | ≤ 0 | – | 0 | – |  | 0 | configured |
| lock_waits_for_wake | ≤ 0 | – | 0 | – |  | 0 | configured |
| range_margin | ≥ 1 | 3.074 | 26.21 | 4.038 | % | 2.074 | schematic |
| clk_out_period_ripple | ≤ 1 | 0.3336 | 0.2272 | 0.4538 | % | 0.5462 | schematic |
| phi1_whole_cycles | ≥ 6.99 and ≤ 7.01 | 6.997 | 6.995 | 6.995 |  | 0.00512 | schematic |
| supply_step_release | ≤ 0 | 0 | 0 | 0 |  | 0 | schematic |
| startup_settle_high_supply | ≤ 30 | 20.47 to 22.75 (2) | – | – | us | 7.251 | schematic |
| startup_overshoot_high_supply | ≤ 2 | 0.3913 to 0.436 (2) | – | – | % | 1.564 | schematic |
| startup_settle_hot_low_supply | ≤ 30 | 23.07 | 18.25 | – | us | 6.929 | schematic |
| startup_overshoot_hot_low_supply | ≤ 2 | 0.2503 | 0.3294 | – | % | 1.671 | schematic |
| ramp_code_kept | ≤ 0 | – | 0 | 0 | steps | 0 | schematic |
| converter_step | ≤ 0.7 | 0.6936 | 0.6851 | 0.6784 | % | 0.0064 | layout |
| converter_span | ≥ 30 | 30.62 | 30.42 | 30.17 | % | 0.1745 | layout |

`calibration` is the mean of each temperature's 200 samples, both 1, from the model with its
parameters from each sample's own block runs. `code_vs_model` and `model_agreement` compare the
model with the whole bench's transistors at the same corner and tap, and the flow rows come from
OpenSTA on the routed logic ("configured" in the table). `range_margin`, `clk_out_period_ripple`,
`phi1_whole_cycles`, `search_waits_for_ready`, `lock_waits_for_wake`, `supply_step_release`,
`ramp_code_kept` and the four start-up rows at the crossings (`startup_settle_high_supply`,
`startup_overshoot_high_supply`, `startup_settle_hot_low_supply` and
`startup_overshoot_hot_low_supply`, run by the `startup_crossing` bench with vddd at the level of
vdda) are the project's own rows, and `converter_step` and `converter_span` judge the
drawn converter alone, with V_F held at V_REF. Plots drawn by `doc/plots.py` from the same run are
in `doc/plots/`, with the layout.

### Time of each bench

The wall and CPU minutes of each bench in the same run, printed by
`python3 doc/bench_times.py table`, from samples of /proc taken every 2 s by
`python3 doc/bench_times.py watch` beside the run. A bench is a folder of the run; its CPU time
sums its ngspice, Magic and Netgen processes. Processes shorter than 2 s and the Python of the
command benches are not counted, and neither are pytest, which ran beside the sign-off, nor the
OpenROAD flow's processes.

| Bench | Wall minutes | CPU minutes |
|---|---|---|
| namtick/spec/whole | 33.8 | 92.3 |
| namtick/spec/startup | 32.5 | 79.1 |
| namtick/spec/startup_crossing | 17.8 | 65.7 |
| namtick/spec/supply | 25.0 | 48.7 |
| namtick/spec/tuning | 14.0 | 44.3 |
| namtick_converter/spec/converter | 5.6 | 8.7 |
| namtick/spec/model_cal | 6.6 | 6.9 |
| namtick/spec/tc | 3.0 | 3.7 |
| namtick/spec/clockgen | 1.9 | 2.9 |
| namtick/spec/bias | 0.5 | 0.8 |
| namtick/faults/bias_startup_dead | 0.5 | 0.8 |
| namtick_converter/drc | 0.8 | 0.7 |
| namtick/spec/integrator | 0.5 | 0.4 |
| namtick_converter/faults/layout_bit0_pair | 0.3 | 0.3 |
| namtick/cells/namtick_converter | 0.3 | 0.3 |
| namtick_converter/cells/namtick_converter | 0.3 | 0.3 |
| namtick/spec/model_ramp | 0.1 | 0.1 |
| namtick/spec/flow | 2.4 | 0.0 |
| namtick/spec/resistors | 0.0 | 0.0 |
| namtick/spec/taps | 0.0 | 0.0 |
| all | 58.0 | 355.8 |

The sign-off's simulations took 355.8 CPU minutes in this run. The whole bench took 28.9, 30.9
and 33.8 CPU minutes at ss_cold, tt and ff_hot (ngspice's own analysis time), and the start-up
bench 19.3, 32.4 and 27.7. The start-up bench now simulates 60 us before its supply steps, and the
four `startup_crossing` runs took 15.3 to 17.4 CPU minutes each. The calibration samples took about
6.6 minutes on the cores left beside the whole bench; most of their runs last under 2 s and are
missing from the table.

### CI time

Three clean-clone CI runs with the model, the logic bench and the flow all ended green and all
took longer than 45 minutes: 2704 s on 4a7d12e, 2794 s on 6f091c7 (one OpenBLAS thread a process,
shorter VCO runs in the calibration samples, pytest beside the sign-off) and 2908 s on 8d27164,
which also split the tuning bench into two chains side by side and was reverted, since the extra
processes slowed the whole bench to 43.6 minutes of wall time. The run of 175393c took 3489 s and
355.8 CPU minutes of simulation against 293.2 in the run of 6f091c7, most of the difference in the
start-up rows at the crossings (65.7 CPU minutes) and the start-up bench's longer window. CI's time stays on the pending list as `ci-time`.

## Using it

The project needs the `signoff` command on the PATH, with ngspice 45 (with d_cosim), Icarus
Verilog 13, the SKY130 kit under `$PDK_ROOT`, and OpenROAD, Yosys and the OpenROAD flow scripts
under `$FLOW_HOME` for the logic's flow. `signoff` is the project's sign-off; its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on `signoff/pending`.

    make sim     # whole circuit with the search at tt: frequency, code and lock
    make test    # pytest beside signoff run on every configuration, then the pending list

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
| `make startup-crossings` | start-up at code 64 at the twelve crossings of process, supply and temperature (`startup_crossings.rst`) |
| `make wake` | start-up at the kept codes 0 and 127 at ss_cold and ff_hot, as at a wake (`wake.rst`) |
| `make vco-curve` | the VCO tuning curve at ss_cold and ff_hot |
| `make layout layout-png` | the converter GDS under build/layout and its picture in `doc/plots/layout.png` |
| `make flow` | the OpenROAD flow of the search logic into build/flow, with its slacks and power |
| `make logic-model` | the search logic against the real-number model in Icarus, with its failures |

`python3 doc/plots.py RUN/spec` redraws the plots in `doc/plots/` (tuning range, start-up,
frequency against temperature and supply, and the calibration histogram) from the run folders of a
sign-off run, and `python3 doc/datasheet_table.py RUN --run NAME` prints the datasheet's electrical
table from its values.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and namtick_core.spice, which joins them |
| layout/ | the Magic script of the converter core and the script that draws its picture |
| rtl/ | namtick_cal.sv, the search logic |
| model/ | the real-number model, its block runs and parameters, and the testbench of its search |
| flow/ | the OpenROAD flow's configuration, SDC and the script that runs it |
| benches/ | ngspice decks, their posts and the command benches |
| namtick/ | measure.py (raw files and clock measurements), spice.py (command-bench runs) and roots.py (lock-point search) |
| tests/ | pytest, Icarus testbenches, cases/ and the planted faults |
| signoff/ | namtick.toml, namtick_converter.toml, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and recorded results |
| mk/ | make fragments for the logic, the flow, the layout and the VCO curve |
