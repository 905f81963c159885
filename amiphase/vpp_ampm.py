"""AM-PM of the staircase at every V_PP code, with the trimmed bias code, beside the code the trim applies."""

import dataclasses

from amiphase import fixture, measure, staircase, trim


def ampm_by_code(simulator, corner, codes, condition=None):
    """Staircase summary at each V_PP code, at the corner or at condition (supply, temperature)."""
    vdd = condition[0] if condition else corner.vdd
    summaries = {}
    for code in trim.VPP_CODES:
        path = staircase.run_transient(simulator, corner, dataclasses.replace(codes, vpp_code=code), condition)
        # A code whose staircase does not bracket compression has no AM-PM; the others still count.
        try:
            summaries[code] = measure.measure_staircase(path, vdd, len(fixture.LEVELS_DBM))[2]
        except measure.MeasureError as error:
            print(f"code {code} gave no figures: {error}")
    return summaries


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)

    summaries = ampm_by_code(simulator, corner, codes)
    for code, summary in summaries.items():
        print(f"ampm_code{code}_deg = {summary.ampm_deg:.4f}")
        print(f"gain_code{code}_db = {summary.gain_db:.4f}")
        print(f"op1db_code{code}_dbm = {summary.op1db_dbm:.4f}")

    ampm = {code: summary.ampm_deg for code, summary in summaries.items()}
    if codes.vpp_code not in ampm:
        raise measure.MeasureError(f"the applied code {codes.vpp_code} gave no figures")
    best = min(ampm, key=ampm.get)
    print(f"best_vpp_code = {best}")
    print(f"applied_minus_best_deg = {ampm[codes.vpp_code] - ampm[best]:.4f}")
    return 0


if __name__ == "__main__":
    fixture.run_command("vpp ampm", main)
