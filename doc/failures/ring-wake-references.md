# The ring takes far longer than its budget to return from standby

The bias bench wakes the bias outputs, the ring, the idac at code 512 and the fine
transconductor with the pump parked, and compares every ring cycle with the frequency of
the same band and code held on. The ring's first edge comes 17 to 23 ns after en, but its
first cycle is 39 to 42% slow and it is still 5 to 10% slow 600 ns after en at tt, ss and ff
(bias bench in the sign-off run, schematic), against the 300 ns that the relock
budget gives the restart.

vmid is not the cause: it stays within 5 mV (back within 53 to 114 ns) now that the bias core
and the vmid buffer stay on in standby. itune is. In standby the idac pulls the common gate of
its 31 unit sources (about 8 pF) to the supply, and the fine transconductor does the same with
its two 70 uA sources (about 2 pF). At wake each reference brings its gate back down with
10 uA, and itune reaches its held value only after about a microsecond.

The fix belongs with the relock work: keep the two reference gates biased in standby and cut
the outputs instead, or precharge the gates from a replica at wake. The design row
``ring_wake`` holds the 300 ns and stays on the pending list until then.
