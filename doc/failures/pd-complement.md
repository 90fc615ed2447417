# PFD complementary outputs

The first cut took upb from the flop's Q_N through one inverter and up from Q
through two. Inside sky130_fd_sc_hd__dfrbp Q_N is one inversion after Q, so this
gave upb the same polarity as up. Equal gate counts with opposite polarity cannot
be had from inverters alone, so the complement is now split from Q by an inverter
on one side and an always-on transmission gate on the other.

A cross-coupled keeper pair between the split nodes was added to pull the
crossings together, and failed twice:

- With minimum-length keepers (0.42/0.15), the keeper NMOS held the gate side low
  and pulled Q of sky130_fd_sc_hd__dfrtp_1 down to 0.72 V through the
  transmission gate. up and dn never switched.
- With 1 um long keepers, each split node carried about 7 fF of extra gate. The
  inverter side rose slowly on reset and up fell 70 to 100 ps after upb rose
  (pd bench, tt and ss, schematic).

The keepers are gone. The split inverter is sky130_fd_sc_hd__inv_2, the flop is
sky130_fd_sc_hd__dfrtp_4 so Q stays sharp under the split load, and the
transmission gate (0.65 NMOS, 1.0 PMOS) was sized from the measured gap. The bench
prints the worst gap as pd.pfd_complement_ps.
