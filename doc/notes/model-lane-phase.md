# model: agreement read at the lane's sampling phase

## 1 Failure

model_error_pct took the transistor lane's three eye heights at the lane's own best phase, and the model's at the model's own best phase after a latency and phase search of its own. A timing error of the model (a slot start or a leg delay) moved the model's best phase and was searched away, so it never showed in the agreement.

## 2 Case

The typical link run `signoff sim signoff/lane.toml link --corner typical` on commit 0c29fe7 was taken, and the model was trained and replayed again from its params.txt, once as the bench wrote it and once with every leg delay made 150 ps (0.3 UI) late. Each model waveform was measured by `lanemeas.compare` against the lane's figures of that run (eyes 230.5, 230.2 and 231.6 mV at latency 11 UI and phase 0.859 UI).

| Model | Own phase | Eyes at its own phase (mV) | Error, own phase | Eyes at the lane's phase (mV) | Error, lane's phase |
|---|---|---|---|---|---|
| As the bench wrote it | 11.875 UI | 236.1, 239.5, 232.3 | 4.0 % | 232.0, 236.8, 232.6 | 2.8 % |
| Leg delays 150 ps late | 12.172 UI | 235.3, 239.0, 232.6 | 3.8 % | 45.3, 57.3, 74.1 | 80.3 % |

With its own search the late model met model_agreement as well as the right one did.

## 3 Fix

`lanemeas.compare --lane` now reads the lane's latency_ui and sampling_phase_ui with its eye heights, measures the model's eyes at that delay over the same symbols, and takes model_error_pct from those. It prints them as model_lane_phase_eye_*_mv, beside the model's own best phase (model_latency_ui and model_sampling_phase_ui) and the difference model_phase_offset_ui. The model's own figures are still printed, and the model bench, which has no lane, uses them for its margin. tests/test_margin.py checks a quarter-UI and a whole-UI offset against eyes computed by hand.
