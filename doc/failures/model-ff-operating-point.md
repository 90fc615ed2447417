# Tuning operating points hang at ff

The model bench finds the tuning currents with one `op` per code, temperature and vp point,
on a deck that holds the bias, DAC, fine transconductor, the running ring and the pump. At tt
and ss each point converged in a few seconds. At ff (1.89 V) one of the eight points in the
second worker's session had not converged after 9 minutes, so the run was stopped and the ff
figures are missing. The first point of that session (code 512, -40 C), run alone, converged
in 14 s after dynamic gmin stepping.

A running ring has no stable DC state, so every `op` has to find the metastable point of the
cross-coupled stages, and the step from one temperature to the next (65 C at most) can leave
Newton far from it. The tuning session now gives up after 600 s and fails with its deck named,
instead of holding the bench for half an hour.

The fix we intend is to take the points of one code as a `dc` sweep over temperature, so that
each point starts from the last, or to stop the ring and load itune with a kit replica of its
input diode and pump mirror.
