# Decoder bench runtime at the fast corner

The decoder bench (benches/blocks/array_dec.sp) drives the whole array from rowdec, so that every
word line carries its own row of cells. Its first version held each of the 32 bitlines at `vcl`
through an always-on precharge stand-in (NMOS W = 0.3 um, L = 0.8 um, gate at vdd), as pcol does.

## What failed

At tt, ss, sf and fs the bench took about 2.5 minutes. At ff, 1.32 V, 85 C it had not finished
after 15 minutes of CPU time, and a 0.5 ns transient alone took 4.5 minutes.

## Cause

Removing the 32 precharge stand-ins brought the same 0.5 ns transient at ff down to 29 seconds,
so the slowdown comes from those devices at ff. At that corner `vcl` sits about 1.0 V, so the
stand-ins run with only about 0.3 V of gate drive, near their threshold. The exact numerical
cause in ngspice was not traced.

## Fix

The bitlines of the decoder bench are tied to `vcl` directly. The bench measures word-line and
column-select timing, which does not depend on how the bitlines are held. The whole bench then
runs in about 3.5 minutes at ff and at tt. The read and write benches keep their precharge
stand-ins, which run quickly at every corner because they hold one column only.
