# Precharge restore against a sagging clamp

## What failed

With precharge and equalize devices of 0.3u/0.8u and a 2u wide clamp diode, the bitlines of a
read column were still 18 mV below vcl 6 ns after precharge returned (slice_read, tt), and vcl
itself had sagged from 0.75 V to 0.71 V.

## Cause

Precharge charges the bitlines from vcl, and vcl is fed only by the clamp diode at a few
microamperes above the bleed. The NMOS precharge devices see vdda minus vcl as their gate drive,
less their Vt with about 0.6 V of body bias, so the last tens of millivolts settle slowly when
that overdrive is small or the devices are narrow.

## Fix

The wide diode is 1u, so its Vsg at the bleed current is about 0.46 V at sf, 0 C (vcl 0.62 V at
1.08 V). Every device that passes vcl has L = 0.8u or more, whose Vt at sf, 0 C, and 0.6 V body
bias is 0.35 V. The widths were then swept on the write-restore testbench at sf.

| Precharge, equalize (column and dl) | Bitline error at 6 ns | dl error at 6 ns |
|---|---|---|
| 1.5u/1.2u, 1.2u/1.2u | 3.97 mV | 4.52 mV |
| 1.2u/0.8u, 0.8u/0.8u | 4.36 mV | 5.14 mV |
| 1.0u/0.8u, 0.6u/0.8u | 5.35 mV | 6.37 mV |

The second row has about half the gate area on pc of the first, so it is used, with the dl
precharge widened to 1.4u. Note that the gate load on pc dominates the read energy, so any
further widening should be weighed against the 2.5 pJ limit.
