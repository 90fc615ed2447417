# Logic bench over its time budget in one simulator

The first complete logic bench (17 cases, 551,070 reference cycles) took 3 min 24 s of
wall time in one vvp process, at a machine load of 10 to 15. The budget is 5 minutes,
so a busier machine would have broken it.

Most of the time is Icarus evaluating the RTL, not the model or the pipe:

- vvp alone, fed a prepared input file, took about 150 us a reference cycle;
- a bare clock bench around `rentrack_logic` took about 110 us a cycle, and 22 us with
  a copy of `rentrack_integral.sv` whose thermometer function loops once instead of 31
  times, so that loop is about 80% of the simulation time;
- the stdin/stdout exchange costs 40 to 50 us a cycle and the model step a few us.

The RTL is not ours to change, so the bench now runs its cases in two simulator
processes, each with its own vvp and model, split so that the long ramps balance. The
same 17 cases then took 1 min 51 s, and the present 18 cases (634,529 cycles) 1 min 56 s,
both at a load of 12 to 15. The temperature ramps last 2 ms (80,000 cycles). They
cannot be much shorter, because the lock detector allows an early count within 8 of 32
in a 64-cycle window, and a ramp moving the code at r LSB a cycle shifts that count by
about 32 r / Ki. At Ki = 1/64 and about 200 codes for the 6% drift, 2 ms gives a shift of
5.1.

A thermometer written as a shift (`~(31'h7fff_ffff << count)`) would remove most of
this cost, in this bench and in the `d_cosim` loop decks.
