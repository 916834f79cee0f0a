# Lane measurement (lanemeas)

## 1 Design

lanemeas turns one transistor lane run into the link figures. It reads the ngspice table written by `wrdata` with `wr_singlescale` and `wr_vecnames` set, and the list of sent level indices (0 to 3, Gray mapping already undone, first PRBS symbol first). The far-end column is resampled by linear interpolation onto a uniform grid of 64 points per UI, anchored at the launch time of the first symbol, so every sampling instant falls exactly on a grid point.

The measurement runs from the project root:

```
PYTHONPATH=measure python3 -m lanemeas.link --wave FILE --sent FILE --y-col NAME \
    --x-col NAME --supply-col NAME --vdd 1.8 --t-first SECONDS --first 23 \
    [--ui 500e-12] [--supply-sign -1|1] [--count N] [--rail-cols VDD_COL VSS_COL]
PYTHONPATH=measure python3 -m lanemeas.plot_eye --wave FILE --sent FILE --y-col NAME \
    --t-first SECONDS --first 23 --out PNG
```

## 2 Method

The steps below are taken in order. A delay d is counted from t_first, and symbol n is sampled at t_first + d + n·UI.

1. The latency search steps d from 0 to 40 UI in 1/64 UI and correlates the samples of the first 127 compared symbols with the sent levels (−3, −1, +1, +3). The delay of highest correlation fixes the latency.
2. The sampling phase is searched within ±0.5 UI of that delay. The phase that maximises the smallest of the three eye heights is taken.
3. Eye k (0 bottom, 1 middle, 2 top) has the height min(samples of level k+1) − max(samples of level k). A negative height is a closed eye.
4. The width of each eye is the contiguous run of phases around the best phase where its height is above zero, counted in grid points and divided by 64. It is never more than 1 UI.
5. Thresholds lie midway between adjacent mean levels at the best phase. Every compared symbol is decided, and a decision that differs from the sent symbol is a symbol error.
6. The supply energy is the integral of VDD·i over the interval in which the compared symbols are launched, t_first + 23·UI to t_first + (23 + count)·UI, on the table's own time points. It is divided by two bits a symbol.
7. V0 is the mean of the column before compression at the best sampling instant over the compared top-level symbols.

Where a response is flat over several phases (a settled synthetic waveform), the centre of the flat run is taken, both for the correlation peak and for the best phase.

## 3 Figures

The link command prints exactly the figures below, one a line as `name = number`, in this order. Nothing else it prints has that form.

| Figure | Unit | Meaning |
|---|---|---|
| symbol_errors | symbols | decisions that differ from the sent symbols |
| symbols_compared | symbols | compared symbols, at least 127 |
| eye_height_mv | mV | worst of the three eye heights |
| eye_width_ui | UI | worst of the three eye widths |
| rlm | ratio | smallest eye height over the mean of the three |
| energy_pj_per_bit | pJ/bit | IP supply energy per bit over the compared symbols |
| eye_bottom_mv, eye_middle_mv, eye_top_mv | mV | height of each eye |
| eye_bottom_width_ui, eye_middle_width_ui, eye_top_width_ui | UI | width of each eye |
| sampling_phase_ui | UI | fractional part of the sampling delay |
| latency_ui | UI | integer part of the sampling delay |
| first_compared | index | first compared symbol (23 is the 24th) |
| v0_mv | mV | mean pre-compression level of the top symbols at the sampling instant |

With `--rail-cols`, two more figures follow the table, rail_min_v and rail_max_v (V). They are the lowest and highest of the first column minus the second over the span in which the compared symbols are launched, the same span as the energy, with its ends interpolated. A missing rail column fails like any other.

The level mismatch ratio is taken over the magnitude of the mean height. When most of the eye is closed the ratio then stays negative and fails its row, because a ratio of two negative heights would otherwise look like a pass.

## 4 Inputs and limits

A symbol is compared only when the waveform extends 1.5 UI on both sides of its sampling instant, which covers the phase search and the width trace. By default every sent symbol from the first compared one on that meets this rule is compared. The latency search is cut at the largest delay that still holds 127 compared symbols, so a run needs no spare waveform for the whole 40 UI range. A lane run must therefore last at least the latency plus 1.5 UI beyond its last symbol.

The command exits with status 1 and a one-line message on standard error, and prints no figure, in each case below.

| Input | Failure |
|---|---|
| waveform table | missing or unreadable file, first column not time, repeated column names, missing column, wrong field count, non-numeric field, NaN or infinite value, fewer than 16 rows, time not strictly increasing |
| symbol file | missing file, a line that is not one integer from 0 to 3, fewer than 127 symbols |
| alignment | fewer than first + 127 symbols sent, waveform too short for 127 compared symbols, best correlation below 0.5 (inverted or unrelated waveform), a requested count below 127 or larger than what fits |
| energy | window outside the waveform, energy per bit not positive (wrong supply column or sign) |

The default supply sign is −1, which suits the current of a voltage source that delivers power (`i(vip)`).

## 5 Tests

The tests build PAM4 waveforms with a known latency (on the 1/64 UI grid), unequal known levels and raised-cosine transitions one UI long, write them in the ngspice table format with random time steps of 0.5 to 3 ps, and check every figure. The best phase is then unique at the end of the transition, and each eye width follows as 2·acos(1 − 2h/(S + h))/π UI for an eye of height h and a full swing S. Three level sets place the smallest eye at the bottom, the middle and the top.

Each figure is held to the tolerance below.

| Check | Tolerance |
|---|---|
| latency and sampling phase | exact |
| eye heights and their worst | 0.05 mV |
| eye widths | 1/64 UI |
| energy per bit (12 mA inside the window, 30 mA outside) | 0.001 pJ/bit |
| V0 | 0.05 mV |
| planted symbol errors (three compared, one before the first) | exact |

The tests run with `python3 -m pytest -q tests/test_measure.py` and need pytest, numpy and matplotlib.
