# Logic bench co-simulation stalled at its first exchange

The logic bench runs `rentrack_logic` in vvp and the loop model in Python, with one
line each way per reference cycle over the simulator's standard input and output. The
first version never passed its first cycle.

The harness read the model's answer with a `$fscanf` format that ended in `\n`. A
newline in a scanf format skips all white space up to the next non-blank character, so
`$fscanf` went on waiting for the start of the following line. Python only sends that
line after it has read the next output line, which vvp never printed, so both sides
waited for each other.

The format now ends at the last `%d`. The white space left in the input is skipped by
the first `%d` of the next read. A throwaway harness with an empty design and 100,000
exchanges ran at 40 to 50 us a cycle after the change.
