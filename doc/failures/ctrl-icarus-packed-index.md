# Variable index into the trim registers in Icarus

The first cut of the offset search kept each tap's result as one 9-bit word, `{sign, code}`, in a packed array, and read it back as `stored[search_tap][7:0]` and `stored[tap_index][8]`. Verilator linted it clean and the logic bench passed, but Icarus 13 stopped the reset test at elaboration with "Array index expressions must be constant here".

Icarus accepts a variable index into a packed array only when no part select follows it. Reading the whole word into a 9-bit signal first left its sign bit unused in the full-scale test, which Verilator's lint rejects. The sign and the code are now two packed arrays, `stored_sign` and `stored_code`, and each variable read of a code is a plain `stored_code[search_tap]` assigned to its own 8-bit signal.

Both simulators now build the same file. `tb/run_rtl.sh` gave no failure, and the reset test gave no unknown output over 6601 samples.
