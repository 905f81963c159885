# rfmode 1 against 0 on the RF devices

This record is of the first description of pa_core (one multi-finger instance per device, before the layout) and was not rerun on the present design.

The typical staircase (trim, then six levels) on the schematic, once as committed (rfmode = 1 on
the common-source, cascode and compensation devices) and once on a copy whose pa_core had
rfmode = 0 on the same six devices. Command in each tree:
`signoff sim signoff/amiphase.toml staircase --corner tt`.

| Figure | rfmode = 1 | rfmode = 0 |
|---|---|---|
| gain_db | 12.27 | 17.23 |
| op1db_dbm | 5.79 | 5.85 |
| ampm_deg | 0.84 | 6.90 |
| pae_op1db_pct | 19.5 | 21.8 |
| pdc_op1db_mw | 18.1 | 17.5 |
| psat_dbm | 8.23 | 9.18 |

Both runs trimmed to bias code 7 and V_PP code 3. The quasi-static model overstates gain by 5 dB,
because it leaves out the gate resistance and the channel's charging time, and it also misplaces
the compensation: the network tuned with rfmode = 1 shows 6.9 deg of AM-PM with rfmode = 0.
