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
| lock | output | vddd | high SETTLE reference cycles after the search has frozen a code whose count lies within tolerance; low while ready is low, and high again at wake after 2048 clk_out cycles |
| code[6:0] | output | vddd | frozen frequency code, held while vddd is up |

The search starts only once the bias has raised ready, which crosses into vddd through an
isolation buffer with a keeper and a two-flop synchroniser, so reset_n may be released before
vdda is up. The product's search then waits 1024 reference cycles, so a slow supply ramp has
ended before the first trial. A wake from sleep starts no search: the code is kept, and lock
rises again once clk_out has run 2048 cycles.

The converter core is drawn in Magic (`layout/namtick_converter.tcl`), and every bench that uses
it simulates its extracted netlist (capacitance only). R1 is res_high_po at 1.41 um, a width the
kit's generator draws. Each locking bench finds the corner's best tap of the V_REF string itself,
from the converter's own temperature null.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit a4b35b4 (`signoff run
signoff/namtick.toml`), on schematic transistors with estimated wire loads. Nothing is drawn or
extracted yet. That run took about 72 minutes on 8 cores. Its circuits and benches are the ones
here; since then the start-up bench has a 60-minute time-out, and the docs and pending reasons
have changed. A later run on a clean clone of commit 6047cf2 ended SIGNOFF OPEN (every failed row
on `signoff/pending` with its reason) and printed the same figures for every failed row and both
stretch rows; its passing figures were not compared with this table. It took 95 minutes, with
other simulations sharing the machine. The whole bench ran at reltol 1e-3 (see the pending list);
every other bench ran at reltol 1e-4.

| Row | Limit | ss_cold | tt | ff_hot | Unit |
|---|---|---|---|---|---|
| function_tt | ≤ 2.5 | – | 1.183 | – | % |
| function | ≤ 2.5 | 0.2366 | 1.183 | 0.8671 | % |
| code_vs_model | ≤ 4 | – | – | – | steps |
| model_agreement | ≤ 0.3 | – | – | – | % |
| power | ≤ 120 | – | 63.74 | – | uW |
| calibration | ≥ 0.99 | – | – | – |  |
| startup_settle | ≤ 30 | 23.79 | 23.76 | 22.36 | us |
| startup_overshoot | ≤ 2 | 3.859 | 85.78 | 138.9 | % |
| bias_startup | ≤ 2 | 0.5668 | 0 | 0 | us |
| temperature_coefficient | ≤ 250 | 54.74 | 51.07 | 53.44 | ppm/C |
| temperature_coefficient_stretch | ≤ 100 (stretch) | 54.74 | 51.07 | 53.44 | ppm/C |
| supply_sensitivity | ≤ 1 | 0.1746 | 0.517 | 0.4954 | %/V |
| supply_sensitivity_stretch | ≤ 0.5 (stretch) | 0.1746 | 0.517 | 0.4954 | %/V |
| integrator_phase_margin | ≥ 55 | 79.55 | 77.39 | 75.18 | deg |
| tuning_span | ≥ 30 | 30.23 | 30.4 | 30.36 | % |
| tuning_step | ≤ 0.7 | 0.6812 | 0.6838 | 0.6831 | % |
| tap_span | ≥ 5 | 5.262 | 5.255 | 5.251 | % |
| resistor_null | ≥ 0.28 and ≤ 0.4 | 0.35 | 0.3393 | 0.3371 |  |
| logic_bench | ≤ 0 | – | – | – |  |
| logic_reset | ≤ 0 | – | 0 | – |  |
| flow_routing | ≤ 0 | – | – | – |  |
| flow_setup_slow | ≥ 0 | – | – | – | ns |
| flow_hold_slow | ≥ 0 | – | – | – | ns |
| flow_setup_fast | ≥ 0 | – | – | – | ns |
| flow_hold_fast | ≥ 0 | – | – | – | ns |
| search_waits_for_ready | ≤ 0 | – | 0 | – |  |
| clk_out_period_ripple | ≤ 1 | 0.0953 | 0.4259 | 2.294 | % |
| phi1_whole_cycles | ≥ 6.99 and ≤ 7.01 | 6.997 | 6.998 | 6.998 |  |

Rows without a figure wait for parts that are not built yet: the real-number model
(`calibration`, `code_vs_model`, `model_agreement`), the bench around it (`logic_bench`) and the
OpenROAD flow (`flow_*`). The last three rows are the project's own, from the second review of the
plan. Plots drawn by `doc/plots.py` from the same run are in `doc/plots/` (tuning range and
start-up).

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
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges (`crossings.rst`) |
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
