# The sign-off's large decks together passed the machine's memory

On 26 December 2026 a machine of 23 GB with no swap, running sign-off runs and single benches
beside them, ran out of memory: its kernel ended eight ngspice runs of the whole top level and
re-read file pages 174 million times (`workingset_refault_file`), the simulator's own code
among them.

Cause: under the kit's start-up settings every instance of a kit device holds its own copy of
the kit's model cards once parsed. ngspice's own size after parsing (ff, 26 December 2026) was
94 MB for 100 nfet_01v8 of one size, 320 MB for 400, 229 MB for a ring deck of 363 kit devices
and 1352 MB for the whole top level's 2341; a run of the top level held 1.39 GB. The opening
bench runs two to four such decks at a corner at once and the loop bench two, so with sixteen
benches going (`.ci/run`, `-j 16`) the sign-off's decks together asked for more than the
machine's memory.

Fix: `benches/memory.py`. Before each ngspice run the bench counts the deck's kit devices
once flattened, through the subcircuits that the deck and its includes define, and estimates
its memory as 20 MB and 0.65 MB a device (11 to 22% above the mixed decks measured). The run
waits in a ledger shared by every bench on the machine until the estimates of the runs going,
of those queued before it and its own fit within 0.8 of the machine's memory, or until
nothing runs and none is queued before it. The opening bench's runs, whose chain ended the
sign-off runs of 95c4469 and 06795f6, queue first, then the loop bench's, then the others',
each rank in the order its runs asked. A run's figures do not depend on when it starts.

In a sign-off run of these benches (`.ci/run` in a fresh clone, 26 December 2026) 21 to 32
ngspice runs went at once, with up to 12 waiting; the machine's available memory stayed at
5.5 GB or more and the kernel ended no run. That run was stopped after 45 minutes, since its
opening bench could not end within the 120-minute limit (the opening chain failure note).
