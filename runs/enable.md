# Power-down (EN)

EN low powers the IP down between transmit slots. In bias_dac it opens the reference at the
IREF pin with a transmission gate, pulls the mirror line to VDD so that no unit conducts, and
pulls GREP to VSS, so the RF gates discharge through the 10 kohm feeds and their 7.5 pF
common-mode pair. In vpp_gen a PMOS at the top of the string opens it, and V_PP falls to VSS
through the string. The cascode gates stay at VDD through casc_bias, which carries no current
once the core is off. EN high applies the trimmed codes as before, and every bench other than
the enable and sparam_off benches runs with EN high.

The enable bench (amiphase/enable.py) trims the part, applies the corner's codes with the RF drive
off, and runs one transient in which EN falls at 1 us and rises at 6 us with 10 ns edges. It reads
the current into the IP's VDD pin, through the route inductor of the regulator model in
bench/pins.inc. The reference sink of bench/pins.inc runs out of current below about 0.1 V, as the
radio's NMOS mirror output does, so the open pin falls to VSS and draws nothing. The transient
runs at the deck's reltol of 1e-4 with a 1 ns step limit. At 1e-3 it stopped on a too-small step
30 ns after EN fell, once the replica's level shift was in bias_dac (doc/failures.md).

## Figures

Sign-off run of commit c55ba00 (`signoff run signoff/amiphase.toml -j 6`), with pa_core, bias_dac
and vpp_gen simulated from their extracted layouts and the other blocks as schematics.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Idle current with EN high (mA) | | 8.17 | 7.94 | 7.71 | 7.79 |
| Supply current with EN low, last 1 us of 5 us (uA) | at most 1 | 0.092 | 0.094 | 0.013 | 0.122 |
| t_on, to within 5 % of the settled current (us) | at most 2 | 0.474 | 0.617 | 0.694 | 0.380 |
| t_off, to under 10 uA (us) | at most 2 | 0.089 | 0.111 | 0.064 | 0.064 |
| S21 with EN high (dB) | | 16.40 | 15.41 | 17.26 | 16.60 |
| S21 with EN low (dB) | | -46.76 | -43.66 | -43.62 | -51.71 |
| Isolation, EN high less EN low (dB) | at least 20 | 63.16 | 59.06 | 60.87 | 68.31 |
| Enable bench CPU (s) | | 187.0 | 186.0 | 179.2 | 172.9 |

The current settles back to the value it had before EN fell within 0.1 uA at every corner, so the
off period leaves no trace on the bias. t_on is set by the RF gates charging through their feeds
once the mirror line has slewed down from VDD, and through the 13.5 kohm of the replica's level
shift between REPD and GREP, and t_off by the gates discharging through the same feeds.

## Design tries

- The mirror units first stayed at 2 by 4 um. The mirror line then holds about 50 pF, which the
  10 uA reference alone must pull down from VDD when EN rises, and t_on was 2.07 us at tt (enable
  bench at tt on a copy of commit cd2f829 with the DAC at L = 4 um, EN low for 10 us).
- Units of 0.5 by 1 um keep the W/L at a sixteenth of the gate area, and t_on fell to 0.43 us
  at tt and 0.54 us at ss_cold (schematic DAC, commit 2bb5cd9). Drawn as 0.5 um fingers, though,
  the extracted DAC had 932 devices, because the extraction writes every finger as its own
  device, and the staircase at tt took 460 to 510 CPU-s against its budget of 180.
- The units now sit ten to a 5 um finger, with 10 um switch fingers. The extracted cell had 143
  devices before the level shift (153 with it), the staircase takes 139 to 292 CPU-s with the machine (runs/budgets.md), and t_on is
  as above. The reference diode was
  narrowed to 3.05 um in two fingers, because at 3.3 um the wider output fingers put code 7
  7.6 % low at tt. Code 7 is now 502.0 uA at tt against 504.5 uA with the 2 by 4 um units, and
  the trim picks the same bias code at tt, ss_hot and ss_cold and one code higher at ff_cold
  (5 for 4).

## Planted fault

tests/faults/en_feed_switch.patch leaves out the GREP pull-down in the layout script and the
schematic alike. Before the replica's level shift the gates then discharged only through the
replica's diode, and the fault check read idd_off at 5.12, 5.44, 2.61 and 4.31 uA at tt, ss_hot,
ss_cold and ff_cold (sign-off run of commit 35554a0). The level shift's 22.5 kohm bleed from GREP
to VSS now discharges the gates as well, so in the fault check of the sign-off run of commit
c55ba00 idd_off reads 0.094, 0.098, 0.015 and 0.123 uA and t_off 0.38, 0.47, 0.27 and 0.27 us at tt, ss_hot, ss_cold and
ff_cold on the patched tree. The fault is not caught and stands in signoff/pending. The switch stays,
because it turns the stage off four times faster.
