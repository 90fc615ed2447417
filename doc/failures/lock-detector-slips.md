# Lock detector that did not see slips

## Failure

The ring's line filters open on the logic's lock flag and are shorted when it drops, and the
tracking Ki takes over from the pull-in Ki on the same flag. Read against the filters, the
first detector failed in four ways (design review R38 to R41).

- A slipping loop read as locked. The code-spread test could not fail at its reset value (a
  window holds 63 steps of 1/16 LSB, 3.94 against a spread of 4), and a slipping ring's phase
  sweeps through the bang-bang detector, so its early count stays near half the window.
- Shorting the lines stepped the ring. During a ramp the code runs ahead of the filtered lines
  by the ramp rate times their 1.3 ms, up to 45 codes at ss, and the short applied them at once.
- With the lines open the early count's own spread exceeds the balance of 8, so two bad windows
  in a row came every 10 to 12 windows.
- The model opened the lines after a count of pull-in cycles, so no run showed the logic's own
  sequence.

## What the model showed once it ran the logic's sequence

We put the detector and line control into the model's kernel and ran the model bench's ramps
on the rings fitted in `signoff sim` of the model bench at tt, ss and ff (schematic, 24 December
2026), noiseless and with the estimated dither from seed 1.

- With Ki 1/64 in lock and four far windows to lose lock, the ss ramp at N = 13 dropped lock
  111 times noiseless and 47 times with dither. Each time the lines opened, the pull-in's last
  fraction of a code stayed in the ring, the pump held it as a static phase error, and the
  integral path, which reaches the ring at once only through 1/32 of its step, took more than
  four windows to pull the early count back. The early count read 14.7 to 18.9 rms.
- At ss and N = 18 the heating ramp never flagged lock. The searched band left the ring 2.8%
  slow at the mid code, the pump sat at its limit, and the bang-bang detector saw the previous
  divider edge just ahead of the reference in nearly every window (64 early decisions out of
  64), so the code sank from 512 towards 465 while the ring slipped 7717 times in 10000 cycles.

## Fix

- Lock is declared on two windows in a row whose divider edges, counted through a Gray-coded
  synchroniser sampled on the reference's falling edge, number exactly 64 and whose early count
  is within 8 of half. It is lost at once on a window that is not exact, or on eight far windows
  in a row (4 or fewer, or 60 or more, early decisions), about the integral path's own settling
  time behind the lines. The first window after the loop's release is not judged.
- A low-pass copy of the accumulator at the lines' time constant (2^18/5 cycles, 1.31 ms) plus
  1/32 of the difference gives the level the ring sees. The accumulator loads it on the edge
  that drops lock, and the lines short on the next falling edge with the DAC word.
- Outside lock, a window whose divider count is not 64 moves the accumulator by 32 codes for
  each missing or extra edge. The slips then steer the pull-in where the bang-bang decisions
  point the wrong way.
- The tracking Ki is 1/16, as in the pull-in. Behind the open lines the integral loop's margin
  grows with its gain (81.5 to 82.9 degrees at the estimated dither against 69 at 1/64), and the
  bang-bang and modulator share of the jitter stays near 0.07 ps.

With these the model bench's functions read no lock drop and no slip while locked over the
four ramps at every corner, noiseless and with dither. The ss heating ramp at N = 18 flagged
lock after 4479 cycles and two slips and tracked within 0.0074 UI. The early count with the
lines open read 7.5 to 8.3 rms. Holding lock low for two windows halfway through that ramp
moved the phase by at most 0.044 UI at ss and 0.014 UI at tt.

## Logic bench ramps

The logic bench, closing its loops around the RTL with the lines open in lock, first ramped
temperature in 2 ms. There the slow and fast ring sets dropped lock 108 to 122 times a ramp,
because the code must lead the lines' 1.3 ms by five times what the specification's 10 ms ramp
asks, and the bang-bang count stays far off balance while it builds that lead. The bench now
ramps in 10 ms, and those ramps hold lock (`signoff sim` of the logic bench, 24 December 2026).
