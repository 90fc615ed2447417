Design review
=============

The plan was reviewed against the specification before design started, and a second
review added two cases (S1, S2). The first transistor loop was then reviewed from its
netlists and its sign-off run (R13 to R26), and the redesigned ring and bias from theirs and a
``.noise`` run of the tuning current (R27 to R32), and the ring's own bias lines and the
sign-off's work from a ``.noise`` run of the ring's lines and the sign-off's times (R33 to
R37), the lock sequence from the model run in the logic's own sequence (R38 to R41), the
loop gain in lock from the model bench's line fit (R43), the lines' opening from a transistor run of
the running loop (R45) and from the same run at finer step ceilings (R48), and the sign-off's time from its stopped run (R49). P1 was found in the project's own sign-off waveforms, P2 in the redesigned fine input's
runs, P3 in the model with the logic's lock detector, P4 and P5 in probes of the ring
bench's deck after the line filters, P6 in a probe of the bias bench's wake, and P7 in the
jitter estimate's first run. Each row gives the failing case, its severity, the fix taken and
the test or run that covers it. "To come" marks a test that does not exist yet; the same item
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 2.0 MHz crossover with the 6 to 8 MHz ripple pole and the half-cycle sampling
       delay gives a closed-loop bandwidth of 2.7 to 2.9 MHz, above the 2.5 MHz limit.
     - blocks bandwidth
     - K = 0.21 (crossover 1.35 MHz), held within +-15%. Rp is set from the ring's
       measured alpha.
     - ``tests/test_model.py`` known answer for the linear loop; ``model/choose_k.py``
       sweeps K +-15% and the ripple pole; the model bench's bandwidth row is to come.
   * - R2
     - Ki = 1/16 LSB still peaks 2 to 3.7 dB at small phase errors; Ki of 1/2 LSB or
       more limit-cycles 0.06 to 0.1 UI at 720 MHz.
     - blocks peaking
     - 20-bit accumulator, Ki 1/1024 to 1/16, pull-in 1/16, tracking 1/64.
     - RTL bench (``tests/rtl``) checks the Ki steps; the logic bench's ``lock`` case fails
       on a copy whose tracking Ki is never used. The model's peaking at every Ki is to
       come; the model puts the tracking value at 1/128 (loop model note).
   * - R3
     - Four sign-only band decisions leave the code at 50 to 98% of its span, and a
       warming ramp then saturates the DAC.
     - blocks ramp rows
     - Fifth decision between the bracketing bands, code within 32 to 68%.
     - Logic bench around the model: ``ramp_520_*`` and ``ramp_720_*`` in both directions
       from the search's code, ``ramp_660_726`` and ``ramp_660_726_true_sign``. The model
       bench's ramps from the search code are to come (the ring's drift is too large yet).
   * - R4
     - Span 24% with 10% band steps leaves 13% of targets without 20% spare.
     - blocks drift headroom
     - Span 28 to 30%, steps at most 7%.
     - Ring bench prints the worst spare and its target over a continuous sweep
       (``ring.drift_spare_pct``, ``ring.drift_worst_target_mhz``). The redesigned ring
       spans 27% of f, but its binary band capacitors step 5% at the bottom and 15 to 17%
       at the top, where ss locks, so the 7% steps are not met and the spare at ss is
       unmet (R15).
   * - R5
     - A fixed pump current against a ring current that moves 24 to 45% over the DAC
       span uses most of the bandwidth window.
     - risks bandwidth
     - I_cp is a tenth of a replica of the ring's tuning current (the ring's ``irep``).
     - Ring bench prints ``ring.icp_ratio_lo`` and ``ring.icp_ratio_hi``; model bandwidth
       at 10% and 90% code in ``model/choose_k.py``.
   * - R6
     - Drift sampled only at the ends misses a 2.7 to 4.8% bow near room temperature.
     - risks drift headroom
     - Ring bench at -40, 0, 27, 85 and 125 C.
     - Ring bench prints ``ring.bow_pct``.
   * - R7
     - At 720 MHz an LSB held by the proportional path, a 30 ps bang-bang offset and a
       carry error reach 0.047 to 0.061 UI.
     - risks ramp phase at 720
     - Sigma-delta dither of the LSB, carries within +-1 LSB, bang-bang zero within
       20 ps of the PFD's.
     - ``benches/pd.py`` prints the bang-bang offset; ``benches/idac.py`` prints the
       worst carry; the mismatch run and the 720 MHz ramp are to come.
   * - R8
     - Relock rested on an unmeasured restart, and enabling the PFD with the divider
       kicks the phase by about 5 UI.
     - risks relock
     - PFD, pump and accumulator held until the divider's first edge; restart measured.
     - The loop bench releases the pump and the logic after a divider edge. The logic's
       sequencer still holds them for a fixed two cycles, not until the divider's first
       edge, and the measured standby wake is to come.
   * - R9
     - A divider benched to 792 MHz while the search drives the ring past 860 MHz can
       stall and hang the search.
     - risks cal_fail
     - Divider counts at 1.1 times the ring's fastest frequency; 64-cycle timeout.
     - Divider bench at 1.1 times the fastest ring frequency at every corner
       (``divider.max_input_mhz``), and at the corner crossings of ``make crossings``
       (corner crossings note); logic bench case ``divider_held``.
   * - R10
     - An 860 MHz schematic top covers extraction only down to 0.84 of schematic speed.
     - blocks extracted range
     - Schematic top of 950 MHz or more at ss, 125 C, 1.71 V.
     - Ring bench prints ``ring.top_mhz``: 851 MHz at ss in the sign-off run, short of
       950 MHz, so this stays open; the extracted ratio is to come with the layout.
   * - R11
     - The whole transistor loop was estimated at 7 to 90 minutes a corner.
     - risks CI
     - Lean grids, two workers, loop run at most 1.5 us, logic through d_cosim, a timed
       50 ns slice first.
     - Slice timings at tt and ss in the loop note; the whole deck would take over an
       hour a corner, so the loop bench uses the specification's two runs. Every loop run
       prints its simulated time, wall time and steps. CI's wall time is in the README.
   * - R12
     - A write to N while locked moves the code by more than a third of the span.
     - degrades margin
     - A write to N restarts the band search.
     - Logic bench case ``write_n_locked``.
   * - S1
     - A write to N during standby (or standby entered during a search) wakes the loop
       in a band that cannot reach the new frequency, and it never locks.
     - blocks lock after wake
     - A codes-valid flag, set by a successful search and cleared by a write to N or an
       unfinished search; wake runs the search when it is clear.
     - Logic bench case ``write_n_standby`` (lock at N = 13, standby, write N = 18, wake,
       lock at 720 MHz).
   * - S2
     - The extracted ring is never put back into the loop, so an extracted top band at
       725 MHz passes its row while leaving 3% of the codes spare.
     - blocks drift headroom after layout
     - Run the ring, model and loop benches on the extracted ring and hold its range,
       overlap, drift, ramp and lock figures to the same limits.
     - To come with the layout.
   * - R13
     - A standalone run starts ngspice without the kit's start-up settings. An nfet of
       w = 50, nf = 25 then carries 13% more than 25 fingers of w = 2, and the ring runs
       about 20% faster than in sign-off.
     - every standalone figure
     - Every simulation under the kit's settings, make targets through ``signoff sim``.
     - Every make target that runs a bench, ``make sizing`` included, goes through
       ``signoff sim``, and a bench outside signoff stops with the command to use.
       ``run_ngspice`` refuses to start ngspice unless ``SPICE_USERINIT_DIR`` holds every
       ``set`` line of the kit's ``spinit``. ``tests/test_run_path.py`` runs nf = 25
       against nf = 1 through ``signoff sim`` (ratio 25.00) and checks the refusal. The
       rebuilt tables moved by under 0.02% at tt; at 125 and -40 C hsa moves them by up
       to 2% in current density at gm/ID 8 to 15 and 5% in weak inversion.
   * - R14
     - The XSPICE bridges force trtol to 1, so the whole transistor deck takes about 100
       steps a ns and its ten-cycle run passed 30 minutes.
     - blocks lock count and correction
     - ``set xtrtol=7`` in the whole transistor decks, with the 31 ps largest step kept.
       The settling deck keeps trtol at 1 (R19 and the loop note).
     - Slice timings with xtrtol at tt and ss in the loop note, and the closed run at tt
       with and without xtrtol compared there; the ten-cycle run is in sign-off at tt, ss
       and ff (``loop.count_errors``, ``loop.correction_sign_errors``,
       ``loop.ref_spur_dbc``, ``loop.power_mw``).
   * - R15
     - The bias current rises 53% from -40 to 125 C while the ring speeds up 0.12%/C at
       fixed current, so the ring moves 53 to 63% of f at fixed code.
     - blocks range, drift, ramps
     - The beta multiplier biases a threshold stage whose current, Vgs/R, falls about 10%
       from 27 to 125 C; the ring carries 2.55 times the tuning current, 6 fF band LSB, and
       the DAC spans 28% of f (failure notes on the ring's temperature and the bias's
       threshold stage).
     - The ring bench prints ``ring.drift_fixed_pct`` with the bow at 0, 27 and 85 C, and the
       range, overlap and drift rows at every corner; the design row ``drift_fixed`` holds
       the 6%. The ring's own slope differs by corner, so at ss the drift (12%) and the
       drift spare stay unmet and are listed, with the fixes that remain.
   * - R16
     - An off band capacitor's plate floats, so the ring's frequency depends on how it was
       started.
     - degrades every ring figure
     - Each off plate is held at half supply through an xhigh poly resistor (R C of 1.8 ns
       for every bit) from a plate line that follows its switch.
     - The ring bench starts band 8 at the mid code from the held operating point and
       through an enable restart and prints ``ring.restart_diff_pct``; the design row
       ``band_plate_restart`` holds it under 0.2%.
   * - R17
     - With the pump and fine transconductor attached, vmid does not return to 0.9 V after
       standby.
     - blocks relock
     - The bias core, the vmid divider and buffer stay on in standby (about 120 uA) and en
       switches only the outputs; the threshold stage's follower loop was stabilised.
     - The bias bench's wake transient (bias, ring, idac, fine_gm, parked pump) prints
       ``bias.vmid_wake_ns`` (design row ``vmid_wake``, 300 ns) and the ring's restart
       (``bias.ring_wake_ns``, ``bias.restart_error_pct``). The idac now runs through
       standby with its output parked and the fine transconductor's reference waits near
       threshold, so the references are back within about 110 ns at tt. The ring's own
       restart offset still holds it 0.1 to 0.2% fast until about 330 ns; ``ring_wake`` is
       listed.
   * - R18
     - Relock is printed as exactly 1.50 us, all of it the sequencer's fixed wait, from an
       assumed restart.
     - no margin on relock
     - A wake with valid codes skips the bias wait (the bias core stays on in standby) and
       gives the ring 12 reference cycles, the ``ring_wake`` design row, so the loop closes
       16 cycles (0.40 us) after the wake. A cold start keeps the full path. Releasing on
       the divider's first edge needs a flop on the divider's clock and is still open.
     - The logic bench's ``short_wake`` and ``cold_wake`` cases, the sequencer testbench in
       ``tests/test_rtl.py``, and the model's relock row (0.40 us at tt, ss and ff, model
       bench). ``release_on_divider_edge`` stays on the pending list.
   * - R19
     - At ss the lock figure is 0.049 UI against 0.05. At tt the same settling run gave
       0.019, 0.022, 0.033 and 0.050 UI under four solver settings, because the last 20
       cycles sample a slow bang-bang wander of the integral path at its pull-in Ki
       (about 1 LSB and 50 to 130 ps peak over 1 us).
     - thin margin on lock
     - The settling run's loop logic holds the product's lock detector. The 22 to 66 ps
       offsets of 5.8 us runs came from the model's sensing (R24), and three of the four
       solver settings had device bypass on, whose stairs in the bias made a swing of
       about 0.05 UI (R26). With both mended the row reads 0.019, 0.025 and 0.010 UI at
       tt, ss and ff, and a 5.8 us run at tt 0.017 UI after lock is flagged.
     - The loop bench's settling run prints the lock flag and when the phase last entered
       0.05 UI; the loop note and the bypass failure note record the runs;
       ``lock_after_flag`` on the pending list (ss and ff not run for 5.8 us).
   * - R20
     - The model assumes the ring's restart error and the bang-bang offset instead of
       taking them from benches at the corner.
     - hides relock and ramp faults
     - Take both from simulations at the same corner.
     - To come; ``model_parameters`` on the pending list.
   * - R21
     - The logic bench closes its loops around constants of its own (6% drift) that the
       fitted ring did not meet.
     - hides logic faults
     - Loop values that cover every corner's fitted ones; the model's band search equals
       the RTL's.
     - The logic bench runs its ring cases on three sets of fitted values with the line
       filters open in lock, and checks every search against the model's decisions
       (``tests/test_logic_bench.py``). Its failing cases are on the pending list
       (``logic_failures``).
   * - R22
     - The model's tracking Ki was 1/128 LSB while the logic resets it to 1/64, so the
       bandwidth, peaking and ramp rows described a loop the IP does not build.
     - hides bandwidth and peaking faults
     - The model takes both Ki values from the logic's reset. Moving the logic to 1/128 made
       the lock flag drop 209 to 265 times in each ramp case of the logic bench, so the
       logic keeps 1/64.
     - ``tests/test_model_fit.py`` reads the reset values from the RTL; the model bench's
       bandwidth and peaking rows.
   * - R23
     - With the redesigned ring, K fell to 0.171 at ss (alpha 0.63 in band 11), and the
       bandwidth to 1.45 MHz.
     - blocks bandwidth
     - Rp of fourteen units (11.2 kohm) with Cr of 2.0 pF, K near 0.23 at tt and 0.2 at
       ss.
     - The model bench's bandwidth and peaking rows at tt, ss and ff.
   * - R24
     - The settling run's fitted ring read its current through a source that carried the
       diodes' gate charge, which rings from step to step under trap, and its divider drove
       div through a weaker cell than the swallow counter's. The bang-bang offset of 22 to
       66 ps blamed on the detector came from these.
     - false lock and offset figures
     - The model reads one diode copy whose drain follows the diode's voltage, and drives div
       through the swallow counter's own output cell.
     - ``tests/test_loop.py`` (the sense copy and the output cell); the loop bench's settling
       run at tt, ss and ff; the model sense failure note.
   * - R25
     - The whole transistor deck's operating point at ff came out of true gmin stepping with
       every kit cell near half supply, so its ring ran at 731 MHz at the 640 MHz preset and
       the closed run started far from lock.
     - false count, sign and spur figures
     - The whole transistor decks allow 2000 Newton iterations for the operating point, and
       the bench refuses an open-loop ring more than 2% from the preset's frequency.
     - ``tests/test_loop.py`` (the open-loop check); the loop bench's transistor run at ff.
   * - R26
     - The settling deck ran with device bypass. The bias's slow core nodes went unevaluated
       for many steps and moved in sub-millivolt stairs, vmid by 1 mV and the base current by
       0.33 uA from cycle to cycle, and the loop answered with a phase swing of about
       0.05 UI that the lock row sampled.
     - false lock figures
     - The settling deck turns bypass off, and so do the whole transistor decks since the
       ring's filtered lines drifted unevaluated under it and ran the open ring 0.8% fast at
       ff (3.3% with the filters drawn as one device each).
     - ``tests/test_loop.py`` (the decks' bypass options); the loop bench's settling and
       transistor runs at tt, ss and ff; the bypass failure note.
   * - R27
     - The tuning current carried the bias chain's noise: 381 ppb/rtHz of the current at
       1 MHz and 1703 ppb/rtHz at 10 kHz at tt, about 55 ps rms behind the loop, against
       the 30 ppb/rtHz of the 4 ps share. The bias's 10 uA output diodes and mirrors,
       multiplied to the outputs with no filter, made most of it, and the fine
       transconductor's own chain came next.
     - blocks jitter
     - The base current copies a degenerated LVT reference through a 2 kHz gate-line
       filter; the DAC's reference is filtered the same way; the fine transconductor is a
       resistor-set degenerated pair with no standing output current and no reference, at a
       third of its conductance, with Rp tripled to keep K.
     - The tuning bench's ``tuning.noise_1mhz_ppb``, a design row at tt
       (``tuning_noise``) and printed at ss and ff; the model bench prints
       ``model.tuning_jitter_ps``; ``tests/test_noise.py`` and ``tests/test_tuning.py``;
       the tuning-current failure note. The sign-off run of 22 December 2026 read 23.2,
       30.07 and 18.3 ppb/rtHz at tt, ss and ff (ss on the pending list as a stretch miss)
       and 3.01 ps rms behind the loop at tt (an estimate).
   * - R28
     - Bandwidth and peaking are read at one K and on an assumed dither, while the ring
       bench prints K from 0.22 to 0.27 over the lock range's bands.
     - risks bandwidth, peaking
     - The dither comes from the jitter estimate at the corner, and bandwidth and peaking
       are swept at 640 MHz and at both ends of every ramp, with the pump, the replica's
       share and R_g measured at each end's temperature; the worst is the row. The design
       K moved from 0.23 to 0.24, midway between the lowest (ss) and highest (ff) points,
       and the ``gain_spread`` design row holds every point within 15% of it. The margin
       there is thin (13.9% at ss); an Rp trim by band and code from the logic would widen it.
     - ``tests/test_model_fit.py`` (worst of either order, the spread, the lock points);
       ``signoff sim`` of the model bench at tt, ss and ff and the sign-off run of 24 December
       2026: K 0.239 to 0.255, 0.207 to 0.230 and 0.253 to 0.272, worst bandwidth 2.344, 2.285
       and 2.177 MHz, peaking at most 0.44 dB; ``gain_spread`` 6.3, 13.9 and 13.5%.
   * - R29
     - Relock starts from zero phase, so the printed 0.40 us is the sequencer's wait.
     - hides relock faults
     - Start the relock from the divider's first edge of a transistor wake.
     - To come; listed in ``signoff/pending`` (``model_parameters``,
       ``release_on_divider_edge``).
   * - R30
     - The first-order modulator dithered a whole DAC LSB, 0.2 MHz at 640 MHz, with tones
       from 625 kHz inside the loop bandwidth: -46.7 dBc in the model at tt.
     - risks jitter, spur
     - Three fine bits of 1/2, 1/4 and 1/8 LSB under the modulator in the RTL, the model
       and the DAC, with charge-balanced switches.
     - The model bench's ``model.modulator_tone_dbc`` over 64 lock levels of 8192 locked
       cycles, beside the 10-bit word's; ``tests/test_modulator.py`` (the model's word
       sequence equals the RTL's); the DAC bench's fine steps and switch charge. The
       sign-off run of 22 December 2026 read -53.4, -52.5 and -53.3 dBc at tt, ss and ff,
       against -45.7, -44.4 and -45.6 dBc with the 10-bit word.
   * - R31
     - A gate-line filter of a 2 kHz corner keeps any charge the wake couples into it for
       tens of microseconds, where the wake row looked only 600 ns after enable, and a cold
       start must wait several time constants.
     - risks relock, start-up
     - The filtered sources run through standby into a dummy at itune's level, and
       ``fast_start`` shorts the filter resistors for the first 440 cycles of a 480-cycle
       cold-start bias wait; the shorting switches sit in a p-well tied to the unfiltered
       side, so their junctions leak nothing into the open line at 125 C.
     - The bias bench's slow wake over 400 us judges the wake as the last entry within
       0.05%, and prints ``bias.cold_start_ns``; the logic bench's ``fast_start`` case. The
       sign-off run of 22 December 2026 read the ring's wake in 32, 41 and 25 ns and the
       cold start in 11.0 us at tt, ss and ff, against 12.4 us of bias and ring waits.
   * - R32
     - Delaying only the PFD's reference to match the divider's release would part the
       PFD's zero from the bang-bang detector's by about 1 ns.
     - risks spur, lock
     - Release the divider on the reference edge that starts its count.
     - To come with the relock from the measured wake; listed in ``signoff/pending``.
   * - P1
     - The ring and model benches read each ring point's frequency from 3 ns after its start,
       while the ring settles from its stopped operating point for about 8 ns: in a 30 ns run
       of band 14 at 125 C, tt (the ring bench's deck, kit mirror at 124.6 uA), the head bias
       rose from 0.937 to 0.956 V and the periods ran 906, 957, 998, 1018, 1032 and 1036 ps
       before holding 1041 to 1044 ps from 8 ns on. Over the ring bench's points of the sign-off
       run of 22 December 2026 the printed frequency reads above the mean of each point's last
       two periods by a median of 0.04% (tt and ff) and 0.10% (ss) and by up to 0.54%, 0.46%
       and 0.64%, the most on the upper bands at 125 C; 0 of 92 points at tt, 0 of 90 at ss and 1 of 90
       at ff kept every period within 0.05% of the settled one from 3 ns on.
     - biases the range, overlap, drift, top-band and gain rows by up to 0.6%
     - Each transient steps through a chain of points of one temperature and current whose
       bands step by clearing bits, with the line filters shorted, and a point is read once
       two windows of equal whole cycles after it agree within 0.02%; the model bench reads
       its points the same way (``ring.measure_sets``).
     - The ring bench prints the settling of every point: at tt (the later sign-off run of
       23 December 2026, schematic, with the start state of P4) 94 points read after 1.1 to
       51.0 ns, the two windows differing by a median of 0.0150% and at most 0.0205%; the
       model bench at ss 62 points, median 0.0158%, at most 0.0201%. A point read once its
       windows agree can still be about 0.1% from its settled frequency (P4). ``tests/test_ring.py`` covers the
       windows, the chains and a point that never settles.
   * - R33
     - The ring's own bias lines carried more noise than the tuning current that feeds them:
       the ten itune diode units and the PMOS copy gave 147 ppb of f per rtHz at 1 MHz at tt,
       26.1 ps behind the loop against a 3 ps share.
     - blocks jitter
     - The tails' and heads' lines are low-passed by 80 Mohm into 14 pF and 6 pF (about
       130 Hz), shorted by ``line_short`` outside lock; the fine current crosses R_f into the
       diode, and its voltage drives a fine tail in each stage (the ring's bias-line failure
       note).
     - The lines bench (``.noise`` through each line's d ln f / dV measured on the
       transistor ring, silent xhigh poly given 4kTR as a noise current across each; its known answers in
       ``tests/test_lines.py``); the model bench's ``ring_line_jitter`` row: 1.63 ps
       at tt, 1.89 ps at ss and 1.62 ps at ff in the sign-off run of 24 December 2026, with
       each filter as one device (1.94, 2.36 and 1.84 ps segmented, 2.19, 2.76 and 2.00 ps
       with the silent resistors' noise as a series source).
   * - R34
     - The sign-off's work outgrows a machine of two cores.
     - blocks landings on a small machine
     - Each bench prints its user and system time and ``.ci/run`` its own; the FVC's
       conversions share one start, the bias and divider benches run shorter decks, and the
       ring's line filters are drawn as one resistor and one capacitor each. The settled
       grid (P1) and the lines run in the model bench cost about what these save, about
       0.99 times the earlier work.
     - The loop note's table of CPU-time ratios, each bench beside its earlier version in
       one job at tt; the work budget stands in ``signoff/pending`` with its ratio
       (``ci_work_budget``).
   * - R35
     - A fine input of its own needs a standing current that the replica does not copy and
       whose flicker reaches every stage.
     - risks bandwidth, jitter, drift
     - No standing current: the fine current meets the diode through R_f, so the replica,
       which copies the filtered tails' line, carries it with the coarse current, and the DAC
       span is unchanged. A diode of its own with 20 uA was tried and gave 2.85 ps.
     - The lines bench lists the fine input as its own group (0.9 ps at ss); the model bench
       prints K, I_rep/I_ring and the bandwidth from the replica as built (2.28, 2.08
       and 2.22 MHz at tt, ss and ff in the later sign-off run of 23 December 2026).
   * - R36
     - A filtered line keeps its time constant through standby, band search and the grid.
     - blocks wake, band search
     - The base and DAC currents keep flowing into the diodes through standby and the stages
       stop by switches in their source rails; ``line_short`` shorts both filters and R_f
       outside lock; the grid holds them shorted.
     - The bias bench's wake rows, the line_short checks of ``tests/rtl/tb_rentrack_logic.sv``
       and the grid's settling line (P1).
   * - R37
     - Degeneration is bounded by the DAC's and the stages' headroom at ss, 1.71 V, -40 C.
     - blocks range at ss
     - No degeneration: the filters take the diodes' noise, and only the fine input's gate
       line (vg, 0.18 V below the supply at ss and -40 C) is added above itune.
     - Ring rows at every corner in the sign-off run; the corner crossings are to be rerun
       (``crossings_redesign``).
   * - P2
     - R_f of poly made the fine input's fast gain gm_d R_f follow the diodes' gm/ID: 128%
       of the full gain at -40 C and 77% at 125 C (tt), which took the bandwidth at ss to
       1.35 MHz.
     - blocks bandwidth
     - R_f is a channel at Vds = 0 biased by its twin at the diodes' density, so gm_d R_f is
       a ratio of sizes.
     - The lines bench at tt (-40, 27, 125 C), ss and ff: 98.7 to 103.7% of the full gain;
       the model bench's bandwidth row.
   * - P3
     - The model opens the line filters once the tracking Ki is in force, by a count of
       cycles, while the logic opens them on its lock flag. A model run with the logic's lock
       detector (balance 8, spread 4, windows of 64 cycles) on the model tests' synthetic
       ring with a 740 Hz filter pole toggled lock about every six windows and left a
       104 kHz tone of -28 dBc: with the filters open the integral path reaches the ring only
       through their pole, and the bang-bang count leaves the balance window.
     - risks lock, spur
     - Closed with R38 to R41. The model's kernel runs the logic's detector and line control,
       and its pull-in, ramps, relock and tones run in that sequence.
     - ``tests/test_model.py`` (the detector's windows, steering, the load on a drop); the
       model bench's ``lock_drops`` and ``locked_slips`` rows at every corner.
   * - P4
     - The grid's held start, the stages' outputs at the rails, left the tails in triode;
       their gate charge kicked the shorted lines when the ring started, and the ring ran
       1.7% fast 2.5 ns on and 0.10% at 20 ns (tt, band 8, code 512). A chain's first point
       cost 33 ns on average, and the restart row, read against such a point, gave 0.136%.
     - biases the restart row; costs sign-off work
     - The start state holds every output at 0.47 of the supply with the first stage split
       by 0.2 V; the restart is compared with a held start of its own, both read from 50 ns
       (the ring's held-start failure note).
     - ``signoff sim`` of the ring bench at tt, schematic, 23 December 2026: restart 0.003%,
       1804 ns simulated in place of 2461 ns; ``tests/test_ring.py`` covers the start state
       and the restart's reference.
   * - P5
     - The always-on switches under the ring's line copies, sized from the ratio of currents,
       dropped 1.8 times as much as the stages' rails, so the tails and heads ran 3.7 mV and
       8 mV of gate drive above their copies and the ring 5 to 10% fast at the same current.
     - moves range, gain, power and drift rows
     - Kept as drawn, with the measured drops beside the switches: matched drops brought the
       lowest band back to its earlier figures but cut drift spare at ss from 17.8% to 8.3%,
       and matched drops with 7.7% wider stages read 13.3% with the DAC span under 28% (the
       ring's rail-switch failure note). Matching the tails' copies alone read 7.5% and the
       heads' copy alone 15.4%, each with the lowest band 2.7% lower. A bias whose slope
       follows the corner would let them be matched (``drift_headroom``,
       ``ring_rows_before_filters``).
     - The same probe of the running ring's rail and source voltages; ``signoff sim`` of the
       ring bench at tt, ss and ff for each variant, 23 and 24 December 2026; the ring bench's
       rows at every corner in the sign-off run.
   * - P6
     - With the line filters shorted through the wake, the rails' return kicks 14 pF and 6 pF
       that only the diodes recharge: the tails' line is still 0.29 mV high 20 ns after enable
       at ss, and the ring's wake read 44 and 29 ns at ss and ff against 41 and 25 before the
       filters (26, 32 and 27 ns at tt, ss and ff with the filters as one device each).
     - thins no row (300 ns allowed)
     - Kept: compensation capacitors of 250 fF on the heads' line, with 20 or 40 fF on the
       tails', and 350 fF, cut the first cycle's error but beat the drawn pair at no corner
       (the ring's shorted-lines wake failure note).
     - A probe of the bias bench's wake deck at tt, ss and ff, ``signoff sim``, schematic,
       24 December 2026; the bias bench's ``ring_wake`` row in the sign-off run.
   * - P7
     - The jitter row had no estimate behind it, and the budget's shares (ring stages 4 ps,
       detectors 2 ps, bang-bang and modulator 2 ps) were assumed.
     - blocks jitter
     - The model bench sums six shares in power: the ring stages by impulse sensitivity
       (72 kicks in one transient) and ``.noise`` of one stage held at 24 bias points over its
       cycle, the ring's bias lines, the tuning current and the pump from the lines' ``.noise``,
       the reference buffer and PFD from ``.noise`` of each switching stage over its
       transition, and the noiseless model's locked phase error for the bang-bang path and the
       modulator. The ring stages take 5.6 ps at tt against their 4 ps share, 97% of it the
       tails' flicker at 10 kHz, and the total stays within the row and the stretch row.
       Longer tails would cut it, at the cost of the range and drift rows the ring meets now.
     - ``tests/test_isf.py`` (an LC tank's known impulse response, the combination's closed
       forms), ``tests/test_edges.py`` (kT/C and an inverter against 4kT gamma gm),
       ``tests/test_noise.py`` and ``tests/test_spectrum.py`` (closed-form integrals);
       ``signoff sim`` of the model bench at tt and the sign-off run, 24 December 2026: 6.39 ps (ring stages 5.64,
       tuning current 1.92, bias lines 1.63, pump 1.62, detectors 0.11, bang-bang and
       modulator 0.02 ps), an estimate; the sign-off run's ``jitter`` row.
   * - R38
     - A slipping loop read as locked. The code-spread test could not fail at its reset value,
       and a slipping ring's phase sweeps through the bang-bang detector, so its early count
       stays near half the window. At ss and N = 18 the searched band left the ring 2.8% slow,
       the pump sat at its limit and the detector saw the previous divider edge just ahead of
       the reference, so the code sank from 512 towards 465 while the ring slipped.
     - blocked the ramp at ss
     - Lock needs two windows whose divider edges, counted through a Gray-coded synchroniser,
       number exactly 64, with the early count within 8 of half. Outside lock a window that is
       not exact moves the accumulator 32 codes for each missing or extra edge.
     - ``tb_rentrack_lock_detect``, ``tb_rentrack_steering`` and ``tb_rentrack_lock_model``
       (the RTL against the model's detector on the same windows); the logic bench's
       ``beyond_reach`` cases; ``signoff sim`` of the model bench at ss, schematic, 24 December
       2026: the N = 18 heating ramp flagged lock after 4479 cycles and two slips and tracked
       within 0.0074 UI.
   * - R39
     - Shorting the lines stepped the ring by the code's lead over the filtered lines, up to
       45 codes at ss during a ramp.
     - risked the ramps whenever lock drops
     - A low-pass copy of the accumulator at 2^18/5 cycles (1.31 ms) plus 1/32 of the
       difference is loaded on the edge that drops lock, and the lines short on the next
       falling edge with the DAC word.
     - ``tb_rentrack_line_control``; ``tests/test_model.py``; the model bench's N = 18 heating
       ramp with lock held low for two windows halfway (0.044 UI at ss, 0.014 UI at tt); the
       logic bench's ``ramp_drop`` cases.
   * - R40
     - With the lines open the early count's own spread exceeds the balance of 8, and the model
       ran its own count, not the logic's sequence. Run in the logic's sequence with Ki 1/64 and
       four far windows to lose lock, the ss ramp at N = 13 dropped lock 111 times noiseless and
       47 times with dither.
     - blocked lock and the ramps
     - The balance only declares lock. It is lost at once on a slip, or on eight far windows in
       a row (4 or fewer, or 60 or more, early decisions). The tracking Ki is 1/16. The model
       runs the detector and line control with the ring's and detectors' jitter from the
       estimate injected from seed 1.
     - The model bench's ``lock_drops`` and ``locked_slips`` rows over the four ramps at every
       corner, with the early count's standard deviation printed (7.5 to 8.3 at ss).
   * - R41
     - The integral path's own loop behind the lines lay below every sweep, and its margin
       rested on the devices' own fast share, measured at tt alone.
     - risked the ramps and lock under drift
     - The model bench measures the lines' pole and fast share at every corner, and holds the
       margin at the estimated dither and at a quarter of its gain as design rows. With Ki
       1/16 in lock the margin is about 82 degrees, against 69 at 1/64.
     - ``tests/test_integral.py``; the model bench's ``integral_margin`` and
       ``integral_margin_quarter`` rows, and its drift sweeps from 50 Hz to 20 kHz at the
       smallest and largest K in lock at the estimated dither and four times it.
   * - R42
     - The sign-off's work outgrew a slower machine: 74 minutes and 30482 s of CPU for a fresh
       clone on 24 December 2026, with the ring's grid simulated in both the ring and the model
       bench, and each settling run 2 us long while its phase error settles in under 0.8 us.
     - blocks landings on a slow machine
     - The model bench simulates the grid once a corner and prints the range, overlap, drift and
       restart rows; the settling run ends 1.66 us after the release. The ring's dummy taps, whose
       drivers on 3 fF set the transistor run's step at ff, are now the taps' input stage with its
       load.
     - ``signoff sim`` pairs in one job, 24 December 2026 (loop 0.81 at tt and 0.56 at ff, model
       and ring 0.68, bias 0.92, divider 1.01 of their earlier CPU time at tt; the settling run
       0.88 at ss); 20 ns runs of the transistor deck's start (ff 0.48 and tt 0.72 of the
       transient time before); the sign-off run of 237d86b (12946 s of CPU, 2025 s on 8
       processors); the loop note's tables; ``ci_work_budget`` in the pending list (0.77 of the
       earlier work).
   * - R43
     - The K-spread row held K without the share of the fine current that reaches the ring with
       the lines open, which the model bench reads at 104.8, 110.1 and 95.8% at tt, ss and ff
       (the lines' fast share plus the fine path), while the documents gave 98.7 to 103.7% from
       the lines bench at other points.
     - hid a gain error
     - The row holds K in lock, K times that share, at every lock point of the bandwidth sweeps,
       and the documents give the model bench's figure at its lock point.
     - The model bench prints K, both shares and their product at every lock point; the
       ``gain_spread`` row.
   * - R44
     - The impulse sensitivity was sampled too coarsely on its narrowest peaks, and the linear
       interpolation onto the bias points cut them, so the ring stages' share read low.
     - thins the jitter margin
     - Kicks placed by the bias run's slopes (72 in all) and a shape-preserving cubic onto 96
       bias points. Within 3% of a dense reference (64 even kicks a node, 192 bias points) at tt
       and ff, 0.80 of it at ss (pending, ``isf_dense_ss``).
     - ``tests/test_isf.py``; ``make isf-reference`` at tt, ss and ff, model bench, schematic,
       24 December 2026.
   * - R45
     - Opening the lines stepped the ring 516 to 915 ppm: the standing fine current first
       crossed R_f, and half-size dummies left charge.
     - lock error past 0.05 UI at ff
     - R_f never shorted; dummies sized to the shorts.
     - ``phase_error_ui`` of ``make opening-closed`` (opening bench), outside the sign-off
       (pending, ``opening_closed_runs``).
   * - R46
     - The relock row gave 0.40 us, the sequencer's loop enable, as the model starts at 0 UI;
       a transistor wake at tt and ff slips one reference cycle first.
     - misstates relock
     - The tables say not measured.
     - To come (``model_parameters``).
   * - R47
     - Ccomp and Ccompn in the ring were plain SPICE capacitors, where the kit has MIM
       capacitors.
     - breaks the kit-passives rule
     - Kit MIM capacitors of the same value at tt.
     - ``kit_passives`` row (passives check); bias and model benches' wake and restart.
   * - R48
     - The transistor loop walked off once the lines opened, at 20 and 10 ps.
     - lock row unproven
     - The Newton tolerance's charge on the floating lines: runs with them open use reltol 1e-6.
     - ``line_drift`` beside ``line_drift_default`` (opening bench); ``edge_error_ui``
       of ``make opening-closed``.
   * - R49
     - Each chain of a word run and a closed run through the opening took 4000 to 5820 s alone
       on the whole top level, so the sign-off did not end within 120 minutes.
     - sign-off does not end
     - The sign-off runs the open-loop pair alone; the closed runs run outside it.
     - ``make opening-closed`` (run at tt, 26 December 2026; ss and ff in ``signoff sim`` of the
       same closed runs); pending, ``opening_closed_runs``.
