# Crossing corners

This file is generated: do not edit it. It holds the last run of `make crossings`, which
runs `scripts/crossings.py`. Each block's shortest bench runs once at every corner below,
outside CI, through `signoff sim` on a configuration that adds these corners to
`signoff/habsense.toml`, and each row that judges the bench at every corner is shown with its
figure and limit. A run that fails or prints no figure counts as a miss.

Command: `python3 scripts/crossings.py --jobs 2`, on commit de35967 with uncommitted changes. 78 of 78 results met.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors | Crossing |
|---|---|---|---|---|---|
| ss_hot | ss | 1.62 | 105 | high | slow devices, hot, low supply |
| fs_cold | fs | 1.62 | -40 | typical | slow NMOS and fast PMOS, cold, low supply |
| sf_hot | sf | 1.62 | 105 | typical | fast NMOS and slow PMOS, hot, low supply |
| ff_cold | ff | 1.98 | -40 | low | fast devices, cold, high supply |
| ff_res_high | ff | 1.98 | the rows' own | high | fast devices against high resistors and capacitors, every temperature of the rows |
| ss_res_low | ss | 1.62 | the rows' own | low | slow devices against low resistors and capacitors, every temperature of the rows |

The corners that vary the passives run only the benches whose blocks hold kit resistors or
capacitors: wellbias.

## Results

| Bench | Row | Corner | Where | Figure | Limit | Result |
|---|---|---|---|---|---|---|
| sense_fast | sense_delay_fast | ss_hot | ss_hot temp=105.0 | 0.989818 ns | at most 1.2 ns | met on the schematic |
| sense_fast | correct_read_fast | ss_hot | ss_hot temp=105.0 | 1 | at least 1 | met on the schematic |
| sense_fast | sense_delay_fast | fs_cold | fs_cold temp=-40.0 | 0.763342 ns | at most 1.2 ns | met on the schematic |
| sense_fast | correct_read_fast | fs_cold | fs_cold temp=-40.0 | 1 | at least 1 | met on the schematic |
| sense_fast | sense_delay_fast | sf_hot | sf_hot temp=105.0 | 0.818866 ns | at most 1.2 ns | met on the schematic |
| sense_fast | correct_read_fast | sf_hot | sf_hot temp=105.0 | 1 | at least 1 | met on the schematic |
| sense_fast | sense_delay_fast | ff_cold | ff_cold temp=-40.0 | 0.451051 ns | at most 1.2 ns | met on the schematic |
| sense_fast | correct_read_fast | ff_cold | ff_cold temp=-40.0 | 1 | at least 1 | met on the schematic |
| sense_lp | sense_delay_lp | ss_hot | ss_hot temp=105.0 | 0.993327 ns | at most 1.6 ns | met on the schematic |
| sense_lp | correct_read_lp | ss_hot | ss_hot temp=105.0 | 1 | at least 1 | met on the schematic |
| sense_lp | sense_delay_lp | fs_cold | fs_cold temp=-40.0 | 0.7656 ns | at most 1.6 ns | met on the schematic |
| sense_lp | correct_read_lp | fs_cold | fs_cold temp=-40.0 | 1 | at least 1 | met on the schematic |
| sense_lp | sense_delay_lp | sf_hot | sf_hot temp=105.0 | 0.821517 ns | at most 1.6 ns | met on the schematic |
| sense_lp | correct_read_lp | sf_hot | sf_hot temp=105.0 | 1 | at least 1 | met on the schematic |
| sense_lp | sense_delay_lp | ff_cold | ff_cold temp=-40.0 | 0.451571 ns | at most 1.6 ns | met on the schematic |
| sense_lp | correct_read_lp | ff_cold | ff_cold temp=-40.0 | 1 | at least 1 | met on the schematic |
| wellbias | well_low_power_current | ss_hot | ss_hot temp=105.0 | 0.0133673 nA | at most 10 nA | met on the schematic |
| wellbias | well_startup_target | ss_hot | ss_hot temp=105.0 | 27.1693 ns | at most 50 ns | met on the schematic |
| wellbias | well_forward_bias_low | ss_hot | ss_hot temp=105.0 | 0.2915729 V | at least 0.25 V | met on the schematic |
| wellbias | well_forward_bias | ss_hot | ss_hot temp=105.0 | 0.3071838 V | at least 0.25, at most 0.4 V | met on the schematic |
| wellbias | well_forward_bias_peak | ss_hot | ss_hot temp=105.0 | 0.321775 V | at most 0.4 V | met on the schematic |
| wellbias | well_startup | ss_hot | ss_hot temp=105.0 | 27.1693 ns | at most 100 ns | met on the schematic |
| wellbias | well_buffer_stability | ss_hot | ss_hot temp=105.0 | 0.0217389 % | at most 10 % | met on the schematic |
| wellbias | well_low_power_current | fs_cold | fs_cold temp=-40.0 | 0.00402815 nA | at most 10 nA | met on the schematic |
| wellbias | well_startup_target | fs_cold | fs_cold temp=-40.0 | 23.1669 ns | at most 50 ns | met on the schematic |
| wellbias | well_forward_bias_low | fs_cold | fs_cold temp=-40.0 | 0.2757295 V | at least 0.25 V | met on the schematic |
| wellbias | well_forward_bias | fs_cold | fs_cold temp=-40.0 | 0.286681 V | at least 0.25, at most 0.4 V | met on the schematic |
| wellbias | well_forward_bias_peak | fs_cold | fs_cold temp=-40.0 | 0.2979874 V | at most 0.4 V | met on the schematic |
| wellbias | well_startup | fs_cold | fs_cold temp=-40.0 | 23.1669 ns | at most 100 ns | met on the schematic |
| wellbias | well_buffer_stability | fs_cold | fs_cold temp=-40.0 | 0.00547555 % | at most 10 % | met on the schematic |
| wellbias | well_low_power_current | sf_hot | sf_hot temp=105.0 | 0.0296084 nA | at most 10 nA | met on the schematic |
| wellbias | well_startup_target | sf_hot | sf_hot temp=105.0 | 27.0074 ns | at most 50 ns | met on the schematic |
| wellbias | well_forward_bias_low | sf_hot | sf_hot temp=105.0 | 0.299895 V | at least 0.25 V | met on the schematic |
| wellbias | well_forward_bias | sf_hot | sf_hot temp=105.0 | 0.315142 V | at least 0.25, at most 0.4 V | met on the schematic |
| wellbias | well_forward_bias_peak | sf_hot | sf_hot temp=105.0 | 0.330093 V | at most 0.4 V | met on the schematic |
| wellbias | well_startup | sf_hot | sf_hot temp=105.0 | 27.0074 ns | at most 100 ns | met on the schematic |
| wellbias | well_buffer_stability | sf_hot | sf_hot temp=105.0 | 0.0307559 % | at most 10 % | met on the schematic |
| wellbias | well_low_power_current | ff_cold | ff_cold temp=-40.0 | 0.00404643 nA | at most 10 nA | met on the schematic |
| wellbias | well_startup_target | ff_cold | ff_cold temp=-40.0 | 11.4252 ns | at most 50 ns | met on the schematic |
| wellbias | well_forward_bias_low | ff_cold | ff_cold temp=-40.0 | 0.3176955 V | at least 0.25 V | met on the schematic |
| wellbias | well_forward_bias | ff_cold | ff_cold temp=-40.0 | 0.3269583 V | at least 0.25, at most 0.4 V | met on the schematic |
| wellbias | well_forward_bias_peak | ff_cold | ff_cold temp=-40.0 | 0.3415871 V | at most 0.4 V | met on the schematic |
| wellbias | well_startup | ff_cold | ff_cold temp=-40.0 | 11.4252 ns | at most 100 ns | met on the schematic |
| wellbias | well_buffer_stability | ff_cold | ff_cold temp=-40.0 | 0 % | at most 10 % | met on the schematic |
| wellbias | well_low_power_current | ff_res_high | ff_res_high temp=105 | 0.022524 nA | at most 10 nA | met on the schematic |
| wellbias | well_startup_target | ff_res_high | ff_res_high temp=-40 | 19.1194 ns | at most 50 ns | met on the schematic |
| wellbias | well_forward_bias_low | ff_res_high | ff_res_high temp=-40 | 0.303196 V | at least 0.25 V | met on the schematic |
| wellbias | well_forward_bias | ff_res_high | ff_res_high temp=105 | 0.3390872 V | at least 0.25, at most 0.4 V | met on the schematic |
| wellbias | well_forward_bias_peak | ff_res_high | ff_res_high temp=27 | 0.3610012 V | at most 0.4 V | met on the schematic |
| wellbias | well_startup | ff_res_high | ff_res_high temp=-40 | 19.1194 ns | at most 100 ns | met on the schematic |
| wellbias | well_buffer_stability | ff_res_high | ff_res_high temp=27 | 0.00298027 % | at most 10 % | met on the schematic |
| wellbias | well_low_power_current | ss_res_low | ss_res_low temp=105 | 0.0134968 nA | at most 10 nA | met on the schematic |
| wellbias | well_startup_target | ss_res_low | ss_res_low temp=-40 | 32.4188 ns | at most 50 ns | met on the schematic |
| wellbias | well_forward_bias_low | ss_res_low | ss_res_low temp=-40 | 0.27728 V | at least 0.25 V | met on the schematic |
| wellbias | well_forward_bias | ss_res_low | ss_res_low temp=-40 | 0.2910938 V | at least 0.25, at most 0.4 V | met on the schematic |
| wellbias | well_forward_bias_peak | ss_res_low | ss_res_low temp=105 | 0.332626 V | at most 0.4 V | met on the schematic |
| wellbias | well_startup | ss_res_low | ss_res_low temp=-40 | 32.4188 ns | at most 100 ns | met on the schematic |
| wellbias | well_buffer_stability | ss_res_low | ss_res_low temp=-40 | 0.0410335 % | at most 10 % | met on the schematic |
| slice | slice_differential | ss_hot | ss_hot temp=105.0 | 93.0186 mV | at least 70 mV | met on the schematic |
| slice | read_access | ss_hot | ss_hot temp=105.0 | 1.85112 ns | at most 4.5 ns | met on the schematic |
| slice | function | ss_hot | ss_hot temp=105.0 | 0 | at most 0 | met on the schematic |
| slice | slice_differential | fs_cold | fs_cold temp=-40.0 | 114.2 mV | at least 70 mV | met on the schematic |
| slice | read_access | fs_cold | fs_cold temp=-40.0 | 1.44722 ns | at most 4.5 ns | met on the schematic |
| slice | function | fs_cold | fs_cold temp=-40.0 | 0 | at most 0 | met on the schematic |
| slice | slice_differential | sf_hot | sf_hot temp=105.0 | 87.1407 mV | at least 70 mV | met on the schematic |
| slice | read_access | sf_hot | sf_hot temp=105.0 | 1.42096 ns | at most 4.5 ns | met on the schematic |
| slice | function | sf_hot | sf_hot temp=105.0 | 0 | at most 0 | met on the schematic |
| slice | slice_differential | ff_cold | ff_cold temp=-40.0 | 135.963 mV | at least 70 mV | met on the schematic |
| slice | read_access | ff_cold | ff_cold temp=-40.0 | 0.817095 ns | at most 4.5 ns | met on the schematic |
| slice | function | ff_cold | ff_cold temp=-40.0 | 0 | at most 0 | met on the schematic |
| sedelay | sedelay_differential | ss_hot | ss_hot temp=105.0 | 95.2167 mV | at least 70 mV | met on the schematic |
| sedelay | sedelay_differential | fs_cold | fs_cold temp=-40.0 | 116.842 mV | at least 70 mV | met on the schematic |
| sedelay | sedelay_differential | sf_hot | sf_hot temp=105.0 | 89.5707 mV | at least 70 mV | met on the schematic |
| sedelay | sedelay_differential | ff_cold | ff_cold temp=-40.0 | 140.678 mV | at least 70 mV | met on the schematic |
| regen | regen_near_trip | ss_hot | ss_hot temp=105.0 | 1 | at least 1 | met on the schematic |
| regen | regen_near_trip | fs_cold | fs_cold temp=-40.0 | 1 | at least 1 | met on the schematic |
| regen | regen_near_trip | sf_hot | sf_hot temp=105.0 | 1 | at least 1 | met on the schematic |
| regen | regen_near_trip | ff_cold | ff_cold temp=-40.0 | 1 | at least 1 | met on the schematic |

## Not run at the crossings

- offset: mismatch only: its rows are judged over 50 samples at tt.
- energy: its row names the typical corner alone.
- sense_fast: row correct_read_fast_mismatch is judged over mismatch samples at tt.
- sense_lp: row correct_read_lp_mismatch is judged over mismatch samples at tt.
- wellbias: row well_forward_bias_mismatch is judged over mismatch samples at tt.
- slice: row function_typical names its corners (tt).
- sedelay: row sedelay_differential_3sigma is judged over mismatch samples at tt.

## Run times

| Bench | Corner | Seconds | signoff sim exit |
|---|---|---|---|
| sense_fast | ss_hot | 28 | 0 |
| sense_lp | ss_hot | 28 | 0 |
| wellbias | ss_hot | 90 | 0 |
| sedelay | ss_hot | 7 | 0 |
| regen | ss_hot | 9 | 0 |
| sense_fast | fs_cold | 15 | 0 |
| sense_lp | fs_cold | 20 | 0 |
| wellbias | fs_cold | 55 | 0 |
| slice | ss_hot | 324 | 0 |
| sedelay | fs_cold | 9 | 0 |
| regen | fs_cold | 11 | 0 |
| sense_fast | sf_hot | 15 | 0 |
| sense_lp | sf_hot | 26 | 0 |
| wellbias | sf_hot | 73 | 0 |
| slice | fs_cold | 378 | 0 |
| sedelay | sf_hot | 10 | 0 |
| regen | sf_hot | 6 | 0 |
| sense_fast | ff_cold | 10 | 0 |
| sense_lp | ff_cold | 11 | 0 |
| wellbias | ff_cold | 37 | 0 |
| slice | sf_hot | 233 | 0 |
| sedelay | ff_cold | 6 | 0 |
| regen | ff_cold | 5 | 0 |
| wellbias | ff_res_high | 99 | 0 |
| slice | ff_cold | 206 | 0 |
| wellbias | ss_res_low | 96 | 0 |
