# Dark level under mismatch

A pixel with no light must read VIN = VDARK, since 10 mV of dark signal is 1 Hz in the 100 Hz range. In the
first circuit, 40 mismatch samples gave VDARK - VIN a sigma of about 12.3 mV at every corner, so three to
five pixels in ten fired in the dark. The largest causes were rstref's replica current, which came from a PB
source while the pixel's sink hangs on NB (5.3 mV), the 1 um2 pixel sink (4.4 mV) and the buffer (6.2 mV,
note "Buffer offset under mismatch").

## 1 Fix

rstref now takes its replica current from a copy of the pixel's own sink, same size on the same NB, turned
round by a PMOS mirror. The bias lines' own mismatch then cancels, and what remains is the copy against the
pixel's sink and the mirror. The sinks are 4.7 by 16 um, the mirror 3 by 12 um in strong inversion, and the
replica nine units of the follower, three in series by three in parallel.

The follower could not take the 1.2 mV share that the plan gives the follower and its replica. It sits on PD,
where each um2 of it adds about 0.9 fF. Full light (36 pA for 2 ms) gives 0.99 V of signal with a 2 by 4 um
follower (58.5 fF on PD), 0.96 V at 2 by 5 um and 0.72 V at 4 by 8 um (80 fF). The share of 1.2 mV would need
about 23 um2 with a large replica, or about 0.8 V of signal. The follower is therefore 2 by 5 um, and the other
sources were sized below their shares to keep the total near 2.5 mV.

The shares below were estimated at tt from a DC run of the dark path with reset on and the sample tracking, in
which each device's gate was offset in turn and its VT and current-factor sigma taken from the kit's mismatch
parameters.

| Source | First circuit (mV) | Plan (mV) | Now (mV) |
|---|---|---|---|
| rstref current against the pixel's sink | 5.3 | 1.0 | 0.57 |
| pixel sink | 4.4 | 1.0 | 0.58 |
| pixel follower against its replica | 2.8 | 1.2 | 1.94 |
| rstref PMOS | 1.6 | 0.8 | 0.45 |
| buffer | 6.2 | 1.5 | 1.05 |
| Root sum of squares | 12.3 | 2.5 | 2.40 |

The follower alone gives 1.83 mV of its row and the replica 0.65 mV.

## 2 Results

Row dark_level (bench `dark_level`) reads the held level through bias, rstref, pix, sh and buf, connected and
loaded as in the channel, 30 us after the sample that ends a 2 ms frame. It was run with
`signoff sim signoff/pixel.toml dark_level --corner tt,slow,fast`, with 0, 12 and 60 samples.

| Corner | No samples (mV) | 12 samples: mean, sigma (mV) | 60 samples: mean, sigma (mV) | Worst of 60 (mV) |
|---|---|---|---|---|
| tt | -2.49 | -1.34, 1.86 | -1.64, 2.49 | 8.32 |
| slow | -2.10 | -1.66, 1.84 | -1.83, 2.36 | 7.43 |
| fast | -1.94 | -1.58, 1.95 | -1.74, 2.44 | 7.42 |

The mean is negative, so a dark pixel reads slightly above VDARK. The reset switch's feedthrough and the
follower's drain-induced barrier lowering against its replica both raise VIN.

Sigma from 12 samples scatters by about a fifth of itself. With the previous sizes (a four-unit replica and a
4 by 16 um mirror) the same seeds gave 3.63, 3.46 and 3.57 mV, and 60 samples 2.62, 2.54 and 2.64 mV. The
12-sample figure thus moved far more than the design did, and the dark rate should be taken from the 60-sample
figures.

## 3 Notes

- A cascode on the copy sink, gated by VRST, would hold the copy at the pixel sink's drain voltage, but it
  closes a loop through the mirror with a state at zero current. The long sinks make it unnecessary: without
  it the dark level moved by 0.2 to 0.6 mV.
- rstref draws 1.0 uA at typical (0.53 uA before), pix 0.50 uA (0.53 uA) and buf 2.56 uA (2.31 uA), so the
  channel takes 0.70 uA more (0.49 uA at slow, 0.99 uA at fast). VDARK sinks 0.50, 0.45 and 0.56 uA.
- `pix_fs` gives -4.53 mV at tt against -2.49 mV in `dark_level`. It reads against 1.3 V instead of the VDARK
  node (0.5 mV), and its two channels share one rstref and the 1 kOhm sources of SMP, RSTB and VDARK. A copy of
  the deck with a second bias, rstref and separate SMP and RSTB sources read -2.47 mV against the VDARK node.
