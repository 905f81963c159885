"""The V_PP code the trim and table apply at a corner, beside the tap of flattest gate C(V) there."""

from amiphase import fixture, trim, vpp_table


def main():
    corner = fixture.Corner()
    simulator, codes = trim.trimmed(corner)

    _, taps, grep = vpp_table.sweep_taps(simulator, corner.vdd, corner.temp, codes.bias_code)
    vpp_table.load_gate_deck(simulator, corner)
    best = vpp_table.flattest_code(simulator, corner.vdd, corner.temp, taps, grep)
    print(f"vpp_applied_v = {taps[codes.vpp_code]:.4f}")
    print(f"vpp_flattest_v = {taps[best]:.4f}")
    print(f"alignment_taps = {abs(codes.vpp_code - best)}")
    return 0


if __name__ == "__main__":
    fixture.run_command("alignment", main)
