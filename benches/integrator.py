#!/usr/bin/env python3
"""Loop gain of the OTA in its integrator at the corner's tap, by Tian's probe at the OTA output."""

from __future__ import annotations

import sys

from namtick.spice import Corner, SimulationError, measured, run
from trim import trim_point

CODE = 64

# res_high_po at w = 1 um: body sheet resistance, the length the model adds and its one head
SHEET = 317.7
EXTRA_LENGTH = 0.247
HEAD = 300.0
# range of the length search around the first length, wide enough for the resistor corners
SEARCH = (0.7, 1.4)
STEPS = 32


def first_length(resistance: float) -> float:
    """Length of a w = 1 um res_high_po for a resistance, at the nominal sheet."""
    return (resistance - HEAD) / SHEET - EXTRA_LENGTH


def body(tap: int, length: float) -> str:
    lines = [
        "vsup vdda 0 {vdd}",
        f".param rsc_length={length:.4f}",
    ]
    for bit in range(3):
        tie = "vdda" if (tap >> bit) & 1 else "0"
        lines.append(f"rtrim{bit} trim{bit} {tie} 10k")
    lines += [
        "* bias and V_REF at the corner's tap",
        "xbias vdda 0 ib ready readyb namtick_bias",
        "xvref vdda 0 trim0 trim1 trim2 vref namtick_vref",
        "* the presets' sources are off once ready is up, and only their leakage reaches the pins",
        "rpa vpre_a 0 1g",
        "rpc vpre_c 0 1g",
        "cready ready 0 20f",
        "creadyb readyb 0 20f",
        "",
        "* OTA and the Tian probe, voltage run then current run",
        "xota vdda 0 vref vf out ib ready readyb namtick_ota",
        "vprobe vc out dc 0 ac 0",
        "iprobe 0 out dc 0 ac 0",
        "xint vf vc cz 0 namtick_integrator",
        "* The integrator has no DC feedback, so 1 G across it (a pole near 8 Hz) gives it an",
        "* operating point.",
        "rdc vc vf 1g",
        "cwvc vc 0 50f",
        "",
        "* converter held in phi1 at the code",
        "rph1 phi1 vdda 1k",
        "rph1b phi1b 0 1k",
        "rph2 phi2 0 1k",
        "rph2b phi2b vdda 1k",
    ]
    for bit in range(7):
        tie = "vdda" if (CODE >> bit) & 1 else "0"
        lines.append(f"rcode{bit} code{bit} {tie} 1k")
    lines += [
        "xconv vdda 0 vf phi1 phi1b phi2 phi2b code0 code1 code2 code3 code4 code5 code6",
        "+ ready readyb vc vpre_a vpre_c namtick_converter",
        "* The switched capacitor has no small-signal model, so its mean resistance at lock stands",
        "* in for it on the converter's own switch node. R_eq balances R1 and R2, and the search",
        "* below trims the length so that vc sits at mid-supply.",
        "xrsc xconv.cr rsc_end 0 sky130_fd_pr__res_high_po w=1 l={rsc_length}",
        "vsense rsc_end 0 0",
        "",
        "* the VCO, tracking vc through its sample switch",
        "rsamp samp vdda 1k",
        "rsampb sampb 0 1k",
        "xvco vdda 0 vc samp sampb clk clk_out namtick_vco",
        "cclk clk 0 20f",
        "cout clk_out 0 100f",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* vc at mid-supply, by bisection on the resistor's length",
        "op",
        "let half = v(vdda) / 2",
        'set half = "$&half"',
        f"let lo = {SEARCH[0] * length:.4f}",
        f"let hi = {SEARCH[1] * length:.4f}",
        'set lo = "$&lo"',
        'set hi = "$&hi"',
        "alterparam rsc_length = $lo",
        "reset",
        "op",
        "let vc_short = v(out)",
        "print vc_short",
        "alterparam rsc_length = $hi",
        "reset",
        "op",
        "let vc_long = v(out)",
        "print vc_long",
        f"repeat {STEPS}",
        "  let mid = sqrt($lo * $hi)",
        '  set mid = "$&mid"',
        "  alterparam rsc_length = $mid",
        "  reset",
        "  op",
        "  if v(out) > $half",
        "    set lo = $mid",
        "  else",
        "    set hi = $mid",
        "  end",
        "end",
        "let vc_op = v(out)",
        "let vf_op = v(vf)",
        "let vref_op = v(vref)",
        "let r_sc_kohm = v(xconv.cr) / i(vsense) / 1000",
        "print vc_op vf_op vref_op r_sc_kohm",
        "",
        "* loop gain by Tian's formula",
        "alter vprobe ac=1",
        "alter iprobe ac=0",
        "ac dec 40 1 100meg",
        "let tv = -v(out) / v(vc)",
        "let adb = db(v(out) / (v(vref) - v(vf)))",
        "meas ac dc_gain_db find adb at=1",
        "set vrun = $curplot",
        "alter vprobe ac=0",
        "alter iprobe ac=1",
        "ac dec 40 1 100meg",
        "let tv = {$vrun}.tv",
        "let ti = -(i(vprobe) + 1) / i(vprobe)",
        "let t = (tv * ti - 1) / (tv + ti + 2)",
        "let tdb = db(t)",
        "let pm = 180 + 180 / pi * cph(t)",
        "meas ac crossover_hz when tdb=0 fall=last",
        "meas ac phase_margin_deg find pm at=crossover_hz",
        ".endc",
    ]
    return "\n".join(lines)


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    length = first_length(r_eq)
    log = run(corner.deck("Namtick integrator loop gain", body(tap, length), core=False),
              "integrator", corner.folder)

    # the search must end on vc at mid-supply, so the range has to straddle it
    half = corner.vdd / 2
    short, long = measured(log, "vc_short"), measured(log, "vc_long")
    if (short - half) * (long - half) >= 0:
        raise SimulationError(f"vc runs from {short:.3f} to {long:.3f} V over the search, "
                              f"not across {half:.3f} V")
    vc = measured(log, "vc_op")
    if abs(vc - half) > 0.05 * corner.vdd:
        raise SimulationError(f"vc ended at {vc:.3f} V, not at mid-supply")
    r_sc = measured(log, "r_sc_kohm")
    print(f"vc_op_v = {vc:.4f}")
    print(f"r_sc_kohm = {r_sc:.3f}")
    print(f"r_sc_over_r_eq = {r_sc / (r_eq / 1e3):.4f}")
    for name in ("dc_gain_db", "crossover_hz", "phase_margin_deg"):
        print(f"{name} = {measured(log, name):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"integrator: {error}", file=sys.stderr)
        sys.exit(1)
