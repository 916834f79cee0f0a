# Channel and far end

## 1 Channel

Each line of the pair is one instance of `channel_line`, a ladder of 30 RLGC sections followed by a lossless T line of 0.4 ns. A section is 20 ps of 50 Ω line. Its series path holds a DC resistance and three parallel R–L branches (corners 30 MHz, 300 MHz and 3 GHz) fitted to a resistance that rises with the square root of frequency. Its shunt path holds two series R–C branches (corners 1 GHz and 10 GHz) fitted to a conductance proportional to frequency. The ladder cuts off near 16 GHz, and the T line uses rel=10 so that it does not slow the transient.

The subcircuit parameters are listed below.

| Parameter | Default | Use |
|---|---|---|
| loss_scale | 1 | scales every loss branch, 0.75 to 1.25 in the sweep |
| skin | 1 | scales the skin branches alone, near zero to measure the dielectric share |
| dielectric | 1 | scales the dielectric branches alone, near zero to measure the skin share |

The figures below were measured with `python3 -m pytest -q -s tests/test_channel.py` between 50 Ω terminations. The channel is a bench model, so it has no corners.

| Figure | Value |
|---|---|
| Insertion loss at 1 GHz, loss_scale 1 | 8.000 dB |
| Insertion loss at 1 GHz, loss_scale 0.75 and 1.25 | 6.008 dB, 9.987 dB |
| Skin and dielectric share at 1 GHz | 4.92 dB, 2.99 dB |
| Phase delay at 1 GHz | 1.001 ns |
| Largest error of the transient pulse response against the inverse FFT of S21 | 0.016 % of the peak |

The pulse used for the last row is 500 ps wide at half height with 30 ps edges from a 50 Ω source. The loss against frequency is drawn in doc/img/channel_loss.png by scripts/plot_channel.py.

## 2 Far end

`far_end INP INN X Y c=0.2 v0=0.5` places 150 fF from each pad to ground and 100 Ω across the pair. Two B sources carry x = v(INP) − v(INN) on X and the compressed y on Y without loading the pads.

  y = x − k · max(x + V0, 0)³,  k = c / (8.444 · V0²)

With PAM4 levels at ±V0 and ±V0/3 the top eye shrinks by c, the middle by 0.368 c and the bottom by 0.053 c, as checked by tests/test_far_end.py at c of 0.1, 0.2 and 0.3. The cube is smooth at x = −V0, and a PAM4 transient with 60 ps edges takes the same number of time points with and without compression. V0 stays at the 0.5 V estimate until it is measured on the untrained lane at typical.

## 3 Pulse response

board/pulse_response.sp drives a one-UI pulse of 1 V differential open-circuit with 60 ps edges from 50 Ω per side behind 200 fF pads, through both lines into the far end. It writes the cursors of x at the peak to tests/cases/pulse_cursors.txt, and tests/test_channel.py checks that the stored file matches a fresh run. The peak falls 1.35 ns after the pulse starts. The cursors at loss_scale 1, in volts per volt, are listed below.

| Cursor | −1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| h | 0.0057 | 0.3229 | 0.0728 | 0.0244 | 0.0104 | 0.0056 | 0.0036 | 0.0028 | 0.0023 | 0.0020 | 0.0018 | 0.0016 |

The tail beyond h[10] decays slowly because of the skin-effect branches. The cursors sum to 0.456 while the settled gain is 0.474, so about 0.02 V/V lies beyond h[10].
