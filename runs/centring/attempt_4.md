# Centring attempt 4: the network of attempt 3 with the 125 fF capacitor (kept)

The input network of attempt 3 with the neutralising capacitors left at 9 x 9 um, so pa_core and
its layout are unchanged. This is the committed design.

| Part | Before | Now |
|---|---|---|
| Series tap (XCSERIES) | 26.04 um, 1.02 pF | 31.82 um, 1.52 pF |
| Shunt tap (XCSHUNT) | 7.72 um, 91 fF | 23.09 um, 0.80 pF |
| Gate winding, each half (LGATEP, LGATEN) | 3.118 nH, 8.605 ohm | 2.193 nH, 5.769 ohm |
| Coupling of the halves (KGATE) | 0.8 | 0.7157 |
| Coupling to the primary (KBALUNP, KBALUNN) | 0.759 | 0.674 |
| Neutralising capacitors (XCNP, XCNN) | 9 um, 123 fF | unchanged |

The winding keeps Q 10 and 0.62 nH of common-mode leakage a half. Freeing the primary
inductance as well (probe, four corners) moved the worst figures by less than 0.2 dB.

## Small signal

`signoff sim signoff/amiphase.toml sparam sparam_prelayout --corner CORNER -j 2 --out build/a1_CORNER`,
one corner at a time, on commit 3cfa3e4 with the values above in netlist/in_resonator.spice
(committed as 40c541c, which repeats the tt figures). Extracted core and its stand-in (the
extracted netlist with pre_layout = 1), each trimmed at its corner. S11 and S21 at 2.44 GHz in dB,
mu the least from 0.1 to 10 GHz, and the in-band least from 0.5 to 10 GHz, both at the trimmed
and the highest bias code.

| Corner | S11 extracted | S21 extracted | S11 stand-in | S21 stand-in | mu, both views | In-band mu, both views |
|---|---|---|---|---|---|---|
| tt | -7.67 | 16.15 | -9.26 | 11.46 | 1.0018 | 1.0345 |
| ss_hot | -7.97 | 15.67 | -8.23 | 10.25 | 1.0022 | 1.0393 |
| ss_cold | -8.70 | 17.66 | -7.66 | 11.89 | 1.0022 | 1.0393 |
| ff_cold | -7.53 | 16.67 | -9.09 | 12.55 | 1.0015 | 1.0296 |

Before, on commit 3cfa3e4 (`--out build/a0_CORNER`):

| Corner | S11 extracted | S21 extracted | S11 stand-in | S21 stand-in |
|---|---|---|---|---|
| tt | -18.34 | 18.31 | -2.83 | 7.51 |
| ss_hot | -35.68 | 18.04 | -3.12 | 6.67 |
| ss_cold | -17.89 | 19.38 | -2.86 | 8.15 |
| ff_cold | -12.28 | 18.39 | -2.43 | 8.10 |

The least mu lies at 0.1 GHz and the in-band least at 0.5 GHz on every corner and both views,
before and after. mu still rises there from its low-frequency limit, so the in-band figure
doesn't reach the extracted core's local least near 2.9 GHz (1.063 at ss_hot, 1.064 at ss_cold
and 1.073 at tt from the probe, 1 to 10 GHz).

## Staircase, extracted core

`signoff sim signoff/amiphase.toml staircase --corner ff_cold --out build/a1_stair_ff_cold` and
`signoff sim signoff/amiphase.toml staircase --corner tt,ss_hot -j 2 --out build/a1_stair`, same
netlist. Before: the CI run of commit 7bfdf52.

| Figure | tt | ss_hot | ff_cold | Before (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| Gain (dB) | 16.20 | 15.70 | 16.74 | 18.29, 18.00, 18.37 |
| OP1dB (dBm) | 9.66 | 4.67 | 11.63 | 9.18, 3.33, 11.35 |
| PAE at OP1dB (%) | 37.4 | 19.1 | 45.1 | 35.9, 15.6, 44.3 |
| AM-PM to OP1dB (deg) | 3.17 | 0.85 | 4.14 | 2.58, 1.07, 4.79 |
| DC power at OP1dB (mW) | 24.1 | 14.9 | 31.5 | 22.8 at tt |
| Psat (dBm) | 10.27 | 7.57 | 11.67 | 10.54, 7.87, 11.89 |
| Peak thick-oxide, thin-oxide voltage (V) | | | 1.85, 0.84 | 1.88, 0.88 at ff_cold |
| CPU time with the trim (s) | 155.6 | 150.9 | 178.7 | |

The lower gain moves compression out: OP1dB rises by 1.3 dB at ss_hot, and PAE at OP1dB there
by 3.5 points. AM-PM at ff_cold falls from 4.79 to 4.14 deg. AM-PM at tt rises to 3.17 deg. The
staircase was not run at ss_cold.

## Other benches, extracted core

| Bench | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| stability_cm | least common-mode real part (ohm) | 0.373 | 0.335 | 0.323 | 0.416 |
| attenuator | S11, worst state (dB) | -7.67 | -7.97 | -8.70 | -7.53 |
| attenuator | mu, least over the states | 1.0018 | 1.0022 | 1.0022 | 1.0015 |
| attenuator | step error (dB) | 0.057 | | | |
| model | AM-PM after trim, model (deg) | 2.72 | 0.73 | 0.86 | 4.82 |
| model | AM-PM in every attenuator state, model (deg) | 2.78 | 0.84 | 0.86 | 4.74 |
| model | V_PP table code equals the model's least-AM-PM code | 1 | 0 | 0 | 0 |
| agreement | gain error, AM-PM error (dB, deg) | 0.29, 1.34 | | | |

Commands: `signoff sim signoff/amiphase.toml sparam stability_cm attenuator --corner tt -j 3 --out build/a1c_tt`,
`signoff sim signoff/amiphase.toml stability_cm attenuator --corner CORNER -j 2 --out build/a4_chk_CORNER`
for the other corners, `signoff sim signoff/amiphase.toml model agreement --corner tt -j 2 --out build/a4_model_tt`,
`signoff sim signoff/amiphase.toml model --corner ss_hot,ff_cold -j 2 --out build/a4_model_2` and
`signoff sim signoff/amiphase.toml model --corner ss_cold --out build/a4_model_3`, on commit 40c541c.

The V_PP table was made by the model on the previous input network. On this one the model's
least-AM-PM code is 3 against the table's 5 at ss_hot (0.62 against 0.74 deg) and 2 against 1
at ff_cold (4.27 against 4.74 deg), so the table match is lost at those corners until
`make vpp-table` is run again. The model's AM-PM error against the transistors at tt rose from
0.66 to 1.34 deg, against 1.5.
