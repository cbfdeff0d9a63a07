Design review: cases from the second review of the plan
=======================================================

The second review of the plan (issue 4) read the plan and the specification without simulating.
Each case below held for the plan as written; this is what the project took from it, in its own
words, and where it now stands. Figures are schematic, from the runs named in docs/review.md.

1. Leakage that raises H at baseline can fire READY with no pulse
-----------------------------------------------------------------
M5 only ever raises H, so any net upward leakage at baseline integrates until VOUT passes VIN by
the comparator's threshold. The op-amp now carries a keep-alive sink of about 2 nA on H, on in
TRACK only: M5 always conducts a little at baseline, the loop corrects whatever leaks, and X stays
in M5's conduction range. No row yet checks the sign of the net leakage with M5 off.

2. A trim found cold no longer cancels the offset hot
-----------------------------------------------------
The trim is a fixed current, whose input-referred value follows 1/gm of the pair; the pair's own
offset hardly moves with temperature. Nothing built yet: no re-calibration request is specified
and no row calibrates at one temperature and reads at another. Listed in signoff/pending.

3. The compensation loop through the buffer was not covered by the margin bench
-------------------------------------------------------------------------------
With Cc from VOUT, a second loop runs through the buffer. The op-amp now takes Cc from H into
the folding node, so the buffer is outside the compensation loop, and the loop bench's break at
the op-amp's (-) input cuts the only loop that passes through the buffer. The inner loop (X, M5,
H, Cc, folding node) is local; its own margin is not printed yet.

4. The reset switch cannot both release quietly and clear 1 V fast
------------------------------------------------------------------
The reset switch is about 18 kOhm on and its gate falls through an RC of about 0.8 us, so the
loop takes over M5's current as the switch opens. The sequence bench holds a 50 mV pulse 8 us
after a 1.0 V peak, after the 1 us minimum HOLD_RST, at typical only; a HOLD_RST released in the
middle of a pulse's rise still loses the peak by several mV, because the switch is still partly
on. Both stay open until the corners issue.

5. An error proportional to amplitude passes the INL row
--------------------------------------------------------
The endpoint fit removes a gain error. The linearity bench now also prints the largest held minus
input peak over its eight amplitudes, held to 1 mV at every corner as a project row.
