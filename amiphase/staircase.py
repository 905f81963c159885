"""Trim, then one transient of six power levels, measured by DFT."""

import argparse
import dataclasses

from amiphase import fixture, measure, trim

# Node pairs across each device, inside the IP top (XDUT) and its core (XCORE)
CORE = "xdut.xcore"
HV_PAIRS = [
    ("outp", "casp"), ("outp", "vcasp"), ("vcasp", "casp"),
    ("outn", "casn"), ("outn", "vcasn"), ("vcasn", "casn"),
]
LV_PAIRS = [
    ("casp", None), ("inp", None), ("inp", "casp"), ("inp", "vpp"),
    ("casn", None), ("inn", None), ("inn", "casn"), ("inn", "vpp"),
]
NODES = {
    "outp": "xdut.outp", "outn": "xdut.outn", "inp": "xdut.inp", "inn": "xdut.inn",
    "vcasp": "xdut.vcasp", "vcasn": "xdut.vcasn", "vpp": "xdut.vpp",
    "casp": f"{CORE}.casp", "casn": f"{CORE}.casn",
}
SAVED = ["v(source)", "v(rfin)", "v(rfout)", "i(vvdd)", *(f"v({node})" for node in NODES.values())]

# The six levels run on the trapezoidal rule with the step held at its limit. Truncation-error
# control shortened the step as the drive rose and gave each level its own phase error, and
# Gear's damping of the networks read AM-PM 0.13 deg low at ff_cold even at 100 steps a cycle.
# The trim's idle transients stay on Gear.
HELD_STEP = "method=trap trtol=1000"


def run_transient(simulator, corner, codes, condition=None, max_step=fixture.MAX_STEP, att_code=0):
    """The six levels at the corner, or at condition (supply, temperature) of the corner's process."""
    vdd, temperature = condition or (corner.vdd, corner.temp)
    trim.apply(simulator, temperature, vdd=vdd, bcode=codes.bias_code, vcode=codes.vpp_code, acode=att_code, drive=1)
    simulator.command(f"option {HELD_STEP}")
    simulator.command("save " + " ".join(SAVED))
    # a quarter cycle past the last level, so rounding of the stop time never cuts its window
    simulator.command(f"tran 1p {fixture.stop_time() + 0.25 / measure.F0:.6e} 0 {max_step:.4e}")
    simulator.command("let source = v(source)")
    simulator.command("let rfin = v(rfin)")
    simulator.command("let rfout = v(rfout)")
    simulator.command("let idd = -i(vvdd)")
    for name, node in NODES.items():
        simulator.command(f"let {name} = v({node})")
    simulator.command("set wr_singlescale")
    simulator.command("set wr_vecnames")
    path = corner.folder / "amiphase_staircase.txt"
    names = " ".join(["source", "rfin", "rfout", "idd", *NODES])
    simulator.command(f"wrdata {path} {names}")
    return path


def stepped_codes(codes, bias_step=0, vpp_step=0):
    """Codes moved from the applied ones, clamped to each code's range."""
    bias = min(max(codes.bias_code + bias_step, min(trim.BIAS_CODES)), max(trim.BIAS_CODES))
    vpp = min(max(codes.vpp_code + vpp_step, min(trim.VPP_CODES)), max(trim.VPP_CODES))
    return dataclasses.replace(codes, bias_code=bias, vpp_code=vpp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amiphase.staircase")
    parser.add_argument("--steps-per-cycle", type=float, default=fixture.STEPS_PER_CYCLE,
                        help="time steps in one carrier cycle")

    # MARGIN CASES
    parser.add_argument("--bias-step", type=int, choices=(-1, 0, 1), default=0,
                        help="bias code applied one step from the trimmed one")
    parser.add_argument("--vpp-step", type=int, choices=(-1, 0, 1), default=0,
                        help="V_PP code applied one step from the table's")
    parser.add_argument("--att-code", type=int, choices=range(4), default=0,
                        help="attenuator state, with every level raised by its nominal loss")
    parser.add_argument("--level-shift", type=float, default=0.0,
                        help="dB added to every level, for a case that compresses past the top one")
    parser.add_argument("--trap-resistance", type=float, default=1.0,
                        help="XTRAPR resistance, times its own")
    parser.add_argument("--trap-capacitance", type=float, default=1.0,
                        help="XTRAPC1 and XTRAPC2 capacitance, times their own")
    parser.add_argument("--gate-coupling", type=float,
                        help="KGATE coupling in place of the netlist's")
    args = parser.parse_args(argv)
    corner = fixture.Corner()
    fixture.termination_view(corner, args.trap_resistance, args.trap_capacitance, args.gate_coupling)
    levels_dbm = [level + args.level_shift for level in fixture.attenuated_levels(args.att_code)]
    simulator, codes = trim.trimmed(corner, fixture.staircase_terminations(levels_dbm))
    cpu_trim = fixture.cpu_seconds()

    if args.bias_step or args.vpp_step:
        codes = stepped_codes(codes, args.bias_step, args.vpp_step)
        print(f"bias_code_applied = {codes.bias_code}")
        print(f"vpp_code_applied = {codes.vpp_code}")
    if args.att_code:
        print(f"att_code = {args.att_code}")
    if levels_dbm != fixture.LEVELS_DBM:
        print(f"levels: {', '.join(f'{level:g}' for level in levels_dbm)} dBm available")

    path = run_transient(simulator, corner, codes, max_step=1 / (args.steps_per_cycle * measure.F0),
                         att_code=args.att_code)
    wave, levels, summary = measure.measure_staircase(path, corner.vdd, len(levels_dbm), extra=list(NODES))

    for index, level in enumerate(levels):
        print(
            f"level{index}: pavs {level.pavs_dbm:.2f} dBm, pin {level.pin_dbm:.2f} dBm, pout {level.pout_dbm:.2f} dBm, "
            f"gain {level.gain_db:.2f} dB, pdc {level.pdc_mw:.2f} mW, pae {level.pae_pct:.1f} %, phase {level.phase_deg:.2f} deg"
        )
    figures = {
        "op1db_dbm": summary.op1db_dbm,
        "gain_db": summary.gain_db,
        "pae_op1db_pct": summary.pae_op1db_pct,
        "ampm_deg": summary.ampm_deg,
        "pdc_op1db_mw": summary.pdc_op1db_mw,
        "psat_dbm": summary.psat_dbm,
        "peak_hv_v": measure.peak_difference(wave, HV_PAIRS),
        "peak_lv_v": measure.peak_difference(wave, LV_PAIRS),
    }
    fixture.print_figures(figures, {"cpu_trim_s": cpu_trim})
    return 0


if __name__ == "__main__":
    fixture.run_command("staircase", main)
