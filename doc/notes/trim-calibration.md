# Trim firings as reads with the word lines off

In trim mode ctrl opens the access window every cycle as it does for a read. pc falls, cse
selects the column that a[1:0] gives, pcd follows pc until sae falls, and wle stays low because
the window's word-line gate still takes acc. Both sense inputs are held at `vcl` until the window
opens and then float on dl and a precharged bitline pair while the amplifier decides, which is
the input network of a read without the cell's current. The half-step load of trim mode is then
the only difference between a trim firing and a read.

The timing of pc, cse, wle and sae is one block, `window` (cells/window.sp), which ctrl
instantiates and which the trim bench instantiates with the column decoder. ctrl keeps the write
stretch and the write-driver enable, which the window takes as wlgn and wde.

## Design failure: trim firings decided on the held precharge

In the earlier ctrl, acc = 0 kept pc high in trim mode and the trim term of the pcd gate kept
pcd = pc, so the dl precharge and equalizer held dl and dlb at `vcl` through the whole decision,
with no bitline attached. Reads decide on dl and the bitline floating. A short macro deck at ss
(schematic, mid code, no mismatch) showed the sae kick lifting dl and dlb by 0.17 V and the
precharge pulling them back while the amplifier decided. The trim bench of that tree carried its
own copy of ctrl's window logic, which had drifted from ctrl.

The fix takes acc out of the pc and cse drive (a nor2_2 of w1 and wde in place of the a21oi_2 of
w1, acc and wde) and the trim term out of the pcd gate (a NOR2 of pcb and sae in place of the
AOI21 and its trim inverter). The drawn slice lost the four devices of that term and still passes
DRC and LVS in signoff/slice.toml.

## Checks

In a short run of the trim bench's deck at ss, 1.08 V, 0 C (schematic, seed 1), read with
`wrdata`: in each of three trim firings pc fell 0.8 ns after the clock edge, cs0 rose 0.05 ns
later, pcd fell with pc and rose again when sae fell, and wle stayed at 0 V. dl - dlb at sae was
within 1.3 mV of zero in the trim firings, and the four reads after them fired the same way with
wle pulsing. The amplifier resolved 1.0 ns to 2.0 ns after sae rose, inside the 2.26 ns that sae
stays high there.

The trim bench (schematic, one sample a run, by hand) on the tree before the change gave sf
seed 8 code 7 and a residual of 0.10 mV, so the case that design review H1 gives for that seed
(code 4, 3.94 mV) was not reproduced by this bench. The bench now places the slice first in its
deck, so that the slice's mismatch draw does not depend on the rest of the bench, and a seed
draws another sample than it did before. With the change, sf seed 8 gives code 6 and a residual
of 0.48 mV (0.41 mV after a q of 1, 0.48 mV after a q of 0), under half of its own step of about
1.05 mV, and an offset in trim mode of -0.12 mV at code 6. The difference of the two offsets,
0.53 mV, is the half-step load.

| Sample | Code | Residual after q = 1, q = 0 | Offset in trim mode | calibration_error_mv |
|---|---|---|---|---|
| ff seed 2 | 6 | -1.66, -1.60 mV | -2.91 mV | 1.25 |
| ff seed 3 | 8 | +0.12, +0.20 mV | -1.05 mV | 1.17 |
| ff seed 7 | 7 | +1.37, +1.44 mV | +0.23 mV | 1.14 |
| sf seed 3 | 8 | +1.08, +1.18 mV | +0.78 mV | 0.30 |
| sf seed 8 | 6 | +0.41, +0.48 mV | -0.12 mV | 0.53 |
| sf seed 14 | 5 | +0.63, +0.70 mV | +0.10 mV | 0.53 |

The row trim_calibration (at most 2.0 mV, every sample at the five corners) holds this
difference. The half-step load alone is at most half the 3.2 mV step that trim_step_ff allows.
