# Model cases

Input waveforms of the behavioural model (`slope_pair.model`), written by `slope_pair/model/ecg.py` from
the seeded recipes in its `CASES`. Each file: `#` comment lines (case, generator, seed, sample rate, what
it exercises, mapping to volts), the header `time_s,vin_V`, then one row a sample (time with the fewest
decimals that are exact, voltage to 1 uV). Every case stays within 0.09..1.71 V (5 %..95 % of VDD = 1.8 V);
`ecg_full_range` reaches both ends. Each file is under 300 kB.

| case | exercises | sample rate | duration | size |
|---|---|---|---|---|
| `ecg_sinus_hrv.csv` | PQRST beats at 72 bpm, heart-rate variability x1.5 (respiratory, slow, jitter) | 1 kHz | 12 s | 182.3 kB |
| `ecg_fast_burst.csv` | PQRST beats at 70 bpm, heart-rate variability (respiratory, slow, jitter); fast rhythm 170 bpm 5-10 s; baseline wander 0.08 mV (0.1-0.5 Hz) | 1 kHz | 15 s | 230.4 kB |
| `ecg_pauses_dropped.csv` | PQRST beats at 62 bpm, heart-rate variability (respiratory, slow, jitter); sinus pause of 2.4 s after 3.5 s (no wave for over 1.2 s: a 1 kHz 10-bit TDC overflows); dropped beats (P without QRS) after 8.5, 12 s | 1 kHz | 15 s | 230.5 kB |
| `ecg_ectopic.csv` | PQRST beats at 76 bpm, heart-rate variability (respiratory, slow, jitter); wide ectopic beats with compensatory pauses after 2.5, 6.5, 10.5 s; baseline wander 0.05 mV (0.1-0.5 Hz) | 1 kHz | 14 s | 214.4 kB |
| `ecg_wander_emg.csv` | PQRST beats at 80 bpm, heart-rate variability (respiratory, slow, jitter); baseline wander 0.4 mV (0.1-0.5 Hz); EMG-like noise 20-150 Hz, 0.02 mV rms, in 3-4.6, 8.8-10, 12.5-14.2 s | 1 kHz | 15 s | 230.4 kB |
| `ecg_mains_hum.csv` | PQRST beats at 66 bpm, heart-rate variability (respiratory, slow, jitter); baseline wander 0.05 mV (0.1-0.5 Hz); 50 Hz mains hum 0.04 mV (and 0.2x at 150 Hz) | 1 kHz | 12 s | 182.4 kB |
| `ecg_full_range.csv` | PQRST beats at 74 bpm, heart-rate variability (respiratory, slow, jitter); fast rhythm 160 bpm 8-11 s; dropped beats (P without QRS) after 5.5 s; wide ectopic beats with compensatory pauses after 3 s; baseline wander 0.25 mV (0.1-0.5 Hz); EMG-like noise 20-150 Hz, 0.02 mV rms, in 12-13.5 s; reaches both ends of 0.09..1.71 V | 1 kHz | 15 s | 230.7 kB |
| `tone_100hz.csv` | test tone 0.9 V + 0.8 V at 100 Hz (thesis Table 4.1) | 10 kHz | 1 s | 160.2 kB |
| `tone_200hz_2khz.csv` | test tone 0.9 V + 0.4 V at 200 Hz + 0.4 V at 2000 Hz (thesis Table 4.1) | 40 kHz | 0.25 s | 180.2 kB |

Regenerate with `python -m slope_pair.model.ecg --write`; `python -m slope_pair.model.ecg --check` (and
`tests/test_model_cases.py`) compares every file, this one included, byte for byte with the generator's
output. This file is written by the generator too: edit the recipes, not the table.

`slope_pair.model.waveform.read_case` reads a case; it refuses, with one line naming the file and line,
a file over 32 MiB (checked before reading), an empty file, a missing column, a row
with the wrong number of fields, a field that is not a number, NaN or infinity, a time that does not
increase, a voltage outside 0..VDD and fewer than 3 samples.
