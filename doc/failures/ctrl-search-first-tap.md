# Tap-4 search selected tap 0

The logic gained a parameter FIRST_TAP so that a bench build searches tap 4
alone. In its first cut the search still started with sel at tap 0, because the
start of a search loaded the constant 5'b00001 into sel while the search
counter started at FIRST_TAP.

## Cause

The tap select and the search counter were set in two always blocks, and only
the counter was changed to use the parameter.

## Fix

The start of a search loads `5'b00001 << FIRST_TAP`. The logic bench now runs a
second instance with FIRST_TAP = 4 and checks that sel stays at tap 4 with hold
high for the whole search, that the search lasts 24 clocks with 11 comparator
strobes, and that the stored trim gives a residual within half an LSB.

Found by reading the code, before any channel bench used the tap-4 build.
