# The ripple window

The ripple bench now measures the 20 kHz component of the load current as the plan gives it: the load voltage is averaged over one carrier period (a moving average of 1.302 µs), and the tone is taken over exactly one ripple period of 50 µs. The Hann window of 36 to 136 µs that the bench used before needed 100 µs of running loop; the new one needs 50 µs, so the deck now ends at 86.5 µs.

The moving average passes 20 kHz at sinc(20 kHz · 1.302 µs) = 0.9989, and `post.ripple` divides both tones by it so that the rail and load amplitudes it prints are the waves' own; the ratio does not change.

## Old and new window on one waveform

We ran a scratch copy of the ripple bench of commit 1e8dc76 at tt to 137 µs (`signoff sim`, schematic with the extracted core, 127,430 time points, 2,960 s) and read both windows off the same waveform.

| window | psrr |
| --- | --- |
| Hann, 36 to 136 µs (before) | 36.77 dB |
| carrier average, one period from 29 µs | 35.42 dB |
| carrier average, one period from 36 µs (now) | 36.94 dB |

The single period first started at 29 µs, right after the search. Its figure then depends on where the period starts:

| start of the period | 29 µs | 32 µs | 35 µs | 36 µs | 37 to 42 µs | 45 µs |
| --- | --- | --- | --- | --- | --- | --- |
| psrr | 35.42 dB | 36.04 dB | 36.78 dB | 36.94 dB | 37.06 to 37.18 dB | 36.77 dB |

## Why the period starts at 36 µs

After the search the mean of the load voltage still drifts, from −3.9 mV at 32 µs to −1.4 mV at 43 µs, as the integrators settle from their shorts. A drift over one period leaks into its 20 kHz bin, which the early starts show as a lower figure. From 36 µs on, the figure stays within 0.25 dB of the one at 42 µs and within 0.2 dB of the old Hann window, so `RIPPLE_START` in `dogla/post.py` is 36 µs and the bench ends half a microsecond after the period.

`python3 -m dogla.post ripple_windows`, run in the folder of a ripple run that reaches 136 µs, prints both figures (`psrr_db` and `hann_psrr_db`). The bench itself ends at 86.5 µs and runs only `post ripple`, whose `psrr_db` is the row.
