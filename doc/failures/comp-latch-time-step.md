# Comparator decks decided on the solver's step

The first offset search in `benches/blocks/comp_offset.sp` ran each decision as `tran 10n`. At tt without mismatch it gave thresholds of -14 and +16 mV after a decision of either sign, and a seed's offset moved by more than 10 mV between the 1 µs and 4 µs clock periods. A single decision at -7.5 mV came out high with 10 ns steps and low with 1 ns steps.

## Cause

The StrongARM latch regenerates in well under a nanosecond (its nodes carry a few femtofarads). With the default truncation-error tolerance (trtol 7) the solver took steps of 0.5 ns and more through the decision and settled the latch on either side, whatever the preamplifier's output. The 1 ns steps of the second try still gave wrong decisions at seed 1 with mismatch.

## Fix

Every comparator deck sets `.option trtol=1` and runs `tran 1n`. At seed 1 (tt) nine single decisions between -10 and +10 mV then agree with runs at 0.2 ns and 0.1 ns steps, and the searched offset is -1.162 mV against -1.177 mV at 0.2 ns. Gear integration with the default tolerance still decided wrongly near the threshold. The channel benches that simulate the comparator will need the same settings, or at least a check of the decisions against a run with short steps.

The figures are from the comparator's block decks on the schematic.
