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

The second row has about half the gate area on pc of the first, so it was used, with the dl
precharge widened to 1.4u.

## Widths for read energy

pc takes about 0.3 pC a cycle, the largest single load of the read energy
(doc/notes/read-energy.md), so the widths were swept again on the same testbench with the
present clamp. The figures below are from `signoff sim CONFIG slice_restore --corner C`, where
CONFIG is a copy of benches/blocks/slice.toml that takes pcol.sp and mux4.sp with the widths
listed (schematic). The error is the larger distance of bl0, blb0 (or dl, dlb) from vcl 5.9 ns
after pc returns. In every row the written pair and the half-selected pair (bl1, blb1) stand
exactly as far from vcl, and the pair differ from each other by less than 0.1 uV.

| Column precharge, column equalize, dl equalize (all L 0.8u, dl precharge 1.4u) | Corner | Bitline error | dl error |
|---|---|---|---|
| 1.2u, 0.8u, 0.8u (landed) | sf | 3.75 mV | 3.81 mV |
| 1.4u, none, 0.8u | sf | 2.97 mV | 3.95 mV |
| 1.2u, 0.15u, 0.15u (used) | sf | 3.65 mV | 3.78 mV |
| 1.0u, 0.15u, 0.8u | sf | 4.43 mV | 4.22 mV |
| 1.0u, 0.15u, 0.15u | sf | 4.50 mV | 3.93 mV |
| 1.2u, 0.15u, 0.15u (used) | ss | 2.10 mV | 2.05 mV |
| 1.0u, 0.15u, 0.8u | ss | 2.60 mV | 2.33 mV |

What is left after 6 ns is therefore not the written line catching up with its neighbour but the
whole column tracking vcl, which is still recovering from the charge that precharge took from it
and from the kick that each pc edge couples into it. The equalizer does nothing for that common
error, so it is kept at the minimum width, and the precharge width alone sets the tracking. Note
that dropping the equalizer and widening precharge to 1.4u gives the smallest bitline error for
the same gate area on pc as the landed column.

The 1.0u precharge passed this testbench at sf with 0.5 mV to spare, but failed in the macro. The
block-energy read bench at sf (`signoff sim benches/blocks/energy_blocks.toml energy_read --corner
sf`, schematic) measured bl and blb of the column written in cycle 8 at 5.19 mV below vcl at the
next clock edge, and dl at 4.20 mV, because vcl there was still rising by about 12 mV a
nanosecond.
The column therefore keeps 1.2u precharge, with 0.15u equalize, and the dl equalize is 0.15u.
Together they take 20% less gate width on pc than the landed sizes (53u against 66u for the
macro). In every run the two lines of a pair agree within 0.03 mV at the next edge, so only the
distance from vcl is at stake, and any change that lets vcl sag or kick further (a wider
precharge elsewhere, a weaker clamp, a larger pc edge) must be checked in the macro at sf. The
restore in the macro is listed in doc/notes/read-energy.md.

With these widths in the tree, `signoff sim benches/blocks/slice.toml slice_restore --corner sf`
(schematic) measured 3.66 mV on the bitlines and 3.78 mV on dl, with the cell written (no write
errors).
